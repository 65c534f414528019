import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from icon_drift import devices, kit, kitcheck
from icon_drift.kitcheck import KitCheckError

ROOT = Path(__file__).resolve().parents[1]
DELVTO_LIMIT_MV = 0.5
XL_LIMIT_PCT = 0.5
SHIFT_LIMIT_MV = 0.5
CORNER = {"SIGNOFF_DRIFT_DVTHP": "0.045", "SIGNOFF_DRIFT_DVTHN": "-0.035", "SIGNOFF_DRIFT_DL": "7e-09"}


def test_delvto_error_just_past_the_limit_either_way():
    assert kitcheck.delvto_error([(20.0, 20.501)]) > DELVTO_LIMIT_MV
    assert kitcheck.delvto_error([(-65.0, -65.501)]) > DELVTO_LIMIT_MV
    assert kitcheck.delvto_error([(20.0, 20.499)]) < DELVTO_LIMIT_MV
    assert kitcheck.delvto_error([(-65.0, -64.501)]) < DELVTO_LIMIT_MV


def test_delvto_error_finds_the_worst_in_either_order():
    cases = [(20.0, 20.1), (-65.0, -65.6)]
    assert kitcheck.delvto_error(cases) == pytest.approx(0.6)
    assert kitcheck.delvto_error(cases[::-1]) == pytest.approx(0.6)


@pytest.mark.parametrize("cases", [[], [(20.0, math.nan)], [(20.0, "20.1 mV")], [(None, 20.0)]])
def test_delvto_error_refuses_missing_or_garbled_cases(cases):
    with pytest.raises(KitCheckError):
        kitcheck.delvto_error(cases)


def test_xl_error_just_past_the_limit_either_way():
    assert kitcheck.xl_error([(100.501e-6, 100e-6)]) > XL_LIMIT_PCT
    assert kitcheck.xl_error([(99.499e-6, 100e-6)]) > XL_LIMIT_PCT
    assert kitcheck.xl_error([(100.499e-6, 100e-6)]) < XL_LIMIT_PCT
    assert kitcheck.xl_error([(-120.61e-6, -120e-6)]) > XL_LIMIT_PCT


def test_xl_error_finds_the_worst_in_either_order():
    pairs = [(100.1e-6, 100e-6), (119.0e-6, 120e-6)]
    assert kitcheck.xl_error(pairs) == pytest.approx(100 / 120)
    assert kitcheck.xl_error(pairs[::-1]) == pytest.approx(100 / 120)


@pytest.mark.parametrize("pairs", [[], [(1e-4, 0.0)], [(math.inf, 1e-4)], [("x", 1e-4)]])
def test_xl_error_refuses_missing_or_garbled_pairs(pairs):
    with pytest.raises(KitCheckError):
        kitcheck.xl_error(pairs)


def test_zero_shift_just_past_its_limit():
    with pytest.raises(KitCheckError, match="zero shift"):
        kitcheck.check_zero_shift([(1.0000011e-4, 1e-4)])
    with pytest.raises(KitCheckError, match="zero shift"):
        kitcheck.check_zero_shift([(0.9999989e-4, 1e-4)])
    assert kitcheck.check_zero_shift([(1.0000009e-4, 1e-4)]) < kitcheck.ZERO_SHIFT_LIMIT


def test_zero_shift_finds_the_worst_in_either_order():
    pairs = [(1e-4, 1e-4), (1.000002e-4, 1e-4)]
    for order in (pairs, pairs[::-1]):
        with pytest.raises(KitCheckError):
            kitcheck.check_zero_shift(order)
        assert kitcheck.zero_shift_error(order) == pytest.approx(2e-6)


def test_pmos_sign():
    assert kitcheck.pmos_sign_ok([(20.0, 19.9), (-20.0, -19.9)])
    assert not kitcheck.pmos_sign_ok([(20.0, -19.9)])
    assert not kitcheck.pmos_sign_ok([(20.0, 19.9), (-65.0, 64.0)])
    assert not kitcheck.pmos_sign_ok([(-65.0, 64.0), (20.0, 19.9)])
    with pytest.raises(KitCheckError):
        kitcheck.pmos_sign_ok([(-20.0, -19.9)])
    with pytest.raises(KitCheckError):
        kitcheck.pmos_sign_ok([(20.0, math.nan)])


def _measured(pmos_sign=1.0, xl_current=100e-6, edges=(-12.0, 12.0)):
    delvto = []
    for shift in kitcheck.THRESHOLD_SHIFTS_MV:
        delvto.append({"device": "n", "requested_mv": shift, "move_mv": shift})
        delvto.append({"device": "p", "requested_mv": shift, "move_mv": pmos_sign * shift})
    length = []
    for dl in kitcheck.length_steps(edges):
        row = {"dl_nm": dl}
        for edge, label in zip(edges, ("short", "long")):
            if dl == edge:
                for p in "np":
                    row[f"inner_{p}_drift_a"] = xl_current
                    row[f"{label}_{p}_kit_a"] = 100e-6
        length.append(row)
    return {"delvto": delvto, "length": length, "length_edges_nm": list(edges)}


