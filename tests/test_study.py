import multiprocessing

import numpy as np
import pytest

from icon_drift import characterize, kit, netlists, study
from icon_drift.arcs import condition
from icon_drift.kitcheck import Setting
from icon_drift.liberty import Table
from icon_drift.study import StudyError
from icon_drift.testbench import Bench
from icon_drift.units import Shift


@pytest.mark.parametrize("simulated, table, expected", [
    (100e-12, 105.01e-12, 1.002), (100e-12, 104.99e-12, 0.998),
    (20e-12, 22.01e-12, 1.005), (20e-12, 17.99e-12, 1.005), (-10e-12, -7.99e-12, 1.005)])
def test_ratio_is_against_five_percent_or_two_ps(simulated, table, expected):
    assert study.ratio(np.array([table]), np.array([simulated]))[0] == pytest.approx(expected, abs=1e-3)


def test_histogram_counts_every_point_once():
    errors = np.array([-20.0, -3.0, -0.5, 0.0, 0.5, 3.0, 4.99, 5.0, 50.0])
    rows = study.histogram(errors)
    assert sum(count for _, count in rows) == len(errors)
    assert dict(rows)["below -10 %"] == 1 and dict(rows)["above 10 %"] == 1
    assert dict(rows)["2.5 to 5 %"] == 2


def test_text_histogram_names_the_table():
    lines = study.text_histogram("cell_fall", np.array([0.1, -0.2, 3.0]))
    assert lines[0].startswith("cell_fall: 3 points")


def test_a_liberty_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("x") {\n}\n')
    with pytest.raises(StudyError):
        study.cell_names(path)


def test_header_models_drop_the_shift_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include a.spice\n.param vdd=1.8\n.param drift_dvthp=0.045\n.param drift_dl=7e-09\n"
                      ".param corner_factor=1\n.temp 25\n")
    assert study.header_models(header) == [".include a.spice", ".param corner_factor=1", ".temp 25"]


