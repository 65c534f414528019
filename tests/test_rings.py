import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from icon_drift import devices, kit, liberty, library, rings, surrogate, units
from icon_drift.libfile import LibertyFile
from icon_drift.rings import Family, Ring, RingError, Run
from icon_drift.spice import SpiceError

from misses import listed_miss
from sessions import ring_session_json

ROOT = Path(__file__).resolve().parent.parent
SURROGATE = ROOT / "models" / "surrogate.npz"
LIMITS = ROOT / "signoff" / "icon_drift.limits.toml"
INV = "sky130_fd_sc_hd__inv_1"

# made-up sensitivities near the measured ones, per mV, per mV and per nm, with a bend in dVthp on PPASS_I
SLOPES = np.array([[-0.9e-3, -0.7e-3, -6.9e-3],
                   [-10e-3, -1e-3, -52e-3],
                   [-0.6e-3, -6.4e-3, -6.5e-3]])
BASE = np.array([994e6, 69.6e6, 315.6e6])
BEND = -2e-5


def made_up(points):
    points = np.atleast_2d(np.asarray(points, dtype=float))
    bend = np.zeros((len(points), 3))
    bend[:, 1] = BEND * points[:, 0] ** 2
    return BASE * np.exp(points @ SLOPES.T + bend)


def chip_at(position):
    return made_up([position])[0]


def sine_waves(period, step, count=3, length=None, supply=1.8):
    """Node waveforms of a ring sampled on a uniform grid."""
    length = length or 8 * period
    time = np.arange(0.0, length, step)
    waves = [0.5 * supply * (1 + np.sin(2 * np.pi * time / period - 2 * np.pi * k / count)) for k in range(count)]
    return time, waves


def test_the_deck_template_opens_with_a_title_line():
    assert rings.DECK.read_text().startswith("* ")


def test_the_deck_uses_the_inverter_sizes_of_the_kit_and_the_drift_devices():
    sizes = rings.inverter_sizes()
    assert sizes == {"nfet": "w=650000u l=150000u", "pfet": "w=1e+06u l=150000u"}
    lines = rings.deck(Ring("PPASS_I"), ["* models"], [Path("/nowhere/devices.sp")], sizes=sizes)
    text = "\n".join(lines)
    assert lines[0].startswith("* ")
    assert "{" not in text.replace("{vdd}", "")
    assert text.count(f"{kit.PFET}{devices.DRIFT_SUFFIX} w=1e+06u l=150000u") == 4
    assert len([line for line in lines if line.startswith("xstage")]) == rings.STAGES
    assert all(f"ring_ppass_i" in line for line in lines if line.startswith("xstage"))


def test_the_start_leaves_one_pair_of_equal_neighbours():
    ic = next(line for line in rings.ring_lines(Ring("STD"), 1.8) if line.startswith(".ic"))
    levels = [float(term.split("=")[1]) for term in ic.split()[1:]]
    equal = [k for k in range(len(levels)) if levels[k] == levels[(k + 1) % len(levels)]]
    assert len(levels) == rings.STAGES and equal == [rings.STAGES - 1]


@pytest.mark.parametrize("stages", [18, 1])
def test_an_even_or_tiny_ring_is_refused(stages):
    with pytest.raises(RingError, match="odd count"):
        rings.ring_lines(Ring("STD", stages), 1.8)


def test_a_period_is_measured_between_interpolated_crossings():
    period, step = 1e-9, 1.3e-12
    time, waves = sine_waves(period, step)
    found, spread = rings.ring_period(time, waves, 1.8, step, "STD at test")
    assert found == pytest.approx(period, rel=1e-6)
    assert spread < 1e-5


@pytest.mark.parametrize("offset, rejected", [(0.0, True), (0.5e-6, True), (2e-6, False)])
def test_a_period_that_is_a_whole_number_of_steps_is_rejected(offset, rejected):
    step = 20e-12
    period = (57 + offset) * step
    time, waves = sine_waves(period, step)
    if rejected:
        with pytest.raises(RingError, match="whole number of steps"):
            rings.ring_period(time, waves, 1.8, step, "STD at test")
    else:
        assert rings.ring_period(time, waves, 1.8, step, "STD at test")[0] / step == pytest.approx(57 + offset,
                                                                                                abs=1e-7)


