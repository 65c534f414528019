import math

import numpy as np
import pytest

from icon_drift import cli, design, field, kitlib, library, mis, units
from icon_drift.characterize import bound
from icon_drift.mis import SidecarError
from icon_drift.surrogate import Store
from icon_drift.testbench import START, Switch, lateness, reference_time
from icon_drift.spice import SpiceError
from icon_drift.units import Shift

NAND3 = "sky130_fd_sc_hd__nand3_1"
FRACTION = 1 / 32
DRIFT_A = units.from_reported((45.0, -35.0, 7.0))


def sweeps(cell):
    return {(pair.first, pair.second, pair.side_text, pair.edge): (pair.output_edge, pair.reference)
            for pair in mis.pairs(kitlib.read_cell(cell))}


def test_nand3_pairs_switch_on_the_last_rise_and_the_first_fall():
    found = sweeps("nand3_1")
    assert found == {
        ("A", "B", "C=1", "rise"): ("fall", "later"), ("A", "B", "C=1", "fall"): ("rise", "earlier"),
        ("A", "C", "B=1", "rise"): ("fall", "later"), ("A", "C", "B=1", "fall"): ("rise", "earlier"),
        ("B", "C", "A=1", "rise"): ("fall", "later"), ("B", "C", "A=1", "fall"): ("rise", "earlier")}


def test_nor2_pairs_switch_on_the_first_rise_and_the_last_fall():
    assert sweeps("nor2_4") == {("A", "B", "none", "rise"): ("fall", "earlier"),
                                ("A", "B", "none", "fall"): ("rise", "later")}


def test_a_pair_in_which_one_input_alone_moves_the_output_is_left_out():
    found = sweeps("a21oi_2")
    # with A2 low, A1 does not reach the output, so B1 alone switches it
    assert ("A1", "B1", "A2=0", "rise") not in found
    assert found[("A1", "B1", "A2=1", "rise")] == ("fall", "earlier")
    assert found[("A1", "A2", "B1=0", "rise")] == ("fall", "later")
    assert len(found) == 6


def test_every_sensitising_side_state_of_o22ai_is_a_sweep_of_its_own():
    found = sweeps("o22ai_1")
    assert len(found) == 20
    assert {key[2] for key in found if key[:2] == ("A1", "A2")} == {"B1=0,B2=1", "B1=1,B2=0", "B1=1,B2=1"}
    assert found[("A1", "B1", "A2=0,B2=0", "fall")] == ("rise", "earlier")


def test_the_skew_grid_is_fixed_symmetric_and_denser_near_zero():
    skews = np.array(mis.SKEWS_PS, dtype=float)
    assert skews[0] == -300 and skews[-1] == 300 and 0 in skews
    assert np.array_equal(skews, -skews[::-1])
    steps = np.diff(skews[skews >= 0])
    assert np.all(np.diff(steps) >= 0) and steps[0] < steps[-1]


@pytest.mark.parametrize("table, simulated, expected", [
    (105.01e-12, 100e-12, 1.002), (104.99e-12, 100e-12, 0.998), (94.99e-12, 100e-12, 1.002),
    (22.01e-12, 20e-12, 1.005), (17.99e-12, 20e-12, 1.005), (21.99e-12, 20e-12, 0.995)])
def test_the_playback_ratio_is_against_five_percent_or_two_ps(table, simulated, expected):
    assert mis.ratio([table], [simulated])[0] == pytest.approx(expected, abs=1e-3)


def test_the_worst_entry_is_picked_in_either_order():
    for ratios in ({"a": 0.4, "b": 1.2}, {"b": 1.2, "a": 0.4}):
        assert mis.worst_entry(ratios) == "b"
    for ratios in ({"a": 0.7, "b": 0.7}, {"b": 0.7, "a": 0.7}):
        assert mis.worst_entry(ratios) == "a"


@pytest.mark.parametrize("ratios", [{}, {"a": float("nan")}, {"a": 0.2, "b": float("inf")}])
def test_no_entry_or_a_non_finite_ratio_fails(ratios):
    with pytest.raises(mis.MisError):
        mis.worst_entry(ratios)


