import numpy as np
import pytest

from icon_drift import design, probe, surrogate
from icon_drift.cli import SURROGATE
from icon_drift.probe import ProbeError
from icon_drift.train import from_file

from misses import listed_miss
from test_shift_sets import held_out, too_close


def lattices():
    return [np.zeros(3)] + list(design.CANDIDATES) + list(design.OFFSETS)


def corner_dies():
    return [die for die in probe.PROBES if abs(die[0]) == 65.0 and abs(die[1]) == 65.0]


def test_the_corner_dies_lie_apart_from_both_lattices_and_the_held_out_shifts():
    # no fit or check shift, added or replaced, can then come near one
    for die in corner_dies():
        for shift in lattices() + held_out():
            assert not too_close(die, np.asarray(shift)), (die, shift)


@pytest.mark.parametrize("base", ["tt", "ss", "ff"])
def test_no_probe_die_is_a_fit_basis_or_check_shift_of_a_committed_surrogate(base):
    # (0, -65, +6) is a point of the candidate lattice, which the committed design left out
    from icon_drift import bases
    meta = surrogate.Store.load(bases.BASES[base].surrogate).meta
    seen = []
    for cell in meta["cells"].values():
        for family in cell["families"].values():
            for name in ("fit_shifts_mv_mv_um", "basis_shifts_mv_mv_um", "whole_shifts_mv_mv_um"):
                seen += list(from_file(family[name]))
            seen += [check["shift"] for check in family["checks"] + family.get("first_checks", [])]
    assert seen
    chosen = bases.BASES[base]
    for die in probe.probes(chosen):
        for shift in seen:
            assert not too_close(die, np.asarray(shift), chosen.floor), (die, shift)


@pytest.mark.parametrize("base", ["tt", "ss", "ff"])
def test_the_probe_dies_of_every_base_lie_apart_from_its_lattices(base):
    from icon_drift import bases
    chosen = bases.BASES[base]
    lattice = chosen.lattice()
    corners = [die for die in probe.probes(chosen) if abs(die[0]) == 65.0 and abs(die[1]) == 65.0]
    assert len(corners) == 3
    for die in corners:
        assert chosen.floor <= die[2] < 0
        for shift in [np.zeros(3)] + list(lattice.candidates) + list(lattice.offsets) + list(lattice.corners):
            assert not too_close(die, shift, chosen.floor), (die, shift)


def test_the_face_level_lies_apart_from_every_probe_die():
    for die in probe.PROBES:
        for point in design.FACES:
            assert not too_close(die, point), (die, point)
        assert min(np.max(np.abs(np.asarray(die)[:2] - point[:2])) for point in design.FACES) >= 16.25


def test_three_probe_dies_lie_at_domain_corners_of_the_thresholds():
    corners = corner_dies()
    assert len(corners) == 3
    assert {(die[0] > 0, die[1] > 0) for die in corners} == {(True, True), (False, True), (True, False)}


def test_the_review_dies_of_the_first_build_are_probes():
    assert [0.0, -65.0, 6.0] in probe.PROBES and [0.0, -40.0, 9.0] in probe.PROBES


def test_a_left_out_cell_is_not_judged():
    store = surrogate.Store({"cells": {"c": {"misses": [{"ratio": 1.2}]}}}, {})
    lines = []
    assert probe.judge(None, store, probe.units.Shift(65.0, 65.0, -0.0105), lines.append) == (0.0, 0)
    assert "left out" in lines[0]


def test_the_worst_die_is_found_in_either_order():
    first = {"a": (0.3, 100), "b": (0.9, 100)}
    second = {"b": (0.9, 100), "a": (0.3, 100)}
    assert probe.worst_of(first) == probe.worst_of(second) == (0.9, "b")


def test_a_tie_between_dies_gives_one_answer_in_either_order():
    assert probe.worst_of({"a": (0.5, 1), "b": (0.5, 1)}) == probe.worst_of({"b": (0.5, 1), "a": (0.5, 1)})


def test_a_die_that_judged_no_point_fails():
    with pytest.raises(ProbeError, match="no table point"):
        probe.worst_of({"a": (0.2, 100), "b": (0.0, 0)})
    with pytest.raises(ProbeError):
        probe.worst_of({})


class Idle:
    def __init__(self, *args, **kwargs):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


@pytest.mark.parametrize("worst, code", [(1.0, 0), (1.0001, 1), (0.2, 0)])
def test_the_probe_fails_just_past_the_bound(monkeypatch, worst, code):
    monkeypatch.setattr(probe, "Engine", Idle)
    monkeypatch.setattr(probe, "judge", lambda engine, store, shift, log, *rest: (worst, 808))
    assert probe.main([]) == code


def test_the_probe_fails_where_every_cell_was_left_out(monkeypatch, capsys):
    monkeypatch.setattr(probe, "Engine", Idle)
    monkeypatch.setattr(probe, "judge", lambda engine, store, shift, log, *rest: (0.0, 0))
    assert probe.main([]) == 1
    assert "no table point was judged" in capsys.readouterr().err


