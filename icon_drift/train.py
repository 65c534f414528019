import time

import numpy as np

from . import arcs as arcs_module
from . import characterize, grids, kit, kitlib, surrogate, units
from .characterize import Family, TABLES
from .testbench import VDD, Point

# timing sensitivities are interpolated from the sub-grid as a share of the
# anchor's value plus this floor, so that a delay passing through zero stays smooth
FLOOR = 10e-12
CAPACITANCE_SLEW = 0.05e-9


def sub_indices(count, step):
    """Every step-th index, always with the last."""
    picked = list(range(0, count, step))
    if picked[-1] != count - 1:
        picked.append(count - 1)
    return picked


def key(*parts):
    return "/".join(str(part) for part in parts)


def spread(sub_coefficients, anchor_values, rows, columns, shape, table):
    """Full-grid coefficients from the sub-grid fit and the anchor's full grid."""
    def to_full(values):
        return surrogate.interpolate_indices(values, rows, columns, np.arange(shape[0]), np.arange(shape[1]))

    full = np.empty((surrogate.TERMS,) + shape)
    full[0] = anchor_values
    if table.endswith("power"):
        full[1:] = to_full(sub_coefficients[1:])
    else:
        scale = np.abs(sub_coefficients[0]) + FLOOR
        full[1:] = to_full(sub_coefficients[1:] / scale) * (np.abs(anchor_values) + FLOOR)
    return full


def capacitance_point(slews, loads, rows, columns):
    row = min(rows, key=lambda i: abs(slews[i] - CAPACITANCE_SLEW))
    return float(slews[row]), float(loads[columns[0]])


def new_store(command, sub_step):
    return surrogate.Store({"generator": command, "vdd": VDD, "sub_step": sub_step,
                            "anchors_mv_mv_nm": [], "cells": {}, "designs": [], "runs": {}}, {})


def train(engine, cells, anchors, sub_step, command, log=print):
    """Fit every table point, pin capacitance and leakage state at each anchor."""
    store = new_store(command, sub_step)
    for anchor in anchors:
        add_anchor(engine, store, cells, anchor, log)
    store.meta["total_runs"] = engine.runs
    return store


def add_anchor(engine, store, cells, anchor, log=print):
    """Simulate an anchor's ten design shifts and fit its coefficients into the store."""
    meta, arrays = store.meta, store.arrays
    sub_step = meta["sub_step"]
    anchor_index = len(meta["anchors_mv_mv_nm"])
    meta["anchors_mv_mv_nm"].append(list(map(float, anchor)))
    design = surrogate.Design(anchor)
    meta["designs"].append({"anchor": list(map(float, anchor)),
                            "shifts": design.shifts.tolist(),
                            "condition": design.condition})
    shifts = [units.from_reported(s) for s in design.shifts]
    for cell in cells:
        name = kit.full_name(cell)
        kit_cell = kitlib.read_cell(name)
        arc_list = arcs_module.cell_arcs(kit_cell)
        slews, loads = grids.load(name)
        rows = sub_indices(len(slews), sub_step)
        columns = sub_indices(len(loads), sub_step)
        shape = (len(slews), len(loads))
        cell_meta = meta["cells"].setdefault(name, {
            "index_1_ns": (slews * 1e9).tolist(), "index_2_pf": (loads * 1e12).tolist(),
            "sub_rows": rows, "sub_columns": columns,
            "inputs": list(kit_cell.inputs), "output": kit_cell.outputs[0].name,
            "function": kit_cell.outputs[0].function,
            "area": kit_cell.area, "footprint": kit_cell.footprint,
            "pg_pins": [[p.name, p.pg_type, p.voltage_name] for p in kit_cell.pg_pins],
            "arcs": [{"pin": a.pin, "sense": a.sense, "states": [list(map(list, s)) for s in a.states]}
                     for a in arc_list],
            "leakage_whens": [], "capacitance_point": None,
        })
        cap_slew, cap_load = capacitance_point(slews, loads, rows, columns)
        cell_meta["capacitance_point"] = [cap_slew * 1e9, cap_load * 1e12]
        charges = {}
        for arc in arc_list:
            for state_index, state in enumerate(arc.states):
                family_name = f"{name} {arc.pin} {arc.sense} state {state_index} anchor {anchor_index}"
                started = time.time()
                full = [Point(name, arc.pin, state, float(s), float(l)) for s in slews for l in loads]
                runs = [((0, p), p, shifts[0]) for p in full]
                sub = [Point(name, arc.pin, state, float(slews[i]), float(loads[j]))
                       for i in rows for j in columns]
                for shift_index in range(1, surrogate.TERMS):
                    runs += [((shift_index, p), p, shifts[shift_index]) for p in sub]
                family = Family(family_name, arc.sense, runs, characterize.hardest(full, shifts[0]))
                results = engine.family(family)

                anchor_tables = {t: np.array([results[(0, p)][t] for p in full]).reshape(shape)
                                 for t in TABLES}
                for table in TABLES:
                    values = np.array([[results[(k, p)][table] for p in sub]
                                       for k in range(surrogate.TERMS)])
                    values = values.reshape((surrogate.TERMS, len(rows), len(columns)))
                    coefficients = design.fit(values)
                    arrays[key(name, arc.pin, arc.sense, state_index, table, anchor_index)] = spread(
                        coefficients, anchor_tables[table], rows, columns, shape, table)
                if arc.pin not in charges:
                    point = Point(name, arc.pin, state, cap_slew, cap_load)
                    rise_edge, fall_edge = (("fall_charge", "rise_charge")
                                            if arc.sense == "negative_unate" else
                                            ("rise_charge", "fall_charge"))
                    charges[arc.pin] = {
                        "rise": [results[(k, point)][rise_edge] for k in range(surrogate.TERMS)],
                        "fall": [results[(k, point)][fall_edge] for k in range(surrogate.TERMS)],
                    }
                counts = dict(family.counts)
                counts["seconds"] = round(time.time() - started, 1)
                counts["fraction"] = family.fraction
                meta["runs"][family_name] = counts
                log(f"{family_name}: {counts}")
        for pin, edges in charges.items():
            for edge, values in edges.items():
                capacitance = np.array(values) / VDD
                arrays[key(name, "capacitance", pin, edge, anchor_index)] = design.fit(capacitance)

        states = arcs_module.leakage_states(kit_cell)
        cell_meta["leakage_whens"] = [when for when, _ in states]
        leak_runs = [((index, k), dict(assignment), shifts[k])
                     for index, (_, assignment) in enumerate(states) for k in range(surrogate.TERMS)]
        powers = engine.leakage(name, leak_runs)
        meta["runs"][f"{name} leakage anchor {anchor_index}"] = {"runs": len(leak_runs)}
        for index, (when, _) in enumerate(states):
            values = np.array([powers[(index, k)] for k in range(surrogate.TERMS)])
            if np.any(values <= 0):
                raise characterize.FamilyError(f"{name} leakage in state {when} is not positive: {values}")
            arrays[key(name, "leakage", index, anchor_index)] = design.fit(np.log(values))
    return anchor_index
