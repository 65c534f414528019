import json

import numpy as np
import pytest

from icon_drift import bases, grids, library
from icon_drift.grids import GridError
from icon_drift.liberty import Table, interpolate
from icon_drift.surrogate import Store
from icon_drift.units import Shift

SLEWS = [0.01e-9, 0.05e-9, 0.2e-9, 0.6e-9]
LOADS = [0.5e-15, 2e-15, 8e-15]
SLOW = "cell_fall"
FAST = "cell_rise"


def offset(value, ratio):
    """The error that is `ratio` of the bound (5 % or 2 ps, whichever larger) at value + error."""
    relative = ratio * 0.05 * value / (1 - ratio * 0.05)
    return relative if 0.05 * (value + relative) > 2e-12 else ratio * 2e-12


def simulated(**errors):
    """Planes of 100 to 140 ps (5 % governs) and 7 to 9 ps (2 ps governs), on the grid and every midpoint.

    errors maps a table to {(slew, load): ratio of the bound}."""
    slews = sorted(SLEWS + list(grids.midpoints(SLEWS)))
    loads = sorted(LOADS + list(grids.midpoints(LOADS)))
    values = {}
    for slew in slews:
        for load in loads:
            tables = {SLOW: 100e-12 + 0.05 * slew + 1000 * load, FAST: 7e-12 + 0.002 * slew + 100 * load}
            for table, misses in errors.items():
                if (slew, load) in misses:
                    tables[table] += offset(tables[table], misses[(slew, load)])
            values[(slew, load)] = tables
    return values


SLEW_MID = grids.midpoints(SLEWS)
LOAD_MID = grids.midpoints(LOADS)


def test_exact_planes_miss_nothing():
    for table in (SLOW, FAST):
        rows, columns, worst = grids.misses(SLEWS, LOADS, simulated(), table)
        assert (rows, columns) == (set(), set())
        assert worst[0] < 1e-6


@pytest.mark.parametrize("table", [SLOW, FAST])
@pytest.mark.parametrize("sign", [1, -1])
def test_slew_midpoint(table, sign):
    point = (SLEW_MID[1], LOADS[2])
    past = grids.misses(SLEWS, LOADS, simulated(**{table: {point: sign * 0.505}}), table)
    assert past[:2] == ({1}, set())
    assert past[2][0] == pytest.approx(0.505, rel=1e-6)
    inside = grids.misses(SLEWS, LOADS, simulated(**{table: {point: sign * 0.495}}), table)
    assert inside[:2] == (set(), set())


@pytest.mark.parametrize("table", [SLOW, FAST])
def test_load_midpoint(table):
    point = (SLEWS[0], LOAD_MID[0])
    assert grids.misses(SLEWS, LOADS, simulated(**{table: {point: 0.505}}), table)[:2] == (set(), {0})
    assert grids.misses(SLEWS, LOADS, simulated(**{table: {point: 0.495}}), table)[:2] == (set(), set())


def test_centre_midpoint_adds_both():
    point = (SLEW_MID[2], LOAD_MID[1])
    assert grids.misses(SLEWS, LOADS, simulated(**{SLOW: {point: 0.505}}), SLOW)[:2] == ({2}, {1})
    assert grids.misses(SLEWS, LOADS, simulated(**{SLOW: {point: 0.495}}), SLOW)[:2] == (set(), set())


def test_two_ps_floor():
    # 0.99 ps on a 7.2 ps value is 14 %, yet under half of 2 ps
    point = (SLEW_MID[0], LOADS[1])
    values = simulated(**{FAST: {point: 0.495}})
    assert values[point][FAST] < 20e-12
    assert grids.misses(SLEWS, LOADS, values, FAST)[:2] == (set(), set())


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_worst_in_either_order(first, second):
    early, late = (SLEWS[0], LOAD_MID[0]), (SLEW_MID[2], LOAD_MID[1])
    rows, columns, worst = grids.misses(SLEWS, LOADS, simulated(**{SLOW: {early: first, late: second}}), SLOW)
    assert (rows, columns) == ({2}, {0, 1})
    assert worst[0] == pytest.approx(0.9, rel=1e-6)
    assert worst[1] == (early if first > second else late)


def everywhere(value):
    return {point: value for point in simulated()}


@pytest.mark.parametrize("ratio, added", [(0.505, {1}), (0.495, set())])
def test_a_least_bound_at_another_die_governs(ratio, added):
    # 1.5 ps off a 114 ps value is 0.26 of its own bound, and `ratio` of a 3 ps bound at another die
    point = (SLEW_MID[1], LOADS[2])
    values = simulated(**{SLOW: {point: 0.0}})
    values[point][SLOW] += ratio * 3e-12
    assert grids.misses(SLEWS, LOADS, values, SLOW)[:2] == (set(), set())
    least = everywhere(3e-12)
    rows, columns, worst = grids.misses(SLEWS, LOADS, values, SLOW, least)
    assert (rows, columns) == (added, set())
    assert worst[0] == pytest.approx(ratio, rel=1e-6)


def test_a_wider_bound_at_another_die_loosens_nothing():
    point = (SLEW_MID[1], LOADS[2])
    values = simulated(**{SLOW: {point: 0.505}})
    assert grids.misses(SLEWS, LOADS, values, SLOW, everywhere(1e-9))[:2] == ({1}, set())


