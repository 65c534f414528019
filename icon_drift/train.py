import time

import numpy as np

from . import arcs as arcs_module
from . import basis, characterize, design, field, grids, kit, kitlib, surrogate, units
from .bases import BASES
from .characterize import TABLES, TIMING, Family, FamilyError
from .testbench import Point

CAPACITANCE_SLEW = 0.05e-9

# sampled points per family at the fit shifts that are not basis shifts
SAMPLED = 12


class RunFailed(RuntimeError):
    pass


def key(*parts):
    return "/".join(str(part) for part in parts)


def family_name(cell, pin, sense, state_index):
    return f"{cell} {pin} {sense} state {state_index}"


def to_file(shifts):
    """(mV, mV, nm) rows as the surrogate file holds them, dL in micrometres."""
    return [[float(p), float(n), units.length(l, "nm", "um")] for p, n, l in np.asarray(shifts, float)]


def from_file(rows):
    """Fit shifts read back from the surrogate file, in (mV, mV, nm)."""
    return np.array([[p, n, units.length(l, "um", "nm")] for p, n, l in rows], dtype=float)


def kit_grid(kit_cell, slews, loads):
    """The kit's own index points, each of which the refined grid must hold."""
    kit_slews = np.array(kit_cell.slews) * 1e-9
    kit_loads = np.array(kit_cell.loads) * 1e-12
    for name, inner, outer in (("slew", kit_slews, slews), ("load", kit_loads, loads)):
        for value in inner:
            if not np.any(np.isclose(outer, value, rtol=1e-9, atol=0)):
                raise FamilyError(f"{kit_cell.name}: the refined grid lacks the kit's {name} {value:g}")
    return kit_slews, kit_loads


def kit_numbers(kit_cell, slews, loads):
    """Point numbers of the kit's index points at even positions, 16 of its 49, on a grid that holds them."""
    found = []
    for slew in np.array(kit_cell.slews[::2]) * 1e-9:
        for load in np.array(kit_cell.loads[::2]) * 1e-12:
            rows = np.nonzero(np.isclose(slews, slew, rtol=1e-9, atol=0))[0]
            columns = np.nonzero(np.isclose(loads, load, rtol=1e-9, atol=0))[0]
            if len(rows) != 1 or len(columns) != 1:
                raise FamilyError(f"{kit_cell.name}: the grid lacks the kit's point {slew:g} s, {load:g} F")
            found.append(int(rows[0]) * len(loads) + int(columns[0]))
    return found


def stored_family(committed, cell, label):
    """A family's fit shifts, basis shifts, validation grids and step fraction from a surrogate's meta."""
    try:
        stored = committed["cells"][cell]["families"][label]
        found = [list(from_file(stored[name])) for name in
                 ("fit_shifts_mv_mv_um", "basis_shifts_mv_mv_um", "whole_shifts_mv_mv_um")]
        fraction = float(stored["fraction"])
    except (KeyError, TypeError, ValueError) as error:
        raise FamilyError(f"{label}: the committed surrogate holds no stored basis for it ({error!r})") from None
    if not found[1] or not 0 < fraction <= 1:
        raise FamilyError(f"{label}: the committed surrogate's stored basis is garbled: "
                          f"{len(found[1])} basis shifts at step fraction {fraction}")
    return (*found, fraction)


def capacitance_point(kit_cell):
    """The kit grid's slew nearest 50 ps and its smallest load, which every grid of the cell holds."""
    slews = np.array(kit_cell.slews) * 1e-9
    return float(slews[np.argmin(np.abs(slews - CAPACITANCE_SLEW))]), float(min(kit_cell.loads)) * 1e-12


def ratios(coefficients, simulated, shift, timing=TIMING):
    """|predicted - simulated| over 5 % or 2 ps, whichever is larger, for each timing table."""
    out = {}
    for table in timing:
        predicted = field.predict(coefficients[table], shift)
        values = simulated[table]
        bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(values), characterize.ARC_ERROR_PS * 1e-12)
        out[table] = np.abs(predicted - values) / bound
    return out