def test_a_ring_that_does_not_oscillate_fails_naming_ring_and_shift():
    time = np.linspace(0, 1e-8, 1000)
    waves = [np.full_like(time, 1.8), np.zeros_like(time)]
    with pytest.raises(RingError, match=r"PPASS_I at \(\+45 mV.*does not oscillate"):
        rings.ring_period(time, waves, 1.8, 1e-11, "PPASS_I at (+45 mV, -35 mV, +7 nm)")


def test_too_few_crossings_fail():
    period, step = 1e-9, 1.3e-12
    needed = rings.SETTLE_PERIODS + rings.COUNTED_PERIODS + 1
    time, waves = sine_waves(period, step, length=(needed - 0.7) * period)
    with pytest.raises(RingError, match="too few crossings"):
        rings.ring_period(time, waves, 1.8, step, "STD at test")
    time, waves = sine_waves(period, step, length=(needed + 0.3) * period)
    assert rings.ring_period(time, waves, 1.8, step, "STD at test")[0] == pytest.approx(period, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "none", "time"])
def test_a_garbled_run_fails(garble):
    period, step = 1e-9, 1.3e-12
    time, waves = sine_waves(period, step)
    if garble == "nan":
        waves[1][len(time) // 2] = np.nan
    elif garble == "short":
        waves[2] = waves[2][:-5]
    elif garble == "none":
        waves = []
    else:
        time = time[::-1]
    with pytest.raises(RingError):
        rings.ring_period(time, waves, 1.8, step, "STD at test")


class MissingVector:
    def alter(self, parameters):
        pass

    def tran(self, step, stop, max_step):
        pass

    def vector(self, name):
        if name == "v(n7)":
            raise SpiceError(f"no vector {name} in plot tran1")
        time, waves = sine_waves(1e-9, 1.3e-12, count=1)
        return time if name == "time" else waves[0]


def test_a_missing_vector_fails():
    run = Run(Ring("STD"), "STD at test", (), 1.3e-12, 6e-9, 1.8)
    with pytest.raises(SpiceError, match="n7"):
        rings._measure(MissingVector(), run)


def test_the_chip_of_a_corner_reaches_the_deck_through_units():
    parameters = {"drift_dvthp": 0.045, "drift_dvthn": -0.035, "drift_dl": 7e-9}
    die = rings.chip_die(units.from_corner(parameters).spice(), "chip")
    assert dict(die.parameters) == pytest.approx(parameters, rel=1e-12)
    assert die.position == pytest.approx((45.0, -35.0, 7.0))


def test_the_truth_is_read_apart_from_units(monkeypatch):
    parameters = {"drift_dvthp": -0.040, "drift_dvthn": 0.050, "drift_dl": -8e-9}
    assert rings.corner_truth(parameters) == pytest.approx([-40.0, 50.0, -8.0])
    monkeypatch.setattr(units, "length", lambda value, unit, target: 1e-3 * value)
    assert rings.corner_truth(parameters) == pytest.approx([-40.0, 50.0, -8.0])


def test_the_drift_wrappers_are_found_through_the_file_that_includes_them(tmp_path):
    netlist = tmp_path / "inv_1.sp"
    netlist.write_text(devices.drift_devices())
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* the cells of bench rings\n.include "{netlist}"\n')
    assert rings.check_netlist(cells) == cells


def test_a_netlist_without_both_drift_wrappers_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".subckt {kit.NFET}{devices.DRIFT_SUFFIX} d g s b\n.ends\n")
    with pytest.raises(RingError, match="pfet"):
        rings.check_netlist(netlist)


def test_the_difference_steps_turn_inwards_at_the_domain_edge():
    inside = rings.difference_points(np.array([0.0, 0.0, 0.0]))
    edge = rings.difference_points(np.array([65.0, -65.0, 12.0]))
    assert [p[a] for a, p in enumerate(inside)] == list(rings.DIFFERENCE_STEPS)
    assert [p[a] for a, p in enumerate(edge)] == [65.0 - rings.DIFFERENCE_STEPS[0], -65.0 + rings.DIFFERENCE_STEPS[1],
                                                 12.0 - rings.DIFFERENCE_STEPS[2]]
    for points in (inside, edge):
        assert all(np.all(np.abs(p) <= rings.DOMAIN) for p in points)


def test_the_condition_number_by_equation_5_against_a_hand_calculation():
    matrix = np.array([[2.0, 1.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 4.0]])
    # inverse [[0.5, -0.5, 0], [0, 1, 0], [0, 0, 0.25]]: row sums 3, 1, 4 and 1, 1, 0.25
    assert rings.condition_number(matrix) == pytest.approx(4.0 * 1.0)


