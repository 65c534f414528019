import pytest

from icon_drift import characterize
from icon_drift.characterize import Engine, Family, FamilyError, bound
from icon_drift.spice import SpiceError
from icon_drift.testbench import Point


class Recorder(Engine):
    """An engine whose runs come from a function of (key, fraction), with no ngspice."""

    def __init__(self, answer):
        self.answer = answer
        self.calls = []
        self.runs = 0

    def pulses(self, sense, runs, fraction):
        self.calls.append((fraction, len(runs)))
        results = {}
        for key, point, shift in runs:
            value = self.answer(key, fraction)
            if value is None:
                return None, f"run {key} failed at fraction {fraction}"
            results[key] = {name: value for name in characterize.TABLES}
        return results, None


def family(runs=4):
    return Family("nand3_1 A", "negative_unate", [(k, Point("c", "A", (), 1e-9, k * 1e-15), None) for k in range(runs)],
                  [(("corner", 0), Point("c", "A", (), 1e-9, 0.0), None)])


def test_bound_is_five_percent_or_two_ps():
    assert bound(40e-12) == pytest.approx(2e-12)
    assert bound(41e-12) == pytest.approx(2.05e-12)
    assert bound(39e-12) == pytest.approx(2e-12)
    assert bound(-100e-12) == pytest.approx(5e-12)


def test_converge_stops_once_halving_moves_less_than_a_fiftieth():
    # a quadratic error in the step: halving 1/32 moves 73 fs, halving 1/64 moves 18 fs
    def answer(key, fraction):
        return 20e-12 + 100e-12 * fraction ** 2

    engine = Recorder(answer)
    assert engine.converge(family()) == pytest.approx(1 / 64)


def test_converge_just_past_a_fiftieth_halves_again():
    # a fiftieth of the 2 ps bound at 20 ps is 40 fs, so 41 fs is too much and 39 fs is not
    moves = {1 / 16: 41e-15, 1 / 32: 39e-15}

    def answer(key, fraction):
        return 20e-12 + sum(move for step, move in moves.items() if fraction >= step)

    assert Recorder(answer).converge(family()) == pytest.approx(1 / 32)


def test_converge_takes_the_last_halving():
    # halving 1/256 moves 92 fs and halving 1/512 moves 23 fs, against 40 fs
    engine = Recorder(lambda key, fraction: 20e-12 + 8e-9 * fraction ** 2)
    assert engine.converge(family()) == pytest.approx(1 / 512)


class Energies(Recorder):
    """Timing that has converged at every step, and energy from a function of (key, fraction)."""

    def pulses(self, sense, runs, fraction):
        self.calls.append((fraction, len(runs)))
        results = {}
        for key, point, shift in runs:
            results[key] = {name: 50e-12 for name in characterize.TIMING}
            results[key].update({name: self.answer(key, fraction) for name in characterize.ENERGY})
        return results, None


def test_energy_bound_is_five_percent_or_one_femtojoule():
    assert characterize.energy_bound(20e-15) == pytest.approx(1e-15)
    assert characterize.energy_bound(21e-15) == pytest.approx(1.05e-15)
    assert characterize.energy_bound(-100e-15) == pytest.approx(5e-15)


@pytest.mark.parametrize("energy", [100e-15, 10e-15, -100e-15])
def test_converge_halves_while_energy_moves_just_past_half_its_bound(energy):
    # half of 5 % or 1 fJ of the finer run may move at a halving, so 1.02 of it halves again and 0.98 stops
    last = 0.98 * characterize.energy_bound(energy) / 2
    moves = {1 / 16: 1.02 * characterize.energy_bound(energy + last) / 2, 1 / 32: last}

    def answer(key, fraction):
        return energy + sum(move for step, move in moves.items() if fraction >= step)

    assert Energies(answer).converge(family()) == pytest.approx(1 / 32)


