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

XOR2 = "sky130_fd_sc_hd__xor2_1"

# where the ss_drift delay nears zero and the bound falls to its 2 ps floor, midway in the kit's last
# slew interval and first load interval, and midway in the same corner of the grid judged at the served dies
POINTS = [Point(XOR2, "B", (("A", 1),), 4.1935e-9, 0.60125e-15),
          Point(XOR2, "B", (("A", 1),), 4.79842e-9, 0.5506275e-15)]


def _ss_drift_fall(folder, point):
    base = bases.BASES["ss"]
    bench = Bench([XOR2], folder, **base.engine_options())
    return bench.pulse(point, corners(base.limits)["ss_drift"], 1 / 64, "negative_unate")["fall"]["delay"]


def liberty_fall(store, shift, point):
    """xor2_1 B cell_fall with A high from the base's surrogate, read bilinearly as OpenSTA reads it."""
    meta = store.meta["cells"][XOR2]
    group = next(group for group in library.predict_cell(store, XOR2, shift)["arcs"]
                 if group.pin == "B" and group.sense == "negative_unate")
    table = Table(np.array(meta["index_1_ns"]) * 1e-9, np.array(meta["index_2_pf"]) * 1e-12, group.tables["cell_fall"])
    return interpolate(table, point.slew, point.load)


def test_the_second_point_lies_between_grid_points():
    slews, loads = grids.load(XOR2, bases.BASES["ss"])
    assert slews[-2] < POINTS[1].slew < slews[-1]
    assert loads[0] < POINTS[1].load < loads[1]


@pytest.mark.parametrize("point", POINTS, ids=["kit_interval", "served_interval"])
def test_ss_drift_between_grid_points(tmp_path, point):
    base = bases.BASES["ss"]
    context = multiprocessing.get_context("spawn")
    os.environ["OMP_NUM_THREADS"] = "1"
    with context.Pool(1) as pool:
        simulated = pool.apply(_ss_drift_fall, (str(tmp_path), point))
    predicted = liberty_fall(Store.load(base.surrogate), corners(base.limits)["ss_drift"], point)
    assert abs(predicted - simulated) <= bound(simulated), (predicted * 1e12, simulated * 1e12)
