import copy
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import bases, field, kitlib, liberty, surrogate, units
from .characterize import TABLES
from .train import key


class PredictionError(RuntimeError):
    pass


def library_name(shift, base=None):
    """The kit's Liberty name stem at the base corner, and the shift."""
    return f"{(base or bases.BASES['tt']).library_prefix}_{shift.tag()}"


def base_of(store):
    """The base corner a surrogate was built at, tt for a file that names none."""
    try:
        return bases.base(store.meta.get("base", "tt"))
    except bases.UsageError as error:
        raise PredictionError(f"surrogate: {error}") from None


def _array(store, name):
    try:
        return store.arrays[name]
    except KeyError:
        raise PredictionError(f"surrogate has no entry {name}") from None


@dataclass
class Group:
    """One timing group of a cell: an arc, or one side state of an arc that several sensitise."""
    key: str
    pin: str
    sense: str
    when: str
    sdf_cond: str
    tables: dict


def groups(meta):
    """(arc, key, when, state index) of each timing group of a cell's surrogate entry."""
    found = []
    for arc in meta["arcs"]:
        states = tuple(tuple((name, int(value)) for name, value in state) for state in arc["states"])
        kit_arc = arcs_module.Arc(None, arc["pin"], meta["output"], arc["sense"], states)
        found += [(kit_arc, key, when, index) for key, when, index in kit_arc.groups()]
    return found


