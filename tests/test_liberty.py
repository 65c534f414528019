import dataclasses
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from icon_drift import kitlib, liberty
from icon_drift.arcs import cell_arcs, leakage_states, sdf_condition
from icon_drift.libfile import LibertyError, LibertyFile
from icon_drift.liberty import ArcModel, CellModel, PinModel, Table, interpolate, read_tables

NAME = "icon_drift_test_p000_n000_l000"
NAND3_SLEWS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5)
NAND3_LOADS = (0.0005, 0.001, 0.003, 0.01, 0.03, 0.1)
SCALE = {
    "cell_rise": 1.0,
    "cell_fall": 0.8,
    "rise_transition": 1.3,
    "fall_transition": 1.1,
    "rise_power": 0.05,
    "fall_power": 0.04,
}


def made_up(slews, loads, scale):
    # grows with slew and load and is not bilinear, so interpolation has something to get wrong
    s = np.array(slews)[:, None]
    c = np.array(loads)[None, :]
    return Table(slews, loads, scale * (0.01 + 0.05 * np.sqrt(s) + 4.0 * c + 2.0 * s * np.sqrt(c)))


def cell_model(name, slews, loads):
    kit_cell = kitlib.read_cell(name)
    arcs = []
    groups = [(arc, when, index) for arc in cell_arcs(kit_cell) for _, when, index in arc.groups()]
    for number, (arc, when, index) in enumerate(groups):
        tables = {kind: made_up(slews, loads, scale * (1 + 0.1 * number)) for kind, scale in SCALE.items()}
        sdf_cond = sdf_condition(arc.states[index]) if when else None
        arcs.append(ArcModel(arc.pin, arc.sense, **tables, when=when, sdf_cond=sdf_cond))
    pins = [PinModel(pin, "input", 0.0020 + 0.0001 * k, 0.0019 + 0.0001 * k) for k, pin in enumerate(kit_cell.inputs)]
    output = kit_cell.outputs[0]
    pins.append(PinModel(output.name, "output", None, None, output.function))
    leakage = [(when, 0.01 * (k + 1)) for k, (when, _) in enumerate(leakage_states(kit_cell))]
    return CellModel(kit_cell.name, kit_cell.area, kit_cell.footprint, pins, list(kit_cell.pg_pins), arcs, leakage)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    inv = kitlib.read_cell("inv_1")
    cells = [cell_model("inv_1", inv.slews, inv.loads), cell_model("nand3_1", NAND3_SLEWS, NAND3_LOADS)]
    path = tmp_path_factory.mktemp("liberty") / f"{NAME}.lib"
    liberty.write(path, kitlib.read_header(), NAME, cells, "written by the liberty writer test\nshift 0 mV, 0 mV, 0 nm")
    return path, cells


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not installed")
    return found


def read_quietly(command, tmp_path):
    """What a tool printed on reading, which must hold no warning or error."""
    run = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    return output


def opensta_reads(path, tmp_path, lines=""):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n{lines}")
    return read_quietly([tool("sta"), "-no_init", "-exit", str(script)], tmp_path)


def yosys_reads(path, tmp_path):
    return read_quietly([tool("yosys"), "-p", f"read_liberty -lib {path}"], tmp_path)


def test_opensta_reads_it_quietly(written, tmp_path):
    path, _ = written
    assert "cells 2" in opensta_reads(path, tmp_path, f"puts \"cells [llength [get_lib_cells {NAME}/*]]\"\n")


def test_yosys_reads_it_quietly(written, tmp_path):
    path, _ = written
    assert "Imported 2 cell types" in yosys_reads(path, tmp_path)


def test_tables_read_back(written):
    path, cells = written
    for cell in cells:
        tables = read_tables(path, cell.name)
        assert list(tables) == [arc.key for arc in cell.arcs]
        for arc in cell.arcs:
            for kind in SCALE:
                wanted, found = getattr(arc, kind), tables[arc.key][kind]
                assert np.allclose(found.index_1, wanted.index_1, rtol=1e-6, atol=0)
                assert np.allclose(found.index_2, wanted.index_2, rtol=1e-6, atol=0)
                assert np.allclose(found.values, wanted.values, rtol=1e-6, atol=0)