def test_the_papers_table_i_gives_39_9_by_equation_5():
    paper = np.array([rings.PAPER_TABLE_I[kind] for kind in rings.RINGS])
    assert round(rings.condition_number(paper), 1) == 39.9


def test_equation_8_and_the_stage_count_by_hand():
    slopes = np.diag([-0.01, -0.005, -0.05])
    sigma = rings.estimation_sigma(slopes, [0.02, 0.01, 0.005])
    assert sigma == pytest.approx([2.0, 2.0, 0.1])
    assert rings.stages_for(4.0) == pytest.approx(4 * rings.STAGES)
    assert rings.stages_for(2.0) == pytest.approx(rings.STAGES)


@pytest.mark.parametrize("values, expected", [([1e-3, -2e-3], 2e-3), ([-2e-3, 1e-3], 2e-3),
                                              ([3e-3, -2e-3], 3e-3), ([-2e-3, 3e-3], 3e-3)])
def test_the_worst_mismatch_is_the_largest_magnitude_in_either_order(values, expected):
    assert rings.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1e-3, np.nan]])
def test_no_mismatch_or_a_non_finite_one_fails(values):
    with pytest.raises(RingError):
        rings.worst(values)


def test_a_chip_inside_the_domain_is_recovered():
    truth = np.array([45.0, -35.0, 7.0])
    recovery = rings.recover(chip_at(truth), made_up)
    assert recovery.reason == "mismatch below target"
    assert recovery.estimate == pytest.approx(truth, abs=0.01)
    assert rings.worst(recovery.iterations[-1].mismatch) < rings.MISMATCH_TARGET


def test_a_chip_at_the_domain_edge_whose_first_estimate_leaves_the_domain_ends_clamped():
    truth = np.array([65.0, 0.0, 0.0])
    slopes, _, _ = rings.sensitivity(made_up, np.zeros(3), made_up([np.zeros(3)])[0])
    first = np.linalg.solve(slopes, np.log(chip_at(truth)) - np.log(made_up([np.zeros(3)])[0]))
    assert first[0] > 65.0
    recovery = rings.recover(chip_at(truth), made_up)
    assert recovery.iterations[1].clamped
    assert np.all(np.abs(recovery.estimate) <= rings.DOMAIN)
    assert recovery.estimate == pytest.approx(truth, abs=0.01)


def test_a_step_inside_the_domain_is_taken_whole():
    step, clamped = rings.step_within(np.eye(3), np.array([10.0, -5.0, 1.0]), np.zeros(3))
    assert step == pytest.approx([10.0, -5.0, 1.0]) and not clamped


def test_a_step_that_leaves_the_domain_is_shortened_along_its_direction():
    step, clamped = rings.step_within(np.eye(3), np.array([130.0, -30.0, 2.0]), np.zeros(3))
    assert clamped and step == pytest.approx([65.0, -15.0, 1.0])


@pytest.mark.parametrize("position, residual", [((32.5, 0.0, 0.0), (130.0, 0.0, 24.0)),
                                                ((32.5, 0.0, 0.0), (65.0, 0.0, 48.0)),
                                                ((-32.5, 0.0, 0.0), (-130.0, 0.0, -24.0))])
def test_the_nearest_edge_shortens_the_step_whichever_axis_it_is(position, residual):
    # dVthp has 32.5 mV of room and dL 12 nm, and in each case one of them takes a quarter of the step
    step, clamped = rings.step_within(np.eye(3), np.array(residual), np.array(position))
    assert clamped and step == pytest.approx(0.25 * np.array(residual))


def test_a_coordinate_held_at_the_edge_leaves_the_others_solved_without_it():
    slopes = np.array([[1.0, 0.5, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]])
    step, clamped = rings.step_within(slopes, np.array([5.0, 2.0, 1.0]), np.array([65.0, 0.0, 0.0]))
    assert clamped and step[0] == 0.0
    assert step[1:] == pytest.approx(np.linalg.lstsq(slopes[:, 1:], [5.0, 2.0, 1.0], rcond=None)[0])


def swapped(original):
    def sensitivity(model, position, frequencies):
        slopes, points, found = original(model, position, frequencies)
        return slopes[:, [1, 0, 2]], points, found
    return sensitivity