def worst_table(table_ratios, timing=TIMING):
    """The largest ratio, its table and grid index. A tie keeps the first table in `timing` order."""
    best = (-1.0, None, None)
    for table in timing:
        value = float(np.max(table_ratios[table]))
        if value > best[0]:
            best = (value, table, np.unravel_index(int(np.argmax(table_ratios[table])), table_ratios[table].shape))
    return best


class FitFamily:
    """The fit runs of one arc and side state: the reference die, the fit shifts and the checks.

    Every run of the family, checks included, uses one step fraction, because a
    check that joins the fit must be a run at the fit's own step. A family of
    other runs names its own tables, the timing ones among them judged at the
    checks, and its own `simulate`."""

    tables = TABLES
    timing = TIMING

    def __init__(self, engine, name, sense, points, shape, capacitance=None):
        self.engine = engine
        self.name = name
        self.sense = sense
        self.points = points
        self.shape = shape
        self.capacitance = capacitance
        self.counts = {}

    def simulate(self, shifts, fraction):
        """Every point at each shift, as tables keyed by the shift's rounded (mV, mV, nm)."""
        runs = [((design.key_of(shift), point), point, units.from_reported(shift))
                for shift in shifts for point in self.points]
        results, error = self.engine.pulses(self.sense, runs, fraction)
        if error is not None:
            raise RunFailed(error)
        found = {}
        for shift in shifts:
            label = design.key_of(shift)
            tables = {table: np.array([results[(label, point)][table] for point in self.points]).reshape(self.shape)
                      for table in TABLES}
            if self.capacitance is not None:
                at = results[(label, self.capacitance)]
                tables["rise_charge"], tables["fall_charge"] = at["rise_charge"], at["fall_charge"]
            found[label] = tables
        return found

    def fit(self, simulated, fit_shifts):
        solver = field.Fit(fit_shifts)
        reference = simulated[design.key_of((0.0, 0.0, 0.0))]
        coefficients = {}
        for table in self.tables:
            values = np.stack([simulated[design.key_of(shift)][table] for shift in fit_shifts])
            coefficients[table] = solver.fit(reference[table], values)
        return coefficients, solver

    def attempt(self, fit_shifts, fraction, checks):
        fit_shifts = [np.asarray(shift, float) for shift in fit_shifts]
        simulated = self.simulate([np.zeros(3)] + fit_shifts, fraction)
        self.counts["runs"] = len(simulated) * len(self.points)
        coefficients, solver = self.fit(simulated, fit_shifts)
        record = {"fit_shifts": fit_shifts, "fraction": fraction, "condition": solver.condition,
                  "additions": [], "checks": []}
        if not checks:
            return simulated, coefficients, record

        current = [np.asarray(check, float) for check in design.FIRST_CHECKS]
        taken = list(current)
        judged = {}
        while True:
            fresh = [check for check in current if design.key_of(check) not in simulated]
            if fresh:
                simulated.update(self.simulate(fresh, fraction))
                self.counts["runs"] += len(fresh) * len(self.points)
            judged = {design.key_of(check): worst_table(ratios(coefficients, simulated[design.key_of(check)], check,
                                                                self.timing), self.timing)
                      for check in current}
            worst = design.worst_check({label: value[0] for label, value in judged.items()})
            if judged[worst][0] <= design.TRIGGER or len(record["additions"]) >= design.ADDITIONS:
                break
            joining = np.array(worst, float)
            record["additions"].append({"shift": joining, "ratio": judged[worst][0], "table": judged[worst][1]})
            fit_shifts.append(joining)
            current = [check for check in current if design.key_of(check) != worst]
            replacement = design.replacement([np.zeros(3)] + fit_shifts, taken + fit_shifts)
            current.append(replacement)
            taken.append(replacement)
            coefficients, solver = self.fit(simulated, fit_shifts)
        record.update(fit_shifts=fit_shifts, condition=solver.condition)
        record["checks"] = [{"shift": list(label), "ratio": value[0], "table": value[1],
                             "index": [int(i) for i in value[2]]} for label, value in sorted(judged.items())]
        return simulated, coefficients, record

    def run(self, fit_shifts, fraction, checks):
        """The family at its step. A failed run reruns the whole family once at half the step."""
        try:
            return self.attempt(fit_shifts, fraction, checks)
        except RunFailed as error:
            first = error
        self.counts["retry"] = self.counts.get("runs", 0)
        try:
            return self.attempt(fit_shifts, fraction / 2, checks)
        except RunFailed as error:
            raise FamilyError(f"{self.name}: failed at the step ({first}) and again at half of it: {error}") from None


