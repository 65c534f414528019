import numpy as np
import pytest

from icon_drift import basis, characterize, design, field, surrogate, train
from icon_drift.characterize import FamilyError
from icon_drift.testbench import Point

CELL = "sky130_fd_sc_hd__inv_1"
LABEL = train.family_name(CELL, "A", "negative_unate", 0)
POINTS = [Point(CELL, "A", (), slew, load) for slew in (0.01e-9, 1.5e-9) for load in (0.5e-15, 0.18e-12)]
SHAPE = (2, 2)
FRACTION = 0.02
HOT = (48.75, 48.75, 9.0)
REFERENCE = design.key_of((0.0, 0.0, 0.0))


def smooth(x, point):
    """A delay that the 21 terms hold exactly."""
    scale = 1 + 0.5 * point.slew / 1e-9 + 0.3 * point.load / 1e-13
    return 50e-12 * scale * (1 + 0.3 * x[0] - 0.2 * x[1] + 0.1 * x[2] + 0.04 * x[2] ** 4
                             + 0.03 * x[0] * x[1] * x[2] - 0.05 * x[0] ** 3)


def bump(x):
    """A narrow rise at one outer octant check, far from every fit shift of the committed design."""
    return 0.05 * np.exp(-np.sum((x - field.normalise(HOT)) ** 2) / (2 * 0.15 ** 2))


def ripple(x):
    """A response no polynomial of the field follows anywhere."""
    return 0.3 * np.sin(6 * x[0]) * np.cos(5 * x[1]) + 0.2 * np.sin(7 * x[2])


def figures_of(delay):
    rise = {"delay": delay, "transition": 1.5 * delay, "energy": 2e-15 * delay / 50e-12, "charge": 3e-15}
    fall = {"delay": 0.9 * delay, "transition": 1.2 * delay, "energy": 1.5e-15 * delay / 50e-12, "charge": 2e-15}
    return characterize.tables_of({"rise": rise, "fall": fall})


class StandIn:
    """An engine whose figures come from a made-up function of the shift and the point."""

    temperature, supply = 25.0, 1.8

    def __init__(self, delay, fails=()):
        self.delay = delay
        self.fails = list(fails)
        self.calls = []

    def pulses(self, sense, runs, fraction):
        self.calls.append({"fraction": fraction, "keys": [key for key, _, _ in runs],
                           "shifts": [design.key_of(shift.reported()) for _, _, shift in runs]})
        if self.fails and self.fails[0](len(self.calls), fraction):
            return None, f"timestep too small at call {len(self.calls)}"
        return {key: figures_of(self.delay(field.normalise(shift.reported()), point))
                for key, point, shift in runs}, None

    def runs(self):
        return sum(len(call["keys"]) for call in self.calls)

    def shifts(self, calls=None):
        return {shift for call in (self.calls if calls is None else calls) for shift in call["shifts"]}


def family(engine):
    return train.FitFamily(engine, LABEL, "negative_unate", POINTS, SHAPE)


def farthest_free(fit_shifts, taken):
    """The free offset point with the largest distance to its nearest fit shift, found by brute force.

    Several points share that distance for the committed design, and the pick on a tie is
    the smallest in sorted order."""
    taken = {design.key_of(point) for point in taken}
    free = np.array([point for point in design.OFFSETS if design.key_of(point) not in taken])
    gaps = field.normalise(free)[:, None, :] - field.normalise(np.asarray(fit_shifts))[None, :, :]
    reach = np.linalg.norm(gaps, axis=2).min(axis=1)
    tied = [design.key_of(point) for point in free[reach > reach.max() - 1e-9]]
    return min(tied)


def test_the_worst_check_joins_the_fit_and_the_farthest_offset_point_replaces_it():
    engine = StandIn(lambda x, point: smooth(x, point) * (1 + bump(x)))
    _, _, record = family(engine).run(list(design.read()), FRACTION, True)

    assert len(record["additions"]) == 1
    addition = record["additions"][0]
    assert design.key_of(addition["shift"]) == HOT
    assert 0.5 < addition["ratio"] < 2.0
    assert addition["table"] in characterize.TIMING
    assert [design.key_of(shift) for shift in record["fit_shifts"]] == \
        [design.key_of(shift) for shift in design.read()] + [HOT]

    expected = farthest_free([(0.0, 0.0, 0.0)] + list(record["fit_shifts"]), list(design.FIRST_CHECKS))
    checked = {tuple(check["shift"]) for check in record["checks"]}
    first = {design.key_of(point) for point in design.FIRST_CHECKS}
    assert checked == (first - {HOT}) | {expected}
    assert all(check["ratio"] <= design.TRIGGER for check in record["checks"])


