import math

import numpy as np
import pytest

from icon_drift import measure
from icon_drift.spice import MeasureError

NS = 1e-9
VDD = 1.8
THRESHOLDS = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}

# rises, falls and rises again, times in ns
PULSES_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
PULSES_V = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.8])

# falling edge, slow to half swing then fast: 80 % at 0.9 ns, 50 % at 1.5 ns, 20 % at 1.65 ns
FALL_T = np.array([0.0, 0.5, 1.5, 1.75, 3.0]) * NS
FALL_V = np.array([VDD, VDD, VDD / 2, 0.0, 0.0])


@pytest.mark.parametrize("level, after, direction, expected", [
    (0.25, 0.0, 1, 1.25),
    (0.25, 0.0, -1, 3.75),
    (0.25, 2.5, 1, 4.3125),
    (0.75, 1.5, 1, 1.75),
    (0.9, 1.8, 1, 1.9),
])
def test_crossing(level, after, direction, expected):
    assert measure.crossing(PULSES_T, PULSES_V, level, after, direction) == pytest.approx(expected)


def test_crossing_not_before_after():
    assert measure.crossing(PULSES_T, PULSES_V, 0.25, 1.5, 1) == pytest.approx(4.3125)


@pytest.mark.parametrize("level, after, direction", [
    (1.1, 0.0, 1),
    (0.9, 2.5, 1),
    (0.25, 4.5, -1),
    (-0.1, 0.0, -1),
])
def test_no_crossing(level, after, direction):
    with pytest.raises(MeasureError):
        measure.crossing(PULSES_T, PULSES_V, level, after, direction)


def test_falling_edge():
    middle, transition = measure.edge(FALL_T, FALL_V, 0.2 * NS, -1, VDD, THRESHOLDS)
    assert middle == pytest.approx(1.5 * NS, rel=1e-12)
    assert transition == pytest.approx(0.75 * NS, rel=1e-12)


def test_rising_edge():
    # 20 % at 0.9 ns, 50 % at 1.5 ns, 80 % at 1.65 ns
    middle, transition = measure.edge(FALL_T, VDD - FALL_V, 0.2 * NS, 1, VDD, THRESHOLDS)
    assert middle == pytest.approx(1.5 * NS, rel=1e-12)
    assert transition == pytest.approx(0.75 * NS, rel=1e-12)


def test_edge_without_transition():
    with pytest.raises(MeasureError):
        measure.edge(FALL_T, FALL_V, 0.2 * NS, 1, VDD, THRESHOLDS)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_settled(level):
    time = np.array([0.0, 1.0, 2.0]) * NS
    toward = 1 if level == 0.0 else -1
    inside = np.full(3, level + toward * 0.0179)
    outside = np.full(3, level + toward * 0.0181)
    assert measure.settled(time, inside, 1.5 * NS, level, VDD, "out") == pytest.approx(level + toward * 0.0179)
    with pytest.raises(MeasureError, match="out has not settled"):
        measure.settled(time, outside, 1.5 * NS, level, VDD, "out")


def test_settled_between_samples():
    # 0.5 of the way from 0.0 to 0.0362 V is 0.0181 V
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError):
        measure.settled(time, np.array([0.0, 0.0362, 0.0362]), 0.5 * NS, 0.0, VDD, "out")
    assert measure.settled(time, np.array([0.0, 0.0358, 0.0358]), 0.5 * NS, 0.0, VDD, "out") == pytest.approx(0.0179)


def test_energy_constant():
    time = np.linspace(0, 1, 11)
    assert measure.energy(time, np.full(11, 2.0), 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)


def test_energy_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    power = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.energy(time, power, 0.0, 3.0) == pytest.approx(1.0, rel=1e-12)
    # the two cut tips each hold 0.5 * 0.5 * 0.5
    assert measure.energy(time, power, 0.5, 1.5) == pytest.approx(0.75, rel=1e-12)
    assert measure.energy(time, power, 0.5, 1.0) == pytest.approx(0.375, rel=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None])
def test_finite_rejects(value):
    with pytest.raises(MeasureError, match="delay"):
        measure.finite(value, "delay")


def test_finite_passes():
    assert measure.finite(-1.5e-12, "delay") == -1.5e-12
