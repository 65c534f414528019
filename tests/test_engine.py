import re
import subprocess

import pytest

from icon_drift import devices, kit, netlists
from icon_drift.spice import MeasureError
from icon_drift.testbench import Point
from icon_drift.units import Shift

CASES = __import__("pathlib").Path(__file__).parent / "cases"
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