def test_the_loop_stops_at_once_when_no_check_misses():
    engine = StandIn(smooth)
    _, coefficients, record = family(engine).run(list(design.read()), FRACTION, True)
    assert record["additions"] == []
    assert len(record["fit_shifts"]) == 30
    assert {tuple(check["shift"]) for check in record["checks"]} == {design.key_of(p) for p in design.FIRST_CHECKS}
    assert max(check["ratio"] for check in record["checks"]) < 1e-6
    assert len(engine.calls) == 2
    assert engine.runs() == (1 + 30 + 12) * len(POINTS)
    assert set(coefficients) == set(characterize.TABLES)


def test_the_loop_stops_after_five_additions_when_every_check_keeps_missing():
    engine = StandIn(lambda x, point: smooth(x, point) * (1 + ripple(x)))
    fitting = family(engine)
    _, _, record = fitting.run(list(design.read()), FRACTION, True)
    assert len(record["additions"]) == design.ADDITIONS == 5
    assert all(addition["ratio"] > design.TRIGGER for addition in record["additions"])
    assert len(record["fit_shifts"]) == 35
    assert max(check["ratio"] for check in record["checks"]) > design.TRIGGER
    assert len(record["checks"]) == 12
    assert fitting.counts["runs"] == 48 * len(POINTS)


@pytest.mark.parametrize("delay", [
    smooth,
    lambda x, point: smooth(x, point) * (1 + bump(x)),
    lambda x, point: smooth(x, point) * (1 + ripple(x)),
])
def test_runs_per_table_point_are_counted_and_stay_within_the_budget(delay):
    engine = StandIn(delay)
    fitting = family(engine)
    _, _, record = fitting.run(list(design.read()), FRACTION, True)
    assert fitting.counts["runs"] == engine.runs()
    per_point = fitting.counts["runs"] // len(POINTS)
    assert per_point * len(POINTS) == fitting.counts["runs"]
    assert per_point == 1 + 30 + 12 + len(record["additions"]) <= 48
    keys = [key for call in engine.calls for key in call["keys"]]
    assert len(keys) == len(set(keys))


def test_every_run_of_the_family_uses_one_fraction():
    engine = StandIn(lambda x, point: smooth(x, point) * (1 + ripple(x)))
    _, _, record = family(engine).run(list(design.read()), FRACTION, True)
    assert {call["fraction"] for call in engine.calls} == {FRACTION}
    assert record["fraction"] == FRACTION
    assert len(engine.calls) == 2 + 5


def test_a_failed_run_reruns_the_whole_family_at_half_the_step():
    # the first batch of checks fails at the full step
    engine = StandIn(lambda x, point: smooth(x, point) * (1 + bump(x)),
                     fails=[lambda call, fraction: call == 2 and fraction == FRACTION])
    fitting = family(engine)
    _, _, record = fitting.run(list(design.read()), FRACTION, True)
    assert record["fraction"] == FRACTION / 2
    assert [call["fraction"] for call in engine.calls[:2]] == [FRACTION, FRACTION]
    rerun = engine.calls[2:]
    assert {call["fraction"] for call in rerun} == {FRACTION / 2}
    assert engine.shifts(rerun[:1]) == {REFERENCE} | {design.key_of(shift) for shift in design.read()}
    assert design.key_of(record["additions"][0]["shift"]) == HOT
    assert fitting.counts["runs"] == sum(len(call["keys"]) for call in rerun)


def test_a_second_failure_raises_family_error():
    engine = StandIn(smooth, fails=[lambda call, fraction: call == 2 or fraction < FRACTION])
    with pytest.raises(FamilyError, match="half"):
        family(engine).run(list(design.read()), FRACTION, True)
    assert [call["fraction"] for call in engine.calls] == [FRACTION, FRACTION, FRACTION / 2]