def test_a_missing_drift_netlist_fails(tmp_path):
    handed = tmp_path / "cells.spice"
    handed.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(StudyError, match="no drift netlist"):
        study.netlist_files(handed, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1"], "nokit", tmp_path)


def test_the_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert study.main_study([]) == 1
    captured = capsys.readouterr()
    assert "study failed" in captured.err and "worst_ratio" not in captured.out


INV = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
DRIFT_A = {"SIGNOFF_DRIFT_DVTHP": "0.045", "SIGNOFF_DRIFT_DVTHN": "-0.035", "SIGNOFF_DRIFT_DL": "7e-09"}


def made_up(slew_ns, load_pf, scale=1.0):
    # not bilinear, so a point simulated on a wrong grid does not land on the table
    return scale * (0.01 + 0.05 * np.sqrt(slew_ns) + 4.0 * load_pf + 2.0 * slew_ns * np.sqrt(load_pf))


def arc_tables(slews, loads, changed=None):
    grid = np.array(slews)[:, None], np.array(loads)[None, :]
    tables = {name: Table(slews, loads, made_up(*grid, 1 + 0.1 * k)) for k, name in enumerate(study.TABLES)}
    if changed:
        tables[changed] = Table(slews, loads[:-1], made_up(grid[0], grid[1][:, :-1]))
    return tables


def results(point):
    slew, load = point.slew * 1e9, point.load * 1e12
    found = {name: made_up(slew, load, 1 + 0.1 * k) * 1e-9 for k, name in enumerate(study.TABLES)}
    return {"rise": {"delay": found["cell_rise"], "transition": found["rise_transition"], "energy": 1e-15,
                     "charge": 1e-15},
            "fall": {"delay": found["cell_fall"], "transition": found["fall_transition"], "energy": 1e-15,
                     "charge": 1e-15}}


class Answers:
    """An engine that answers every family from made_up and records each arc's grid."""

    temperature, supply = 25.0, 1.8

    def __init__(self):
        self.grids = {}

    def family(self, family):
        points = [run[0] for run in family.runs]
        arc = "/".join(family.name.split()[1:3])
        self.grids[arc] = (sorted({p.slew for p in points}), sorted({p.load for p in points}))
        family.counts["runs"] = len(points)
        return {p: characterize.tables_of(results(p)) for p in points}


class NoRuns:
    meta = {}


def setting(tmp_path, corner="drift_a"):
    return Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", corner, "25", "1.8")


@pytest.fixture
def liberty_tables(monkeypatch):
    held = {}
    monkeypatch.setattr(study.liberty, "read_tables", lambda path, cell: held[cell])
    return held


NAND3_GRIDS = {"A/negative_unate": ((0.01, 0.1, 1.0), (0.001, 0.01, 0.1)),
               "B/negative_unate": ((0.02, 0.5), (0.002, 0.02, 0.05, 0.2)),
               "C/negative_unate": ((0.05, 0.2, 0.8, 1.5), (0.0005, 0.03))}


def test_each_arc_is_simulated_on_its_own_grid(tmp_path, liberty_tables):
    (tmp_path / "run").mkdir()
    liberty_tables[NAND3] = {arc: arc_tables(*grid) for arc, grid in NAND3_GRIDS.items()}
    engine = Answers()
    worst, lines = study.compare(engine, setting(tmp_path), Shift(), "nand3.lib", [NAND3], NoRuns())
    for arc, (slews, loads) in NAND3_GRIDS.items():
        assert engine.grids[arc][0] == pytest.approx([s * 1e-9 for s in slews])
        assert engine.grids[arc][1] == pytest.approx([c * 1e-12 for c in loads])
    assert worst < 1e-9
    assert "  none" in lines


A21OI = "sky130_fd_sc_hd__a21oi_2"
A21OI_STATES = {"!A1&!A2": 1.0, "!A1&A2": 1.3, "A1&!A2": 1.7}


class StateAnswers(Answers):
    """Answers whose B1 results differ by side state, so that a group judged against another state misses."""

    def family(self, family):
        found = super().family(family)
        state = next(iter(found)).state
        scale = A21OI_STATES.get(condition(state), 1.0)
        return {point: {name: value * scale for name, value in tables.items()} for point, tables in found.items()}


def a21oi_tables(order):
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1)
    grid = np.array(slews)[:, None], np.array(loads)[None, :]
    held = {f"{pin}/negative_unate": arc_tables(slews, loads) for pin in ("A1", "A2")}
    for when, scale in zip(A21OI_STATES, order):
        held[f"B1/negative_unate/{when}"] = {name: Table(slews, loads, made_up(*grid, (1 + 0.1 * k) * scale))
                                             for k, name in enumerate(study.TABLES)}
    return held


def test_each_side_state_group_is_judged_against_its_own_state(tmp_path, liberty_tables):
    (tmp_path / "run").mkdir()
    liberty_tables[A21OI] = a21oi_tables(A21OI_STATES.values())
    worst, lines = study.compare(StateAnswers(), setting(tmp_path), Shift(), "a21oi.lib", [A21OI], NoRuns())
    assert worst < 1e-9
    assert any("B1/negative_unate/A1&!A2: worst" in line for line in lines)


def test_groups_of_two_states_swapped_miss(tmp_path, liberty_tables):
    (tmp_path / "run").mkdir()
    liberty_tables[A21OI] = a21oi_tables([1.0, 1.7, 1.3])
    worst, lines = study.compare(StateAnswers(), setting(tmp_path), Shift(), "a21oi.lib", [A21OI], NoRuns())
    assert worst > 1.0
    assert any(line.startswith("  sky130_fd_sc_hd__a21oi_2 B1/negative_unate/!A1&A2 ") for line in lines)


def test_surrogate_runs_of_a_group_count_its_own_state():
    class Runs:
        meta = {"runs": {f"{A21OI} B1 negative_unate state {index}": {"runs": 100 * (index + 1), "convergence": 4,
                                                                        "fraction": 0.01}
                         for index in range(3)}}
    assert study.surrogate_runs(Runs(), A21OI, "B1/negative_unate/!A1&A2") == 204
    assert study.surrogate_runs(Runs(), A21OI, "A1/negative_unate") == 0
    with pytest.raises(StudyError, match="no timing group"):
        study.surrogate_runs(Runs(), A21OI, "B1/negative_unate")


