import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icon_drift import characterize, devices, kit, netlists, spice
from icon_drift.characterize import Engine
from icon_drift.spice import MeasureError, SpiceError
from icon_drift.testbench import Bench, Point
from icon_drift.units import Shift, from_reported

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NAND3 = "sky130_fd_sc_hd__nand3_1"


def batch(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def kit_and_drift(folder, slew, cload):
    """The kit's nand3_1 beside the same cell on drift devices, in one batch deck."""
    drift = folder / "drift.sp"
    drift.write_text(devices.drift_devices() + netlists.drift_subckt(NAND3, rename="nand3_1_drift"))
    deck = ((CASES / "zero_shift.sp").read_text()
            .replace("{models}", "\n".join(kit.section("tt")))
            .replace("{cells}", str(kit.cell_spice()))
            .replace("{drift}", str(drift))
            .replace("{slew}", repr(slew)).replace("{cload}", repr(cload)))
    return batch(deck, folder)


@pytest.mark.parametrize("slew, cload", [(0.01e-9, 0.5e-15), (0.28e-9, 8.6e-15), (1.5e-9, 146e-15)])
def test_zero_shift_drift_cell_equals_kit_cell(tmp_path, slew, cload):
    found = kit_and_drift(tmp_path, slew, cload)
    for edge in ("fall", "rise"):
        kit_delay, drift_delay = found[f"kit_{edge}"], found[f"drift_{edge}"]
        assert kit_delay > 0
        assert abs(drift_delay - kit_delay) <= 1e-6 * abs(kit_delay)


def test_a_point_that_never_switches_fails_naming_cell_and_point(bench):
    # with B low the output of nand3 stays high, so there is no edge to measure
    point = Point(NAND3, "A", (("B", 0), ("C", 1)), 0.05e-9, 2e-15)
    with pytest.raises(MeasureError) as caught:
        bench.pulse(point, Shift(), 1 / 32, "negative_unate")
    message = str(caught.value)
    assert NAND3 in message and "A" in message and "0.05 ns" in message


def test_pulse_matches_an_independent_batch_run(bench, tmp_path):
    # the engine's own measurement against ngspice's .meas in a separate batch run
    slew, cload = 0.28e-9, 8.6e-15
    result = bench.pulse(Point(NAND3, "A", (("B", 1), ("C", 1)), slew, cload), Shift(), 1 / 64,
                         "negative_unate")
    found = kit_and_drift(tmp_path, slew, cload)
    assert result["fall"]["delay"] == pytest.approx(found["drift_fall"], abs=0.2e-12)
    assert result["rise"]["delay"] == pytest.approx(found["drift_rise"], abs=0.2e-12)


INV = "sky130_fd_sc_hd__inv_1"


def test_a_run_does_not_depend_on_the_runs_before_it(bench):
    # the sources and load move by alter and the shift by alterparam and reset, so a stale value would show
    point = Point(NAND3, "A", (("B", 1), ("C", 1)), 0.05e-9, 2e-15)
    other = Point(NAND3, "B", (("A", 1), ("C", 1)), 1.5e-9, 100e-15)
    drift = from_reported([0.0, 65.0, 12.0])
    first = bench.pulse(point, Shift(), 1 / 32, "negative_unate")
    bench.pulse(other, drift, 1 / 32, "negative_unate")
    moved = bench.pulse(point, drift, 1 / 32, "negative_unate")
    bench.pulse(Point(INV, "A", (), 1.5e-9, 100e-15), Shift(), 1 / 32, "negative_unate")
    again = bench.pulse(point, Shift(), 1 / 32, "negative_unate")
    assert again == first
    assert abs(moved["fall"]["delay"] - first["fall"]["delay"]) > 0.05 * first["fall"]["delay"]


@pytest.mark.parametrize("device, parameter, value, problem", [
    ("vnothere", "pwl", [0.0, 0.0, 1e-9, 1.8], "no such device"),
    ("cnand3_1_y", "nosuch", 1e-15, "no such parameter"),
    ("cnand3_1_y", "capacitance", float("nan"), "not finite"),
])
def test_a_bad_alter_is_refused(bench, device, parameter, value, problem):
    bench.pulse(Point(NAND3, "A", (("B", 1), ("C", 1)), 0.05e-9, 2e-15), Shift(), 1 / 32, "negative_unate")
    with pytest.raises(SpiceError, match=problem):
        bench.session.set(device, parameter, value)


def test_the_deck_takes_the_bench_temperature_and_supply(tmp_path):
    hot = Bench([INV], tmp_path / "hot", temperature=125, supply=1.62).deck()
    assert ".temp 125.0\n" in hot and ".param vdd=1.62 " in hot
    assert "{temperature}" not in hot and "{supply}" not in hot
    plain = Bench([INV], tmp_path / "plain").deck()
    assert ".temp 25.0\n" in plain and ".param vdd=1.8 " in plain


@pytest.mark.parametrize("conditions", [{"temperature": "hot"}, {"supply": 0}, {"supply": float("nan")}])
def test_a_bench_refuses_a_garbled_temperature_or_supply(tmp_path, conditions):
    with pytest.raises(SpiceError):
        Bench([INV], tmp_path, **conditions)


def test_runs_at_another_temperature_or_supply_differ_from_the_reference_die(bench, tmp_path):
    # each engine's worker measures against its own supply, so a run whose deck kept 1.8 V
    # would fail its settling check at 1.62 V rather than give a delay
    point = Point(INV, "A", (), 0.1e-9, 5e-15)
    reference = characterize.tables_of(bench.pulse(point, Shift(), 1 / 32, "negative_unate"))
    found = {}
    for temperature, supply in ((25, 1.8), (125, 1.8), (25, 1.62)):
        with Engine([INV], tmp_path / f"{temperature}_{supply}", 1, temperature=temperature,
                    supply=supply) as engine:
            results, error = engine.pulses("negative_unate", [("point", point, Shift())], 1 / 32)
        assert error is None, error
        found[temperature, supply] = results["point"]
    assert found[25, 1.8]["cell_rise"] == pytest.approx(reference["cell_rise"], rel=1e-9)
    for changed in ((125, 1.8), (25, 1.62)):
        assert abs(found[changed]["cell_rise"] / reference["cell_rise"] - 1) > 0.05, changed


@pytest.mark.parametrize("lines, version", [
    (["******", "** ngspice-45 : Circuit level simulation program"], "45"),
    (["stdout ******", "stdout ** ngspice-44.2 : Circuit level simulation program"], "44.2"),
    (["stdout ** ngspice-45", "stdout ** Please get your ngspice manual from https://ngspice.sourceforge.io"], "45")])
def test_version_from_the_banner(lines, version):
    assert spice.version_in(lines) == version


@pytest.mark.parametrize("lines", [[], ["ngspice 45"], ["** ngspice- : no number"]])
def test_a_banner_without_version_fails(lines):
    with pytest.raises(SpiceError):
        spice.version_in(lines)


def test_the_mapped_library_is_read_from_the_maps(tmp_path):
    maps = tmp_path / "maps"
    maps.write_text("7f00-7f01 r--p 00000000 fe:00 1  /usr/lib/libm.so.6\n"
                    "7f02-7f03 r-xp 00000000 fe:00 2  /opt/x/lib/libngspice.so.0.0.13\n")
    assert spice.mapped_library(maps) == "/opt/x/lib/libngspice.so.0.0.13"
    maps.write_text("7f00-7f01 r--p 00000000 fe:00 1  /usr/lib/libm.so.6\n")
    with pytest.raises(SpiceError):
        spice.mapped_library(maps)


def library_check(tmp_path, banner):
    """python -m icon_drift.spice with a stand-in ngspice program first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' '******' '{banner}'\n")
    program.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "icon_drift.spice"], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_the_library_check_passes_on_the_machine_ngspice():
    run = subprocess.run([sys.executable, "-m", "icon_drift.spice"], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    library = re.search(r"^libngspice (\S+) loaded from (\S+),", run.stdout, re.M)
    assert library and Path(library[2]).name.startswith("libngspice")
    assert f"ngspice {library[1]} at " in run.stdout


def test_the_library_check_fails_on_another_ngspice_version(tmp_path):
    run = library_check(tmp_path, "** ngspice-44.2 : Circuit level simulation program")
    assert run.returncode == 1
    assert "differs from the ngspice 44.2 that sign-off runs" in run.stderr


def test_the_library_check_fails_on_a_garbled_ngspice_banner(tmp_path):
    run = library_check(tmp_path, "no banner here")
    assert run.returncode == 1 and "libngspice check failed" in run.stderr


NOR2 = "sky130_fd_sc_hd__nor2_4"


def test_the_nor2_4_step_converges_on_energy_as_at_a_sixteenth_of_it(tmp_path):
    # A rising with B low into 251.8 fF, where the trapezoidal rule gave 330.4 fJ against 33.3 fJ
    point = Point(NOR2, "A", (("B", 0),), 0.01e-9, 0.25178e-12)
    family = characterize.Family("nor2_4 A at its largest load", "negative_unate", [],
                                 [("point", point, Shift())])
    with Engine([NOR2], tmp_path, 1) as engine:
        fraction = engine.converge(family)
        results, error = engine.pulses("negative_unate", [("point", point, Shift())], fraction)
        assert error is None, error
        fine, error = engine.pulses("negative_unate", [("point", point, Shift())], fraction / 16)
        assert error is None, error
    for table in characterize.ENERGY:
        found, reference = results["point"][table], fine["point"][table]
        assert abs(found - reference) <= characterize.energy_bound(reference), (table, found, reference)
    assert abs(fine["point"]["fall_power"]) < 100e-15