def test_swapped_kp_and_kn_columns_give_an_estimate_that_misses(monkeypatch):
    monkeypatch.setattr(rings, "sensitivity", swapped(rings.sensitivity))
    truth = np.array([45.0, -35.0, 7.0])
    recovery = rings.recover(chip_at(truth), made_up)
    assert np.all(np.isfinite(recovery.estimate)) and np.all(np.abs(recovery.estimate) <= rings.DOMAIN)
    assert np.max(np.abs(recovery.estimate[:2] - truth[:2])) > 10.0


def test_a_correction_that_grows_at_every_step_length_keeps_the_estimate_before_it(monkeypatch):
    original = rings.solve_step
    monkeypatch.setattr(rings, "solve_step", lambda slopes, residual: -original(slopes, residual))
    recovery = rings.recover(chip_at(np.array([20.0, -10.0, 3.0])), made_up)
    assert recovery.reason.startswith("the correction grew")
    tried = recovery.iterations[1:]
    assert [item.halvings for item in tried] == list(range(rings.STEP_HALVINGS + 1))
    assert not any(item.kept for item in tried)
    assert np.array_equal(recovery.estimate, recovery.iterations[0].estimate)


def test_a_step_along_the_valley_is_judged_by_its_correction_not_by_the_largest_mismatch():
    # PPASS_I's dL slope outweighs 25 mV of dVthp here, and S steers with that slope 10 % off
    truth = np.array([-40.0, 50.0, -8.0])
    steering = SLOPES.copy()
    steering[1, 2] *= 1.1

    def chip_relative(slopes):
        return lambda points: BASE * np.exp((np.atleast_2d(points) - truth) @ slopes.T)

    start = truth + np.array([-25.0, 0.0, 4.6])
    recovery = rings.recover(BASE, chip_relative(SLOPES), start=start, slopes_model=chip_relative(steering))
    first = recovery.iterations[1]
    assert first.kept and first.halvings == 0
    assert rings.worst(first.mismatch) > rings.worst(recovery.iterations[0].mismatch)
    assert recovery.reason == "mismatch below target"
    assert recovery.estimate == pytest.approx(truth, abs=0.01)


def test_a_step_held_on_every_axis_ends_the_iteration_at_the_vertex():
    vertex = rings.DOMAIN.copy()
    recovery = rings.recover(chip_at(np.array([80.0, 80.0, 15.0])), made_up, start=vertex)
    assert recovery.reason.startswith("every coordinate is held")
    assert len(recovery.iterations) == 1
    assert np.array_equal(recovery.estimate, vertex)


def test_a_step_held_on_two_axes_still_moves_along_the_third():
    vertex = rings.DOMAIN.copy()
    recovery = rings.recover(chip_at(np.array([40.0, 80.0, 15.0])), made_up, start=vertex)
    assert not recovery.reason.startswith("every coordinate is held")
    moved = recovery.iterations[1]
    assert moved.clamped and moved.estimate[0] < vertex[0]
    assert moved.estimate[1:] == pytest.approx(vertex[1:])


def test_each_kept_estimate_carries_the_determinant_of_its_matrix():
    recovery = rings.recover(chip_at(np.array([20.0, -10.0, 3.0])), made_up)
    first = recovery.iterations[0]
    slopes, _, _ = rings.sensitivity(made_up, first.estimate, first.frequencies)
    assert first.determinant == pytest.approx(np.linalg.det(slopes))
    assert recovery.iterations[-1].determinant is None
    assert "det S" in "\n".join(rings.iteration_lines(recovery, rings.Family(None).rings))


def saturating(points):
    # ln f follows tanh of the shift, so Newton from the flat part overshoots
    points = np.atleast_2d(np.asarray(points, dtype=float))
    width = np.array([20.0, 20.0, 4.0])
    return BASE * np.exp((width * np.tanh(points / width)) @ SLOPES.T)


def test_a_step_that_overshoots_is_halved_until_the_correction_shrinks():
    start = np.array([30.0, 0.0, 0.0])
    recovery = rings.recover(saturating([np.zeros(3)])[0], saturating, start=start)
    full = recovery.iterations[1]
    assert full.halvings == 0 and not full.kept
    assert rings.worst(full.mismatch) > rings.worst(recovery.iterations[0].mismatch)
    assert recovery.iterations[2].halvings == 1 and recovery.iterations[2].kept
    assert recovery.reason == "mismatch below target"
    assert recovery.estimate == pytest.approx(np.zeros(3), abs=0.01)


