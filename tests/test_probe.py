import numpy as np
import pytest

from icon_drift import probe, surrogate
from icon_drift.cli import SURROGATE

from test_shift_sets import held_out, too_close


def test_probe_dies_lie_apart_from_every_design_check_and_corner_shift():
    meta = surrogate.Store.load(SURROGATE).meta
    shifts = [s for design in meta["designs"] for s in design["shifts"]]
    shifts += [check["shift"] for record in meta["checks"] for check in record["checks"]]
    shifts += held_out()
    for die in probe.PROBES:
        for shift in shifts:
            assert not too_close(die, np.asarray(shift)), (die, shift)


def test_a_left_out_cell_is_not_judged(monkeypatch):
    monkeypatch.setattr(probe.anchors, "covered", lambda store, cell, shift: {"table": "x"})
    store = surrogate.Store({"cells": {"c": {}}, "anchors_mv_mv_nm": [[0, 0, 0]]}, {})
    lines = []
    assert probe.judge(None, store, probe.units.Shift(65.0, 65.0, -0.006), lines.append) == 0.0
    assert "left out" in lines[0]


class Idle:
    def __init__(self, *args):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


@pytest.mark.parametrize("worst, code", [(1.0, 0), (1.0001, 1), (0.2, 0)])
def test_the_probe_fails_just_past_the_bound(monkeypatch, worst, code):
    monkeypatch.setattr(probe, "Engine", Idle)
    monkeypatch.setattr(probe, "judge", lambda engine, store, shift, log: worst)
    assert probe.main([]) == code


def test_a_missing_surrogate_fails(tmp_path, capsys):
    assert probe.main(["--surrogate", str(tmp_path / "none.npz")]) == 1
    assert "probe failed" in capsys.readouterr().err
