import itertools

import numpy as np

from . import characterize, surrogate, units
from .characterize import TIMING
from .train import add_anchor, key

MAX_ANCHORS = 9
TRIGGER = 0.5

# the domain's corners, edge midpoints and face centres are the points farthest
# from an anchor at the centre or at a corner, and a check that becomes an
# anchor is replaced by the point half way back to the reference anchor
LATTICE = [np.array(point) * surrogate.HALF_WIDTH
           for point in itertools.product((-1.0, 0.0, 1.0), repeat=3) if any(point)]
CORNERS = [point for point in LATTICE if np.all(point != 0)]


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


def between(reference, anchor):
    return (np.asarray(reference, float) + np.asarray(anchor, float)) / 2


def families(store, cell, shift):
    """Every arc and side state of a cell as one comparison family each."""
    meta = store.meta["cells"][cell]
    slews = np.array(meta["index_1_ns"]) * 1e-9
    loads = np.array(meta["index_2_pf"]) * 1e-12
    for arc in meta["arcs"]:
        for state_index, state in enumerate(arc["states"]):
            state = tuple(tuple(pair) for pair in state)
            family = characterize.comparison(cell, arc["pin"], arc["sense"], state, state_index, shift, slews, loads)
            yield (cell, arc["pin"], arc["sense"], state_index), family, (len(slews), len(loads))


def direct(engine, store, shifts):
    """Every point of every delay and slew table simulated at each shift itself.

    Cells are the outer loop, so that the engine changes cell once per cell."""
    found = {tuple(np.round(shift, 6)): ({}, {}) for shift in shifts}
    for cell in sorted(store.meta["cells"]):
        for shift in shifts:
            tables, runs = found[tuple(np.round(shift, 6))]
            for where, family, shape in families(store, cell, units.from_reported(shift)):
                results = engine.family(family)
                points = [run[0] for run in family.runs]
                for table in TIMING:
                    tables[where + (table,)] = np.array([results[p][table] for p in points]).reshape(shape)
                runs[where] = dict(family.counts)
    return found


def tied(anchor_list, shift):
    """Every anchor as near the shift as the nearest one."""
    distances = np.array([distance(shift, anchor) for anchor in anchor_list])
    return [int(i) for i in np.nonzero(distances <= distances.min() + 1e-9)[0]]


def ratios(store, simulated, shift, index):
    """|predicted - simulated| over 5 % or 2 ps, whichever is larger, per table, from one anchor."""
    anchor_list = store.meta["anchors_mv_mv_nm"]
    target = shift.reported()
    out = {}
    for (cell, pin, sense, state, table), values in simulated.items():
        predicted = surrogate.predict(store.arrays[key(cell, pin, sense, state, table, index)],
                                      anchor_list[index], target)
        bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(values), characterize.ARC_ERROR_PS * 1e-12)
        out[(cell, pin, sense, state, table)] = np.abs(predicted - values) / bound
    return out


def worst(table_ratios):
    """The largest ratio and the table that holds it. A tie keeps the first in sorted order."""
    best = (0.0, None)
    for where in sorted(table_ratios):
        value = float(np.max(table_ratios[where]))
        if value > best[0]:
            best = (value, where)
    return best


def distance(first, second):
    return float(np.linalg.norm(surrogate.normalise(first) - surrogate.normalise(second)))


def ownership(scores):
    """For every check, each equally near anchor's worst ratio per cell, with its table."""
    owned = []
    for _, label, _, per_anchor in scores:
        entry = {"shift": list(map(float, label)), "anchors": {}}
        for index, table_ratios in per_anchor.items():
            cells = {}
            for (cell, pin, sense, state, table), ratio in table_ratios.items():
                peak = float(np.max(ratio))
                if peak >= cells.get(cell, {"ratio": -1.0})["ratio"]:
                    cells[cell] = {"ratio": round(peak, 4), "table": f"{pin} {sense} state {state} {table}"}
            entry["anchors"][str(index)] = cells
        owned.append(entry)
    return owned


def covered(store, cell, shift):
    """None where the cell's model reaches the shift, else the check that rules it out.

    The error of a quadratic model grows with the cube of the distance from its
    anchor, so the check of the same anchor that lies nearest in direction is
    scaled by (distance of the shift / distance of the check) cubed. A cell
    whose scaled ratio passes 1 is left out."""
    if "ownership" not in store.meta:
        # trained without checks, as the CI sample is for the rebuilt comparison
        return None
    anchor_list = store.meta["anchors_mv_mv_nm"]
    index = surrogate.nearest_anchor(anchor_list, shift)
    offset = surrogate.normalise(shift) - surrogate.normalise(anchor_list[index])
    away = float(np.linalg.norm(offset))
    if away < 1e-9:
        return None
    best = None
    for check in store.meta.get("ownership", []):
        found = check["anchors"].get(str(index), {}).get(cell)
        if found is None:
            continue
        towards = surrogate.normalise(check["shift"]) - surrogate.normalise(anchor_list[index])
        cosine = float(offset @ towards / (away * np.linalg.norm(towards)))
        if best is None or cosine > best[0] + 1e-12:
            best = (cosine, float(np.linalg.norm(towards)), check["shift"], found)
    if best is None:
        return {"check_shift": None, "estimate": float("inf"), "worst_ratio": None,
                "table": "no check of this anchor"}
    cosine, reach, check_shift, found = best
    estimate = found["ratio"] * (away / reach) ** 3
    if estimate <= 1.0:
        return None
    return {"check_shift": check_shift, "estimate": round(estimate, 4), "worst_ratio": found["ratio"],
            "table": found["table"]}


def build(engine, store, cells, log=print, max_anchors=MAX_ANCHORS, checks=None):
    """Add anchors at the worst-missed check shift until every check meets half the bound."""
    reference = np.array(store.meta["anchors_mv_mv_nm"][0])
    checks = list(validate(LATTICE if checks is None else checks))
    simulated = {}
    history = []
    while True:
        fresh = [check for check in checks if tuple(np.round(check, 6)) not in simulated]
        for label, (tables, runs) in direct(engine, store, fresh).items():
            simulated[label] = (tables, runs)
            for (cell, pin, sense, state), counts in runs.items():
                name = f"{cell} {pin} {sense} state {state} checks"
                spent = store.meta.setdefault("check_runs", {})
                spent[name] = spent.get(name, 0) + sum(counts.values())
        scores = []
        anchor_list = store.meta["anchors_mv_mv_nm"]
        for check in checks:
            label = tuple(np.round(check, 6))
            per_anchor = {index: ratios(store, simulated[label][0], units.from_reported(check), index)
                          for index in tied(anchor_list, check)}
            value, where = max((worst(table_ratios) for table_ratios in per_anchor.values()),
                               key=lambda item: item[0])
            scores.append((value, label, where, per_anchor))
        record = {"anchors": [list(a) for a in anchor_list],
                  "checks": [{"shift": list(map(float, label)), "worst_ratio": round(value, 4),
                              "worst_table": " ".join(map(str, where)) if where else None,
                              "anchors": sorted(per_anchor)}
                             for value, label, where, per_anchor in scores]}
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
        checks += list(validate([between(reference, anchor)]))

    anchor_list = store.meta["anchors_mv_mv_nm"]
    store.meta["checks"] = history
    store.meta["check_shifts"] = [list(map(float, c)) for c in checks]
    store.meta["ownership"] = ownership(scores)
    return store