def test_kit_figures_from_measurements():
    figures = kitcheck.kit_figures(_measured(xl_current=100.3e-6))
    assert figures["delvto_error_mv"] == 0.0
    assert figures["xl_error_pct"] == pytest.approx(0.3)


def test_kit_figures_refuse_a_flipped_pmos():
    with pytest.raises(KitCheckError, match="pMOS"):
        kitcheck.kit_figures(_measured(pmos_sign=-1.0))


def test_kit_figures_refuse_a_missing_length_case():
    measured = _measured()
    measured["length"].pop()
    with pytest.raises(KitCheckError, match="length cases"):
        kitcheck.kit_figures(measured)


def test_kit_figures_take_the_length_cases_at_the_edges_of_the_domain():
    measured = _measured(edges=(-6.0, 12.0))
    assert kitcheck.kit_figures(measured)["xl_error_pct"] == 0.0
    measured["length"][0]["inner_p_drift_a"] = 100.6e-6
    assert kitcheck.kit_figures(measured)["xl_error_pct"] == pytest.approx(0.6)
    # a case at -12 nm is no edge of this domain, so it counts for nothing
    measured["length_edges_nm"] = [-12.0, 12.0]
    with pytest.raises(KitCheckError, match="length cases"):
        kitcheck.kit_figures(measured)


@pytest.mark.parametrize("edges", [None, [-6.0], "-6 12"])
def test_kit_figures_refuse_missing_or_garbled_edges(edges):
    measured = _measured()
    measured["length_edges_nm"] = edges
    with pytest.raises(KitCheckError, match="length edges"):
        kitcheck.kit_figures(measured)


@pytest.mark.parametrize("name, expected", [("tt", list(range(-12, 13, 2))), ("ss", list(range(-12, 13, 2))),
                                            ("ff", [-7.0] + list(range(-6, 13, 2)))])
def test_the_length_cases_stay_inside_the_bases_domain(name, expected):
    assert kitcheck.length_steps(kitcheck.bases.BASES[name].length_domain) == expected


def test_an_odd_edge_joins_the_length_cases():
    assert kitcheck.length_steps((-7.0, 11.0)) == [-7.0] + list(range(-6, 11, 2)) + [11.0]


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_the_kit_check_takes_the_base_of_the_corners_process(process):
    assert kitcheck.corner_base({"SIGNOFF_PROCESS": process}) is kitcheck.bases.BASES[process]


@pytest.mark.parametrize("environ, message", [({}, "SIGNOFF_PROCESS is not set"),
                                              ({"SIGNOFF_PROCESS": " "}, "SIGNOFF_PROCESS is not set"),
                                              ({"SIGNOFF_PROCESS": "nokit"}, "no base corner 'nokit'")])
def test_a_corner_without_a_known_process_fails(environ, message):
    with pytest.raises(KitCheckError, match=message):
        kitcheck.corner_base(environ)


def test_constant_current_gates_by_bisection():
    thermal = 0.02585
    thresholds = {"a": 0.62, "b": 0.91}
    calls = []

    def measure(gates):
        calls.append(gates)
        return {name: 1e-7 * math.exp((gates[name] - thresholds[name]) / (1.3 * thermal)) for name in gates}

    found = kitcheck.constant_current_gates(measure, {"a": 1e-7, "b": 1e-7}, 1.8)
    for name, volts in found.items():
        assert volts == pytest.approx(thresholds[name], abs=kitcheck.BISECTION_TOLERANCE_V)
    assert len(calls) < 30


def test_constant_current_gates_refuse_a_threshold_outside_the_range():
    with pytest.raises(KitCheckError, match="outside"):
        kitcheck.constant_current_gates(lambda gates: {"a": 1e-3}, {"a": 1e-7}, 1.8)
    with pytest.raises(KitCheckError, match="outside"):
        kitcheck.constant_current_gates(lambda gates: {"a": 1e-12}, {"a": 1e-7}, 1.8)
    with pytest.raises(KitCheckError):
        kitcheck.constant_current_gates(lambda gates: {"a": math.nan}, {"a": 1e-7}, 1.8)


def _readings(pmos_vth_drift):
    return {
        "shift_n_drift": {"vth": 0.802, "delvto": 0.05},
        "shift_n_kit": {"vth": 0.752, "delvto": 0.0},
        "shift_p_drift": {"vth": pmos_vth_drift, "delvto": -0.0534},
        "shift_p_kit": {"vth": 0.8407, "delvto": -0.0134},
    }