def test_halving_stops_at_the_first_step_length_that_shortens_the_correction(monkeypatch):
    original = rings.solve_step
    monkeypatch.setattr(rings, "solve_step", lambda slopes, residual: 2.5 * original(slopes, residual))
    recovery = rings.recover(chip_at(np.array([20.0, -10.0, 3.0])), made_up)
    assert recovery.reason == "mismatch below target"
    assert {item.halvings for item in recovery.iterations if item.kept} <= {0, 1}


def test_the_iteration_stops_after_ten_steps(monkeypatch):
    original = rings.solve_step
    monkeypatch.setattr(rings, "solve_step", lambda slopes, residual: 0.2 * original(slopes, residual))
    recovery = rings.recover(chip_at(np.array([20.0, -10.0, 3.0])), made_up)
    assert recovery.reason == f"{rings.ITERATIONS} iterations"
    assert len(recovery.iterations) == rings.ITERATIONS + 1


@pytest.mark.parametrize("factor, steps", [(0.99, 0), (1.01, 1)])
def test_the_mismatch_target_stops_the_iteration(factor, steps):
    def linear(points):
        return BASE * np.exp(np.atleast_2d(points) @ SLOPES.T)
    chip = BASE * np.array([1.0, 1 - factor * rings.MISMATCH_TARGET, 1.0])
    recovery = rings.recover(chip, linear)
    assert recovery.reason == "mismatch below target"
    assert len(recovery.iterations) == 1 + steps


def test_a_singular_matrix_still_ends_with_an_estimate():
    def flat(points):
        found = made_up(points)
        found[:, 2] = BASE[2]
        return found
    recovery = rings.recover(chip_at(np.array([20.0, -10.0, 3.0])), flat)
    assert np.all(np.isfinite(recovery.estimate))


def test_no_step_from_a_non_finite_matrix():
    assert rings.solve_step(np.full((3, 3), np.nan), np.ones(3)) is None


class StepEngine:
    """Frequencies whose step error is c h^2 + d h^3, h in periods, by ring."""

    supply = 1.8

    def __init__(self, errors):
        self.errors = errors
        self.runs = []

    def run(self, runs):
        self.runs += runs
        out = []
        for run in runs:
            c, d = self.errors[run.ring.kind]
            h = run.step / run.ring.nominal_period()
            out.append({"period": run.ring.nominal_period() / (1 + c * h ** 2 + d * h ** 3)})
        return out


class RoughEngine:
    """Frequencies smooth in the shift, with a jitter of +-1e-5 alternating from die to die on the
    runs at twice the step only."""

    supply = 1.8

    def __init__(self, family_steps):
        self.family_steps = family_steps

    def run(self, runs):
        out = []
        for run in runs:
            values = dict(run.parameters)
            millivolts = 1e3 * values["drift_dvthp"], 1e3 * values["drift_dvthn"]
            nanometres = 1e9 * values["drift_dl"]
            frequency = 1 / run.ring.nominal_period() * math.exp(
                -0.01 * millivolts[0] - 0.002 * millivolts[1] - 0.05 * nanometres + 1e-4 * millivolts[0] ** 2)
            if run.step > 1.5 * self.family_steps[run.ring.kind]:
                parity = round(millivolts[0] / 0.1 + millivolts[1] / 0.1 + nanometres / 0.025) % 2
                frequency *= 1 + (1e-5 if parity else -1e-5)
            out.append({"period": 1 / frequency})
        return out


def test_roughness_of_an_exact_quadratic_is_nil():
    offsets = np.arange(9) - 4.0
    values = np.exp(np.column_stack([0.3 + 0.01 * offsets - 0.002 * offsets ** 2, -0.5 * offsets]))
    assert rings.roughness(offsets, values) == pytest.approx([0.0, 0.0], abs=1e-12)


@pytest.mark.parametrize("offsets, values", [(np.arange(3.0), np.ones((3, 1))),
                                             (np.arange(5.0), np.ones((4, 1))),
                                             (np.arange(5.0), np.array([[1.0], [1.0], [np.nan], [1.0], [1.0]])),
                                             (np.arange(5.0), np.array([[1.0], [1.0], [0.0], [1.0], [1.0]]))])