def test_a_family_that_fails_at_every_step_stops_after_one_rerun():
    engine = StandIn(smooth, fails=[lambda call, fraction: True])
    with pytest.raises(FamilyError, match=LABEL):
        family(engine).run(list(design.read()), FRACTION, True)
    assert [call["fraction"] for call in engine.calls] == [FRACTION, FRACTION / 2]


def flat_but_at_hot(value):
    """Every figure 1 ps at every shift, but the hot check's cell_rise at `value`.

    Every change in the fit runs is then exactly zero and the prediction exactly 1 ps,
    so a value of 2 ps gives a ratio of exactly 0.5 against the 2 ps floor."""
    engine = StandIn(lambda x, point: 1e-12)
    plain = engine.pulses

    def pulses(sense, runs, fraction):
        results, error = plain(sense, runs, fraction)
        for key, _, shift in runs:
            if design.key_of(shift.reported()) == HOT:
                results[key]["cell_rise"] = value
        return results, error
    engine.pulses = pulses
    return engine


def test_a_check_just_past_half_the_bound_joins_the_fit():
    _, _, record = family(flat_but_at_hot(1e-12 + 1.0002e-12)).run(list(design.read()), FRACTION, True)
    assert len(record["additions"]) >= 1
    assert design.key_of(record["additions"][0]["shift"]) == HOT
    assert record["additions"][0]["ratio"] == pytest.approx(0.5001, rel=1e-9)
    assert record["additions"][0]["table"] == "cell_rise"


def test_a_check_at_half_the_bound_does_not_join_the_fit():
    _, _, record = family(flat_but_at_hot(2e-12)).run(list(design.read()), FRACTION, True)
    assert record["additions"] == []
    hot = [check for check in record["checks"] if tuple(check["shift"]) == HOT]
    assert hot[0]["ratio"] == 0.5
    assert hot[0]["table"] == "cell_rise"


def test_a_family_without_checks_runs_only_its_fit_shifts():
    engine = StandIn(lambda x, point: smooth(x, point) * (1 + ripple(x)))
    _, _, record = family(engine).run(list(design.read()), FRACTION, False)
    assert record["checks"] == [] and record["additions"] == []
    assert engine.shifts() == {REFERENCE} | {design.key_of(shift) for shift in design.read()}


class CellStandIn(StandIn):
    """The stand-in engine with a convergence step and leakage, for a whole cell."""

    def __init__(self, delay):
        super().__init__(delay)
        self.converged = []
        self.leaks = []

    def converge(self, converging):
        self.converged.append(converging.name)
        converging.counts["convergence"] = len(converging.hardest)
        return FRACTION

    def leakage(self, cell, runs):
        self.leaks.append(runs)
        return {key: 1e-9 * (1 + 0.1 * field.normalise(shift.reported())[0]) for key, _, shift in runs}


WHOLE = (32.5, 32.5, 12.0)


def committed_meta(fraction):
    # the length column of the surrogate file is in micrometres
    rows = [[p, n, l / 1000] for p, n, l in design.read().tolist()] + [[48.75, 48.75, 0.009]]
    corners = [[p, n, l / 1000] for p, n, l in basis.CORNERS.tolist()] + [[48.75, 48.75, 0.009]]
    return {"generator": "icon-drift library", "cells": {CELL: {"families": {LABEL: {
        "fit_shifts_mv_mv_um": rows, "basis_shifts_mv_mv_um": corners,
        "whole_shifts_mv_mv_um": [[32.5, 32.5, 0.012]], "fraction": fraction}}}}}


def test_train_cell_with_a_committed_fit_set_takes_its_shifts_and_step_and_runs_no_check():
    engine = CellStandIn(lambda x, point: smooth(x, point) * (1 + ripple(x)))
    store = train.new_store("test", design.read())
    committed = committed_meta(0.0125)
    meta = train.train_cell(engine, store, "inv_1", design.read(), committed=committed, grid="kit",
                            log=lambda line: None)

    expected = {design.key_of(shift) for shift in design.read()} | {HOT}
    assert engine.shifts() == {REFERENCE} | expected
    assert not engine.shifts() & ({design.key_of(point) for point in design.FIRST_CHECKS} - {HOT})
    assert {call["fraction"] for call in engine.calls} == {0.0125}
    assert engine.converged == []

    stored = meta["families"][LABEL]
    assert np.allclose(stored["fit_shifts_mv_mv_um"], committed["cells"][CELL]["families"][LABEL]
                       ["fit_shifts_mv_mv_um"], rtol=1e-12, atol=0)
    assert stored["fraction"] == 0.0125
    assert stored["checks"] == [] and stored["additions"] == [] and stored["validation"] == []
    assert np.allclose(stored["basis_shifts_mv_mv_um"], committed["cells"][CELL]["families"][LABEL]
                       ["basis_shifts_mv_mv_um"], rtol=1e-12, atol=0)
    # the reference die, nine basis shifts and one validation grid whole, and 12 sampled points at the 21 others
    assert stored["runs_per_point"] == round(11 + 21 * 12 / 49, 3)
    assert meta["misses"] == []
    assert store.arrays[train.key(CELL, "A", "negative_unate", 0, "cell_rise")].shape == (field.TERMS, 7, 7)