def test_shift_cases_read_the_whole_move_as_the_shift():
    shift = kitcheck.units.from_reported((-40.0, 50.0, -8.0))
    cases = kitcheck.shift_cases(shift, _readings(0.8007))
    assert kitcheck.delvto_error(cases) == pytest.approx(0.0, abs=1e-9)
    assert kitcheck.delvto_error(kitcheck.shift_cases(shift, _readings(0.80121))) > SHIFT_LIMIT_MV
    assert kitcheck.delvto_error(kitcheck.shift_cases(shift, _readings(0.80019))) > SHIFT_LIMIT_MV
    assert kitcheck.delvto_error(kitcheck.shift_cases(shift, _readings(0.80119))) < SHIFT_LIMIT_MV


def test_requested_shift_from_the_environment():
    shift = kitcheck.requested_shift(CORNER)
    assert (shift.dvthp_mv, shift.dvthn_mv, shift.dl_nm) == pytest.approx((45.0, -35.0, 7.0))


@pytest.mark.parametrize("name", sorted(CORNER))
def test_requested_shift_refuses_a_missing_variable(name):
    environ = {key: value for key, value in CORNER.items() if key != name}
    with pytest.raises(KitCheckError, match=name):
        kitcheck.requested_shift(environ)


@pytest.mark.parametrize("value", ["45mV", "abc", "nan", "", "0.07"])
def test_requested_shift_refuses_a_garbled_variable(value):
    with pytest.raises(KitCheckError):
        kitcheck.requested_shift(CORNER | {"SIGNOFF_DRIFT_DVTHP": value})


