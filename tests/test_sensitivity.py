import numpy as np
import pytest

from icon_drift import surrogate, units
from icon_drift.cli import SURROGATE
from icon_drift.testbench import Point
from icon_drift.train import key

NAND3 = "sky130_fd_sc_hd__nand3_1"
SIDE = (("B", 1), ("C", 1))

# (table, measured figure, output edge, grid indices)
POINTS = [
    ("cell_fall", "delay", "fall", (3, 3)),
    ("cell_rise", "delay", "rise", (6, 8)),
    ("fall_transition", "transition", "fall", (8, 2)),
]

# central differences at half the design step (10 mV, 10 mV, 2 nm), where kL bends
# over the domain, so its tolerance is wider, still far from a factor of 2
STEP = (10.0, 10.0, 2.0)
TOLERANCE = (0.05, 0.05, 0.20)


@pytest.fixture(scope="module")
def store():
    return surrogate.Store.load(SURROGATE)


@pytest.mark.parametrize("table, figure, edge, where", POINTS)
def test_fitted_sensitivities_match_central_differences(bench, store, table, figure, edge, where):
    meta = store.meta["cells"][NAND3]
    family = next(name for name in store.meta["runs"] if name.startswith(f"{NAND3} A "))
    fraction = store.meta["runs"][family]["fraction"]
    i, j = where
    point = Point(NAND3, "A", SIDE, meta["index_1_ns"][i] * 1e-9, meta["index_2_pf"][j] * 1e-12)
    fitted = store.arrays[key(NAND3, "A", "negative_unate", 0, table, 0)][1:4, i, j]
    for axis in range(3):
        offset = np.zeros(3)
        offset[axis] = STEP[axis]
        up = bench.pulse(point, units.from_reported(offset), fraction, "negative_unate")[edge][figure]
        down = bench.pulse(point, units.from_reported(-offset), fraction, "negative_unate")[edge][figure]
        central = (up - down) / (2 * STEP[axis]) * surrogate.HALF_WIDTH[axis]
        assert np.sign(fitted[axis]) == np.sign(central), (table, axis)
        assert fitted[axis] == pytest.approx(central, rel=TOLERANCE[axis]), (table, surrogate.COLUMNS[axis])