def basis_family(engine, kit_cell, arc, state_index, slews, loads, measures_capacitance, sampled=None,
                 allowance=None, lattice=None):
    """One arc and side state over the grid, and the point number of its capacitance run where it measures
    the pin's capacitance, which the sampled points then take first."""
    name = kit_cell.name
    state = arc.states[state_index]
    points = [Point(name, arc.pin, state, float(s), float(l)) for s in slews for l in loads]
    capacitance = None
    if measures_capacitance:
        cap_slew, cap_load = capacitance_point(kit_cell)
        capacitance = points.index(Point(name, arc.pin, state, cap_slew, cap_load))
    family = basis.BasisFamily(engine, family_name(name, arc.pin, arc.sense, state_index), arc.sense, points,
                               (len(slews), len(loads)), sampled or SAMPLED,
                               kit_points=kit_numbers(kit_cell, slews, loads),
                               first=[] if capacitance is None else [capacitance], allowance=allowance,
                               lattice=lattice)
    return family, capacitance


def new_store(command, design_shifts, source=None, base=None):
    base = base or BASES["tt"]
    return surrogate.Store({"generator": command, "base": base.name, "vdd": base.supply,
                            "temperature": base.temperature, "terms": field.NAMES,
                            "length_domain_nm": list(base.length_domain),
                            "design_mv_mv_um": to_file(design_shifts), "fit_source": source,
                            "cells": {}, "runs": {}}, {})


def check_base(engine, base, committed=None):
    """The engine runs at the base's temperature and supply, and a committed file was built at that base."""
    if (engine.temperature, engine.supply) != (base.temperature, base.supply):
        raise FamilyError(f"the engine runs at {engine.temperature:g} C and {engine.supply:g} V, and base "
                          f"{base.name} is at {base.temperature:g} C and {base.supply:g} V")
    built = None if committed is None else committed.get("base", "tt")
    if built not in (None, base.name):
        raise FamilyError(f"the committed surrogate was built at base {built}, not {base.name}")