def test_a_step_move_takes_the_larger_of_timing_and_energy_in_either_order():
    fine = {0: {name: 100e-12 for name in characterize.TIMING}}
    fine[0].update({name: 100e-15 for name in characterize.ENERGY})
    timing_moved = {0: dict(fine[0], cell_rise=100e-12 + 0.2e-12)}
    energy_moved = {0: dict(fine[0], fall_power=100e-15 + 1e-15)}
    # a fiftieth of 5 ps is 0.1 ps, half of 5 fJ is 2.5 fJ
    assert characterize.step_moves(timing_moved, fine, [0]) == pytest.approx(2.0, rel=1e-3)
    assert characterize.step_moves(energy_moved, fine, [0]) == pytest.approx(0.4, rel=1e-3)
    both = {0: dict(timing_moved[0], fall_power=100e-15 + 1e-15)}
    assert characterize.step_moves(both, fine, [0]) == pytest.approx(2.0, rel=1e-3)
    assert characterize.step_moves(fine, both, [0]) == pytest.approx(
        characterize.step_moves(both, fine, [0]), rel=1e-2)


def test_a_step_move_fails_on_a_missing_table():
    fine = {0: {name: 1e-12 for name in characterize.TIMING}}
    with pytest.raises(KeyError):
        characterize.step_moves(fine, fine, [0])


def test_converge_gives_up_after_its_halvings():
    engine = Recorder(lambda key, fraction: 20e-12 + fraction * 1e-9)
    with pytest.raises(FamilyError, match="did not converge"):
        engine.converge(family())


def test_a_failed_run_reruns_the_whole_family_at_half_the_step():
    first = {}

    def answer(key, fraction):
        if key == 2 and fraction == first.setdefault("fraction", None):
            return None
        return 30e-12

    engine = Recorder(lambda key, fraction: 30e-12)
    converged = engine.converge(family())
    first["fraction"] = converged
    engine = Recorder(answer)
    chosen = family()
    results = engine.family(chosen)
    assert set(results) == {0, 1, 2, 3}
    assert chosen.fraction == pytest.approx(converged / 2)
    assert chosen.counts["retry"] == 4
    assert engine.calls[-2] == (converged / 2, 4)


def test_a_family_that_fails_twice_raises():
    def answer(key, fraction):
        if isinstance(key, tuple):
            return 30e-12
        return None

    with pytest.raises(FamilyError, match="again at half"):
        Recorder(answer).family(family())


def grid_family(slews=(1e-9, 5e-9), loads=(1e-15, 2e-15, 3e-15)):
    points = [Point("c", "A", (), s, l) for s in slews for l in loads]
    return Family("mux2i_1 A0", "negative_unate", [(p, p, None) for p in points], [(("corner", 0), points[0], None)])


def test_tightest_takes_the_value_nearest_zero_of_each_slew_in_either_order():
    chosen = grid_family()
    values = {1e-15: -4e-12, 2e-15: 3e-12, 3e-15: 9e-12}
    results = {p: {name: values[p.load] * (1 if p.slew < 2e-9 else -1) for name in characterize.TABLES}
               for _, p, _ in chosen.runs}
    picked = {(run[1].slew, run[1].load) for run in characterize.tightest(chosen.runs, results)}
    assert picked == {(1e-9, 2e-15), (5e-9, 2e-15)}
    assert {(run[1].slew, run[1].load) for run in characterize.tightest(chosen.runs[::-1], results)} == picked
    values[1e-15], values[2e-15] = 3e-12, -4e-12
    results = {p: {name: values[p.load] for name in characterize.TABLES} for _, p, _ in chosen.runs}
    assert {run[1].load for run in characterize.tightest(chosen.runs, results)} == {1e-15}


def test_tightest_fails_on_a_missing_result():
    chosen = grid_family()
    with pytest.raises(KeyError):
        characterize.tightest(chosen.runs, {})


def crossing(move_at_coarse):
    """Corners that converge at once, at 1/16, and an inner point near zero that moves by the given
    share of a fiftieth of 2 ps when the step halves from 1/16."""
    def answer(key, fraction):
        if isinstance(key, tuple) or key.load != 2e-15 or key.slew != 5e-9:
            return 50e-12
        return -4e-12 + (move_at_coarse * 40e-15 if fraction >= 1 / 16 else 0.0)
    return answer


def test_a_family_halves_while_its_tightest_point_moves_just_past_a_fiftieth():
    chosen = grid_family()
    results = Recorder(crossing(1.02)).family(chosen)
    assert chosen.fraction == pytest.approx(1 / 32)
    assert results[chosen.runs[4][0]]["cell_fall"] == pytest.approx(-4e-12)


