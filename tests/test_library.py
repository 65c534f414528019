import subprocess

import numpy as np
import pytest

from icon_drift import cli, library, liberty, spice, surrogate, units
from icon_drift.cli import SURROGATE

SHIFT = "dvthp=45mV,dvthn=-35mV,dl=7nm"


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a Liberty from the committed surrogate must not start ngspice")
    monkeypatch.setattr(spice.Session, "__init__", refuse)


def test_liberty_from_the_committed_surrogate_starts_no_session(tmp_path, no_simulation):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    text = target.read_text()
    assert 'library ("icon_drift_tt_025C_1v80_p045_nm035_l007")' in text
    tables = liberty.read_tables(target, "sky130_fd_sc_hd__nand3_1")
    assert set(tables) == {"A/negative_unate", "B/negative_unate", "C/negative_unate"}


def test_the_default_is_the_drift_a_corner(tmp_path, no_simulation):
    target = tmp_path / "default.lib"
    assert cli.main(["liberty", "-o", str(target)]) == 0
    assert "p045_nm035_l007" in target.read_text().splitlines()[0]


@pytest.mark.parametrize("shift", ["dvthp=66mV,dvthn=0mV,dl=0nm", "dvthp=45,dvthn=-35mV,dl=7nm",
                                   "dvthp=45mV;dvthn=-35mV", "dl=13nm,dvthp=0mV,dvthn=0mV"])
def test_bad_requests_write_nothing(tmp_path, shift, capsys):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", shift, "-o", str(target)]) == 2
    assert not target.exists()
    assert "icon-drift:" in capsys.readouterr().err


def test_a_bad_request_leaves_an_existing_file_alone(tmp_path):
    target = tmp_path / "die.lib"
    target.write_text("kept")
    assert cli.main(["liberty", "--shift", "dvthp=99mV,dvthn=0mV,dl=0nm", "-o", str(target)]) == 2
    assert target.read_text() == "kept"


def test_a_missing_surrogate_fails_clearly(tmp_path, capsys):
    assert cli.main(["liberty", "--surrogate", str(tmp_path / "none.npz"), "-o", str(tmp_path / "x.lib")]) == 2
    assert "no surrogate file" in capsys.readouterr().err


def test_slowest_state_is_picked_point_by_point_in_either_order():
    fast = {"cell_rise": np.array([[1.0, 5.0]]), "rise_transition": np.array([[10.0, 50.0]]),
            "rise_power": np.array([[0.1, 0.5]]), "cell_fall": np.array([[2.0, 2.0]]),
            "fall_transition": np.array([[20.0, 20.0]]), "fall_power": np.array([[0.2, 0.2]])}
    slow = {"cell_rise": np.array([[3.0, 4.0]]), "rise_transition": np.array([[30.0, 40.0]]),
            "rise_power": np.array([[0.3, 0.4]]), "cell_fall": np.array([[1.0, 3.0]]),
            "fall_transition": np.array([[10.0, 30.0]]), "fall_power": np.array([[0.1, 0.3]])}
    for order in ([fast, slow], [slow, fast]):
        picked = library.slowest(order)
        assert picked["cell_rise"].tolist() == [[3.0, 5.0]]
        assert picked["rise_transition"].tolist() == [[30.0, 50.0]]
        assert picked["cell_fall"].tolist() == [[2.0, 3.0]]
        assert picked["fall_power"].tolist() == [[0.2, 0.3]]


def test_written_library_is_read_by_opensta_without_warning(tmp_path):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {target}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_prediction_at_the_anchor_is_the_anchor_run():
    store = surrogate.Store.load(SURROGATE)
    predicted = library.predict_cell(store, "sky130_fd_sc_hd__nand3_1", units.Shift())
    pin, sense, tables = predicted["arcs"][0]
    anchor = store.arrays["/".join(["sky130_fd_sc_hd__nand3_1", pin, sense, "0", "cell_fall", "0"])][0]
    assert np.array_equal(tables["cell_fall"], anchor)