def test_the_skew_delays_the_second_input_when_positive_and_the_first_when_negative():
    assert lateness(20e-12) == (0.0, 20e-12)
    assert lateness(-20e-12) == (20e-12, 0.0)
    assert lateness(0.0) == (0.0, 0.0)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_the_earlier_and_the_later_input_in_both_orders(skew):
    ramp = 0.1e-9
    assert reference_time(START, ramp, skew, "earlier") == pytest.approx(START + 0.05e-9, abs=1e-18)
    assert reference_time(START, ramp, skew, "later") == pytest.approx(START + 0.05e-9 + 30e-12, abs=1e-18)


def test_at_a_skew_of_exactly_zero_both_references_are_the_same_time():
    assert reference_time(START, 0.1e-9, 0.0, "earlier") == reference_time(START, 0.1e-9, 0.0, "later")


def test_an_unknown_reference_fails():
    with pytest.raises(SpiceError):
        reference_time(START, 0.1e-9, 0.0, "first")


def stand_in_delay(x, point):
    """A delay that the field's terms hold exactly at each skew, steepest near zero skew."""
    base = 60e-12 if point.reference == "later" else 70e-12
    shape = 1 + 0.1 * math.tanh(point.skew / 50e-12) + 0.05 * math.exp(-abs(point.skew) / 40e-12)
    return base * shape * (1 + 0.3 * x[0] - 0.2 * x[1] + 0.1 * x[2] + 0.04 * x[2] ** 4 - 0.05 * x[0] ** 3)


class StandIn:
    """An engine whose delays come from a made-up function of the shift and the point."""

    def __init__(self, delay=stand_in_delay, offsets=None):
        self.delay = delay
        self.offsets = offsets or {}
        self.runs = 0
        self.converged = []

    def value(self, point, shift):
        offset = self.offsets.get((point.first, point.second, point.edge, round(point.skew * 1e12)), 0.0)
        return self.delay(field.normalise(shift.reported()), point) + offset

    def switches(self, runs, fraction):
        self.runs += len(runs)
        return {key: {"delay": self.value(point, shift), "transition": 30e-12} for key, point, shift in runs}, None

    def converge(self, name, points, shift):
        self.converged.append(name)
        return FRACTION, len(points)

    def sweep(self, name, points, shift):
        self.runs += len(points)
        return np.array([self.value(point, shift) for point in points]), FRACTION, len(points)


@pytest.fixture(scope="module")
def store():
    engine = StandIn()
    return mis.train_cells(engine, [NAND3], design.read(), "icon-drift mis-train --cells nand3_1",
                           log=lambda line: None)


def test_each_sweep_is_fitted_on_the_design_with_the_twelve_checks(store):
    meta = store.meta["cells"][NAND3]
    assert len(meta["families"]) == 6 and meta["misses"] == []
    for family in meta["families"].values():
        assert len(family["checks"]) == 12 and family["additions"] == []
        assert family["runs_per_point"] == 1 + 30 + 12
        assert family["fraction"] == FRACTION
    kit_cell = kitlib.read_cell(NAND3)
    assert meta["slew_ns"] == pytest.approx(kit_cell.slews[2], rel=1e-12)
    assert meta["load_pf"] == pytest.approx(kit_cell.loads[2], rel=1e-12)
    pair = mis.pairs(kit_cell)[0]
    assert store.arrays[pair.key].shape == (field.TERMS, len(mis.SKEWS_PS))


def test_a_sweep_whose_check_misses_half_the_bound_takes_an_addition():
    hot = field.normalise((48.75, 48.75, 9.0))

    def bumped(x, point):
        return stand_in_delay(x, point) * (1 + 0.05 * np.exp(-np.sum((x - hot) ** 2) / (2 * 0.15 ** 2)))
    built = mis.train_cells(StandIn(bumped), [NAND3], design.read(), "test", log=lambda line: None)
    for family in built.meta["cells"][NAND3]["families"].values():
        assert [design.key_of(a["shift"]) for a in family["additions"]] == [(48.75, 48.75, 9.0)]
        assert family["runs_per_point"] == 1 + 30 + 12 + 1