def test_a_missing_least_bound_fails():
    least = everywhere(3e-12)
    del least[(SLEW_MID[1], LOADS[2])]
    with pytest.raises(KeyError):
        grids.misses(SLEWS, LOADS, simulated(), SLOW, least)


INV = "sky130_fd_sc_hd__inv_1"
FAST_DIE = [-65.0, -65.0, -12.0]
SLOW_DIE = [65.0, 65.0, 12.0]


@pytest.fixture(scope="module")
def tt_store():
    return Store.load(bases.BASES["tt"].surrogate)


def test_least_bounds_take_the_least_die_in_either_order(tt_store):
    slews, loads = [0.03e-9, 1.1e-9, 2.4e-9], [0.0007e-12, 0.09e-12]
    one = grids.least_bounds(tt_store, INV, [FAST_DIE], slews, loads)
    other = grids.least_bounds(tt_store, INV, [SLOW_DIE], slews, loads)
    both = grids.least_bounds(tt_store, INV, [FAST_DIE, SLOW_DIE], slews, loads)
    swapped = grids.least_bounds(tt_store, INV, [SLOW_DIE, FAST_DIE], slews, loads)
    for name in both:
        assert both[name].shape == (3, 2)
        assert np.array_equal(both[name], np.minimum(one[name], other[name]))
        assert np.array_equal(both[name], swapped[name])
    assert not np.array_equal(one[("A", "negative_unate", 0, "cell_rise")],
                              other[("A", "negative_unate", 0, "cell_rise")])


def test_least_bound_reads_the_surrogate_as_a_tool_does(tt_store):
    meta = tt_store.meta["cells"][INV]
    shift = Shift(SLOW_DIE[0], SLOW_DIE[1], SLOW_DIE[2] / 1000)
    group = library.predict_cell(tt_store, INV, shift)["arcs"][0]
    table = Table(np.array(meta["index_1_ns"]) * 1e-9, np.array(meta["index_2_pf"]) * 1e-12, group.tables["cell_rise"])
    found = grids.least_bounds(tt_store, INV, [SLOW_DIE], [1.1e-9], [0.09e-12])
    expected = max(0.05 * abs(interpolate(table, 1.1e-9, 0.09e-12)), 2e-12)
    assert found[(group.pin, group.sense, 0, "cell_rise")][0, 0] == pytest.approx(expected, rel=1e-12)


def test_least_bounds_of_a_cell_the_surrogate_lacks_fail(tt_store):
    with pytest.raises(GridError, match="no cell"):
        grids.least_bounds(tt_store, "sky130_fd_sc_hd__nokit_1", [FAST_DIE], [1e-10], [1e-15])


def test_the_served_dies_lie_in_the_bases_domain():
    for name, base in bases.BASES.items():
        dies = grids.served_dies(base)
        assert len(dies) == 196
        assert dies[:, 2].min() == base.length_domain[0] and dies[:, 2].max() == 12.0
        assert np.abs(dies[:, :2]).max() == 65.0


@pytest.fixture
def grid_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(grids, "GRIDS", tmp_path)
    return tmp_path


def test_round_trip(grid_folder):
    slews = [0.01e-9, 0.0275e-9, 0.05e-9, 1.5e-9]
    loads = [0.0005e-12, 0.00089e-12, 0.1e-12]
    history = [{"round": 1, "slews": 3, "loads": 2}]
    target = grids.save("nand3_1", slews, loads, history, "icon-drift refine-grid nand3_1", 42)
    assert target.parent == grid_folder
    record = json.loads(target.read_text())
    assert record["cell"] == "sky130_fd_sc_hd__nand3_1"
    assert record["rounds"] == history and record["runs"] == 42
    loaded_slews, loaded_loads = grids.load("nand3_1")
    assert loaded_slews == pytest.approx(slews, rel=1e-9)
    assert loaded_loads == pytest.approx(loads, rel=1e-9)


def test_missing(grid_folder):
    with pytest.raises(GridError, match="nand3_1"):
        grids.load("nand3_1")


def write(cell, text):
    grids.path(cell).write_text(text)


@pytest.mark.parametrize("text", [
    "{not json",
    "",
    "[0.01, 0.05]",
    json.dumps({"index_1_ns": [0.01, 0.05]}),
    json.dumps({"index_1_ns": ["fast", "slow"], "index_2_pf": [0.001, 0.01]}),
])
def test_garbled(grid_folder, text):
    write("inv_1", text)
    with pytest.raises(GridError):
        grids.load("inv_1")


@pytest.mark.parametrize("slews, loads", [
    ([0.01, 0.05, 0.05], [0.001, 0.01]),
    ([0.05, 0.01], [0.001, 0.01]),
    ([0.01, 0.05], [0.01, 0.001]),
    ([0.01, 0.05], [0.001, 0.01, 0.0099]),
    ([0.01], [0.001, 0.01]),
])
def test_indices_must_rise(grid_folder, slews, loads):
    write("inv_1", json.dumps({"index_1_ns": slews, "index_2_pf": loads}))
    with pytest.raises(GridError):
        grids.load("inv_1")


def test_scalar_index(grid_folder):
    write("inv_1", json.dumps({"index_1_ns": 0.05, "index_2_pf": [0.001, 0.01]}))
    with pytest.raises(GridError):
        grids.load("inv_1")


def test_nan_index(grid_folder):
    write("inv_1", '{"index_1_ns": [0.01, NaN, 0.5], "index_2_pf": [0.001, 0.01]}')
    with pytest.raises(GridError):
        grids.load("inv_1")
