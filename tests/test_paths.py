import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from icon_drift import cli, liberty, libfile, paths
from icon_drift.spice import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "nand_select.v"
SHIFT = "dvthp=45mV,dvthn=-35mV,dl=7nm"

SECTIONS = {
    "units": " time 1ns\n capacitance 1pF\n",
    "setting": "input_transition 0.1\noutput_load 0.005\n",
    "worst": """Startpoint: a (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: max

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------
                      0.000000    0.000000    0.000000   clock virtual (rise edge)
                                  0.000000    0.000000   clock network delay (ideal)
                                  0.000000    0.000000 ^ input external delay
     1    0.002000    0.100000    0.000000    0.000000 ^ a (in)
                      0.100000    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_1)
     1    0.005000    0.060000    0.050000    0.050000 v u1/Y (sky130_fd_sc_hd__inv_1)
                      0.060000    0.000000    0.050000 v y (out)
                                              0.050000   data arrival time

                      0.000000  100.000000  100.000000   clock virtual (rise edge)
                                            100.000000   data required time
---------------------------------------------------------------------
                                             99.950000   slack (MET)
""",
    "end": "",
}
REPORT = "".join(f"section {name}\n{text}" for name, text in SECTIONS.items())


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    target = tmp_path_factory.mktemp("lib") / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    return target