def test_train_cell_without_a_committed_fit_set_converges_and_runs_the_checks():
    engine = CellStandIn(smooth)
    store = train.new_store("test", design.read())
    meta = train.train_cell(engine, store, "inv_1", design.read(), grid="kit", log=lambda line: None)
    assert engine.converged == [LABEL]
    assert {design.key_of(point) for point in design.TABLE_CHECKS} <= engine.shifts()
    stored = meta["families"][LABEL]
    assert len(stored["checks"]) == len(design.TABLE_CHECKS) == 20
    assert stored["validation"][0]["joined"] is False


@pytest.mark.parametrize("damage", ["missing", "rows", "fraction", "empty"])
def test_a_missing_or_garbled_stored_basis_fails(damage):
    committed = committed_meta(0.0125)
    family = committed["cells"][CELL]["families"][LABEL]
    if damage == "missing":
        del family["basis_shifts_mv_mv_um"]
    elif damage == "rows":
        family["whole_shifts_mv_mv_um"] = [[32.5, 32.5]]
    elif damage == "fraction":
        family["fraction"] = 0.0
    else:
        family["basis_shifts_mv_mv_um"] = []
    engine = CellStandIn(smooth)
    with pytest.raises(FamilyError, match="stored basis"):
        train.train_cell(engine, train.new_store("test", design.read()), "inv_1", design.read(),
                         committed=committed, grid="kit", log=lambda line: None)
    assert engine.calls == []


def test_the_surrogate_file_holds_the_length_in_micrometres():
    rows = train.to_file([[45.0, -35.0, 7.0]])
    assert rows[0][:2] == [45.0, -35.0]
    assert rows[0][2] == pytest.approx(0.007, rel=1e-12)
    assert np.allclose(train.from_file(rows), [[45.0, -35.0, 7.0]], rtol=1e-12, atol=0)
    assert isinstance(train.new_store("test", design.read()), surrogate.Store)


class Leakier(CellStandIn):
    """Twice the stand-in's leakage, as a measurement with a lower gmin might give."""

    def leakage(self, cell, runs):
        return {key: 2 * value for key, value in super().leakage(cell, runs).items()}


def test_a_leakage_refit_moves_leakage_alone():
    engine = CellStandIn(smooth)
    store = train.new_store("test", design.read())
    train.train_cell(engine, store, "inv_1", design.read(), grid="kit", log=lambda line: None)
    tables = {name: value.copy() for name, value in store.arrays.items() if "/leakage/" not in name}
    before = store.arrays[train.key(CELL, "leakage", 0)].copy()
    leakier = Leakier(smooth)
    lines = []
    train.refit_leakage(leakier, store, train.BASES["tt"], "icon-drift refit-leakage", lines.append)
    after = store.arrays[train.key(CELL, "leakage", 0)]
    assert after[0] == pytest.approx(before[0] + np.log(2))
    assert np.allclose(after[1:], before[1:])
    assert all(np.array_equal(store.arrays[name], value) for name, value in tables.items())
    assert len(leakier.leaks) == 1 and len(leakier.leaks[0]) == 2 * (1 + len(design.read()))
    assert store.meta["leakage_source"] == "icon-drift refit-leakage" and "fW now" in lines[0]


def test_a_leakage_refit_needs_an_engine_at_the_surrogates_base():
    store = train.new_store("test", design.read(), base=train.BASES["ss"])
    with pytest.raises(FamilyError, match="at 25 C and 1.8 V, and base ss"):
        train.refit_leakage(CellStandIn(smooth), store, train.BASES["ss"], "test")