def test_library_contents(written):
    path, cells = written
    text = path.read_text()
    assert text.startswith(f'library ("{NAME}") {{\n  /*\n    written by the liberty writer test\n')
    header = LibertyFile(path).header()
    assert header.value("delay_model") == "table_lookup"
    assert header.value("slew_lower_threshold_pct_rise") == "20"
    assert header.value("default_operating_conditions") == "tt_025C_1v80"
    assert header.get("normalized_driver_waveform").value("driver_waveform_name") == "ramp"
    templates = [group.name for group in header.all("lu_table_template")]
    assert "del_8x6_" in " ".join(templates) and "del_7x7_" in " ".join(templates)
    assert len([group for group in header.all("power_lut_template") if group.name.startswith("pwr_8x6_")]) == 1

    nand3 = LibertyFile(path).cell("sky130_fd_sc_hd__nand3_1")
    assert nand3.number("cell_leakage_power") == pytest.approx(0.045, rel=1e-6)
    assert [group.value("when") for group in nand3.all("leakage_power")][1] == "!A&!B&C"
    pin = nand3.get("pin", "B")
    assert pin.number("capacitance") == pytest.approx(0.00205, rel=1e-6)
    assert (pin.value("related_power_pin"), pin.value("related_ground_pin")) == ("VPWR", "VGND")
    output = nand3.get("pin", "Y")
    assert output.value("function") == "(!A) | (!B) | (!C)"
    assert [timing.value("timing_type") for timing in output.all("timing")] == ["combinational"] * 3


def test_interpolation_off_the_grid(written):
    path, _ = written
    table = read_tables(path, "sky130_fd_sc_hd__nand3_1")["A/negative_unate"]["cell_rise"]
    y = table.values

    assert interpolate(table, 0.1, 0.003) == pytest.approx(y[3, 2], rel=1e-12)
    # below both axes: u = (0.005 - 0.01) / 0.01 = -0.5, v = (0.0002 - 0.0005) / 0.0005 = -0.6
    below = 1.5 * 1.6 * y[0, 0] - 0.5 * 1.6 * y[1, 0] + 0.3 * y[1, 1] - 1.5 * 0.6 * y[0, 1]
    assert interpolate(table, 0.005, 0.0002) == pytest.approx(below, rel=1e-12)
    # above both axes: u = (2.0 - 1.0) / 0.5 = 2, v = (0.12 - 0.03) / 0.07 = 9/7
    above = (2 / 7) * y[6, 4] - (4 / 7) * y[7, 4] + (18 / 7) * y[7, 5] - (9 / 7) * y[6, 5]
    assert interpolate(table, 2.0, 0.12) == pytest.approx(above, rel=1e-12)
    # middle of the last interval in both axes
    middle = 0.25 * (y[6, 4] + y[7, 4] + y[7, 5] + y[6, 5])
    assert interpolate(table, 1.25, 0.065) == pytest.approx(middle, rel=1e-12)
    # last interval at unequal fractions: u = (1.1 - 1.0) / 0.5 = 0.2, v = (0.079 - 0.03) / 0.07 = 0.7,
    # where swapped or mirrored weights move the value, since the four corners all differ
    corners = [y[6, 4], y[7, 4], y[7, 5], y[6, 5]]
    assert len(set(corners)) == 4
    last = 0.8 * 0.3 * y[6, 4] + 0.2 * 0.3 * y[7, 4] + 0.2 * 0.7 * y[7, 5] + 0.8 * 0.7 * y[6, 5]
    assert interpolate(table, 1.1, 0.079) == pytest.approx(last, rel=1e-12)
    for u, v in ((0.7, 0.2), (0.8, 0.3), (0.2, 0.3)):
        moved = (1 - u) * (1 - v) * y[6, 4] + u * (1 - v) * y[7, 4] + u * v * y[7, 5] + (1 - u) * v * y[6, 5]
        assert abs(moved - last) > 1e-6 * abs(last)
    # slew below the grid, load in the last interval: u = -0.5, v = 0.5
    mixed = 0.75 * y[0, 4] - 0.25 * y[1, 4] - 0.25 * y[1, 5] + 0.75 * y[0, 5]
    assert interpolate(table, 0.005, 0.065) == pytest.approx(mixed, rel=1e-12)