def test_the_sidecar_holds_the_prediction_at_the_shift(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "drift_a.mis", store, DRIFT_A, library.library_name(DRIFT_A),
                             "icon-drift mis", "models/mis.npz")
    sidecar = mis.read_sidecar(path)
    assert sidecar.library == "icon_drift_tt_025C_1v80_p045_nm035_l007"
    assert np.allclose(sidecar.shift.reported(), DRIFT_A.reported())
    assert sidecar.skews_ps == tuple(float(s) for s in mis.SKEWS_PS)
    assert sidecar.thresholds == {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    slew, load = sidecar.conditions[NAND3]
    assert len(mis.coverage(sidecar, NAND3)) == 6
    x = field.normalise(DRIFT_A.reported())
    for pair, values in sidecar.entries.items():
        expected = [stand_in_delay(x, pair.point(s * 1e-12, slew, load)) for s in sidecar.skews_ps]
        assert np.allclose(values, expected, rtol=0, atol=0.6e-16)
    text = path.read_text()
    assert "rule earlier the output switches on the first arrival" in text
    assert "rule later the output switches on the last arrival" in text


@pytest.fixture()
def sidecar_lines(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "good.mis", store, DRIFT_A, "lib", "icon-drift mis", "models/mis.npz")
    return path.read_text().splitlines()


def first_row(lines):
    return lines.index(f"columns {mis.COLUMNS}") + 1


GARBLES = {
    "truncated": lambda lines: lines[:-40],
    "no end line": lambda lines: lines[:-1],
    "end count": lambda lines: lines[:-1] + [f"end {int(lines[-1].split()[1]) + 1}"],
    "after the end": lambda lines: lines + ["stray"],
    "title": lambda lines: ["icon-drift sidecar"] + lines[1:],
    "header order": lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    "rule": lambda lines: lines[:8] + [lines[8].replace("earlier input", "later input")] + lines[9:],
    "shift outside the domain": lambda lines: lines[:4] + ["shift dvthp_mv 90 dvthn_mv 0 dl_nm 0"] + lines[5:],
    "shift unparsed": lambda lines: lines[:4] + ["shift dvthp_mv 45mV dvthn_mv 0 dl_nm 0"] + lines[5:],
    "row number": lambda lines: [line.replace(" 10 ", " 1O ", 1) for line in lines],
    "row columns": lambda lines: [" ".join(line.split()[:-1]) if i == first_row(lines) else line
                                  for i, line in enumerate(lines)],
    "delay not finite": lambda lines: [" ".join(line.split()[:-1] + ["nan"]) if i == first_row(lines) else line
                                       for i, line in enumerate(lines)],
    "skew twice": lambda lines: [lines[first_row(lines) + 1] if i == first_row(lines) else line
                                 for i, line in enumerate(lines)],
    "skew missing": lambda lines: [line for i, line in enumerate(lines) if i != first_row(lines) + 3][:-1]
    + [f"end {int(lines[-1].split()[1]) - 1}"],
    "undeclared cell": lambda lines: [line.replace(NAND3 + " A", "sky130_fd_sc_hd__nokit_1 A", 1)
                                      if i == first_row(lines) else line for i, line in enumerate(lines)],
    "side state": lambda lines: [line.replace(" C=1 ", " C=2 ") for line in lines],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_a_garbled_or_truncated_sidecar_fails_to_load(sidecar_lines, tmp_path, garble):
    path = tmp_path / "garbled.mis"
    path.write_text("\n".join(GARBLES[garble](list(sidecar_lines))) + "\n")
    with pytest.raises(SidecarError, match=str(path)):
        mis.read_sidecar(path)


def test_a_missing_sidecar_fails(tmp_path):
    with pytest.raises(SidecarError, match="no MIS sidecar"):
        mis.read_sidecar(tmp_path / "drift_a.mis")


def without(lines, keep):
    rows = [line for line in lines[first_row(lines):-1] if keep(line)]
    return lines[:first_row(lines)] + rows + [f"end {len(rows)}"]


def test_a_sidecar_that_lacks_a_pair_fails_the_playback(sidecar_lines, tmp_path):
    path = tmp_path / "lacking.mis"
    path.write_text("\n".join(without(sidecar_lines, lambda line: " A C B=1 fall " not in line)) + "\n")
    sidecar = mis.read_sidecar(path)
    with pytest.raises(SidecarError, match="lacks the sweeps sky130_fd_sc_hd__nand3_1 A C fall side B=1"):
        mis.coverage(sidecar, NAND3)


def test_a_pair_with_the_other_reference_fails_the_playback(sidecar_lines, tmp_path):
    path = tmp_path / "swapped.mis"
    path.write_text("\n".join(line.replace(" A B C=1 fall rise earlier ", " A B C=1 fall rise later ")
                              for line in sidecar_lines) + "\n")
    with pytest.raises(SidecarError, match="lacks the sweeps"):
        mis.coverage(mis.read_sidecar(path), NAND3)


def test_a_sidecar_for_another_shift_or_supply_fails(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "drift_a.mis", store, DRIFT_A, "lib", "icon-drift mis", "models/mis.npz")
    sidecar = mis.read_sidecar(path)
    mis.agree(sidecar, DRIFT_A, 25.0, 1.8)
    with pytest.raises(SidecarError, match="shift"):
        mis.agree(sidecar, units.from_reported((45.0, -35.0, 6.0)), 25.0, 1.8)
    with pytest.raises(SidecarError, match="1.62 V"):
        mis.agree(sidecar, DRIFT_A, 25.0, 1.62)


def test_the_playback_lists_the_entry_just_past_the_bound_by_name(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "drift_a.mis", store, DRIFT_A, "lib", "icon-drift mis", "models/mis.npz")
    sidecar = mis.read_sidecar(path)
    pair = next(pair for pair in sidecar.entries if (pair.first, pair.second, pair.edge) == ("A", "C", "fall"))
    listed = sidecar.entries[pair][mis.SKEWS_PS.index(-10)]
    # the simulation lies just far enough from the listed value for 1.001 of the bound
    simulated = listed / (1 + 0.05 * 1.001)
    engine = StandIn(offsets={("A", "C", "fall", -10): simulated - listed})
    worst, lines = mis.playback(engine, sidecar, DRIFT_A, [NAND3], log=lambda line: None)
    assert worst == pytest.approx(1.001, rel=1e-3)
    misses = lines[lines.index("Entries that miss 5 % or 2 ps, whichever is larger:") + 1:-1]
    assert len(misses) == 1 and misses[0].startswith(f"  {pair.label} skew -10 ps: ")
    assert engine.runs == 6 * len(mis.SKEWS_PS)


def test_the_playback_passes_an_entry_just_inside_the_bound(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "drift_a.mis", store, DRIFT_A, "lib", "icon-drift mis", "models/mis.npz")
    sidecar = mis.read_sidecar(path)
    pair = next(pair for pair in sidecar.entries if (pair.first, pair.second, pair.edge) == ("A", "C", "fall"))
    listed = sidecar.entries[pair][mis.SKEWS_PS.index(-10)]
    simulated = listed / (1 + 0.05 * 0.999)
    engine = StandIn(offsets={("A", "C", "fall", -10): simulated - listed})
    worst, lines = mis.playback(engine, sidecar, DRIFT_A, [NAND3], log=lambda line: None)
    assert worst == pytest.approx(0.999, rel=1e-3)
    assert lines[lines.index("Entries that miss 5 % or 2 ps, whichever is larger:") + 1] == "  none"


def test_a_playback_of_a_cell_the_sidecar_lacks_fails(store, tmp_path):
    path = mis.write_sidecar(tmp_path / "drift_a.mis", store, DRIFT_A, "lib", "icon-drift mis", "models/mis.npz")
    with pytest.raises(SidecarError, match="nor2_4"):
        mis.playback(StandIn(), mis.read_sidecar(path), DRIFT_A, ["sky130_fd_sc_hd__nor2_4"])


def test_the_sidecar_command_writes_one_file_per_locked_corner(store, tmp_path):
    surrogate = tmp_path / "mis.npz"
    store.save(surrogate)
    assert cli.main(["mis", "--surrogate", str(surrogate), "-o", str(tmp_path / "lib")]) == 0
    for name, shift in cli.corners().items():
        sidecar = mis.read_sidecar(tmp_path / "lib" / f"{name}.mis")
        assert np.allclose(sidecar.shift.reported(), shift.reported(), rtol=0, atol=1e-9)
        assert sidecar.library == library.library_name(shift)


def test_the_playback_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["mis-playback"]) == 1
    captured = capsys.readouterr()
    assert "mis playback failed" in captured.err and "worst_ratio" not in captured.out


def test_the_playback_bench_with_a_garbled_sidecar_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    (tmp_path / "tt.mis").write_text(mis.TITLE + "\ngenerator icon-drift mis\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_DRIFT_DVTHP": "0", "SIGNOFF_DRIFT_DVTHN": "0", "SIGNOFF_DRIFT_DL": "0"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    assert cli.main(["mis-playback", "--sidecar", str(tmp_path / "tt.mis")]) == 1
    captured = capsys.readouterr()
    assert "truncated" in captured.err and "worst_ratio" not in captured.out


def test_a_switch_whose_side_state_leaves_an_input_open_fails(bench):
    point = Switch(NAND3, "A", "B", (), "rise", "fall", "later", 0.0, 0.05e-9, 3e-15)
    with pytest.raises(SpiceError, match="side state"):
        bench.switch(point, Shift(), FRACTION)


def test_at_zero_skew_the_earlier_and_the_later_reference_give_one_delay(bench):
    kit_cell = kitlib.read_cell(NAND3)
    slew, load = mis.condition(kit_cell)
    found = {}
    for reference in ("earlier", "later"):
        point = Switch(NAND3, "A", "C", (("B", 1),), "rise", "fall", reference, 0.0, slew, load)
        found[reference] = bench.switch(point, Shift(), FRACTION)["delay"]
    assert found["earlier"] == found["later"] > 0


def table_delay(cell, pin, edge_table):
    """The committed surrogate's delay at tt at the sweep's slew and load."""
    store = Store.load(cli.SURROGATE)
    predicted = library.predict_cell(store, cell, Shift())
    slew, load = mis.condition(kitlib.read_cell(cell))
    i = int(np.nonzero(np.isclose(predicted["slews"], slew * 1e9, rtol=1e-9, atol=0))[0][0])
    j = int(np.nonzero(np.isclose(predicted["loads"], load * 1e12, rtol=1e-9, atol=0))[0][0])
    tables = {group.pin: group.tables for group in predicted["arcs"]}
    return tables[pin][edge_table][i, j]


@pytest.mark.parametrize("edge, output_table, reference", [("fall", "cell_rise", "earlier"),
                                                            ("rise", "cell_fall", "later")])
@pytest.mark.parametrize("skew", [300e-12, -300e-12])
def test_at_a_large_skew_the_delay_is_the_single_input_delay_of_the_table(bench, edge, output_table,
                                                                          reference, skew):
    """nand3_1 A and C, 300 ps apart: the earlier input alone raises the output, the later alone lowers it."""
    slew, load = mis.condition(kitlib.read_cell(NAND3))
    output_edge = "rise" if edge == "fall" else "fall"
    point = Switch(NAND3, "A", "C", (("B", 1),), edge, output_edge, reference, skew, slew, load)
    delay = bench.switch(point, Shift(), FRACTION)["delay"]
    earlier, later = ("A", "C") if skew > 0 else ("C", "A")
    table = table_delay(NAND3, earlier if reference == "earlier" else later, output_table)
    assert abs(delay - table) <= bound(table), (
        f"skew {skew * 1e12:+g} ps: {delay * 1e12:.2f} ps against the table's {table * 1e12:.2f} ps")


def test_the_engine_sweep_matches_the_bench_at_the_converged_step(bench, tmp_path):
    slew, load = mis.condition(kitlib.read_cell(NAND3))
    pair = next(pair for pair in mis.pairs(kitlib.read_cell(NAND3)) if (pair.first, pair.second) == ("A", "C"))
    points = [pair.point(skew, slew, load) for skew in (-40e-12, 0.0, 40e-12)]
    with mis.SkewEngine([NAND3], tmp_path, 1) as engine:
        delays, fraction, count = engine.sweep(pair.label, points, Shift())
    assert count == engine.runs and count % len(points) == 0
    direct = [bench.switch(point, Shift(), fraction)["delay"] for point in points]
    assert delays.tolist() == direct
