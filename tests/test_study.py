import numpy as np
import pytest

from icon_drift import study
from icon_drift.study import StudyError


@pytest.mark.parametrize("simulated, table, expected", [
    (100e-12, 105.01e-12, 1.002), (100e-12, 104.99e-12, 0.998),
    (20e-12, 22.01e-12, 1.005), (20e-12, 17.99e-12, 1.005), (-10e-12, -7.99e-12, 1.005)])
def test_ratio_is_against_five_percent_or_two_ps(simulated, table, expected):
    assert study.ratio(np.array([table]), np.array([simulated]))[0] == pytest.approx(expected, abs=1e-3)


def test_slowest_state_in_either_order():
    fast = {"cell_rise": np.array([1.0, 4.0]), "rise_transition": np.array([10.0, 40.0]),
            "cell_fall": np.array([5.0, 1.0]), "fall_transition": np.array([50.0, 10.0])}
    slow = {"cell_rise": np.array([2.0, 3.0]), "rise_transition": np.array([20.0, 30.0]),
            "cell_fall": np.array([4.0, 2.0]), "fall_transition": np.array([40.0, 20.0])}
    for order in ([fast, slow], [slow, fast]):
        picked = study.slowest(order)
        assert picked["cell_rise"].tolist() == [2.0, 4.0]
        assert picked["rise_transition"].tolist() == [20.0, 40.0]
        assert picked["cell_fall"].tolist() == [5.0, 2.0]
        assert picked["fall_transition"].tolist() == [50.0, 20.0]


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
