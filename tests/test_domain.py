import math

import pytest

from icon_drift import bases, cli, kitcheck, library, limits, probe, units
from icon_drift.kitcheck import KitCheckError
from icon_drift.surrogate import Store

ZERO = {"n": 300e-6, "p": -130e-6}


def sweep(**changed):
    """Flat currents at every whole nanometre, with some points given as (device, factor) or None."""
    currents = {dl: dict(ZERO) for dl in kitcheck.DOMAIN_SWEEP_NM}
    for name, value in changed.items():
        dl = int(name.replace("minus", "-").replace("plus", ""))
        if value is None:
            currents[dl]["p"] = None
        else:
            device, factor = value
            currents[dl][device] = factor * ZERO[device]
    return currents


def test_a_flat_sweep_keeps_the_whole_range():
    assert kitcheck.interval(sweep()) == (-12.0, 12.0)


@pytest.mark.parametrize("factor", [0.7499, 1.2501])
def test_just_past_25_percent_at_minus_7_cuts_the_floor_to_minus_6(factor):
    assert kitcheck.interval(sweep(minus7=("p", factor))) == (-6.0, 12.0)


@pytest.mark.parametrize("factor", [0.7501, 1.2499])
def test_just_inside_25_percent_keeps_the_point(factor):
    assert kitcheck.interval(sweep(minus7=("p", factor))) == (-12.0, 12.0)
    assert kitcheck.interval(sweep(plus5=("n", factor))) == (-12.0, 12.0)


def test_just_past_25_percent_at_plus_5_cuts_the_ceiling_to_plus_4():
    assert kitcheck.interval(sweep(plus5=("n", 1.2501))) == (-12.0, 4.0)
    assert kitcheck.interval(sweep(plus5=("n", 0.7499))) == (-12.0, 4.0)


def test_the_domain_stops_at_the_first_point_outside_even_where_later_ones_come_back():
    assert kitcheck.interval(sweep(minus7=("p", 0.7), minus3=("n", 1.3))) == (-2.0, 12.0)
    assert kitcheck.interval(sweep(minus3=("n", 1.3), minus7=("p", 0.7))) == (-2.0, 12.0)


def test_the_result_does_not_hang_on_the_order_of_the_sweep():
    currents = sweep(minus7=("p", 0.7499), plus9=("n", 1.2501))
    assert kitcheck.interval(currents) == (-6.0, 8.0)
    assert kitcheck.interval(dict(reversed(list(currents.items())))) == (-6.0, 8.0)


def test_a_failed_point_lies_outside():
    assert kitcheck.interval(sweep(minus12=None)) == (-11.0, 12.0)
    assert kitcheck.interval(sweep(plus3=None)) == (-12.0, 2.0)


def test_a_failure_at_zero_fails():
    with pytest.raises(KitCheckError, match="dL = 0"):
        kitcheck.interval(sweep(plus0=None))


def garbled_sweeps():
    missing = sweep()
    del missing[-12]
    extra = sweep()
    extra[13] = dict(ZERO)
    half = sweep()
    half[0.5] = half.pop(12)
    lacking = sweep()
    del lacking[4]["n"]
    return [missing, extra, half, lacking, sweep(minus8=("p", math.nan)), {**sweep(), 2: {"n": "300 uA", "p": 1e-4}},
            {**sweep(), 0: {"n": 0.0, "p": 1e-4}}, {**sweep(), 5: None}, {}]


@pytest.mark.parametrize("currents", garbled_sweeps())
def test_a_garbled_or_missing_sweep_fails(currents):
    with pytest.raises(KitCheckError):
        kitcheck.interval(currents)


def test_a_garbled_point_beyond_the_cut_still_fails():
    currents = sweep(minus7=("p", 0.5))
    currents[-11]["n"] = math.inf
    with pytest.raises(KitCheckError):
        kitcheck.interval(currents)


def test_the_committed_sweep_reads_back_with_every_base():
    sweeps = kitcheck.read_domains()
    assert sorted(sweeps) == sorted(bases.BASES)
    for name, found in sweeps.items():
        base = bases.BASES[name]
        assert (found.temperature, found.supply) == (base.temperature, base.supply)
        assert sorted(found.currents) == list(kitcheck.DOMAIN_SWEEP_NM)
        assert kitcheck.interval(found.currents) == found.interval


@pytest.mark.parametrize("name", sorted(bases.BASES))
def test_each_bases_committed_domain_is_the_rules_on_the_committed_sweep(name):
    found = kitcheck.read_domains()[name]
    assert tuple(bases.BASES[name].length_domain) == kitcheck.interval(found.currents)


def test_the_committed_sweep_says_which_command_wrote_it_and_names_no_machine_folder():
    text = kitcheck.DOMAINS.read_text()
    assert text.startswith("Written by icon-drift check-kit --domain")
    for folder in ("/opt/", "/work/", "/root/", "/tmp/", "/home/"):
        assert folder not in text


