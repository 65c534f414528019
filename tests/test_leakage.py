import math

import pytest

from icon_drift import bases, testbench
from icon_drift.characterize import Engine
from icon_drift.libfile import LibertyFile
from icon_drift.spice import SpiceError
from icon_drift.testbench import Point
from icon_drift.units import Shift, from_reported

INV = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
SHIFTS = {
    "zero": (0, 0, 0),
    "nmos slower": (0, 20, 0),
    "nmos faster": (0, -20, 0),
    "pmos slower": (20, 0, 0),
    "pmos faster": (-20, 0, 0),
    "fast corner": (-65, -65, -6),
}
WHEN = {0: "!A", 1: "A"}

# the fastest and the slowest input of the kit's inv_1 grid, at its smallest load
FAST_INPUT = 0.01e-9
SLOW_INPUT = 1.5e-9
SMALL_LOAD = 0.5e-15


@pytest.fixture(scope="module")
def ff(tmp_path_factory):
    """inv_1 at the ff base in one worker session: leakage by level of A and shift, and the
    energy of both edges at the fast corner."""
    base = bases.base("ff")
    leakage_runs = [((level, name), {"A": level}, from_reported(shift))
                    for level in WHEN for name, shift in SHIFTS.items()]
    corner = from_reported(SHIFTS["fast corner"])
    pulse_runs = [(slew, Point(INV, "A", (), slew, SMALL_LOAD), corner) for slew in (FAST_INPUT, SLOW_INPUT)]
    with Engine([INV], tmp_path_factory.mktemp("ff"), 1, **base.engine_options()) as engine:
        leakage = engine.leakage(INV, leakage_runs)
        energy, error = engine.pulses("negative_unate", pulse_runs, 1 / 32)
    assert error is None, error
    return leakage, energy


def kit_order(cell, name):
    """The cell's leakage states from least to greatest in the kit's Liberty of a base."""
    groups = LibertyFile(bases.base(name).liberty()).cell(cell).all("leakage_power")
    found = {group.value("when"): group.number("value") for group in groups}
    return sorted(found, key=found.get)


def order(leakage, shift):
    return [WHEN[level] for level in sorted(WHEN, key=lambda level: leakage[level, shift])]


def test_a_20_mv_slower_nmos_leaks_less_with_a_low_at_ff(ff):
    leakage, _ = ff
    zero = leakage[0, "zero"]

    # the gmin of 1e-12 S held this move to 0.07 %
    assert leakage[0, "nmos slower"] < 0.95 * zero
    assert leakage[0, "nmos faster"] > zero / 0.95


def test_a_20_mv_slower_pmos_leaks_less_with_a_high_at_ff(ff):
    leakage, _ = ff

    # gate-induced leakage of the off pMOS sets this state at -40 C, so it moves by parts per million
    assert leakage[1, "pmos slower"] < leakage[1, "zero"] < leakage[1, "pmos faster"]


def test_inv_1_leakage_at_ff_keeps_the_kit_order(ff):
    leakage, _ = ff
    assert order(leakage, "zero") == kit_order(INV, "ff")


def test_inv_1_at_the_fast_corner_of_ff_leaks_more_in_the_kit_order_and_draws_ordered_energy(ff):
    leakage, energy = ff
    for level in WHEN:
        assert math.isfinite(leakage[level, "fast corner"])
        assert leakage[level, "fast corner"] > leakage[level, "zero"]
    assert order(leakage, "fast corner") == kit_order(INV, "ff")

    # a slower input keeps both devices on for longer
    for table in ("rise_power", "fall_power"):
        fast, slow = energy[FAST_INPUT][table], energy[SLOW_INPUT][table]
        assert math.isfinite(fast) and math.isfinite(slow)
        assert slow > fast, (table, fast, slow)


def test_a_transient_after_a_leakage_point_at_its_shift_is_bit_identical(bench):
    point = Point(NAND3, "A", (("B", 1), ("C", 1)), 0.28e-9, 8.6e-15)
    shift = from_reported([20, -20, 4])
    before = bench.pulse(point, shift, 1 / 64, "negative_unate")
    bench.leakage(NAND3, {"A": 1, "B": 1, "C": 1}, shift)
    assert bench.pulse(point, shift, 1 / 64, "negative_unate") == before


@pytest.mark.parametrize("assignment", [
    {"A": 0, "B": 1},
    {"A": 0, "B": 1, "C": 1, "D": 0},
    {"A": 2, "B": 1, "C": 1},
    {"A": -1, "B": 1, "C": 1},
    {"A": 0.5, "B": 1, "C": 1},
    {"A": "1", "B": 1, "C": 1},
])
def test_a_leakage_state_off_the_inputs_or_their_levels_fails(bench, assignment):
    with pytest.raises(SpiceError, match="nand3_1: a leakage state"):
        bench.leakage(NAND3, assignment, Shift())


def test_a_refused_leakage_gmin_fails_and_leaves_the_transients_alone(bench, monkeypatch):
    point = Point(NAND3, "A", (("B", 1), ("C", 1)), 0.05e-9, 2e-15)
    before = bench.pulse(point, Shift(), 1 / 32, "negative_unate")
    monkeypatch.setattr(testbench, "LEAKAGE_GMIN", "none")
    with pytest.raises(SpiceError, match="gmin"):
        bench.leakage(NAND3, {"A": 0, "B": 1, "C": 1}, Shift())
    assert bench.pulse(point, Shift(), 1 / 32, "negative_unate") == before