def test_roughness_of_too_few_or_garbled_values_fails(offsets, values):
    with pytest.raises(RingError, match="roughness"):
        rings.roughness(offsets, values)


def test_the_extrapolation_carries_a_third_of_the_coarse_runs_roughness():
    steps = {kind: Ring(kind).nominal_period() / 800 for kind in rings.RINGS}
    family = Family(RoughEngine(steps))
    for ring in family.rings:
        family.steps[ring] = steps[ring.kind]
    found = rings.smoothness(family)
    assert found["step"].shape == (3, 3)
    assert np.all(found["step"] < 1e-12)
    assert np.all(found["twice the step"] > 5e-6)
    # (4 f - f (1 + e)) / 3 = f (1 - e / 3)
    assert found["extrapolated"] == pytest.approx(found["twice the step"] / 3, rel=1e-3)


def test_a_frequency_is_extrapolated_from_the_step_and_twice_the_step():
    family = Family(StepEngine({"STD": (400.0, 0.0), "PPASS_I": (0.0, 0.0), "NPASS_I": (900.0, 0.0)}))
    for ring in family.rings:
        family.steps[ring] = ring.nominal_period() / 800
    found = family.frequencies_at([rings.model_die(np.zeros(3))])[0]
    assert found == pytest.approx([1 / ring.nominal_period() for ring in family.rings], rel=1e-12)


def cubic_for(move):
    """The h^3 coefficient at which halving the first step moves the extrapolated frequency by `move`."""
    share = move / (7 / 8 + move)
    return share / (4 / 3 * rings.FIRST_FRACTION ** 3)


@pytest.mark.parametrize("d, halvings", [(cubic_for(0.99 * rings.STEP_MOVE), 0), (cubic_for(1.01 * rings.STEP_MOVE), 1),
                                         (2e4, 2)])
def test_the_step_is_halved_until_halving_it_moves_the_frequency_by_less_than_2e_6(d, halvings):
    family = Family(StepEngine({kind: (400.0, d) for kind in rings.RINGS}))
    family.converge(rings.model_die(np.zeros(3)))
    for ring in family.rings:
        assert family.halvings[ring] == halvings
        assert family.steps[ring] == pytest.approx(rings.FIRST_FRACTION * ring.nominal_period() / 2 ** halvings)
    assert all(abs(move) < rings.STEP_MOVE for _, _, _, move in family.moves[-3:])


def test_a_step_that_never_converges_fails():
    family = Family(StepEngine({kind: (400.0, 1e7) for kind in rings.RINGS}))
    with pytest.raises(RingError, match="halvings"):
        family.converge(rings.model_die(np.zeros(3)))


def test_a_period_is_predicted_from_the_nearest_die_and_the_slopes():
    family = Family(StepEngine({}))
    ring = family.rings[1]
    assert family.predicted(ring, (0.0, 0.0, 0.0)) == ring.nominal_period()
    family.known[ring] = [((0.0, 0.0, 0.0), 70e6), ((40.0, 0.0, 0.0), 47e6)]
    family.slopes = SLOPES
    for order in (family.known[ring], family.known[ring][::-1]):
        family.known[ring] = order
        assert family.predicted(ring, (45.0, 0.0, 0.0)) == pytest.approx(1 / (47e6 * math.exp(-10e-3 * 5)))


def _inverter_tables(folder):
    path = library.write_library(surrogate.Store.load(SURROGATE), units.Shift(), folder / "tt.lib", cells=[INV],
                                 log=lambda line: None)
    tables = liberty.read_tables(path, INV)["A/negative_unate"]
    load = LibertyFile(path).cell(INV).get("pin", "A").number("capacitance")
    return tables, load


def test_the_std_period_by_hand_from_the_inverters_table_delay(tmp_path):
    tables, load = _inverter_tables(tmp_path)
    # each stage drives one inv_1 input; its rise follows the previous stage's fall and the other way round
    fall_slew = tables["fall_transition"].index_1[0]
    for _ in range(100):
        rise_slew = liberty.interpolate(tables["rise_transition"], fall_slew, load)
        fall_slew = liberty.interpolate(tables["fall_transition"], rise_slew, load)
    rise = liberty.interpolate(tables["cell_rise"], fall_slew, load)
    fall = liberty.interpolate(tables["cell_fall"], rise_slew, load)
    by_hand = rings.STAGES * (rise + fall) * 1e-9

    (tmp_path / "devices.sp").write_text(devices.drift_devices())
    ring = Ring("STD")
    with rings.RingEngine(tmp_path, kit.section("tt"), [tmp_path / "devices.sp"], processes=1) as engine:
        step = rings.FIRST_FRACTION * ring.nominal_period()
        stop = (rings.SETTLE_PERIODS + rings.COUNTED_PERIODS + 1 + rings.SPARE_PERIODS) * ring.nominal_period()
        parameters = tuple(sorted(units.Shift().spice().items()))
        simulated = engine.run([Run(ring, "STD at tt", parameters, step, stop, 1.8)])[0]["period"]
    assert abs(by_hand / simulated - 1) < 0.05, (by_hand, simulated)


