import numpy as np
import pytest

from icon_drift import field, surrogate, units
from icon_drift.cli import SURROGATE
from icon_drift.testbench import Point
from icon_drift.train import key

NAND3 = "sky130_fd_sc_hd__nand3_1"
SIDE = (("B", 1), ("C", 1))

# (table, measured figure, output edge, grid indices, axis): a rising output
# answers to the pMOS and a falling one to the nMOS, where each sensitivity is large
POINTS = [
    ("cell_rise", "delay", "rise", (6, 8), 0),
    ("cell_fall", "delay", "fall", (3, 3), 1),
    ("fall_transition", "transition", "fall", (8, 2), 1),
]

# a second simulation of the paper's sensitivity at the reference die: central
# differences of two direct runs at plus and minus 20 mV, where the field's own
# cubic terms keep the secant within a few percent of the gradient
STEP_MV = 20.0
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def store():
    return surrogate.Store.load(SURROGATE)


@pytest.mark.parametrize("table, figure, edge, where, axis", POINTS)
def test_field_sensitivity_matches_central_differences(bench, store, table, figure, edge, where, axis):
    meta = store.meta["cells"][NAND3]
    fraction = store.meta["runs"][f"{NAND3} A negative_unate state 0"]["fraction"]
    i, j = where
    point = Point(NAND3, "A", SIDE, meta["index_1_ns"][i] * 1e-9, meta["index_2_pf"][j] * 1e-12)
    coefficients = store.arrays[key(NAND3, "A", "negative_unate", 0, table)][:, i, j]
    fitted = field.sensitivity(coefficients, np.zeros(3))[axis]
    offset = np.zeros(3)
    offset[axis] = STEP_MV
    up = bench.pulse(point, units.from_reported(offset), fraction, "negative_unate")[edge][figure]
    down = bench.pulse(point, units.from_reported(-offset), fraction, "negative_unate")[edge][figure]
    central = (up - down) / (2 * STEP_MV) * field.HALF_WIDTH[axis]
    assert np.sign(fitted) == np.sign(central)
    assert fitted == pytest.approx(central, rel=TOLERANCE), (table, field.SYMBOLS[axis])
