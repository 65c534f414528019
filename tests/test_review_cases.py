import numpy as np
import pytest

from icon_drift import library, liberty, surrogate, units
from icon_drift.characterize import bound
from icon_drift.cli import SURROGATE, corners
from icon_drift.testbench import Point

NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(scope="module")
def store():
    return surrogate.Store.load(SURROGATE)


def fraction_of(store, cell, pin):
    family = next(name for name in store.meta["runs"] if name.startswith(f"{cell} {pin} "))
    return store.meta["runs"][family]["fraction"]


def test_design_review_o1_case(bench, store):
    """nand3_1 C to Y cell_fall at 1.5 ns and 0.5 fF on the die (-60, +60, -10)."""
    shift = units.from_reported([-60.0, 60.0, -10.0])
    point = Point(NAND3, "C", (("A", 1), ("B", 1)), 1.5e-9, 0.5e-15)
    simulated = bench.pulse(point, shift, fraction_of(store, NAND3, "C"), "negative_unate")["fall"]["delay"]
    predicted = library.predict_cell(store, NAND3, shift)
    meta = store.meta["cells"][NAND3]
    i = int(np.argmin(np.abs(np.array(meta["index_1_ns"]) - 1.5)))
    j = int(np.argmin(np.abs(np.array(meta["index_2_pf"]) - 0.0005)))
    tables = {group.pin: group.tables for group in predicted["arcs"]}
    value = tables["C"]["cell_fall"][i, j]
    error = abs(value - simulated)
    assert error <= bound(simulated), (
        f"predicted {value * 1e12:.2f} ps, simulated {simulated * 1e12:.2f} ps, "
        f"{error / bound(simulated):.2f} of the bound")


def test_the_study_error_at_one_point_holds_at_half_the_step(bench, store, tmp_path):
    """A second simulation at half the family's step confirms the study's figure at one point."""
    shift = corners()["drift_a"]
    path = library.write_library(store, shift, tmp_path / "drift_a.lib")
    table = liberty.read_tables(path, NAND3)["A/negative_unate"]["cell_fall"]
    i, j = 5, 5
    slew, load = table.index_1[i] * 1e-9, table.index_2[j] * 1e-12
    point = Point(NAND3, "A", (("B", 1), ("C", 1)), slew, load)
    fraction = fraction_of(store, NAND3, "A")
    written = table.values[i, j] * 1e-9
    errors = []
    for step in (fraction, fraction / 2):
        simulated = bench.pulse(point, shift, step, "negative_unate")["fall"]["delay"]
        errors.append((written - simulated) / bound(simulated))
    assert abs(errors[0]) <= 1.0
    assert abs(errors[0] - errors[1]) < 1 / 50


# dies where the first build's reach rule wrote both cells though no check lay in
# that direction, kept as cases of the field at the grid's slowest input and smallest load
REVIEW_DIES = [(0.0, -65.0, 6.0), (0.0, -40.0, 9.0)]


@pytest.mark.parametrize("die", REVIEW_DIES, ids=str)
@pytest.mark.parametrize("cell, pin, side", [(NAND3, "C", (("A", 1), ("B", 1))),
                                             ("sky130_fd_sc_hd__inv_1", "A", ())])
def test_a_review_die_is_written_and_accurate(bench, store, tmp_path, die, cell, pin, side):
    shift = units.from_reported(die)
    path = library.write_library(store, shift, tmp_path / "die.lib", log=lambda line: None)
    table = liberty.read_tables(path, cell)[f"{pin}/negative_unate"]["cell_fall"]
    i = int(np.argmin(np.abs(np.array(table.index_1) - 1.5)))
    j = int(np.argmin(np.abs(np.array(table.index_2) - 0.0005)))
    point = Point(cell, pin, side, table.index_1[i] * 1e-9, table.index_2[j] * 1e-12)
    simulated = bench.pulse(point, shift, fraction_of(store, cell, pin), "negative_unate")["fall"]["delay"]
    value = table.values[i, j] * 1e-9
    assert abs(value - simulated) <= bound(simulated), (
        f"{cell} at {shift.label()}: written {value * 1e12:.2f} ps, simulated {simulated * 1e12:.2f} ps, "
        f"{abs(value - simulated) / bound(simulated):.2f} of the bound")
