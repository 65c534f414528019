import math
import re
from dataclasses import dataclass

import numpy as np

NAMES = ("dvthp", "dvthn", "dl")

# half-widths of the domain: the kit's ss and ff offsets at the hd sizes lie inside
DOMAIN = {"dvthp": 65.0, "dvthn": 65.0, "dl": 12.0}
REPORT_UNIT = {"dvthp": "mV", "dvthn": "mV", "dl": "nm"}

_VOLTS = {"mv": 1e-3, "v": 1.0}
_METRES = {"nm": 1e-9, "um": 1e-6, "m": 1.0}

_TERM = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]*)\s*$")


class ShiftError(ValueError):
    pass


def length(value, unit, to):
    """Every length conversion of the project goes through here."""
    try:
        return float(value) * _METRES[unit.lower()] / _METRES[to.lower()]
    except KeyError as missing:
        raise ShiftError(f"unknown length unit {missing}") from None


def voltage(value, unit, to):
    try:
        return float(value) * _VOLTS[unit.lower()] / _VOLTS[to.lower()]
    except KeyError as missing:
        raise ShiftError(f"unknown voltage unit {missing}") from None


@dataclass(frozen=True)
class Shift:
    """A die's shift: thresholds in mV, gate length in micrometres."""

    dvthp_mv: float = 0.0
    dvthn_mv: float = 0.0
    dl_um: float = 0.0

    @property
    def dl_nm(self):
        return length(self.dl_um, "um", "nm")

    def reported(self):
        """(dVthp mV, dVthn mV, dL nm), the units of reports and of the fit."""
        return np.array([self.dvthp_mv, self.dvthn_mv, self.dl_nm])

    def normalised(self):
        return self.reported() / np.array([DOMAIN[name] for name in NAMES])

    def spice(self):
        """Global parameters of the drift devices, in volts and metres."""
        return {
            "drift_dvthp": voltage(self.dvthp_mv, "mV", "V"),
            "drift_dvthn": voltage(self.dvthn_mv, "mV", "V"),
            "drift_dl": length(self.dl_um, "um", "m"),
        }

    def label(self):
        parts = [f"{self.dvthp_mv:+g} mV", f"{self.dvthn_mv:+g} mV", f"{self.dl_nm:+g} nm"]
        return "(" + ", ".join(parts) + ")"

    def tag(self):
        """p045_nm035_l007 style, for library names. Tenths, where given, follow a d."""
        def part(letter, value):
            sign = "m" if value < 0 else ""
            tenths = round(abs(value) * 10)
            text = f"{letter}{sign}{tenths // 10:03d}"
            return text + (f"d{tenths % 10}" if tenths % 10 else "")
        return "_".join(part(letter, v) for letter, v in zip("pnl", self.reported()))


def from_reported(values):
    dvthp, dvthn, dl_nm = (float(v) for v in values)
    return Shift(dvthp, dvthn, length(dl_nm, "nm", "um"))


def check_domain(shift):
    for name, value in zip(NAMES, shift.reported()):
        if not math.isfinite(value):
            raise ShiftError(f"{name} is not a finite number")
        if abs(value) > DOMAIN[name] + 1e-9:
            raise ShiftError(f"{name} = {value:g} {REPORT_UNIT[name]} lies outside the domain "
                             f"-{DOMAIN[name]:g} to +{DOMAIN[name]:g} {REPORT_UNIT[name]}")
    return shift


def parse_shift(text):
    """Read 'dvthp=45mV,dvthn=-35mV,dl=7nm'. Every term needs its unit and all three are required."""
    if not isinstance(text, str) or not text.strip():
        raise ShiftError("empty shift; give dvthp=..mV,dvthn=..mV,dl=..nm")
    values = {}
    for term in text.split(","):
        match = _TERM.match(term)
        if not match:
            raise ShiftError(f"cannot read {term.strip()!r}; write NAME=VALUEUNIT, such as dvthp=45mV")
        name, number, unit = match.group(1).lower(), float(match.group(2)), match.group(3)
        if name not in NAMES:
            raise ShiftError(f"unknown parameter {name!r}; the parameters are {', '.join(NAMES)}")
        if name in values:
            raise ShiftError(f"{name} is given twice")
        if not unit:
            raise ShiftError(f"{name} has no unit; write mV or V for a threshold, nm or um for a length")
        if name == "dl":
            if unit not in ("nm", "um"):
                raise ShiftError(f"{name} takes nm or um, not {unit!r}")
            values[name] = length(number, unit, "um")
        else:
            if unit not in ("mV", "V"):
                raise ShiftError(f"{name} takes mV or V, not {unit!r}")
            values[name] = voltage(number, unit, "mV")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ShiftError(f"missing {', '.join(missing)}; all three parameters are required")
    return check_domain(Shift(values["dvthp"], values["dvthn"], values["dl"]))


def from_corner(params):
    """A locked corner's parameters (volts and metres) as a shift."""
    try:
        shift = Shift(
            voltage(params["drift_dvthp"], "V", "mV"),
            voltage(params["drift_dvthn"], "V", "mV"),
            length(params["drift_dl"], "m", "um"),
        )
    except KeyError as missing:
        raise ShiftError(f"corner parameters lack {missing}") from None
    except (TypeError, ValueError) as bad:
        raise ShiftError(f"corner parameters are not numbers: {bad}") from None
    return check_domain(shift)