def test_a_missing_surrogate_fails(tmp_path, capsys):
    assert probe.main(["--surrogate", str(tmp_path / "none.npz")]) == 1
    assert "probe failed" in capsys.readouterr().err


def test_a_die_outside_the_domain_fails(capsys):
    assert probe.main(["--die", "dvthp=70mV,dvthn=0mV,dl=0nm"]) == 1
    assert "outside the domain" in capsys.readouterr().err


def test_an_unknown_corner_fails(capsys):
    assert probe.main(["--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_a_cell_the_surrogate_lacks_fails(capsys):
    assert probe.main(["--cells", "sky130_fd_sc_hd__nokit_1"]) == 1
    assert "holds no cell" in capsys.readouterr().err


def test_the_report_holds_the_histograms(monkeypatch, tmp_path):
    monkeypatch.setattr(probe, "Engine", Idle)

    def judged(engine, store, shift, log, cells, errors, misses):
        for table in probe.TABLES:
            errors.setdefault(table, []).extend([0.5, -1.5])
        log("one arc")
        return 0.4, 808
    monkeypatch.setattr(probe, "judge", judged)
    report = tmp_path / "study.txt"
    assert probe.main(["--corner", "drift_a", "--report", str(report)]) == 0
    text = report.read_text()
    assert "cell_fall: 2 points" in text and "one arc" in text and "worst 0.4000" in text


TIE_DIE = (-65.0, 65.0, -4.5)


def test_a21oi_2_b1_where_two_side_states_tie_in_delay(tmp_path):
    """a21oi_2 B1 at (-65, +65, -4.5), 0.0878 ns and 27.85 fF: side states A1 A2 = 01 and 10 differ in
    fall delay by 0.10 ps and in fall transition by 4.2 ps. A table that held the slowest state took the
    other state's transition where the prediction ordered the two the other way round (1.133 of the bound),
    so each state has its own timing group, judged against that state."""
    from icon_drift import arcs, characterize, kitlib, library, study, units
    cell = "sky130_fd_sc_hd__a21oi_2"
    store = surrogate.Store.load(SURROGATE)
    shift = units.from_reported(TIE_DIE)
    predicted = library.predict_cell(store, cell, shift)
    groups = {group.key: group for group in predicted["arcs"] if group.pin == "B1"}
    arc = next(arc for arc in arcs.cell_arcs(kitlib.read_cell(cell)) if arc.pin == "B1")

    # the grid's corners set each family's step as in the probe bench, and index 1 is the point
    row = int(np.argmin(np.abs(predicted["slews"] - 0.0878)))
    column = int(np.argmin(np.abs(predicted["loads"] - 0.02785)))
    rows, columns = [0, row, -1], [0, column, -1]
    slews, loads = predicted["slews"][rows] * 1e-9, predicted["loads"][columns] * 1e-12
    worst = {}
    with characterize.Engine([cell], tmp_path, 4) as engine:
        for key, when, index in arc.groups():
            family = characterize.comparison(cell, arc.pin, arc.sense, arc.states[index], index, shift, slews, loads)
            results = engine.family(family)
            point = next(run[0] for run in family.runs if run[0].slew == slews[1] and run[0].load == loads[1])
            worst[key] = max(float(study.ratio(groups[key].tables[name][row, column], results[point][name]))
                             for name in study.TABLES)
    assert len(worst) == 3 and max(worst.values()) <= 0.6


def test_a_surrogate_of_another_base_fails(capsys):
    assert probe.main(["--base", "ss", "--surrogate", str(probe.ROOT / "models" / "surrogate.npz")]) == 1
    assert "built at base tt, and the dies are at base ss" in capsys.readouterr().err


def test_an_unknown_base_fails(capsys):
    assert probe.main(["--base", "nokit"]) == 1
    assert "no base corner 'nokit'" in capsys.readouterr().err


def test_the_corners_of_a_base_are_its_own(monkeypatch, capsys):
    assert probe.main(["--corner", "ss_drift"]) == 1
    assert "no corner ss_drift of base tt" in capsys.readouterr().err


SS_MISS_DIE = (65.0, -65.0, -10.5)


# the bound itself is judged at every ss probe die by make probes-ssff in CI
@listed_miss("inv_1 A cell_fall at ss plus (+65, -65, -10.5) is 0.962 of the bound, within it but past the 0.6 "
             "that the ss base is to meet, since the field does not follow the bend near the short face "
             "(design review E1, models/reports/probes_ss/inv_1.txt)")
def test_the_ss_surrogate_meets_six_tenths_of_the_bound_at_its_probe_die_where_inv_1_was_worst(tmp_path):
    from icon_drift import bases, characterize, units
    base = bases.BASES["ss"]
    store = surrogate.Store.load(base.surrogate)
    cell = "sky130_fd_sc_hd__inv_1"
    with characterize.Engine([cell], tmp_path, 4, **base.engine_options()) as engine:
        worst, judged = probe.judge(engine, store, units.from_reported(SS_MISS_DIE), print, [cell])
    assert judged > 0
    assert worst <= 0.6, worst


def test_recording_keeps_a_missing_cell_and_clears_one_that_passes():
    store = surrogate.Store({"cells": {"a": {"probe_misses": [{"ratio": 1.3}]}, "b": {}, "c": {}}}, {})
    miss = {"die": [65.0, -65.0, -10.5], "group": "A/negative_unate", "table": "cell_fall", "ratio": 1.0001}
    probe.record(store, ["a", "b"], {"b": [miss]})
    assert "probe_misses" not in store.meta["cells"]["a"]
    assert store.meta["cells"]["b"]["probe_misses"] == [miss]
    assert "probe_misses" not in store.meta["cells"]["c"]


@pytest.mark.parametrize("peak, missed", [(1.0001, True), (1.0, False)])
def test_a_group_just_past_the_bound_is_recorded(monkeypatch, tmp_path, peak, missed):
    monkeypatch.setattr(probe, "Engine", Idle)
    cell = "sky130_fd_sc_hd__inv_1"

    def judged(engine, store, shift, log, cells, errors, misses):
        if peak > 1.0:
            misses.setdefault(cell, []).append({"die": list(shift.reported()), "group": "A/negative_unate",
                                                "table": "cell_fall", "ratio": peak})
        return peak, 808
    monkeypatch.setattr(probe, "judge", judged)
    copy = tmp_path / "surrogate.npz"
    copy.write_bytes(SURROGATE.read_bytes())
    assert probe.main(["--surrogate", str(copy), "--cells", "inv_1", "--record"]) == int(missed)
    kept = surrogate.Store.load(copy).meta["cells"][cell].get("probe_misses", [])
    assert len(kept) == (len(probe.PROBES) if missed else 0)


def test_recording_takes_the_probe_dies_only(capsys):
    assert probe.main(["--die", "dvthp=10mV,dvthn=0mV,dl=0nm", "--record"]) == 1
    assert "takes no --die" in capsys.readouterr().err


MUX2I = "sky130_fd_sc_hd__mux2i_1"
MUX2I_GROUP = "A0/negative_unate/A1&!S"
MUX2I_STATE = (("A1", 1), ("S", 0))
# at 5 ns and 3.29 fF the falling delay of mux2i_1 A0 passes near zero at the ss probe die
MUX2I_SLEW, MUX2I_LOAD = 5.0e-9, 3.2918e-15


def _ss_mux2i_fall(folder, shift, fraction):
    from icon_drift import bases, testbench
    bench = testbench.Bench([MUX2I], folder, **bases.BASES["ss"].engine_options())
    point = testbench.Point(MUX2I, "A0", MUX2I_STATE, MUX2I_SLEW, MUX2I_LOAD)
    return bench.pulse(point, shift, fraction, "negative_unate")["fall"]["delay"]


def _spawned(function, *arguments):
    import multiprocessing
    import os
    os.environ["OMP_NUM_THREADS"] = "1"
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


def test_the_ss_liberty_holds_mux2i_1_within_the_bound_where_its_fall_crosses_zero(tmp_path):
    from icon_drift import bases, library, units
    from icon_drift.characterize import bound
    base = bases.BASES["ss"]
    store = surrogate.Store.load(base.surrogate)
    shift = units.from_reported(SS_MISS_DIE)
    assert not store.meta["cells"][MUX2I].get("probe_misses"), store.meta["cells"][MUX2I].get("probe_misses")
    predicted = library.predict_cell(store, MUX2I, shift)
    row = int(np.argmin(np.abs(predicted["slews"] * 1e-9 - MUX2I_SLEW)))
    column = int(np.argmin(np.abs(predicted["loads"] * 1e-12 - MUX2I_LOAD)))
    table = next(group for group in predicted["arcs"] if group.key == MUX2I_GROUP).tables["cell_fall"]
    simulated = _spawned(_ss_mux2i_fall, str(tmp_path), shift, 1 / 256)
    assert abs(table[row, column] - simulated) <= bound(simulated), (table[row, column] * 1e12, simulated * 1e12)


def test_a_comparison_settles_its_step_where_the_fall_crosses_zero_inside_the_grid(tmp_path):
    """The grid's corners converge at a step whose error at the inner point is about a fifth of the
    2 ps bound, so the comparison must halve again until that point holds the step test too."""
    from icon_drift import bases, characterize, units
    from icon_drift.characterize import bound
    base = bases.BASES["ss"]
    shift = units.from_reported(SS_MISS_DIE)
    slews, loads = [0.01e-9, MUX2I_SLEW], [0.5e-15, MUX2I_LOAD, 142.68e-15]
    family = characterize.comparison(MUX2I, "A0", "negative_unate", MUX2I_STATE, 1, shift, slews, loads)
    with characterize.Engine([MUX2I], tmp_path, 2, **base.engine_options()) as engine:
        results = engine.family(family)
    point = next(run[0] for run in family.runs if run[0].slew == MUX2I_SLEW and run[0].load == MUX2I_LOAD)
    fine = _spawned(_ss_mux2i_fall, str(tmp_path / "fine"), shift, 1 / 512)
    assert abs(results[point]["cell_fall"] - fine) <= bound(fine) / 10, (results[point]["cell_fall"] * 1e12,
                                                                         fine * 1e12, family.fraction)