def test_an_arc_whose_tables_differ_in_grid_fails(tmp_path, liberty_tables):
    liberty_tables[INV] = {"A/negative_unate": arc_tables((0.01, 0.1), (0.001, 0.01, 0.1), "fall_transition")}
    with pytest.raises(StudyError, match="do not share one index grid"):
        study.compare(Answers(), setting(tmp_path), Shift(), "inv.lib", [INV], NoRuns())


def test_arc_grid_in_seconds_and_farads():
    slews, loads = study.arc_grid(INV, "A/negative_unate", arc_tables((0.01, 0.1), (0.001, 0.01)))
    assert slews.tolist() == pytest.approx([1e-11, 1e-10]) and loads.tolist() == pytest.approx([1e-15, 1e-14])


@pytest.mark.parametrize("arcs", [["A/negative_unate", "B/negative_unate"],
                                  ["A/negative_unate", "B/negative_unate", "C/negative_unate", "D/negative_unate"],
                                  ["A/positive_unate", "B/negative_unate", "C/negative_unate"]])
def test_arcs_that_differ_between_the_liberty_and_the_kit_fail_before_any_run(tmp_path, liberty_tables, arcs):
    liberty_tables[NAND3] = {arc: arc_tables((0.01, 0.1), (0.001, 0.01)) for arc in arcs}
    engine = Answers()
    with pytest.raises(StudyError, match="differ from the kit's"):
        study.compare(engine, setting(tmp_path), Shift(), "nand3.lib", [NAND3], NoRuns())
    assert engine.grids == {}


def test_a_cell_that_judged_no_point_fails(tmp_path, liberty_tables, monkeypatch):
    liberty_tables[INV] = {}
    monkeypatch.setattr(study, "simulate_grids", lambda engine, cell, shift, grids: ({}, {}))
    with pytest.raises(StudyError, match="judged no table point"):
        study.compare(Answers(), setting(tmp_path), Shift(), "inv.lib", [INV], NoRuns())


def test_a_corner_where_no_cell_was_judged_fails(tmp_path):
    with pytest.raises(StudyError, match="no cell was judged at corner drift_b"):
        study.compare(Answers(), setting(tmp_path, "drift_b"), Shift(), "none.lib", [], NoRuns())