def garble(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def garbled_files():
    text = kitcheck.DOMAINS.read_text()
    lines = text.splitlines(keepends=True)
    row = next(line for line in lines if line.startswith("     -7"))
    fields = row.split()
    pmos = row.rsplit(None, 1)[0]
    return {
        "no first line": "".join(lines[1:]),
        "a missing row": text.replace(row, "", 1),
        "a row twice": text.replace(row, row + row, 1),
        "a current off its change": garble(text, row, row.replace(fields[1], f"{float(fields[1]) * 1.01:.4f}")),
        "a letter in a current": garble(text, row, row.replace(fields[1], fields[1] + "x")),
        "a domain off the rule": garble(text, "length domain -7 to +12 nm", "length domain -6 to +12 nm"),
        "a domain not a number": garble(text, "length domain -12 to +12 nm", "length domain -12 to +twelve nm"),
        "failed in one column": garble(text, row, pmos + "    failed\n"),
        "cut short": text[:text.rindex("  length domain")],
        "a stray line": garble(text, "\nbase ss", "\nsomething else\nbase ss"),
        "empty": "",
    }


@pytest.mark.parametrize("case", sorted(garbled_files()))
def test_a_garbled_committed_file_fails(tmp_path, case):
    path = tmp_path / "domains.txt"
    path.write_text(garbled_files()[case])
    with pytest.raises(KitCheckError):
        kitcheck.read_domains(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(KitCheckError, match="cannot read"):
        kitcheck.read_domains(tmp_path / "none.txt")


def test_the_report_reads_back(tmp_path):
    found = kitcheck.Sweep("ff", -40.0, 1.95, sweep(minus12=None, minus7=("p", 0.7)), {("p", -12): "stderr Fatal: "
                           "Vsat at current temperature = -435.937 is not positive. stderr Fatal error: detected"},
                           (-6.0, 12.0))
    path = tmp_path / "domains.txt"
    path.write_text(kitcheck.domain_report([found], "icon-drift check-kit --domain --base ff"))
    back = kitcheck.read_domains(path)["ff"]
    assert back.interval == (-6.0, 12.0)
    assert back.currents[-12]["p"] is None
    assert back.currents[-7]["p"] == pytest.approx(0.7 * abs(ZERO["p"]), rel=1e-6)
    assert back.failures == {("p", -12): "Vsat at current temperature = -435.937 is not positive."}


class NoSession:
    def __init__(self, folder):
        pass


@pytest.mark.parametrize("interval, code", [((-7.0, 12.0), 0), ((-6.0, 12.0), 1), ((-7.0, 11.0), 1)])
def test_the_domain_command_fails_where_the_rule_and_the_committed_domain_disagree(tmp_path, monkeypatch, capsys,
                                                                                 interval, code):
    monkeypatch.setattr(kitcheck, "Session", NoSession)
    monkeypatch.setattr(kitcheck, "domain_sweep", lambda base, session: kitcheck.Sweep(
        base.name, base.temperature, base.supply, sweep(), {}, interval))
    output = tmp_path / "domains.txt"
    assert kitcheck.main_check_kit(["--domain", "--base", "ff", "-o", str(output)]) == code
    out, err = capsys.readouterr()
    assert out == output.read_text()
    assert out.startswith(f"Written by icon-drift check-kit --domain --base ff -o {output}.")
    assert ("commits -7 to +12 nm" in err) == (code == 1)


def test_the_domain_command_fails_where_a_sweep_fails(monkeypatch, capsys):
    def failing(base, session):
        raise kitcheck.SpiceError("deck did not load")

    monkeypatch.setattr(kitcheck, "Session", NoSession)
    monkeypatch.setattr(kitcheck, "domain_sweep", failing)
    assert kitcheck.main_check_kit(["--domain"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "deck did not load" in err


@pytest.mark.parametrize("argv", [["--base", "ff"], ["-o", "domains.txt"], ["--domain", "--base", "nokit"]])
def test_the_domain_options_go_together(argv):
    with pytest.raises(SystemExit):
        kitcheck.main_check_kit(argv)


def at(dl_nm):
    return units.from_reported((0.0, 0.0, dl_nm))


@pytest.mark.parametrize("dl_nm", [-7.5, -8.0, -12.0, 12.5])
def test_ff_refuses_a_length_outside_its_domain(dl_nm):
    with pytest.raises(units.ShiftError, match="ff, -7 to \\+12 nm" if dl_nm < 0 else "dl"):
        bases.check_domain(bases.BASES["ff"], at(dl_nm))


@pytest.mark.parametrize("name, dl_nm", [("ff", -7.0), ("ff", 12.0), ("tt", -12.0), ("ss", -12.0), ("tt", 12.0),
                                         ("ss", 12.0)])
def test_a_length_inside_the_bases_domain_is_accepted(name, dl_nm):
    assert bases.check_domain(bases.BASES[name], at(dl_nm)).dl_nm == pytest.approx(dl_nm)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_tt_and_ss_refuse_a_length_past_12_nm(name):
    with pytest.raises(units.ShiftError, match="dl"):
        bases.check_domain(bases.BASES[name], at(-12.5))


def test_the_threshold_domain_holds_at_every_base():
    with pytest.raises(units.ShiftError, match="dvthp"):
        bases.check_domain(bases.BASES["ff"], units.from_reported((66.0, 0.0, 0.0)))


def test_the_liberty_command_refuses_ff_below_its_floor(capsys):
    assert cli.main(["liberty", "--base", "ff", "--shift", "dvthp=0mV,dvthn=0mV,dl=-8nm"]) == 2
    err = capsys.readouterr().err
    assert "ff" in err and "-7 to +12 nm" in err


def test_writing_a_library_refuses_a_shift_outside_the_surrogates_base(tmp_path):
    with pytest.raises(units.ShiftError, match="ff, -7 to \\+12 nm"):
        library.write_library(Store({"base": "ff", "cells": {}}), at(-8.0), tmp_path / "die.lib")


def test_the_probe_refuses_a_die_outside_its_bases_domain(tmp_path, capsys):
    path = tmp_path / "surrogate_ff.npz"
    Store({"base": "ff", "cells": {}}).save(path)
    assert probe.main(["--base", "ff", "--surrogate", str(path), "--die", "dvthp=0mV,dvthn=0mV,dl=-7.5nm"]) == 1
    assert "ff, -7 to +12 nm" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(bases.BASES))
def test_every_locked_corner_lies_inside_its_bases_domain(name):
    base = bases.BASES[name]
    for shift in limits.corners(base.limits, name).values():
        bases.check_domain(base, shift)
