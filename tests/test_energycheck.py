import numpy as np
import pytest

from icon_drift import characterize, energycheck, field, surrogate
from icon_drift.energycheck import EnergyCheckError, Verdict
from icon_drift.testbench import Point
from icon_drift.train import family_name, key
from icon_drift.units import Shift

INV = "sky130_fd_sc_hd__inv_1"
FAMILY = family_name(INV, "A", "negative_unate", 0)
SLEWS_NS = [0.05]
LOADS_PF = [0.002, 0.01]


def store_of(rise, fall, fraction=1 / 32):
    """A one-family surrogate of inv_1 whose energy fields are constant at the given tables, in joules."""
    families = {FAMILY: {"fraction": fraction}} if fraction is not None else {FAMILY: {}}
    meta = {"cells": {INV: {"index_1_ns": SLEWS_NS, "index_2_pf": LOADS_PF,
                            "arcs": [{"pin": "A", "sense": "negative_unate", "states": [[]]}],
                            "families": families}}}
    arrays = {}
    for table, values in (("rise_power", rise), ("fall_power", fall)):
        coefficients = np.zeros((field.TERMS, len(SLEWS_NS), len(LOADS_PF)))
        coefficients[0] = np.reshape(values, (len(SLEWS_NS), len(LOADS_PF)))
        arrays[key(INV, "A", "negative_unate", 0, table)] = coefficients
    return surrogate.Store(meta, arrays)


class Answers:
    """An engine whose energies come from tables by load, with no ngspice."""

    def __init__(self, rise, fall, error=None):
        self.rise = dict(zip(LOADS_PF, rise))
        self.fall = dict(zip(LOADS_PF, fall))
        self.error = error
        self.fractions = []

    def pulses(self, sense, runs, fraction):
        self.fractions.append(fraction)
        if self.error:
            return None, self.error
        results = {}
        for run_key, point, shift in runs:
            load = round(point.load * 1e12, 6)
            results[run_key] = {"rise_power": self.rise[load], "fall_power": self.fall[load]}
        return results, None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def run_main(monkeypatch, tmp_path, store, engine, *extra):
    path = tmp_path / "surrogate.npz"
    store.save(path)
    monkeypatch.setattr(energycheck, "Engine", lambda *args, **kwargs: engine)
    return energycheck.main(["--surrogate", str(path), "--corner", "tt", *extra])


@pytest.mark.parametrize("predicted, code", [
    (105.01e-15, 1), (104.99e-15, 0),
    (94.99e-15, 1), (95.01e-15, 0)])
def test_the_five_percent_part_of_the_bound(monkeypatch, tmp_path, predicted, code):
    engine = Answers([100e-15, 100e-15], [50e-15, 50e-15])
    store = store_of([100e-15, predicted], [50e-15, 50e-15])
    assert run_main(monkeypatch, tmp_path, store, engine) == code


@pytest.mark.parametrize("predicted, code", [
    (11.001e-15, 1), (10.999e-15, 0),
    (-8.999e-15, 1), (-9.001e-15, 0)])
def test_the_one_femtojoule_floor_of_the_bound(monkeypatch, tmp_path, predicted, code):
    # 5 % of 10 fJ or of -10 fJ is 0.5 fJ, so the 1 fJ floor holds
    simulated = 10e-15 if predicted > 0 else -10e-15
    engine = Answers([30e-15, 30e-15], [simulated, 40e-15])
    store = store_of([30e-15, 30e-15], [predicted, 40e-15])
    assert run_main(monkeypatch, tmp_path, store, engine) == code


def test_ratios_take_the_bound_of_the_simulated_value():
    found = energycheck.ratios([[105e-15, 2e-15]], [[100e-15, 0.5e-15]])
    assert found[0, 0] == pytest.approx(1.0)
    assert found[0, 1] == pytest.approx(1.5)


