import re
import tomllib
from pathlib import Path

import pytest

from icon_drift import units
from icon_drift.units import ShiftError, from_corner, length, parse_shift

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "icon_drift.limits.toml"


def corners():
    with LIMITS.open("rb") as handle:
        return {corner["name"]: corner["params"] for corner in tomllib.load(handle)["corner"]}


def raises_naming(text, name, others_absent=True):
    with pytest.raises(ShiftError) as caught:
        parse_shift(text)
    message = str(caught.value)
    assert re.search(rf"\b{name}\b", message), message
    if others_absent:
        for other in set(units.NAMES) - {name}:
            assert not re.search(rf"\b{other}\b", message), message


@pytest.mark.parametrize("text", [
    "dvthp=45mV,dvthn=-35mV,dl=7nm",
    "dvthp=0.045V,dvthn=-0.035V,dl=0.007um",
    "dl=7nm, dvthn=-35mV, dvthp=0.045V",
])
def test_parse_units(text):
    shift = parse_shift(text)
    assert shift.dvthp_mv == pytest.approx(45, rel=1e-12)
    assert shift.dvthn_mv == pytest.approx(-35, rel=1e-12)
    assert shift.dl_um == pytest.approx(0.007, rel=1e-12)
    assert shift.dl_nm == pytest.approx(7, rel=1e-12)


@pytest.mark.parametrize("text", [
    "dvthp=65mV,dvthn=65mV,dl=12nm",
    "dvthp=-65mV,dvthn=-65mV,dl=-12nm",
    "dvthp=0.065V,dvthn=0.065V,dl=0.012um",
])
def test_domain_edge_accepted(text):
    assert abs(parse_shift(text).dl_nm) == pytest.approx(12)


@pytest.mark.parametrize("text, name", [
    ("dvthp=66mV,dvthn=0mV,dl=0nm", "dvthp"),
    ("dvthp=0mV,dvthn=-66mV,dl=0nm", "dvthn"),
    ("dvthp=0mV,dvthn=0mV,dl=13nm", "dl"),
    ("dvthp=0mV,dvthn=0mV,dl=0.013um", "dl"),
])
def test_outside_domain_refused(text, name):
    raises_naming(text, name)


@pytest.mark.parametrize("text, term", [
    ("dvthp:45mV,dvthn=-35mV,dl=7nm", "dvthp:45mV"),
    ("dvthp=45mV,dvthn=-3.5.0mV,dl=7nm", "dvthn=-3.5.0mV"),
    ("dvthp=45mV,dvthn=-35mV,dl==7nm", "dl==7nm"),
])
def test_bad_syntax_quotes_term(text, term):
    # the message quotes the whole term, which names the parameter
    with pytest.raises(ShiftError, match=re.escape(repr(term))):
        parse_shift(text)


@pytest.mark.parametrize("text, name", [
    ("dvthp=45,dvthn=-35mV,dl=7nm", "dvthp"),
    ("dvthp=45mV,dvthn=-35mV,dl=7mV", "dl"),
    ("dvthp=45mV,dvthn=-35nm,dl=7nm", "dvthn"),
    ("dvthp=45mV,dvthn=-35mV,dvthn=-35mV,dl=7nm", "dvthn"),
    ("dvthp=45mV,dvthn=-35mV", "dl"),
    ("dvthn=-35mV,dl=7nm", "dvthp"),
])
def test_bad_text_names_parameter(text, name):
    raises_naming(text, name)


def test_unknown_name():
    with pytest.raises(ShiftError, match="dvtp"):
        parse_shift("dvtp=45mV,dvthn=-35mV,dl=7nm")


@pytest.mark.parametrize("text", ["", "   ", None])
def test_empty(text):
    with pytest.raises(ShiftError):
        parse_shift(text)


def test_length():
    assert length(1, "um", "m") == pytest.approx(1e-6, rel=1e-12)
    assert length(7, "nm", "um") == pytest.approx(0.007, rel=1e-12)
    assert length(0.007, "um", "nm") == pytest.approx(7, rel=1e-12)
    assert length(7e-9, "m", "um") == pytest.approx(0.007, rel=1e-12)
    with pytest.raises(ShiftError):
        length(1, "mm", "um")


def test_spice_units():
    parameters = parse_shift("dvthp=45mV,dvthn=-35mV,dl=7nm").spice()
    assert parameters["drift_dvthp"] == pytest.approx(0.045, rel=1e-12)
    assert parameters["drift_dvthn"] == pytest.approx(-0.035, rel=1e-12)
    assert parameters["drift_dl"] == pytest.approx(7e-9, rel=1e-12)


@pytest.mark.parametrize("name, expected, tag", [
    ("drift_a", (45, -35, 7), "p045_nm035_l007"),
    ("drift_b", (-40, 50, -8), "pm040_n050_lm008"),
    ("tt", (0, 0, 0), "p000_n000_l000"),
])
def test_locked_corners(name, expected, tag):
    shift = from_corner(corners()[name])
    assert shift.reported() == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert shift.tag() == tag


def test_corner_lacking_parameter():
    params = dict(corners()["drift_a"])
    del params["drift_dl"]
    with pytest.raises(ShiftError, match="drift_dl"):
        from_corner(params)


def test_kit_ss_and_ff_inside():
    # design review O5: the kit's ss offsets at the hd sizes
    ss = parse_shift("dvthp=60.7mV,dvthn=44.9mV,dl=11nm")
    assert ss.reported() == pytest.approx((60.7, 44.9, 11), rel=1e-12)
    assert ss.tag() == "p060d7_n044d9_l011"
    assert parse_shift("dvthp=-60.7mV,dvthn=-44.9mV,dl=-11nm").dl_nm == pytest.approx(-11)