def train_cell(engine, store, cell, design_shifts, checks=True, committed=None, grid="refined", log=print,
               sampled=None, ledger=None, base=None):
    """Fit every table point, pin capacitance and leakage state of a cell.

    With `committed`, a surrogate's meta, each family takes that surrogate's fit shifts, basis
    shifts, validation grids and step fraction and runs no check, which is how CI rebuilds its sample."""
    sampled = sampled or SAMPLED
    ledger = ledger or basis.Ledger()
    base = base or BASES["tt"]
    check_base(engine, base, committed)
    lattice = base.lattice()
    name = kit.full_name(cell)
    kit_cell = kitlib.read_cell(name, base.liberty())
    arc_list = arcs_module.cell_arcs(kit_cell)
    slews, loads = grids.load(name, base)
    if grid == "kit":
        slews, loads = kit_grid(kit_cell, slews, loads)
    cap_slew, cap_load = capacitance_point(kit_cell)
    cell_meta = {
        "index_1_ns": (slews * 1e9).tolist(), "index_2_pf": (loads * 1e12).tolist(),
        "inputs": list(kit_cell.inputs), "output": kit_cell.outputs[0].name,
        "function": kit_cell.outputs[0].function,
        "area": kit_cell.area, "footprint": kit_cell.footprint,
        "pg_pins": [[p.name, p.pg_type, p.voltage_name] for p in kit_cell.pg_pins],
        "arcs": [{"pin": a.pin, "sense": a.sense, "states": [list(map(list, s)) for s in a.states]}
                 for a in arc_list],
        "capacitance_point": [cap_slew * 1e9, cap_load * 1e12],
        "families": {}, "misses": [],
    }
    store.meta["cells"][name] = cell_meta
    arrays = store.arrays
    charges = {}
    for arc in arc_list:
        for state_index, state in enumerate(arc.states):
            label = family_name(name, arc.pin, arc.sense, state_index)
            started = time.time()
            allowance = ledger.allowance(name, len(slews) * len(loads))
            family, capacitance = basis_family(engine, kit_cell, arc, state_index, slews, loads,
                                               arc.pin not in charges, sampled, allowance, lattice)
            points = family.points
            if committed is not None:
                fit_shifts, basis_shifts, whole, fraction = stored_family(committed, name, label)
            else:
                fit_shifts = list(np.asarray(design_shifts, float))
                basis_shifts = list(lattice.corners)
                whole = []
                converging = Family(label, arc.sense, [], characterize.hardest(points, units.Shift()))
                fraction = engine.converge(converging)
                family.counts["convergence"] = converging.counts["convergence"]
            fresh = committed is None
            groups, record = family.run(fit_shifts, basis_shifts, fraction, checks and fresh, fresh, whole)
            spread = {}
            for layout, vectors, fields in groups:
                spread.update(basis.point_fields(layout, vectors, fields))
            for table in TABLES:
                arrays[key(name, arc.pin, arc.sense, state_index, table)] = spread[table]
            if capacitance is not None:
                solver = field.Fit(record["fit_shifts"])
                reference = family.found[(design.key_of(np.zeros(3)), capacitance)]
                # the input's own edge, which a negative-unate output answers with the other
                edges = ({"rise": "fall_charge", "fall": "rise_charge"} if arc.sense == "negative_unate"
                         else {"rise": "rise_charge", "fall": "fall_charge"})
                for edge, charge in edges.items():
                    values = np.array([family.found[(design.key_of(s), capacitance)][charge]
                                       for s in record["fit_shifts"]]) / base.supply
                    arrays[key(name, "capacitance", arc.pin, edge)] = solver.fit(reference[charge] / base.supply,
                                                                              values)
                charges[arc.pin] = label
            cell_meta["families"][label] = {
                "fit_shifts_mv_mv_um": to_file(record["fit_shifts"]),
                "basis_shifts_mv_mv_um": to_file(record["basis_shifts"]),
                "sampled": [int(number) for number in record["sampled"]],
                "basis_size": record["size"],
                "whole_shifts_mv_mv_um": to_file(record["whole"]),
                "left_out": record["left_out"],
                "validation": [{**entry, "shift": list(map(float, entry["shift"])), "ratio": round(entry["ratio"], 4)}
                             for entry in record["validation"]],
                "stopped": record["stopped"],
                "fraction": record["fraction"],
                "condition": round(record["condition"], 4),
                "additions": [{"shift": list(map(float, a["shift"])), "ratio": round(a["ratio"], 4),
                               "table": a["table"], "whole": bool(a.get("whole"))} for a in record["additions"]],
                "checks": [{**c, "ratio": round(c["ratio"], 4)} for c in record["checks"]],
                "grids": [{**c, "ratio": round(c["ratio"], 4)} for c in record["grids"]],
                "first_checks": [{**c, "ratio": round(c["ratio"], 4)} for c in record.get("first_checks", [])],
                "first_grids": [{**c, "ratio": round(c["ratio"], 4)} for c in record.get("first_grids", [])],
                "runs_per_point": round(family.counts["runs"] / len(points), 3),
                "allowance_per_point": round(allowance / len(points), 3),
            }
            ledger.book(name, family.counts["runs"], len(points))
            # a replay's whole grids stand in its record only, as its checks are not run
            for check in record["checks"] + (record["grids"] if fresh else []):
                if check["ratio"] > 1.0:
                    cell_meta["misses"].append({"family": label, **check})
            counts = dict(family.counts)
            counts["fraction"] = record["fraction"]
            counts["seconds"] = round(time.time() - started, 1)
            store.meta["runs"][label] = counts
            worst = max((c["ratio"] for c in record["checks"]), default=None)
            own = max(c["ratio"] for c in record["grids"])
            validation = ", ".join(f"{entry['ratio']:.3f}" for entry in record["validation"]) or "none"
            log(f"{label}: {counts}, {len(record['basis_shifts'])} basis shifts, bases of {record['size']}, "
                f"validation {validation}, "
                f"{len(record['additions'])} additions, {family.counts['runs'] / len(points):.2f} runs a point"
                + (f", worst check {worst:.3f} of the bound" if worst is not None else "")
                + f", worst whole grid {own:.3f}")

    fit_leakage(engine, store, name, kit_cell, design_shifts)
    return cell_meta