def test_a_non_finite_energy_fails():
    with pytest.raises(EnergyCheckError, match="finite"):
        energycheck.ratios([[np.nan]], [[1e-15]])


def test_the_second_simulation_runs_at_a_quarter_of_the_stored_step(monkeypatch, tmp_path, capsys):
    engine = Answers([30e-15, 30e-15], [20e-15, 20e-15])
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15], fraction=1 / 64)
    assert run_main(monkeypatch, tmp_path, store, engine) == 0
    assert engine.fractions == [pytest.approx(1 / 256)]
    assert "4 table points from 2 runs at 1/256 of the time scale" in capsys.readouterr().out


def test_the_worst_table_and_point_in_either_order():
    first = {"rise_power": np.array([[0.2, 0.7]]), "fall_power": np.array([[0.5, 0.1]])}
    second = {"rise_power": np.array([[0.5, 0.1]]), "fall_power": np.array([[0.2, 0.7]])}
    assert energycheck.worst_point(first)[:2] == (0.7, "rise_power")
    assert energycheck.worst_point(first)[2] == (0, 1)
    assert energycheck.worst_point(second)[:2] == (0.7, "fall_power")
    assert energycheck.worst_point(second)[2] == (0, 1)
    swapped = {"rise_power": np.array([[0.7, 0.2]]), "fall_power": np.array([[0.1, 0.5]])}
    assert energycheck.worst_point(swapped)[2] == (0, 0)


def verdict(family, corner, ratio):
    return Verdict(family, corner, ratio, "rise_power", 0.05e-9, 2e-15, 1e-15, 1e-15, 4, 2, 1 / 128)


def test_the_worst_family_in_either_order():
    low, high = verdict("a", "tt", 0.3), verdict("b", "tt", 0.9)
    assert energycheck.worst_of([low, high]) == energycheck.worst_of([high, low]) == high
    early, late = verdict("a", "drift_a", 0.9), verdict("a", "tt", 0.3)
    assert energycheck.worst_of([early, late]) == energycheck.worst_of([late, early]) == early


def test_a_tie_gives_one_answer_in_either_order():
    one, other = verdict("a", "tt", 0.5), verdict("b", "tt", 0.5)
    assert energycheck.worst_of([one, other]) == energycheck.worst_of([other, one])


def test_nothing_judged_fails():
    with pytest.raises(EnergyCheckError, match="no family"):
        energycheck.worst_of([])
    with pytest.raises(EnergyCheckError, match="judged no point"):
        energycheck.worst_of([verdict("a", "tt", 0.2), Verdict("b", "tt", 0.0, "rise_power", 0, 0, 0, 0, 0, 0, 1)])


def test_the_last_line_and_the_report_name_the_worst(monkeypatch, tmp_path, capsys):
    engine = Answers([30e-15, 30e-15], [20e-15, 20e-15])
    store = store_of([30e-15, 30.9e-15], [20e-15, 20e-15])
    report = tmp_path / "energy.txt"
    assert run_main(monkeypatch, tmp_path, store, engine, "--report", str(report)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 2
    assert printed[0].startswith(f"tt: {FAMILY} worst 0.600 of the bound in rise_power at 0.05 ns and 10 fF")
    assert printed[-1].startswith(f"energy check: worst 0.6000 of the bound at tt in {FAMILY} rise_power")
    text = report.read_text().splitlines()
    assert text[0].startswith("Written by icon-drift energy-check ")
    assert text[1:] == printed


def test_a_missing_surrogate_fails(tmp_path, capsys):
    assert energycheck.main(["--surrogate", str(tmp_path / "none.npz"), "--corner", "tt"]) == 1
    assert "energy check failed: no surrogate file" in capsys.readouterr().err


def test_a_garbled_surrogate_fails(tmp_path, capsys):
    path = tmp_path / "garbled.npz"
    path.write_text("rise_power 1.0 fJ\n")
    assert energycheck.main(["--surrogate", str(path), "--corner", "tt"]) == 1
    assert "is not a surrogate file" in capsys.readouterr().err


@pytest.mark.parametrize("fraction", [None, 0.0, -1 / 32, float("nan")])
def test_a_family_without_a_stored_fraction_fails_before_any_run(monkeypatch, tmp_path, capsys, fraction):
    engine = Answers([30e-15, 30e-15], [20e-15, 20e-15])
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15], fraction=fraction)
    assert run_main(monkeypatch, tmp_path, store, engine) == 1
    error = capsys.readouterr().err
    assert FAMILY in error and "fraction" in error
    assert engine.fractions == []


