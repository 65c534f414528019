import numpy as np
import pytest

from icon_drift import second
from icon_drift.second import LIMIT, Difference, SecondError
from icon_drift.surrogate import Store
from icon_drift.testbench import Point
from icon_drift.units import Shift

XOR2 = "sky130_fd_sc_hd__xor2_1"
INV = "sky130_fd_sc_hd__inv_1"

# B rising with A high: X = !B, the negative_unate arc of B, at a point of the refined grid
POINT = Point(XOR2, "B", (("A", 1),), 0.08780345e-9, 0.00115738e-12)
SENSE = "negative_unate"
FRACTION = 1 / 32


@pytest.fixture(scope="module")
def xor2_point(tmp_path_factory):
    """The bench, in a process of its own, and the single-edge deck at the same point and step."""
    folder = tmp_path_factory.mktemp("second")
    bench = second.bench_pulse(POINT, Shift(), FRACTION, SENSE, folder / "bench")
    deck = second.single_edge(POINT, Shift(), FRACTION, SENSE, folder / "deck")
    return bench, deck


def test_bench_agrees_with_the_single_edge_deck(xor2_point):
    differences = second.compare(*xor2_point)
    assert sorted((d.edge, d.figure) for d in differences) == sorted(
        (edge, figure) for edge in ("rise", "fall") for figure in ("delay", "transition"))
    for difference in differences:
        assert second.within(difference), difference.describe()


def test_deck_rising_delay_from_the_dc_state(xor2_point):
    _, deck = xor2_point
    assert deck["rise"]["delay"] == pytest.approx(92.2e-12, abs=0.2e-12)


def test_deck_template_starts_with_a_title_line():
    assert second.DECK.read_text().startswith("* ")


@pytest.mark.parametrize("share, passes", [(1.0001, False), (0.9999, True), (-1.0001, False), (-0.9999, True)])
def test_judge_at_the_limit(share, passes):
    deck = 50e-12
    difference = Difference("rise", "delay", deck * (1 + share * LIMIT), deck)
    assert second.within(difference) is passes


def test_worst_in_either_order():
    small = Difference("rise", "delay", 100.01e-12, 100e-12)
    large = Difference("fall", "transition", 29.99e-12, 30e-12)
    assert second.worst([small, large]) is large
    assert second.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(SecondError):
        second.worst([])


def test_compare_needs_every_figure():
    complete = {"rise": {"delay": 1e-11, "transition": 2e-11}, "fall": {"delay": 1e-11, "transition": 2e-11}}
    partial = {"rise": {"delay": 1e-11, "transition": 2e-11}, "fall": {"delay": 1e-11}}
    with pytest.raises(SecondError):
        second.compare(complete, partial)
    with pytest.raises(SecondError):
        second.compare(complete, {**complete, "rise": {"delay": float("nan"), "transition": 2e-11}})


def fake_ngspice(folder, text, status=0):
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    program.chmod(0o755)
    return program


@pytest.mark.parametrize("text, status", [
    ("delay = failed\ntransition = 3.08e-11", 0),
    ("transition = 3.08e-11", 0),
    ("delay = 5.07e-11\ntransition = nan", 0),
    ("delay = 5.07e-11\ntransition = 3.08e-11\ndelay = 5.07e-11", 0),
    ("delay = 5.07e-11 targ=1e-10\ntransition = 3.08e-11", 1),
])
def test_garbled_missing_or_failed_output_fails_naming_the_point(tmp_path, text, status):
    program = fake_ngspice(tmp_path, text, status)
    with pytest.raises(SecondError) as caught:
        second.single_edge(POINT, Shift(), FRACTION, SENSE, tmp_path / "deck", program=program)
    message = str(caught.value)
    assert XOR2 in message and " B " in message and "input rising" in message and "0.0878 ns" in message


def test_parsed_measures():
    found = second.measures("delay               =  5.073728e-11 targ=  1.7e-10 trig=  1.2e-10\n"
                            "transition          =  3.080123e-11 targ=  1.8e-10 trig=  1.5e-10\n",
                            second.FIGURES, "here")
    assert found == {"delay": 5.073728e-11, "transition": 3.080123e-11}


def test_a_missing_ngspice_program_fails(tmp_path):
    with pytest.raises(SecondError) as caught:
        second.single_edge(POINT, Shift(), FRACTION, SENSE, tmp_path, program=tmp_path / "no-ngspice")
    assert "no ngspice program" in str(caught.value)


def test_side_state_must_cover_the_other_inputs(tmp_path):
    with pytest.raises(SecondError):
        second.single_edge(Point(XOR2, "B", (), POINT.slew, POINT.load), Shift(), FRACTION, SENSE, tmp_path)


def test_command_fails_on_a_cell_the_surrogate_lacks(tmp_path, capsys):
    assert second.main(["--cells", "nokit", "--build", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_command_fails_on_a_missing_surrogate(tmp_path):
    assert second.main(["--surrogate", str(tmp_path / "none.npz"), "--build", str(tmp_path)]) == 1


def test_command_fails_without_a_step_fraction(tmp_path, capsys):
    meta = {"cells": {INV: {"families": {}}}}
    Store(meta, {"unused": np.zeros(1)}).save(tmp_path / "surrogate.npz")
    assert second.main(["--surrogate", str(tmp_path / "surrogate.npz"), "--build", str(tmp_path)]) == 1
    assert "step fraction" in capsys.readouterr().err


def test_command_writes_its_report(tmp_path):
    meta = {"cells": {INV: {"families": {f"{INV} A negative_unate state 0": {"fraction": 1 / 32}}}}}
    Store(meta, {"unused": np.zeros(1)}).save(tmp_path / "surrogate.npz")
    report = tmp_path / "second.txt"
    status = second.main(["--surrogate", str(tmp_path / "surrogate.npz"), "--build", str(tmp_path),
                          "--report", str(report)])
    lines = report.read_text().splitlines()
    assert status == 0, lines
    assert lines[0].startswith("Written by icon-drift second-simulation ")
    assert len(lines) == 2 and lines[1].startswith(f"{INV} A ") and "within 0.1 %" in lines[1]


def test_an_edge_the_output_never_takes_fails(tmp_path):
    # with A high the output falls as B rises, so a rising output is never measured
    with pytest.raises(SecondError) as caught:
        second.single_edge(POINT, Shift(), FRACTION, "positive_unate", tmp_path)
    message = str(caught.value)
    assert "output rise" in message and "no measure delay" in message