def _setting_environment(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8"}


@pytest.mark.parametrize("name", kitcheck.ENVIRONMENT)
def test_read_environment_refuses_a_missing_variable(tmp_path, name):
    environ = _setting_environment(tmp_path)
    del environ[name]
    with pytest.raises(KitCheckError, match=name):
        kitcheck.read_environment(environ)


def test_read_environment_refuses_a_missing_file_or_garbled_temperature(tmp_path):
    environ = _setting_environment(tmp_path)
    with pytest.raises(KitCheckError, match="SIGNOFF_NETLIST"):
        kitcheck.read_environment(environ | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(KitCheckError, match="SIGNOFF_TEMP"):
        kitcheck.read_environment(environ | {"SIGNOFF_TEMP": "warm"})
    assert kitcheck.read_environment(environ).corner == "tt"


@pytest.mark.parametrize("value", ["1.8V", "nan", "0", "-1.8"])
def test_read_environment_refuses_a_garbled_supply(tmp_path, value):
    with pytest.raises(KitCheckError, match="SIGNOFF_VDD"):
        kitcheck.read_environment(_setting_environment(tmp_path) | {"SIGNOFF_VDD": value})


def test_read_environment_keeps_the_corner_temperature_and_supply(tmp_path):
    setting = kitcheck.read_environment(_setting_environment(tmp_path) | {"SIGNOFF_TEMP": "125",
                                                                          "SIGNOFF_VDD": "1.62"})
    assert (setting.temperature, setting.supply) == ("125", "1.62")


@pytest.mark.parametrize("main", [kitcheck.main_check_kit, kitcheck.main_check_shift])
def test_a_failed_bench_prints_no_figure(tmp_path, monkeypatch, capsys, main):
    for name, value in _setting_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_HEADER")
    for name in CORNER:
        monkeypatch.delenv(name, raising=False)
    assert main([]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_HEADER" in err


def _bench_files(folder, shift, planted="", process="tt", temperature="25", supply="1.8"):
    dvthp, dvthn, dl = shift
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* test corner",
        f'.lib "{kit.model_library()}" {process}',
        f".temp {temperature}",
        f".param vdd={supply}",
        f".param drift_dvthp={dvthp} drift_dvthn={dvthn} drift_dl={dl}",
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(planted + devices.drift_devices() + "\n".join([
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_drift w=0.65 l=0.15",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt_drift w=1 l=0.15",
        ".ends",
    ]) + "\n")
    environ = os.environ | {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_CORNER": folder.name, "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temperature,
        "SIGNOFF_VDD": supply,
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
    }
    environ |= dict(zip(("SIGNOFF_DRIFT_DVTHP", "SIGNOFF_DRIFT_DVTHN", "SIGNOFF_DRIFT_DL"), map(str, shift)))
    return environ


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Both benches end to end, each in its own process (one ngspice session each), run side by side."""
    base = tmp_path_factory.mktemp("benches")
    started = {}
    # the third run plants the design review's C1 fault: a default in the netlist
    for bench, entry, shift, planted, conditions in (
            ("kit", "main_check_kit", (0.0, 0.0, 0.0), "", ()),
            ("shift", "main_check_shift", (0.045, -0.035, 7e-9), "", ()),
            ("planted", "main_check_shift", (0.045, -0.035, 7e-9), ".param drift_dl=0\n", ()),
            ("kit_ff_drift", "main_check_kit", (-0.022, 0.042, -5e-9), "", ("ff", "-40", "1.95"))):
        environ = _bench_files(base / bench, shift, planted, *conditions)
        command = [sys.executable, "-c", f"import sys; from icon_drift.kitcheck import {entry}; sys.exit({entry}([]))"]
        started[bench] = (subprocess.Popen(command, cwd=ROOT, env=environ, text=True,
                                           stdout=subprocess.PIPE, stderr=subprocess.PIPE), base / bench / "run")
    done = {}
    for bench, (process, folder) in started.items():
        out, err = process.communicate()
        done[bench] = (process.returncode, out, err, folder)
    return done


def _figures(out):
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_kit_bench_end_to_end(benches):
    code, out, err, folder = benches["kit"]
    assert code == 0, err
    figures = _figures(out)
    assert sorted(figures) == ["delvto_error_mv", "xl_error_pct"]
    assert figures["delvto_error_mv"] < DELVTO_LIMIT_MV
    assert figures["xl_error_pct"] < XL_LIMIT_PCT
    report = (folder / "kit_report.txt").read_text()
    assert report in err
    for section in ("Zero shift", "Operating-point vth", "constant current", "xl against drawn length",
                    "Saturation current"):
        assert section in report
    measured = json.loads((folder / "kit_measurements.json").read_text())
    assert len(measured["delvto"]) == len(measured["constant_current"]) == 8
    assert [row["dl_nm"] for row in measured["length"]] == list(range(-12, 13, 2))


def test_kit_bench_at_ff_runs_inside_its_domain(benches):
    # the bench simulates no length that the base's domain leaves out
    code, out, err, folder = benches["kit_ff_drift"]
    assert code == 0, err
    figures = _figures(out)
    assert figures["delvto_error_mv"] < DELVTO_LIMIT_MV
    assert figures["xl_error_pct"] < XL_LIMIT_PCT
    measured = json.loads((folder / "kit_measurements.json").read_text())
    assert measured["length_edges_nm"] == [-7.0, 12.0]
    assert [row["dl_nm"] for row in measured["length"]] == [-7.0] + list(range(-6, 13, 2))
    assert "-7 to +12 nm" in (folder / "kit_report.txt").read_text()
    assert "l=0.158" in (folder / "kit_deck.spice").read_text()


def test_kit_bench_hand_check_nmos_at_plus_20_mv(benches):
    folder = benches["kit"][3]
    measured = json.loads((folder / "kit_measurements.json").read_text())
    case = next(case for case in measured["delvto"] if case["device"] == "n" and case["requested_mv"] == 20.0)
    move_mv = 1e3 * (case["vth_drift_v"] - case["vth_kit_v"])
    assert abs(move_mv - 20.0) < DELVTO_LIMIT_MV


def test_shift_bench_end_to_end(benches):
    code, out, err, folder = benches["shift"]
    assert code == 0, err
    figures = _figures(out)
    assert list(figures) == ["error_mv"]
    assert figures["error_mv"] < SHIFT_LIMIT_MV
    assert (folder / "shift_report.txt").read_text() in err
    assert ".include" in (folder / "shift_deck.spice").read_text()


def test_shift_bench_catches_a_default_planted_in_the_netlist(benches):
    code, out, err, folder = benches["planted"]
    assert code == 0, err
    assert _figures(out)["error_mv"] > 0.5


@pytest.mark.parametrize("name, value", [("SIGNOFF_DRIFT_DL", ""), ("SIGNOFF_DRIFT_DVTHP", "45mV"),
                                         ("SIGNOFF_DRIFT_DVTHN", "nan")])
def test_corner_parameters_come_as_sign_off_gives_them_and_garbled_ones_fail(name, value):
    environ = {"SIGNOFF_DRIFT_DVTHP": "0.045", "SIGNOFF_DRIFT_DVTHN": "-0.035", "SIGNOFF_DRIFT_DL": "7e-9"}
    assert kitcheck.corner_parameters(environ) == {"drift_dvthp": 0.045, "drift_dvthn": -0.035, "drift_dl": 7e-9}
    with pytest.raises(kitcheck.KitCheckError, match=name):
        kitcheck.corner_parameters(environ | {name: value})


@pytest.mark.parametrize("supply", [1.6, 1.95])
def test_kit_devices_are_driven_at_the_corners_supply(supply):
    found = kitcheck._kit_devices(supply, (-12.0, 12.0))
    driven = [device for name, device in found.items() if name.startswith(("on_", "inner_", "short_", "long_"))]
    assert len(driven) == 12
    assert {(device.drain, device.gate) for device in driven} == {(supply, supply)}
