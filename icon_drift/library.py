from pathlib import Path

import numpy as np

from . import anchors, kitlib, liberty, surrogate, units
from .characterize import TABLES
from .train import key

LIBRARY_PREFIX = "icon_drift_tt_025C_1v80"


class PredictionError(RuntimeError):
    pass


def library_name(shift):
    return f"{LIBRARY_PREFIX}_{shift.tag()}"


def _array(store, name):
    try:
        return store.arrays[name]
    except KeyError:
        raise PredictionError(f"surrogate has no entry {name}") from None


def predict_cell(store, cell, shift):
    """Every table, capacitance and leakage state of a cell at a shift."""
    meta = store.meta["cells"].get(cell)
    if meta is None:
        raise PredictionError(f"surrogate holds no cell {cell}")
    anchor_list = store.meta["anchors_mv_mv_nm"]
    target = shift.reported()
    index = surrogate.nearest_anchor(anchor_list, target)
    anchor = anchor_list[index]

    def value(*parts):
        return surrogate.predict(_array(store, key(*parts, index)), anchor, target)

    slews = np.array(meta["index_1_ns"])
    loads = np.array(meta["index_2_pf"])
    arcs = []
    for arc in meta["arcs"]:
        per_state = [{table: value(cell, arc["pin"], arc["sense"], state, table) for table in TABLES}
                     for state in range(len(arc["states"]))]
        tables = slowest(per_state)
        arcs.append((arc["pin"], arc["sense"], tables))
    capacitance = {pin: {edge: float(value(cell, "capacitance", pin, edge))
                         for edge in ("rise", "fall")} for pin in meta["inputs"]}
    leakage = [(when, float(np.exp(value(cell, "leakage", state))))
               for state, when in enumerate(meta["leakage_whens"])]
    return {"slews": slews, "loads": loads, "arcs": arcs, "capacitance": capacitance,
            "leakage": leakage, "anchor": index}


def slowest(per_state):
    """Point by point, the tables of the side state with the slowest delay."""
    tables = {}
    for delay, transition, power in (("cell_rise", "rise_transition", "rise_power"),
                                     ("cell_fall", "fall_transition", "fall_power")):
        stack = np.stack([state[delay] for state in per_state])
        pick = np.argmax(stack, axis=0)
        for name in (delay, transition, power):
            values = np.stack([state[name] for state in per_state])
            tables[name] = np.take_along_axis(values, pick[None], axis=0)[0]
    return tables


def cell_model(store, cell, shift):
    predicted = predict_cell(store, cell, shift)
    meta = store.meta["cells"][cell]
    slews, loads = predicted["slews"], predicted["loads"]
    arcs = []
    for pin, sense, tables in predicted["arcs"]:
        # seconds to ns, joules to pJ
        scaled = {name: liberty.Table(slews, loads, tables[name] * (1e12 if name.endswith("power") else 1e9))
                  for name in TABLES}
        arcs.append(liberty.ArcModel(pin=pin, sense=sense, **scaled))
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
    units.check_domain(shift)
    header = kitlib.read_header().check()
    names = []
    for cell in cells or sorted(store.meta["cells"]):
        miss = anchors.covered(store, cell, shift.reported())
        if miss is None:
            names.append(cell)
        else:
            log(f"left out: {cell}, the check at {miss['check_shift']} gave {miss['worst_ratio']} of the bound "
                f"in {miss['table']}, {miss['estimate']} when scaled out to {shift.label()}")
    if not names:
        raise PredictionError(f"no cell's model reaches {shift.label()}, so none is written")
    models = [cell_model(store, cell, shift) for cell in names]
    judged = "" if "ownership" in store.meta else " No check shift was run for this surrogate."
    comment = (f"Written by {command} from {source}, which {store.meta.get('generator', 'an unknown command')} "
               f"made.{judged} "
               f"Shift dVthp {shift.dvthp_mv:+g} mV, dVthn {shift.dvthn_mv:+g} mV, dL {shift.dl_nm:+g} nm. "
               f"Predicted by the per-point sensitivity model, not simulated at this shift.")
    return liberty.write(Path(path), header, library_name(shift), models, comment)
