import dataclasses
import math
import re

import numpy as np
import pytest

from icon_drift import kit, kitlib
from icon_drift.libfile import LibertyError


def kit_text():
    return kit.liberty().read_text()


def header_text():
    text = kit_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def cell_text(name):
    text = kit_text()
    start = text.index(f'cell ("{kit.full_name(name)}")')
    end = re.compile(r"^    }\n", re.M).search(text, start).end()
    return "    " + text[start:end]


def library_copy(tmp_path, header, *cells):
    path = tmp_path / "copy.lib"
    path.write_text(header + "".join(cells) + "}\n")
    return path


def test_header_read_and_checked():
    header = kitlib.read_header().check()
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert header.operating_conditions == kitlib.OperatingConditions("tt_025C_1v80", 1.8, 1.0, 25.0, "balanced_tree")
    assert ("VPWR", 1.8) in header.voltage_map and ("VGND", 0.0) in header.voltage_map
    waveform = header.driver_waveform
    assert waveform.name == "ramp"
    assert waveform.template.variables == ("input_net_transition", "normalized_voltage")
    assert waveform.values.shape == (len(waveform.index_1), len(waveform.index_2))


@pytest.mark.parametrize("attribute", ["slew_upper_threshold_pct_rise", "input_threshold_pct_fall", "time_unit"])
def test_header_without_an_attribute_fails_naming_it(tmp_path, attribute):
    text = re.sub(rf"^\s*{attribute}\s*:.*\n", "", header_text(), flags=re.M)
    with pytest.raises(LibertyError, match=attribute):
        kitlib.read_header(library_copy(tmp_path, text))


def test_header_with_another_threshold_fails_the_check(tmp_path):
    text = re.sub(r"(output_threshold_pct_rise\s*:\s*)[0-9.]+", r"\g<1>40.0", header_text())
    header = kitlib.read_header(library_copy(tmp_path, text))
    with pytest.raises(LibertyError, match="output_threshold_pct_rise is 40.0, expected 50.0"):
        header.check()


@pytest.mark.parametrize(
    "change, problem",
    [
        ({"nom_voltage": 1.81}, "nom_voltage"),
        ({"slew_derate_from_library": 0.5}, "slew_derate_from_library"),
        ({"capacitive_load_unit": (1.0, "ff")}, "capacitive_load_unit"),
        ({"nom_temperature": 27.0}, "nom_temperature"),
        ({"default_operating_conditions": "ss_100C_1v60"}, "default_operating_conditions"),
    ],
)
def test_header_check_refuses_other_values(change, problem):
    header = dataclasses.replace(kitlib.read_header(), **change)
    with pytest.raises(LibertyError, match=problem):
        header.check()


def test_driver_waveform_must_be_the_ramp():
    header = kitlib.read_header()
    waveform = header.driver_waveform

    def with_values(values):
        return dataclasses.replace(header, driver_waveform=dataclasses.replace(waveform, values=values))

    slightly = waveform.values.copy()
    slightly[-1, -1] *= 1 + 1e-7
    with_values(slightly).check()
    off = waveform.values.copy()
    off[-1, -1] *= 1 + 1e-5
    with pytest.raises(LibertyError, match="linear ramp"):
        with_values(off).check()
    with pytest.raises(LibertyError, match="linear ramp"):
        with_values(np.outer(waveform.index_1, waveform.index_2) / 0.8).check()


def test_nand3_cell():
    cell = kitlib.read_cell("nand3_1")
    assert cell.name == "sky130_fd_sc_hd__nand3_1"
    assert cell.footprint == "sky130_fd_sc_hd__nand3"
    assert cell.inputs == ("A", "B", "C")
    assert cell.outputs == (kitlib.OutputPin("Y", "(!A) | (!B) | (!C)"),)
    assert kitlib.PgPin("VPWR", "primary_power", "VPWR") in cell.pg_pins
    assert kitlib.PgPin("VGND", "primary_ground", "VGND") in cell.pg_pins
    assert len(cell.slews) == 7 and len(cell.loads) == 7
    assert (cell.slews[0], cell.slews[-1]) == (0.01, 1.5)
    assert (cell.loads[0], cell.loads[-1]) == (0.0005, 0.146494)
    assert len(cell.power_slews) == 7
    assert sorted(cell.leakage_whens) == sorted(
        "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip("ABC", f"{n:03b}")) for n in range(8)
    )


@pytest.mark.parametrize("name", ["inv_1", "nand3_1"])
def test_liberty_area_matches_lef(name):
    assert math.isclose(kitlib.read_cell(name).area, kitlib.lef_area(name), rel_tol=1e-9)


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__nand9_1"):
        kitlib.read_cell("nand9_1")
    with pytest.raises(LibertyError, match="no MACRO sky130_fd_sc_hd__nand9_1"):
        kitlib.lef_area("nand9_1")


def test_cell_tables_on_two_grids_fail(tmp_path):
    text = cell_text("nand3_1")
    first = text.index("cell_fall (")
    changed = text[:first] + text[first:].replace("0.1464940000", "0.1500000000", 1)
    path = library_copy(tmp_path, header_text(), changed)
    with pytest.raises(LibertyError, match="delay and transition tables use 2 different grids"):
        kitlib.read_cell("nand3_1", path)
    kitlib.read_cell("nand3_1", library_copy(tmp_path, header_text(), text))


def test_garbled_cell_fails_with_its_line(tmp_path):
    header = header_text()
    text = cell_text("nand3_1").replace('function : "(!A) | (!B) | (!C)";', 'function : "(!A) | (!B) | (!C);')
    path = library_copy(tmp_path, header, text)
    line = header.count("\n") + 1 + text[: text.index('function : "')].count("\n")
    with pytest.raises(LibertyError, match=rf"line {line}: unterminated string"):
        kitlib.read_cell("nand3_1", path)


def test_no_kit_without_pdk_root(monkeypatch):
    from icon_drift import kit
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_no_kit_under_a_folder_without_sky130a(monkeypatch, tmp_path):
    from icon_drift import kit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A kit"):
        kit.root()