def bench_environment(tmp_path, monkeypatch, corner, temperature, supply):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f'.lib "{kit.model_library()}" tt\n.temp {temperature}\n.param vdd={supply}\n')
    netlist.write_text(netlists.kit_subckt(INV, kit.cell_spice().read_text()) + "\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
              "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temperature, "SIGNOFF_VDD": supply} | DRIFT_A
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(study.Store, "load", classmethod(lambda cls, path: NoRuns()))


def test_no_liberty_for_the_corner_fails(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, "nokit", "25", "1.8")
    assert study.main_study([]) == 1
    captured = capsys.readouterr()
    assert "no Liberty at" in captured.err and "nokit.lib" in captured.err
    assert "worst_ratio" not in captured.out


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_a_corner_without_temperature_or_supply_fails(tmp_path, monkeypatch, capsys, name):
    bench_environment(tmp_path, monkeypatch, "drift_a", "25", "1.8")
    monkeypatch.delenv(name)
    assert study.main_study(["--liberty", str(tmp_path / "cells.spice")]) == 1
    captured = capsys.readouterr()
    assert name in captured.err and "worst_ratio" not in captured.out


class InProcess:
    """A spawn context whose pool starts its one worker in this process and runs tasks in turn."""

    def Value(self, kind, value):
        return multiprocessing.Value(kind, value)

    def Pool(self, processes, initializer, arguments):
        initializer(*arguments)
        return self

    def imap_unordered(self, function, tasks):
        return map(function, tasks)

    def terminate(self):
        pass

    def join(self):
        pass


class Scripted(Bench):
    """A bench that keeps the deck it would load and answers from made_up."""

    decks = []

    def open(self):
        Scripted.decks.append((self.temperature, self.supply, self.deck(only=self.cells[0])))
        return self

    def pulse(self, point, shift, fraction, sense):
        return results(point)


def test_the_corner_temperature_and_supply_reach_the_deck(tmp_path, monkeypatch, capsys, liberty_tables):
    bench_environment(tmp_path, monkeypatch, "hot", "125", "1.62")
    lib = tmp_path / "hot.lib"
    lib.write_text(f'library ("hot") {{\n  cell ("{INV}") {{\n  }}\n}}\n')
    liberty_tables[INV] = {"A/negative_unate": arc_tables((0.01, 0.1, 1.0), (0.001, 0.01))}
    monkeypatch.setattr(characterize.multiprocessing, "get_context", lambda method: InProcess())
    monkeypatch.setattr(characterize, "Bench", Scripted)
    monkeypatch.setattr(characterize, "_bench", None)
    monkeypatch.setattr(Scripted, "decks", [])

    assert study.main_study(["--liberty", str(lib), "--processes", "1"]) == 0
    captured = capsys.readouterr()
    assert float(captured.out.split("worst_ratio = ")[1]) < 1e-9
    assert "corner hot" in captured.err and "125 C and 1.62 V" in captured.err
    [(temperature, supply, deck)] = Scripted.decks
    assert (temperature, supply) == (125.0, 1.62)
    assert ".temp 125.0\n" in deck and ".temp 25" not in deck
    assert ".param vdd=1.62 " in deck


def test_one_grid_for_every_arc_of_a_cell(tmp_path):
    engine = Answers()
    slews, loads = np.array([0.01e-9, 0.5e-9]), np.array([0.001e-12, 0.05e-12, 0.1e-12])
    simulated, runs = study.simulate(engine, NAND3, Shift(), slews, loads)
    assert sorted(simulated) == sorted(NAND3_GRIDS)
    for arc, (found_slews, found_loads) in engine.grids.items():
        assert found_slews == pytest.approx(slews.tolist()) and found_loads == pytest.approx(loads.tolist())
        assert simulated[arc]["cell_fall"].shape == (2, 3) and runs[arc] == 6


def test_the_study_judges_only_the_named_cells(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text('library ("x") {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  }\n'
                    '  cell ("sky130_fd_sc_hd__nand3_1") {\n  }\n}\n')
    assert study.chosen_cells(path) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]
    assert study.chosen_cells(path, ["nand3_1"]) == ["sky130_fd_sc_hd__nand3_1"]
    with pytest.raises(StudyError, match="lacks the cells sky130_fd_sc_hd__nokit_1"):
        study.chosen_cells(path, ["nokit_1"])


@pytest.mark.parametrize("process, surrogate", [(None, "surrogate.npz"), ("tt", "surrogate.npz"),
                                                ("ss", "surrogate_ss.npz"), ("ff", "surrogate_ff.npz")])
def test_the_run_counts_come_from_the_surrogate_of_the_corners_base(tmp_path, monkeypatch, process, surrogate):
    bench_environment(tmp_path, monkeypatch, "nokit", "25", "1.8")
    if process:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    loaded = []
    monkeypatch.setattr(study.Store, "load", classmethod(lambda cls, path: loaded.append(path) or NoRuns()))
    lib = tmp_path / "nokit.lib"
    lib.write_text("library (\"nokit\") {\n}\n")
    monkeypatch.setattr(study, "run", lambda *args: (0.0, []))
    (tmp_path / "run").mkdir()
    assert study.main_study(["--liberty", str(lib)]) == 0
    assert [path.name for path in loaded] == [surrogate]


def test_a_corner_of_an_unknown_process_fails(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, "nokit", "25", "1.8")
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    lib = tmp_path / "nokit.lib"
    lib.write_text("library (\"nokit\") {\n}\n")
    assert study.main_study(["--liberty", str(lib)]) == 1
    assert "no base corner 'sf'" in capsys.readouterr().err