def test_an_engine_failure_fails(monkeypatch, tmp_path, capsys):
    engine = Answers([30e-15, 30e-15], [20e-15, 20e-15], error="output never settled at 0.05 ns")
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15])
    assert run_main(monkeypatch, tmp_path, store, engine) == 1
    captured = capsys.readouterr()
    assert "output never settled" in captured.err and "energy check:" not in captured.out


def test_a_family_with_no_grid_point_fails(monkeypatch, tmp_path, capsys):
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15])
    store.meta["cells"][INV]["index_2_pf"] = []
    for name in list(store.arrays):
        store.arrays[name] = np.zeros((field.TERMS, 1, 0))
    assert run_main(monkeypatch, tmp_path, store, Answers([], [])) == 1
    assert "no point to judge" in capsys.readouterr().err


def test_a_field_of_another_shape_fails(monkeypatch, tmp_path, capsys):
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15])
    store.arrays[key(INV, "A", "negative_unate", 0, "fall_power")] = np.zeros((field.TERMS, 2, 2))
    assert run_main(monkeypatch, tmp_path, store, Answers([30e-15] * 2, [20e-15] * 2)) == 1
    assert "fall_power field has shape" in capsys.readouterr().err


def test_an_unknown_cell_or_corner_fails(monkeypatch, tmp_path, capsys):
    store = store_of([30e-15, 30e-15], [20e-15, 20e-15])
    engine = Answers([30e-15, 30e-15], [20e-15, 20e-15])
    assert run_main(monkeypatch, tmp_path, store, engine, "--cells", "nokit_1") == 1
    assert "holds no cell sky130_fd_sc_hd__nokit_1" in capsys.readouterr().err
    assert run_main(monkeypatch, tmp_path, store, engine, "--corner", "nokit") == 1
    assert "no corner nokit" in capsys.readouterr().err


class InProcess:
    """The engine's pulses on the test process's own bench."""

    def __init__(self, bench):
        self.bench = bench

    def pulses(self, sense, runs, fraction):
        return {run_key: characterize.tables_of(self.bench.pulse(point, shift, fraction, sense))
                for run_key, point, shift in runs}, None


def test_a_surrogate_of_the_stored_step_passes_and_a_moved_one_fails(bench):
    # fields that hold the tables simulated at the stored step, so only the step differs
    stored = 1 / 32
    points = [Point(INV, "A", (), SLEWS_NS[0] * 1e-9, load * 1e-12) for load in LOADS_PF]
    runs = InProcess(bench).pulses("negative_unate", [(p, p, Shift()) for p in points], stored)[0]
    rise = [runs[p]["rise_power"] for p in points]
    fall = [runs[p]["fall_power"] for p in points]
    store = store_of(rise, fall, fraction=stored)
    targets = energycheck.plan(store, [INV])
    lines = []
    found = energycheck.check(InProcess(bench), store, targets, {"tt": Shift()}, lines.append)
    assert len(found) == 1 and found[0].points == 4 and found[0].runs == 2 and found[0].fraction == stored / 4
    assert found[0].ratio < 1.0

    moved = store_of([value * 1.2 + 2e-15 for value in rise], fall, fraction=stored)
    worst = energycheck.check(InProcess(bench), moved, targets, {"tt": Shift()}, lines.append)[0]
    assert worst.ratio > 1.0 and worst.table == "rise_power"