def predict_cell(store, cell, shift):
    """Every table, capacitance and leakage state of a cell at a shift."""
    meta = store.meta["cells"].get(cell)
    if meta is None:
        raise PredictionError(f"surrogate holds no cell {cell}")
    target = shift.reported()

    def value(*parts):
        return field.predict(_array(store, key(*parts)), target)

    slews = np.array(meta["index_1_ns"])
    loads = np.array(meta["index_2_pf"])
    arcs = []
    for arc, group_key, when, index in groups(meta):
        tables = {table: value(cell, arc.pin, arc.sense, index, table) for table in TABLES}
        sdf_cond = arcs_module.sdf_condition(arc.states[index]) if when else None
        arcs.append(Group(group_key, arc.pin, arc.sense, when, sdf_cond, tables))
    capacitance = {pin: {edge: float(value(cell, "capacitance", pin, edge))
                         for edge in ("rise", "fall")} for pin in meta["inputs"]}
    leakage = [(when, float(np.exp(value(cell, "leakage", state))))
               for state, when in enumerate(meta["leakage_whens"])]
    return {"slews": slews, "loads": loads, "arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def cell_model(store, cell, shift):
    predicted = predict_cell(store, cell, shift)
    meta = store.meta["cells"][cell]
    slews, loads = predicted["slews"], predicted["loads"]
    arcs = []
    for group in predicted["arcs"]:
        # seconds to ns, joules to pJ
        scaled = {name: liberty.Table(slews, loads, group.tables[name] * (1e12 if name.endswith("power") else 1e9))
                  for name in TABLES}
        arcs.append(liberty.ArcModel(pin=group.pin, sense=group.sense, when=group.when, sdf_cond=group.sdf_cond,
                                     **scaled))
    pins = [liberty.PinModel(name=pin, direction="input",
                             rise_capacitance=predicted["capacitance"][pin]["rise"] * 1e12,
                             fall_capacitance=predicted["capacitance"][pin]["fall"] * 1e12)
            for pin in meta["inputs"]]
    pins.append(liberty.PinModel(name=meta["output"], direction="output", rise_capacitance=None,
                                 fall_capacitance=None, function=meta["function"]))
    pg_pins = [kitlib.PgPin(*pin) for pin in meta["pg_pins"]]
    leakage = [(when, power * 1e9) for when, power in predicted["leakage"]]
    return liberty.CellModel(name=cell, area=meta["area"], footprint=meta["footprint"], pins=pins,
                             pg_pins=pg_pins, arcs=arcs, leakage=leakage)


def write_library(store, shift, path, cells=None, source="the committed surrogate", log=print,
                  command="icon-drift liberty"):
    base = base_of(store)
    bases.check_domain(base, shift)
    header = kitlib.read_header(base.liberty()).check(base)
    names = []
    for cell in cells or sorted(store.meta["cells"]):
        misses = store.meta["cells"][cell].get("misses", [])
        probed = store.meta["cells"][cell].get("probe_misses", [])
        if not misses and not probed:
            names.append(cell)
            continue
        for miss in misses:
            log(f"left out: {cell}, {miss['family']} {miss['table']} missed the check at {miss['shift']} "
                f"by {miss['ratio']} of the bound")
        for miss in probed:
            log(f"left out: {cell}, {miss['group']} {miss['table']} missed the probe die {miss['die']} "
                f"by {miss['ratio']} of the bound")
    if not names:
        raise PredictionError(f"every cell's model missed a check, so no Liberty is written for {shift.label()}")
    models = [cell_model(store, cell, shift) for cell in names]
    fitted = ("fitted on the fit shifts and time steps of " + store.meta["fit_source"] + ", without check shifts"
              if store.meta.get("fit_source") else "fitted with its check shifts")
    comment = (f"Written by {command} from {source}, which {store.meta.get('generator', 'an unknown command')} "
               f"made, {fitted}. "
               f"Shift dVthp {shift.dvthp_mv:+g} mV, dVthn {shift.dvthn_mv:+g} mV, dL {shift.dl_nm:+g} nm"
               + ("" if base.default else f" from the devices of the kit's {base.name} section at "
                  f"{base.temperature:g} C and {base.supply:g} V") + ". "
               f"Predicted by the per-point sensitivity field, not simulated at this shift.")
    return liberty.write(Path(path), header, library_name(shift, base), models, comment, base)


def parts_of(meta, name):
    """The builds a surrogate file was made from, itself where it was built in one."""
    return meta.get("parts") or [{"file": name, "generator": meta["generator"], "cells": sorted(meta["cells"]),
                                  "total_runs": meta.get("total_runs"), "seconds": meta.get("seconds")}]


def without(store, cells, name):
    """A copy of a surrogate without some cells, which must make up whole builds of it,
    since a build's run count covers all of its cells."""
    dropped = set(cells) & set(store.meta["cells"])
    meta = copy.deepcopy(store.meta)
    parts = parts_of(meta, name)
    for part in parts:
        taken = dropped & set(part["cells"])
        if taken and taken != set(part["cells"]):
            raise PredictionError(f"{name}: {', '.join(sorted(taken))} is only part of the build "
                                  f"{part['generator']!r}, which also made {', '.join(sorted(set(part['cells']) - taken))}")
    meta["parts"] = [part for part in parts if not dropped & set(part["cells"])]
    meta["total_runs"] = sum(part["total_runs"] or 0 for part in meta["parts"])
    meta["cells"] = {cell: value for cell, value in meta["cells"].items() if cell not in dropped}
    meta["runs"] = {label: value for label, value in meta["runs"].items() if label.split()[0] not in dropped}
    arrays = {key: value for key, value in store.arrays.items() if key.split("/")[0] not in dropped}
    return surrogate.Store(meta, arrays)


def merge(stores, names, command, replace=False):
    """One surrogate from parts that share the fit design and terms and hold different cells.

    With `replace`, a cell that an earlier part holds is dropped from the later ones."""
    if not stores:
        raise PredictionError("no surrogate to merge")
    first = stores[0].meta
    merged = surrogate.Store({"generator": command, "base": first.get("base", "tt"), "vdd": first["vdd"],
                              "temperature": first.get("temperature", bases.BASES["tt"].temperature), "terms": first["terms"],
                              "design_mv_mv_um": first["design_mv_mv_um"], "fit_source": None,
                              "length_domain_nm": first.get("length_domain_nm", [-12.0, 12.0]),
                              "cells": {}, "runs": {}, "parts": []}, {})
    for store, name in zip(stores, names):
        meta = store.meta
        for field_name, missing in (("base", "tt"), ("temperature", bases.BASES["tt"].temperature), ("vdd", None),
                                    ("terms", None), ("design_mv_mv_um", None),
                                    ("length_domain_nm", [-12.0, 12.0])):
            if meta.get(field_name, missing) != first.get(field_name, missing):
                raise PredictionError(f"{name} differs from {names[0]} in its {field_name}")
        if meta.get("fit_source"):
            raise PredictionError(f"{name} was retrained without checks from {meta['fit_source']}, "
                                  "so it is no part of a library")
        shared = set(meta["cells"]) & set(merged.meta["cells"])
        if shared and replace:
            store = without(store, shared, name)
            meta = store.meta
            shared = set()
        if shared:
            raise PredictionError(f"{name} holds {', '.join(sorted(shared))} again")
        merged.meta["cells"].update(meta["cells"])
        merged.meta["runs"].update(meta["runs"])
        # a merged file brings its own parts, so that each build keeps its command and run count
        merged.meta["parts"] += parts_of(meta, name)
        merged.arrays.update(store.arrays)
    merged.meta["total_runs"] = sum(part["total_runs"] or 0 for part in merged.meta["parts"])
    return merged
