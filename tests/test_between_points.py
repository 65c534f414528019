import multiprocessing
import os

import numpy as np
import pytest

from icon_drift import bases, grids, library
from icon_drift.characterize import bound
from icon_drift.liberty import Table, interpolate
from icon_drift.limits import corners
from icon_drift.surrogate import Store
from icon_drift.testbench import Bench, Point
from icon_drift.units import Shift

XOR2 = "sky130_fd_sc_hd__xor2_1"

# where the ss_drift delay nears zero and the bound falls to its 2 ps floor, midway in the kit's last
# slew interval and first load interval, and midway in the same corner of the grid judged at the served dies
SS_POINTS = [Point(XOR2, "B", (("A", 1),), 4.1935e-9, 0.60125e-15),
             Point(XOR2, "B", (("A", 1),), 4.79842e-9, 0.5506275e-15)]

# a tt die with a slow pMOS and a fast nMOS, where the falling output leaves before the slow input
# ends and the delay bends across the slew interval, at the centre of a cell of the reference-die grid,
# and at the centre of the cell of the grid judged at the served dies that misses most at this die
TT_DIE = Shift(65.0, -65.0, 0.009)
TT_POINTS = [Point(XOR2, "B", (("A", 1),), 0.8631e-9, 1.538e-15),
             Point(XOR2, "A", (("B", 1),), 0.8631e-9, 1.538e-15),
             Point(XOR2, "B", (("A", 1),), 0.969214375e-9, 1.34759e-15),
             Point(XOR2, "A", (("B", 1),), 0.969214375e-9, 1.34759e-15)]


def _fall(folder, base_name, shift, point, fraction):
    base = bases.BASES[base_name]
    bench = Bench([XOR2], folder, **base.engine_options())
    return bench.pulse(point, shift, fraction, "negative_unate")["fall"]["delay"]


def simulated_fall(folder, base, shift, point, fraction):
    context = multiprocessing.get_context("spawn")
    os.environ["OMP_NUM_THREADS"] = "1"
    with context.Pool(1) as pool:
        return pool.apply(_fall, (str(folder), base.name, shift, point, fraction))


def liberty_fall(store, shift, point):
    """xor2_1 cell_fall of the point's pin from the base's surrogate, read bilinearly as OpenSTA reads it."""
    meta = store.meta["cells"][XOR2]
    group = next(group for group in library.predict_cell(store, XOR2, shift)["arcs"]
                 if group.pin == point.pin and group.sense == "negative_unate")
    table = Table(np.array(meta["index_1_ns"]) * 1e-9, np.array(meta["index_2_pf"]) * 1e-12, group.tables["cell_fall"])
    return interpolate(table, point.slew, point.load)


def test_the_second_ss_point_lies_between_grid_points():
    slews, loads = grids.load(XOR2, bases.BASES["ss"])
    assert slews[-2] < SS_POINTS[1].slew < slews[-1]
    assert loads[0] < SS_POINTS[1].load < loads[1]


def test_the_served_tt_points_lie_between_grid_points():
    slews, loads = grids.load(XOR2, bases.BASES["tt"])
    for point in TT_POINTS[2:]:
        row, column = np.searchsorted(slews, point.slew), np.searchsorted(loads, point.load)
        assert slews[row - 1] < point.slew < slews[row]
        assert loads[column - 1] < point.load < loads[column]


@pytest.mark.parametrize("point", SS_POINTS, ids=["kit_interval", "served_interval"])
def test_ss_drift_between_grid_points(tmp_path, point):
    base = bases.BASES["ss"]
    shift = corners(base.limits)["ss_drift"]
    simulated = simulated_fall(tmp_path, base, shift, point, 1 / 64)
    predicted = liberty_fall(Store.load(base.surrogate), shift, point)
    assert abs(predicted - simulated) <= bound(simulated), (predicted * 1e12, simulated * 1e12)


@pytest.mark.parametrize("point", TT_POINTS, ids=["B_reference_centre", "A_reference_centre", "B_served_centre",
                                                  "A_served_centre"])
def test_tt_served_die_between_grid_points(tmp_path, point):
    base = bases.BASES["tt"]
    simulated = simulated_fall(tmp_path, base, TT_DIE, point, 1 / 16)
    predicted = liberty_fall(Store.load(base.surrogate), TT_DIE, point)
    assert abs(predicted - simulated) <= bound(simulated), (predicted * 1e12, simulated * 1e12)