def test_grid_interpolation_is_the_pointwise_one(written):
    path, _ = written
    table = read_tables(path, "sky130_fd_sc_hd__nand3_1")["A/negative_unate"]["cell_rise"]
    assert len({table.values[6, 4], table.values[7, 4], table.values[7, 5], table.values[6, 5]}) == 4
    # below, on, inside, the last interval and past the end of each axis
    slews = [0.005, 0.01, 0.3, 1.1, 1.25, 2.0]
    loads = [0.0002, 0.0005, 0.02, 0.065, 0.079, 0.12]
    found = liberty.interpolate_grid(table, slews, loads)
    assert found.shape == (6, 6)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert found[i, j] == pytest.approx(interpolate(table, slew, load), rel=1e-12)
    swapped = liberty.interpolate_grid(Table(table.index_2, table.index_1, table.values.T), loads, slews)
    assert np.allclose(swapped.T, found, rtol=1e-12, atol=0)


def test_interpolation_matches_opensta(written, tmp_path):
    path, _ = written
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (a, b, c, y);\n  input a, b, c;\n  output y;\n"
        "  sky130_fd_sc_hd__nand3_1 gate (.A(a), .B(b), .C(c), .Y(y));\nendmodule\n"
    )
    points = [(0.005, 0.0002), (2.0, 0.12), (1.25, 0.065), (1.1, 0.079), (0.3, 0.02)]
    lines = [f"read_liberty {{{path}}}", f"read_verilog {{{netlist}}}", "link_design top"]
    for slew, load in points:
        lines += [
            f"set_input_transition {slew} [get_ports a]",
            f"set_load {load} [get_ports y]",
            "report_dcalc -from gate/A -to gate/Y -digits 7",
        ]
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    # each report gives the falling output first, then the rising one
    found = [float(x) for x in re.findall(r"^(?:Delay|Slew) = ([-0-9.e]+)$", run.stdout, re.M)]
    assert len(found) == 4 * len(points), run.stdout

    tables = read_tables(path, "sky130_fd_sc_hd__nand3_1")["A/negative_unate"]
    for n, (slew, load) in enumerate(points):
        wanted = [
            interpolate(tables[kind], slew, load)
            for kind in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")
        ]
        assert found[4 * n : 4 * n + 4] == pytest.approx(wanted, rel=1e-6, abs=1e-7)


def test_bad_table_shape_writes_nothing(written):
    path, cells = written
    before = path.read_bytes()
    files = sorted(path.parent.iterdir())
    nand3 = cell_model("nand3_1", NAND3_SLEWS, NAND3_LOADS)
    nand3.arcs[1].cell_fall.values = nand3.arcs[1].cell_fall.values.T
    with pytest.raises(LibertyError, match=r"arc B/negative_unate cell_fall: values are shaped \(6, 8\), the grid is \(8, 6\)"):
        liberty.write(path, kitlib.read_header(), NAME, [cells[0], nand3], "bad")
    assert path.read_bytes() == before
    assert sorted(path.parent.iterdir()) == files


def test_arc_given_twice_is_refused(written):
    path, cells = written
    nand3 = cell_model("nand3_1", NAND3_SLEWS, NAND3_LOADS)
    nand3.arcs.append(nand3.arcs[0])
    with pytest.raises(LibertyError, match="an arc is given twice"):
        liberty.write(path, kitlib.read_header(), NAME, [nand3], "bad")


def test_bad_header_writes_nothing(written):
    path, cells = written
    before = path.read_bytes()
    header = dataclasses.replace(kitlib.read_header(), nom_voltage=1.81)
    with pytest.raises(LibertyError, match="nom_voltage"):
        liberty.write(path, header, NAME, cells, "bad")
    assert path.read_bytes() == before


@pytest.mark.parametrize(
    "slews, loads, values, problem",
    [
        ((0.01, 0.02), (0.001, 0.002), np.ones((2, 3)), "shaped"),
        ((0.01, 0.01), (0.001, 0.002), np.ones((2, 2)), "strictly increasing"),
        ((0.02, 0.01), (0.001, 0.002), np.ones((2, 2)), "strictly increasing"),
        ((0.01,), (0.001, 0.002), np.ones((1, 2)), "at least two"),
        ((0.01, 0.02), (0.001, 0.002), [[1.0, np.nan], [1.0, 1.0]], "finite"),
    ],
)
def test_bad_tables_are_refused(slews, loads, values, problem):
    with pytest.raises(LibertyError, match=problem):
        Table(slews, loads, values)