def ring_bounds():
    """The specification's bounds on a recovered shift, in mV, mV and nm."""
    bounds = {spec["name"]: spec["max"] for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return np.array([bounds["ring_dvthp"], bounds["ring_dvthn"], bounds["ring_dl"]], dtype=float)


@listed_miss("the chip at (+20, +20, -6) recovers at (-8.67, +15.94, -1.60), 28.7 mV off in dVthp, "
             "since the STD frequency is not monotonic in dL and a second die gives the same three "
             "frequencies")
def test_a_chip_past_the_pmos_turnover_is_recovered_within_the_specification(tmp_path):
    bounds = ring_bounds()
    truth = np.array(rings.TURNOVER_DIE)
    with rings.kit_engine(tmp_path, processes=3) as engine:
        recovery = rings.recover_shift(engine, units.from_reported(rings.TURNOVER_DIE))
    error = recovery.estimate - truth
    print("recovered (" + ", ".join(f"{value:+.4f}" for value in recovery.estimate) + "), error ("
          + ", ".join(f"{value:+.4f}" for value in error) + f") mV, mV, nm, {recovery.reason}")
    assert np.all(np.abs(error) <= bounds), (recovery.estimate, error)


def _bench(environment):
    return subprocess.run([sys.executable, "-m", "icon_drift", "rings"], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_the_bench_without_its_environment_fails():
    done = _bench({"PATH": os.environ.get("PATH", "/usr/bin:/bin")})
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert "error" not in done.stdout


def test_the_bench_without_the_corner_shift_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8"}
    done = _bench(environment)
    assert done.returncode != 0 and "SIGNOFF_DRIFT" in done.stderr
    assert "error" not in done.stdout


class MadeUpEngine:
    """An engine whose periods come from the made-up frequencies, with a seed-dependent
    offset after each reload, so the report's plumbing runs without ngspice."""

    supply = 1.8

    def __init__(self, folder, models, netlist_files, temperature=25.0, supply=1.8, processes=None):
        self.runs, self.cpu, self.offset, self.memo, self.ring_cpu = 0, 0.0, {}, {}, {}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def reload(self, ring, models):
        seed = int(models[-1].split("=")[1])
        self.offset[ring] = 0.01 * math.sin(seed * (1 + RINGS_INDEX[ring.kind]))

    def run(self, runs):
        out = []
        for run in runs:
            parameters = dict(run.parameters)
            position = [1e3 * parameters["drift_dvthp"], 1e3 * parameters["drift_dvthn"], 1e9 * parameters["drift_dl"]]
            frequency = made_up([position])[0][RINGS_INDEX[run.ring.kind]] * rings.STAGES / run.ring.stages
            out.append({"period": 1 / (frequency * (1 + self.offset.get(run.ring, 0.0)))})
            self.memo[(run.ring, run.parameters, run.step)] = out[-1]
            self.runs += 1
        return out


RINGS_INDEX = {kind: index for index, kind in enumerate(rings.RINGS)}


def test_the_ring_sigma_from_device_sigmas_by_hand():
    # sqrt((9e-4 * 20)^2 + (7e-4 * 40)^2) / sqrt(19)
    assert rings.ring_sigma_from_devices([-9e-4, -7e-4], [20.0, 40.0]) == pytest.approx(0.0076366, rel=1e-4)
    assert rings.ring_sigma_from_devices([-9e-4, -7e-4], [20.0, 40.0], stages=1) == pytest.approx(0.033287, rel=1e-4)


@pytest.mark.parametrize("slopes, sigmas", [([np.nan, -7e-4], [20.0, 40.0]), ([-9e-4, -7e-4], [-20.0, 40.0]),
                                            ([-9e-4, -7e-4, -1e-3], [20.0, 40.0]), ([-9e-4, -7e-4], [20.0])])
def test_a_ring_sigma_from_garbled_inputs_fails(slopes, sigmas):
    with pytest.raises(RingError, match="ring sigma"):
        rings.ring_sigma_from_devices(slopes, sigmas)


def test_device_thresholds_repeat_with_their_seed_and_differ_between_seeds(tmp_path):
    found = np.array(ring_session_json("rings.device_thresholds(session, [1, 2, 1]).tolist()", tmp_path))
    assert found.shape == (3, 2) and np.all(np.isfinite(found))
    assert found[0] == pytest.approx(found[2], abs=1e-9)
    assert np.all(np.abs(found[0] - found[1]) > 1e-3)


def test_the_report_holds_every_part(tmp_path, monkeypatch):
    monkeypatch.setattr(rings, "RingEngine", MadeUpEngine)
    monkeypatch.setattr(rings, "device_thresholds", lambda session, seeds: np.array(
        [[20.0 * math.sin(seed), 40.0 * math.cos(seed)] for seed in seeds]))
    monkeypatch.setattr(rings, "Session", lambda folder: None)
    monkeypatch.setattr(rings, "corner_offsets", lambda session: (
        np.array([60.7, 44.9, 11.0]), {"dvthp_mv": 60.7, "dvthn_mv": 44.9, "dl_nm": 11.0, "dl_nm_n": 11.0,
                                       "dl_nm_p": 11.0, "vth_p_mv": 70.0, "vth_n_mv": 50.0}, {}))
    path = rings.library_report(tmp_path / "rings.txt", log=lambda line: None)
    text = path.read_text()
    for part in ("Corner offsets", "Frequencies at the reference die", "Single runs", "Sensitivity matrix", "Condition number",
                 "eight corners", "Recovery at drift_a", "1 % high", "negative dL", "17 stages",
                 "mismatch samples", "STD sigma from them and S", "Equation (8)", "Runs and ngspice CPU"):
        assert part in text, part
    assert "the paper's Table I for the same three rings 39.9" in text
    assert text.count("stopped:") == 7


def test_a_chip_at_the_reference_die_needs_no_sensitivities():
    engine = StepEngine({kind: (400.0, 0.0) for kind in rings.RINGS})
    family = Family(engine)
    chip = rings.chip_die({"drift_dvthp": 0.0, "drift_dvthn": 0.0, "drift_dl": 0.0}, "the chip of corner tt")
    measured = rings.prepare(family, chip, log=lambda line: None)
    assert family.slopes is None
    assert measured == pytest.approx([1 / ring.nominal_period() for ring in family.rings], rel=1e-12)
    moved = rings.prepare(Family(StepEngine({kind: (400.0, 0.0) for kind in rings.RINGS})),
                          rings.chip_die({"drift_dvthp": 0.045, "drift_dvthn": -0.035, "drift_dl": 7e-9}, "drift_a"),
                          log=lambda line: None)
    assert np.all(np.isfinite(moved))


class ChipStepEngine(StepEngine):
    """Step errors as StepEngine's, with PPASS_I's h-cubed term larger away from the reference die."""

    def run(self, runs):
        out = []
        for run in runs:
            shifted = any(value != 0.0 for _, value in run.parameters)
            d = 2000.0 if shifted and run.ring.kind == "PPASS_I" else 0.0
            h = run.step / run.ring.nominal_period()
            out.append({"period": run.ring.nominal_period() / (1 + 400.0 * h ** 2 + d * h ** 3)})
        self.runs += runs
        return out


def test_a_ring_that_fails_the_step_check_at_the_chip_has_its_step_halved():
    family = Family(ChipStepEngine({}))
    lines = []
    chip = rings.chip_die({"drift_dvthp": 0.045, "drift_dvthn": -0.035, "drift_dl": 7e-9}, "drift_a")
    rings.prepare(family, chip, log=lines.append)
    halved = {ring.kind: family.halvings[ring] for ring in family.rings}
    assert halved == {"STD": 0, "PPASS_I": 1, "NPASS_I": 0}
    assert len(lines) == 1 and lines[0].startswith("PPASS_I: the check at drift_a failed")
    ppass = family.rings[1]
    assert family.steps[ppass] == pytest.approx(rings.FIRST_FRACTION * ppass.nominal_period() / 2)
