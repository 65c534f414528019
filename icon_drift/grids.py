import json
from pathlib import Path

import numpy as np

from . import characterize, kit, units
from .bases import BASES
from .characterize import Family, TIMING, bound
from .liberty import Table, interpolate, interpolate_grid
from .testbench import Point
from .units import Shift

ROUNDS = 5
GRIDS = Path(__file__).resolve().parent.parent / "models" / "grids"


class GridError(RuntimeError):
    pass


def midpoints(values):
    values = np.asarray(values, float)
    return (values[:-1] + values[1:]) / 2


def served_dies(base):
    """The dies of a base's candidate and offset lattices, where its surrogate's tables are read."""
    lattice = base.lattice()
    return np.concatenate([lattice.candidates, lattice.offsets])


def least_bounds(store, cell, dies, slews, loads):
    """The least bound over the dies at every pair of slews and loads, keyed by (pin, sense, state
    index, table), from the surrogate's tables read bilinearly as a timing tool reads them."""
    # library reads the surrogate, whose training reads the grids
    from . import library
    meta = store.meta["cells"].get(cell)
    if meta is None:
        raise GridError(f"the surrogate holds no cell {cell}, so the dies it serves give no bound")
    grid_slews = np.array(meta["index_1_ns"], float) * 1e-9
    grid_loads = np.array(meta["index_2_pf"], float) * 1e-12
    least = {}
    for die in np.asarray(dies, float).reshape(-1, 3):
        shift = Shift(float(die[0]), float(die[1]), units.length(die[2], "nm", "um"))
        predicted = library.predict_cell(store, cell, shift)
        for (arc, _, _, index), group in zip(library.groups(meta), predicted["arcs"]):
            for table in TIMING:
                values = interpolate_grid(Table(grid_slews, grid_loads, group.tables[table]), slews, loads)
                name = (arc.pin, arc.sense, index, table)
                found = bound(values)
                least[name] = found if name not in least else np.minimum(least[name], found)
    if not least:
        raise GridError(f"{cell}: no die to read the surrogate at")
    return least


def misses(slews, loads, simulated, table, least=None):
    """Midpoints whose bilinear value misses half the bound: (axis rows, axis columns, worst).

    `simulated` maps (slew, load) to the run's tables, on the grid and at every midpoint. `least`,
    where given, maps (slew, load) to the least bound over the dies the surrogate serves, and a
    midpoint is judged against the smaller of that and the bound of its own value, since the
    interpolation error changes little between dies while the bound falls to its floor where
    a delay nears zero."""
    grid = Table(slews, loads, [[simulated[(s, l)][table] for l in loads] for s in slews])
    rows, columns = set(), set()
    worst = (0.0, None)
    slew_axis = [(s, None) for s in slews] + [(s, i) for i, s in enumerate(midpoints(slews))]
    load_axis = [(l, None) for l in loads] + [(l, j) for j, l in enumerate(midpoints(loads))]
    for slew, row in slew_axis:
        for load, column in load_axis:
            if row is None and column is None:
                continue
            value = simulated[(slew, load)][table]
            error = abs(interpolate(grid, slew, load) - value)
            limit = bound(value) if least is None else min(bound(value), least[(slew, load)])
            ratio = error / limit
            if ratio > worst[0]:
                worst = (ratio, (slew, load))
            if ratio > 0.5:
                if row is not None:
                    rows.add(row)
                if column is not None:
                    columns.add(column)
    return rows, columns, worst