@pytest.fixture(scope="module")
def case(written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("case")
    verilog, json_path = paths.map_design(folder, written, CASE)
    return folder, verilog, paths.read_design(json_path), paths.library_logic(written)


def test_the_design_maps_to_library_cells_without_a_warning(written, tmp_path):
    verilog, json_path = paths.map_design(tmp_path, written)
    # ABC's own remarks in the full log start with "ABC:", and Yosys's warnings start the line
    log = (tmp_path / "yosys.log").read_text()
    assert not re.search(r"^(warning|error)", log, re.I | re.M), log
    library = set(libfile.LibertyFile(written).cell_names())
    used = {cell for cell, _ in paths.read_design(json_path).instances.values()}
    instantiated = set(re.findall(r"^\s*(\S+) \S+ \($", verilog.read_text(), re.M))
    assert used and used <= library and instantiated == used


@pytest.mark.parametrize("mapped", ["synth", "case"])
def test_opensta_reads_the_liberty_and_netlist_without_a_warning(mapped, written, tmp_path):
    verilog, json_path = paths.map_design(tmp_path, written, CASE if mapped == "case" else None)
    report = paths.run_sta(tmp_path, written, verilog, paths.read_design(json_path).top)
    log = (tmp_path / "sta.log").read_text()
    assert not re.search(r"warning|error", log, re.I), log
    assert report.sections["worst"]


def test_a_stage_delay_is_the_table_read_at_its_slew_and_load(case, written):
    folder, verilog, design, _ = case
    path = paths.run_sta(folder, written, verilog, design.top).sections["worst"][0]
    # the second stage, whose input slew comes from the first stage's table and not from the driver
    into, out = path.stages()[1]
    tables = liberty.read_tables(written, into.cell)
    (arc,) = [key for key in tables if key.startswith(into.pin.rpartition("/")[2] + "/")]
    table, swapped = ("cell_rise", "cell_fall") if out.edge == "rise" else ("cell_fall", "cell_rise")
    hand = liberty.interpolate(tables[arc][table], into.slew, out.cap)
    other = liberty.interpolate(tables[arc][swapped], into.slew, out.cap)
    # slew and load print to six digits, which moves the table read by well under 0.01 ps
    assert out.time - into.time == pytest.approx(hand, abs=1e-5)
    assert abs(other - hand) > 1e-3


def test_a_report_parses_into_a_path_of_stages():
    report = paths.parse_report(REPORT)
    assert (report.input_transition, report.output_load) == (pytest.approx(1e-10), pytest.approx(5e-15))
    (path,) = report.sections["worst"]
    assert path.pins() == ("a", "u1/A", "u1/Y", "y") and path.arrival == 0.05
    (into, out), = path.stages()
    assert (into.edge, out.edge, out.cap, out.fanout) == ("rise", "fall", 0.005, 1)
    assert path.request() == "rise a rise u1/A fall u1/Y fall y"


@pytest.mark.parametrize("broken", [
    REPORT.replace("v u1/Y (sky130_fd_sc_hd__inv_1)", "v u1/Y sky130_fd_sc_hd__inv_1"),
    REPORT.replace("0.050000    0.050000 v", "0.05x000    0.050000 v"),
    REPORT.replace("section units\n time 1ns", "section units\n time 1ps"),
    REPORT.replace("section worst\n", "section worst\nNo paths found.\n"),
    REPORT.replace("section end\n", "Warning 168: paths.tcl line 1, unknown field.\nsection end\n"),
    REPORT.replace("0.050000   data arrival time", "0.060000   data arrival time"),
    REPORT.replace("output_load 0.005", "output_load 0"),
])
def test_a_garbled_report_fails(broken):
    with pytest.raises(paths.PathsError):
        paths.parse_report(broken)


@pytest.mark.parametrize("missing", list(SECTIONS))
def test_a_report_missing_a_section_fails(missing):
    text = "".join(f"section {name}\n{body}" for name, body in SECTIONS.items() if name != missing)
    with pytest.raises(paths.PathsError, match="section"):
        paths.parse_report(text)


def _edge(error_pct):
    path = paths.parse_report(REPORT).sections["worst"][0]
    return paths.Edge(path, "rise", 1e-10 * (1 + error_pct / 100), 1e-10, (), ())


@pytest.mark.parametrize("errors, expected", [((3.0, -5.0), -5.0), ((-5.0, 3.0), -5.0),
                                              ((5.0, -3.0), 5.0), ((-3.0, 5.0), 5.0)])
def test_the_worst_edge_is_the_largest_error_either_way(errors, expected):
    assert paths.worst([_edge(e) for e in errors]).error_pct == pytest.approx(expected)


def test_no_edge_to_compare_fails():
    with pytest.raises(paths.PathsError):
        paths.worst([])


def _case_path(start_edge):
    pins = ["a", "u_ab/A", "u_ab/Y", "u_xb/B", "u_xb/Y", "u_x/B", "u_x/Y", "u_m1/A", "u_m1/Y", "u_y/A", "u_y/Y", "y"]
    cells = ["in"] + ["sky130_fd_sc_hd__nand3_1"] * 10 + ["out"]
    flip = {"rise": "fall", "fall": "rise"}
    edges, edge = [], start_edge
    for index in range(len(pins)):
        edges.append(edge)
        if index % 2 == 1 and index < len(pins) - 1:
            edge = flip[edge]
    points = tuple(paths.Point(pin, cell, edge, 0.1, 0.0, 0.0) for pin, cell, edge in zip(pins, cells, edges))
    return paths.TimedPath(points, 0.0)


def test_the_side_inputs_sit_at_their_sensitising_values(case):
    _, _, design, cells = case
    found = paths.sensitise(design, cells, _case_path("rise"))
    assert {name: found.vector[name] for name in ("b", "e", "s")} == {"b": 1, "e": 1, "s": 1}
    # u_x's side input xa hangs on a too, so the vector holds it static but inside the cone
    assert not found.outside_cone
    assert found.requests()[1].startswith("fall a fall u_ab/A rise u_ab/Y")


def test_a_path_whose_start_feeds_a_side_input_is_not_sensitised(case):
    _, _, design, cells = case
    path = _case_path("rise")
    points = (paths.Point("e", "in", "rise", 0.1, 0.0, 0.0),
              paths.Point("u_ab/C", path.points[1].cell, "rise", 0.1, 0.0, 0.0)) + path.points[2:]
    assert paths.sensitise(design, cells, paths.TimedPath(points, 0.0)) is None


def test_a_path_whose_edges_no_vector_gives_is_not_sensitised(case):
    _, _, design, cells = case
    path = _case_path("rise")
    points = list(path.points)
    points[2] = paths.Point("u_ab/Y", points[2].cell, "rise", 0.1, 0.0, 0.0)
    assert paths.sensitise(design, cells, paths.TimedPath(tuple(points), 0.0)) is None


def test_an_instance_of_a_cell_the_liberty_lacks_fails(case):
    _, _, design, cells = case
    lacking = {name: logic for name, logic in cells.items() if name != "sky130_fd_sc_hd__inv_1"}
    with pytest.raises(paths.PathsError, match="does not hold"):
        paths.check_cells(design, lacking)


@pytest.mark.parametrize("wave, count", [([0, 0, 1, 1, 1], 1), ([0, 1, 0, 1, 1], 3), ([0, 0, 0, 0, 0], 0)])
def test_an_output_must_cross_once_in_its_window(wave, count):
    time = np.arange(5.0)
    if count == 1:
        assert paths.single_crossing(time, np.array(wave, float), 0.5, 0.0, 4.0, 1, "y") == pytest.approx(1.5)
    else:
        with pytest.raises(MeasureError, match=f"{count} times"):
            paths.single_crossing(time, np.array(wave, float), 0.5, 0.0, 4.0, 1, "y")


def test_the_deck_template_opens_with_a_title_line():
    assert paths.DECK.read_text().startswith("* ")


def _bench(environment, *options):
    return subprocess.run([sys.executable, "-m", "icon_drift", "paths", *options], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def _signoff_environment(tmp_path, liberty_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return {"PATH": "/nonexistent", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25",
            "SIGNOFF_VDD": "1.8", "SIGNOFF_DRIFT_DVTHP": "0", "SIGNOFF_DRIFT_DVTHN": "0", "SIGNOFF_DRIFT_DL": "0"}


def test_the_bench_without_its_environment_prints_no_figure(tmp_path):
    done = _bench({"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr and "worst_error_pct" not in done.stdout


def test_the_bench_without_yosys_fails(written, tmp_path):
    done = _bench(_signoff_environment(tmp_path, written), "--liberty", str(written))
    assert done.returncode != 0 and "yosys is not on PATH" in done.stderr and "worst_error_pct" not in done.stdout


def test_the_bench_without_a_liberty_fails(tmp_path):
    done = _bench(_signoff_environment(tmp_path, None), "--liberty", str(tmp_path / "none.lib"))
    assert done.returncode != 0 and "no Liberty" in done.stderr and "worst_error_pct" not in done.stdout


def _wide(others):
    inputs = {f"i{index}": index + 2 for index in range(others + 1)}
    instances = {"u1": ("sky130_fd_sc_hd__inv_1", {"A": 2, "Y": 100})}
    return paths.Design("wide", inputs, {"y": 100}, instances)


@pytest.mark.parametrize("others", [paths.MOST_ENUMERATED, paths.MOST_ENUMERATED + 1])
def test_the_enumerated_inputs_are_counted(case, others):
    cells = case[3]
    points = (paths.Point("i0", "in", "rise", 0.1, 0.0, 0.0),
              paths.Point("u1/A", "sky130_fd_sc_hd__inv_1", "rise", 0.1, 0.0, 0.0),
              paths.Point("u1/Y", "sky130_fd_sc_hd__inv_1", "fall", 0.1, 0.0, 0.0),
              paths.Point("y", "out", "fall", 0.1, 0.0, 0.0))
    path = paths.TimedPath(points, 0.0)
    if others > paths.MOST_ENUMERATED:
        with pytest.raises(paths.PathsError, match="too many"):
            paths.sensitise(_wide(others), cells, path)
    else:
        assert paths.sensitise(_wide(others), cells, path).outside_cone


@pytest.mark.parametrize("offset, holds", [(0.9 * paths.ARRIVAL_DIGITS_NS, True),
                                           (1.1 * paths.ARRIVAL_DIGITS_NS, False)])
def test_a_requested_path_arrives_as_the_worst_report_did(offset, holds):
    path = paths.parse_report(REPORT).sections["worst"][0]
    chosen = paths.Sensitised(path, {}, {"a": "rise", "u1/A": "rise", "u1/Y": "fall", "y": "fall"}, True)
    flipped = tuple(replace(point, edge={"rise": "fall", "fall": "rise"}[point.edge]) for point in path.points)
    sections = {"request 0": [replace(path, arrival=path.arrival + offset)],
                "request 1": [replace(path, points=flipped)]}
    report = paths.Report(1e-10, 5e-15, sections)
    if holds:
        assert paths.timed_paths(report, [chosen])[0]["fall"].points == flipped
    else:
        with pytest.raises(paths.PathsError, match="arrives"):
            paths.timed_paths(report, [chosen])


def test_a_requested_path_through_other_pins_fails():
    path = paths.parse_report(REPORT).sections["worst"][0]
    chosen = paths.Sensitised(path, {}, {"a": "rise", "u1/A": "rise", "u1/Y": "fall", "y": "fall"}, True)
    report = paths.Report(1e-10, 5e-15, {"request 0": [path], "request 1": [path]})
    with pytest.raises(paths.PathsError, match="timed"):
        paths.timed_paths(report, [chosen])