def test_a_family_keeps_its_step_when_its_tightest_point_moves_just_under_a_fiftieth():
    chosen = grid_family()
    results = Recorder(crossing(0.98)).family(chosen)
    assert chosen.fraction == pytest.approx(1 / 16)
    assert results[chosen.runs[4][0]]["cell_fall"] == pytest.approx(-4e-12 + 0.98 * 40e-15)
    assert chosen.counts["runs"] == 6 and chosen.counts["tightest"] == 2


def test_a_family_whose_tightest_points_never_settle_raises():
    def answer(key, fraction):
        return 50e-12 if isinstance(key, tuple) else 1e-12 + fraction * 1e-9

    with pytest.raises(FamilyError, match="tightest points"):
        Recorder(answer).family(grid_family())


def test_a_failed_step_test_at_the_tightest_points_raises():
    def answer(key, fraction):
        return None if not isinstance(key, tuple) and fraction < 1 / 16 else 50e-12

    with pytest.raises(FamilyError, match="tightest points failed"):
        Recorder(answer).family(grid_family())


def test_hardest_picks_the_four_grid_corners_in_any_order():
    points = [Point("c", "A", (), s, l) for s in (3e-9, 1e-9, 2e-9) for l in (5e-15, 1e-15, 9e-15)]
    corners = {(run[1].slew, run[1].load) for run in characterize.hardest(points, None)}
    assert corners == {(1e-9, 1e-15), (1e-9, 9e-15), (3e-9, 1e-15), (3e-9, 9e-15)}
    reversed_corners = {(run[1].slew, run[1].load) for run in characterize.hardest(points[::-1], None)}
    assert reversed_corners == corners


class Pools:
    """A stand-in for the spawn context that counts the pools it makes."""

    def __init__(self):
        self.made = []

    def Value(self, kind, value):
        return None

    def Pool(self, processes, initializer, arguments):
        pool = FakePool(arguments[0], arguments)
        self.made.append(pool)
        return pool


class FakePool:
    def __init__(self, cells, arguments):
        self.cells = cells
        self.arguments = arguments
        self.stopped = False

    def terminate(self):
        self.stopped = True

    def join(self):
        pass


def test_the_pool_is_replaced_when_the_cell_changes_and_kept_otherwise():
    engine = Engine.__new__(Engine)
    engine.cells = ["inv", "nand"]
    engine.processes, engine.build, engine.models, engine.netlist_files = 2, "build", None, None
    engine.temperature, engine.supply, engine.settle_ohms = 25.0, 1.8, 72e3
    engine.context, engine.counter = Pools(), None
    engine.cell, engine._pool, engine.pools = None, None, 0
    first = engine.pool("inv")
    assert engine.pool("inv") is first
    second = engine.pool("nand")
    assert first.stopped and not second.stopped and second.cells == ["nand"]
    assert engine.pools == 2
    with pytest.raises(FamilyError):
        engine.pool("nokit")


def test_the_workers_start_at_the_engine_temperature_and_supply(monkeypatch):
    monkeypatch.setattr(characterize.multiprocessing, "get_context", lambda method: Pools())
    engine = Engine(["inv"], "build", 2, temperature=-40, supply="1.95", settle_ohms=108e3)
    pool = engine.pool("inv")
    assert pool.arguments[-3:] == (-40.0, 1.95, 108e3)
    default = Engine(["inv"], "build", 2)
    assert default.pool("inv").arguments[-3:] == (25.0, 1.8, 72e3)


@pytest.mark.parametrize("settle_ohms", [0.0, -72e3, float("nan"), "72k", None])
def test_an_engine_refuses_a_garbled_settling_resistance(monkeypatch, settle_ohms):
    monkeypatch.setattr(characterize.multiprocessing, "get_context", lambda method: Pools())
    with pytest.raises(SpiceError, match="settling resistance"):
        Engine(["inv"], "build", 2, settle_ohms=settle_ohms)


@pytest.mark.parametrize("conditions", [{"temperature": "hot"}, {"temperature": float("nan")},
                                        {"supply": 0.0}, {"supply": -1.8}, {"supply": "1.8 V"},
                                        {"supply": float("inf")}])
def test_an_engine_refuses_a_garbled_temperature_or_supply(monkeypatch, conditions):
    monkeypatch.setattr(characterize.multiprocessing, "get_context", lambda method: Pools())
    with pytest.raises(SpiceError):
        Engine(["inv"], "build", 2, **conditions)