def fit_leakage(engine, store, name, kit_cell, design_shifts):
    """The field of log leakage of every input state over the design shifts, from operating points."""
    states = arcs_module.leakage_states(kit_cell)
    store.meta["cells"][name]["leakage_whens"] = [when for when, _ in states]
    leakage_shifts = [np.zeros(3)] + list(np.asarray(design_shifts, float))
    leak_runs = [((index, k), dict(assignment), units.from_reported(shift))
                 for index, (_, assignment) in enumerate(states) for k, shift in enumerate(leakage_shifts)]
    powers = engine.leakage(name, leak_runs)
    store.meta["runs"][f"{name} leakage"] = {"runs": len(leak_runs)}
    solver = field.Fit(leakage_shifts[1:])
    for index, (when, _) in enumerate(states):
        values = np.array([powers[(index, k)] for k in range(len(leakage_shifts))])
        if np.any(values <= 0):
            raise FamilyError(f"{name} leakage in state {when} is not positive: {values}")
        store.arrays[key(name, "leakage", index)] = solver.fit(np.log(values[0]), np.log(values[1:]))
    return powers


def refit_leakage(engine, store, base, command, log=print):
    """Every cell's leakage fields measured again on the surrogate's own design, its tables untouched."""
    check_base(engine, base, store.meta)
    design_shifts = from_file(store.meta["design_mv_mv_um"])
    for name in sorted(store.meta["cells"]):
        before = {index: float(np.exp(store.arrays[key(name, "leakage", index)][0]))
                  for index in range(len(store.meta["cells"][name]["leakage_whens"]))}
        fit_leakage(engine, store, name, kitlib.read_cell(name, base.liberty()), design_shifts)
        for index, when in enumerate(store.meta["cells"][name]["leakage_whens"]):
            after = float(np.exp(store.arrays[key(name, "leakage", index)][0]))
            log(f"{name} leakage {when}: {before.get(index, float('nan')) * 1e15:.4g} fW before, "
                f"{after * 1e15:.4g} fW now at the reference die")
    store.meta["leakage_source"] = command
    return store


def train(engine, cells, design_shifts, command, checks=True, committed=None, grid="refined", log=print,
          sampled=None, base=None):
    design.check(design_shifts, (base or BASES["tt"]).floor)
    store = new_store(command, design_shifts, source=None if committed is None else committed.get("generator"),
                      base=base)
    ledger = basis.Ledger()
    for cell in cells:
        train_cell(engine, store, cell, design_shifts, checks, committed, grid, log, sampled, ledger, base)
    store.meta["total_runs"] = engine.runs
    return store