def refine(engine, cell, arc_list, slews, loads, rounds=ROUNDS, served=None):
    """Grow the kit's grid by whole rows and columns until every midpoint meets half the bound.

    The runs are at the base's reference die. `served`, where given, is a function of the test
    slews and loads that returns least_bounds over the dies the surrogate serves."""
    slews = [float(s) for s in slews]
    loads = [float(l) for l in loads]
    reference = Shift()
    fractions = {}
    cache = {}
    history = []
    for round_number in range(1, rounds + 1):
        test_slews = sorted(set(slews) | set(midpoints(slews)))
        test_loads = sorted(set(loads) | set(midpoints(loads)))
        add_rows, add_columns = set(), set()
        worst_round = (0.0, None, None)
        least = served(test_slews, test_loads) if served is not None else None
        for arc in arc_list:
            for index, state in enumerate(arc.states):
                name = f"{cell} {arc.pin} {arc.sense} {dict(state)}"
                points = [Point(cell, arc.pin, state, s, l) for s in test_slews for l in test_loads]
                if name not in fractions:
                    family = Family(name, arc.sense, [], characterize.hardest(points, reference))
                    fractions[name] = engine.converge(family)
                missing = [(point, point, reference) for point in points if (name, point) not in cache]
                family = Family(name, arc.sense, missing, None, fractions[name])
                results, error = engine.pulses(arc.sense, missing, fractions[name])
                if error:
                    raise GridError(f"{name}: {error}")
                for point, tables in results.items():
                    cache[(name, point)] = tables
                simulated = {(p.slew, p.load): cache[(name, p)] for p in points}
                for table in TIMING:
                    limits = None
                    if least is not None:
                        try:
                            found = least[(arc.pin, arc.sense, index, table)]
                        except KeyError:
                            raise GridError(f"{name}: the surrogate has no {table} table for this arc") from None
                        limits = {(s, l): found[i, j] for i, s in enumerate(test_slews)
                                  for j, l in enumerate(test_loads)}
                    rows, columns, worst = misses(slews, loads, simulated, table, limits)
                    add_rows |= rows
                    add_columns |= columns
                    if worst[0] > worst_round[0]:
                        worst_round = (worst[0], f"{arc.pin} {arc.sense} {table}", worst[1])
        history.append({
            "round": round_number,
            "slews": len(slews), "loads": len(loads),
            "added_slews": sorted(round(float(midpoints(slews)[i]) * 1e9, 6) for i in add_rows),
            "added_loads": sorted(round(float(midpoints(loads)[j]) * 1e12, 6) for j in add_columns),
            "worst_ratio_to_bound": round(worst_round[0], 4),
            "worst_at": worst_round[1],
            "worst_point_ns_pf": [round(v * f, 6) for v, f in zip(worst_round[2], (1e9, 1e12))]
            if worst_round[2] else None,
        })
        if not add_rows and not add_columns:
            return slews, loads, history
        slew_mid, load_mid = midpoints(slews), midpoints(loads)
        slews = sorted(slews + [float(slew_mid[i]) for i in add_rows])
        loads = sorted(loads + [float(load_mid[j]) for j in add_columns])
    raise GridError(f"{cell}: midpoints still miss half the bound after {rounds} rounds: {history[-1]}")


def path(cell, base=None):
    """The refined grid of a cell at a base corner, models/grids/ for tt and a folder of its own for the others."""
    base = base or BASES["tt"]
    folder = GRIDS if base.default else GRIDS / base.name
    return folder / f"{kit.full_name(cell)}.json"


def save(cell, slews, loads, history, command, runs, base=None, served=None):
    base = base or BASES["tt"]
    target = path(cell, base)
    target.parent.mkdir(parents=True, exist_ok=True)
    record = {
        "generator": command,
        "cell": kit.full_name(cell),
        "base": base.name,
        "served": served,
        "index_1_ns": [round(s * 1e9, 9) for s in slews],
        "index_2_pf": [round(l * 1e12, 9) for l in loads],
        "rounds": history,
        "runs": runs,
    }
    target.write_text(json.dumps(record, indent=1) + "\n")
    return target


def load(cell, base=None):
    base = base or BASES["tt"]
    source = path(cell, base)
    name = base.name
    if not source.is_file():
        raise GridError(f"no refined grid for {kit.full_name(cell)} at base {name}; "
                        f"run icon-drift refine-grid --base {name} {cell}")
    try:
        record = json.loads(source.read_text())
        slews = np.array(record["index_1_ns"], float) * 1e-9
        loads = np.array(record["index_2_pf"], float) * 1e-12
        found = record.get("base", "tt")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise GridError(f"{source} is not a grid file: {error}") from None
    if found != name:
        raise GridError(f"{source} holds the grid of base {found!r}, not {name}")
    if slews.ndim != 1 or loads.ndim != 1 or not (np.all(np.isfinite(slews)) and np.all(np.isfinite(loads))):
        raise GridError(f"{source}: indices must be lists of finite numbers")
    if len(slews) < 2 or len(loads) < 2 or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise GridError(f"{source}: indices must rise strictly and hold two values or more")
    return slews, loads
