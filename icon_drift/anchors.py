import itertools

import numpy as np

from . import characterize, surrogate, units
from .characterize import Family, TIMING
from .testbench import Point
from .train import add_anchor, key

MAX_ANCHORS = 9
TRIGGER = 0.5

# the domain's eight corners; each added anchor brings two more checks, half a
# design step inwards from it and half way back to the reference anchor
CORNERS = [np.array(corner) * surrogate.HALF_WIDTH
           for corner in itertools.product((-1.0, 1.0), repeat=3)]


class CheckError(RuntimeError):
    pass


def validate(checks):
    """Check shifts as an array of (mV, mV, nm) rows inside the domain."""
    try:
        array = np.asarray(checks, dtype=float)
    except (TypeError, ValueError) as error:
        raise CheckError(f"check shifts are not numbers: {error}") from None
    if array.ndim != 2 or array.shape[1] != 3 or len(array) == 0:
        raise CheckError(f"check shifts must be rows of three numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise CheckError("a check shift is not finite")
    outside = np.any(np.abs(array) > surrogate.HALF_WIDTH + 1e-9, axis=1)
    if np.any(outside):
        raise CheckError(f"check shift {array[np.argmax(outside)].tolist()} lies outside the domain")
    return array


def nearby(anchor):
    """The check that replaces a check shift which has become an anchor."""
    anchor = np.asarray(anchor, float)
    return anchor - np.sign(anchor) * surrogate.STEPS / 2


def between(reference, anchor):
    return (np.asarray(reference, float) + np.asarray(anchor, float)) / 2


def families(store, shift):
    """Every arc and side state of the store's cells as one comparison family each."""
    for cell, meta in sorted(store.meta["cells"].items()):
        slews = np.array(meta["index_1_ns"]) * 1e-9
        loads = np.array(meta["index_2_pf"]) * 1e-12
        for arc in meta["arcs"]:
            for state_index, state in enumerate(arc["states"]):
                state = tuple(tuple(pair) for pair in state)
                points = [Point(cell, arc["pin"], state, float(s), float(l)) for s in slews for l in loads]
                name = f"{cell} {arc['pin']} {arc['sense']} state {state_index} at {shift.label()}"
                family = Family(name, arc["sense"], [(p, p, shift) for p in points],
                                characterize.hardest(points, shift))
                yield (cell, arc["pin"], arc["sense"], state_index), family, (len(slews), len(loads))


def direct(engine, store, shift):
    """Every point of every delay and slew table simulated at the shift itself."""
    tables = {}
    runs = {}
    for where, family, shape in families(store, shift):
        results = engine.family(family)
        points = [run[0] for run in family.runs]
        for table in TIMING:
            tables[where + (table,)] = np.array([results[p][table] for p in points]).reshape(shape)
        runs[where] = dict(family.counts)
    return tables, runs


def ratios(store, simulated, shift):
    """|predicted - simulated| over 5 % or 2 ps, whichever is larger, per table."""
    anchors = store.meta["anchors_mv_mv_nm"]
    target = shift.reported()
    index = surrogate.nearest_anchor(anchors, target)
    out = {}
    for (cell, pin, sense, state, table), values in simulated.items():
        predicted = surrogate.predict(store.arrays[key(cell, pin, sense, state, table, index)],
                                      anchors[index], target)
        bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(values), characterize.ARC_ERROR_PS * 1e-12)
        out[(cell, pin, sense, state, table)] = np.abs(predicted - values) / bound
    return out


def worst(table_ratios):
    """The largest ratio and the table that holds it; ties keep the first in sorted order."""
    best = (0.0, None)
    for where in sorted(table_ratios):
        value = float(np.max(table_ratios[where]))
        if value > best[0]:
            best = (value, where)
    return best


def distance(first, second):
    return float(np.linalg.norm(surrogate.normalise(first) - surrogate.normalise(second)))


def reach(scores, anchor_list):
    """Per cell and anchor, the distance of the nearest check that missed the bound.

    A check belongs to the anchor that predicts it. None means that no check of
    the anchor missed."""
    found = {}
    for _, label, _, table_ratios in scores:
        index = surrogate.nearest_anchor(anchor_list, label)
        away = distance(label, anchor_list[index])
        for (cell, pin, sense, state, table), ratio in table_ratios.items():
            entry = found.setdefault(cell, [None] * len(anchor_list))
            peak = float(np.max(ratio))
            if peak > 1.0 and (entry[index] is None or away < entry[index]["distance"]):
                entry[index] = {"distance": round(away, 6), "worst_ratio": round(peak, 4),
                                "table": f"{pin} {sense} state {state} {table}",
                                "check_shift": list(map(float, label))}
    return found


def covered(store, cell, shift):
    """None where the cell's model reaches the shift, else the check miss that rules it out."""
    anchor_list = store.meta["anchors_mv_mv_nm"]
    index = surrogate.nearest_anchor(anchor_list, shift)
    miss = store.meta.get("reach", {}).get(cell, [None] * len(anchor_list))[index]
    if miss is None or distance(shift, anchor_list[index]) < miss["distance"]:
        return None
    return miss


def build(engine, store, cells, log=print, max_anchors=MAX_ANCHORS, checks=None):
    """Add anchors at the worst-missed check shift until every check meets half the bound."""
    reference = np.array(store.meta["anchors_mv_mv_nm"][0])
    checks = list(validate(CORNERS if checks is None else checks))
    simulated = {}
    history = []
    while True:
        for check in checks:
            label = tuple(np.round(check, 6))
            if label not in simulated:
                simulated[label] = direct(engine, store, units.from_reported(check))
                for (cell, pin, sense, state), counts in simulated[label][1].items():
                    name = f"{cell} {pin} {sense} state {state} checks"
                    spent = store.meta.setdefault("check_runs", {})
                    spent[name] = spent.get(name, 0) + sum(counts.values())
        scores = []
        for check in checks:
            label = tuple(np.round(check, 6))
            table_ratios = ratios(store, simulated[label][0], units.from_reported(check))
            value, where = worst(table_ratios)
            scores.append((value, label, where, table_ratios))
        record = {"anchors": [list(a) for a in store.meta["anchors_mv_mv_nm"]],
                  "checks": [{"shift": list(map(float, label)), "worst_ratio": round(value, 4),
                              "worst_table": " ".join(map(str, where)) if where else None}
                             for value, label, where, _ in scores]}
        history.append(record)
        worst_value, worst_label, worst_where, _ = max(scores, key=lambda item: (item[0], item[1]))
        log(f"anchors {len(store.meta['anchors_mv_mv_nm'])}: worst check {worst_value:.3f} of the bound "
            f"at {worst_label} in {worst_where}")
        if worst_value <= TRIGGER or len(store.meta["anchors_mv_mv_nm"]) >= max_anchors:
            break
        anchor = np.array(worst_label, float)
        record["added"] = {"anchor": list(map(float, anchor)), "reason": f"worst check miss "
                           f"{worst_value:.3f} of the bound in {' '.join(map(str, worst_where))}"}
        add_anchor(engine, store, cells, anchor, log)
        checks = [c for c in checks if tuple(np.round(c, 6)) != worst_label]
        checks += list(validate([nearby(anchor), between(reference, anchor)]))

    anchor_list = store.meta["anchors_mv_mv_nm"]
    store.meta["checks"] = history
    store.meta["check_shifts"] = [list(map(float, c)) for c in checks]
    store.meta["reach"] = reach(scores, anchor_list)
    return store