def test_closest_good_table_is_accepted():
    table = Table((0.01, 0.0100001), (0.001, 0.002), np.ones((2, 2)))
    assert table.values.shape == (2, 2)


@pytest.fixture(scope="module")
def conditional(tmp_path_factory):
    a21oi = kitlib.read_cell("a21oi_2")
    cells = [cell_model("a21oi_2", a21oi.slews, a21oi.loads)]
    path = tmp_path_factory.mktemp("conditional") / f"{NAME}.lib"
    liberty.write(path, kitlib.read_header(), NAME, cells, "conditional groups")
    return path, cells


def test_conditional_groups_read_back_with_their_own_power(conditional):
    path, cells = conditional
    tables = read_tables(path, "sky130_fd_sc_hd__a21oi_2")
    assert list(tables) == ["A1/negative_unate", "A2/negative_unate", "B1/negative_unate/!A1&!A2",
                            "B1/negative_unate/!A1&A2", "B1/negative_unate/A1&!A2"]
    for arc in cells[0].arcs:
        for kind in SCALE:
            assert np.allclose(tables[arc.key][kind].values, getattr(arc, kind).values, rtol=1e-6, atol=0)
    timing = [group for group in LibertyFile(path).cell("sky130_fd_sc_hd__a21oi_2").get("pin", "Y").all("timing")]
    assert [group.attributes.get("sdf_cond") for group in timing][3] == "A1 == 1'b0 && A2 == 1'b1"
    assert "when" not in timing[0].attributes


def test_opensta_and_yosys_read_conditional_groups_quietly(conditional, tmp_path):
    path, _ = conditional
    opensta_reads(path, tmp_path)
    assert "Imported 1 cell types" in yosys_reads(path, tmp_path)


@pytest.mark.parametrize("when, sdf_cond, problem", [
    ("B1&!A1", "B1 == 1'b1 && A1 == 1'b0", "side inputs only"),
    ("!A1&C", "A1 == 1'b0 && C == 1'b1", "side inputs only"),
    ("!A1&&A2", "A1 == 1'b0 && A2 == 1'b1", "unexpected"),
    ("!A1&A2", None, "needs its sdf_cond"),
    (None, "A1 == 1'b0 && A2 == 1'b1", "needs its sdf_cond"),
])
def test_a_bad_condition_is_refused(conditional, when, sdf_cond, problem):
    path, cells = conditional
    before = path.read_bytes()
    cell = dataclasses.replace(cells[0], arcs=list(cells[0].arcs))
    cell.arcs[3] = dataclasses.replace(cell.arcs[3], when=when, sdf_cond=sdf_cond)
    with pytest.raises(LibertyError, match=problem):
        liberty.write(path, kitlib.read_header(), NAME, [cell], "bad")
    assert path.read_bytes() == before


def test_a_condition_given_twice_is_refused(conditional):
    path, cells = conditional
    cell = dataclasses.replace(cells[0], arcs=list(cells[0].arcs))
    cell.arcs[4] = dataclasses.replace(cell.arcs[4], when=cell.arcs[3].when, sdf_cond=cell.arcs[3].sdf_cond)
    with pytest.raises(LibertyError, match="an arc is given twice"):
        liberty.write(path, kitlib.read_header(), NAME, [cell], "bad")


def test_conditional_groups_survive_an_sdf_round_trip(conditional, tmp_path):
    path, _ = conditional
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, b, c, y);\n  input a, b, c;\n  output y;\n"
                       "  sky130_fd_sc_hd__a21oi_2 gate (.A1(a), .A2(b), .B1(c), .Y(y));\nendmodule\n")
    sdf = tmp_path / "top.sdf"
    output = opensta_reads(path, tmp_path, f"read_verilog {{{netlist}}}\nlink_design top\n"
                           f"write_sdf -no_timestamp {{{sdf}}}\nread_sdf {{{sdf}}}\n"
                           "report_annotated_delay -report_unannotated\n")
    assert re.search(r"^cell arcs\s+5\s+5\s+0$", output, re.M), output
    assert sdf.read_text().count("(COND A1 == 1'b0 && A2 == 1'b1") == 1

