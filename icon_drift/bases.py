from dataclasses import dataclass

from . import kit, units
from .limits import ROOT, UsageError
from .testbench import SETTLE_OHMS


@dataclass(frozen=True)
class Base:
    """A process section of the kit's models at the operating conditions of one of its Liberty files."""

    name: str
    temperature: float
    supply: float
    conditions: str
    settle_ohms: float = SETTLE_OHMS
    # the length domain in nm, whole nanometres inside -12 to +12 where each drift device's
    # saturation current stays within 25 % of its value at dL = 0 (check-kit --domain)
    length_domain: tuple = (-12.0, 12.0)

    @property
    def floor(self):
        """The shortest gate of the domain, in nm."""
        return self.length_domain[0]

    @property
    def default(self):
        return self.name == "tt"

    def liberty(self):
        return kit.liberty(self.conditions)

    def models(self):
        return kit.section(self.name)

    @property
    def surrogate(self):
        return ROOT / "models" / ("surrogate.npz" if self.default else f"surrogate_{self.name}.npz")

    @property
    def limits(self):
        return ROOT / "signoff" / ("icon_drift.limits.toml" if self.default else "icon_drift_ssff.limits.toml")

    @property
    def design(self):
        """The fit design, which a base whose domain is cut chooses on its own lattice."""
        return ROOT / "models" / ("design.txt" if self.floor == -12.0 else f"design_{self.name}.txt")

    def lattice(self):
        from .design import Lattice
        return Lattice(self.floor)

    @property
    def library_prefix(self):
        return f"icon_drift_{self.conditions}"

    def engine_options(self):
        """An engine's keywords at the base's process section, temperature, supply and settling window."""
        if self.default:
            return {}
        return {"models": self.models(), "temperature": self.temperature, "supply": self.supply,
                "settle_ohms": self.settle_ohms}


BASES = {
    "tt": Base("tt", 25.0, 1.8, "tt_025C_1v80"),
    # the slowest ss die, (+65, +65, +12), needs 86.8 kOhm at the o22ai_1 A1 rise (design review H2)
    "ss": Base("ss", 100.0, 1.6, "ss_100C_1v60", settle_ohms=108e3),
    # the ff pMOS at -40 C carries 21.2 % less at -7 nm and 27.1 % less at -8 nm (design review D2)
    "ff": Base("ff", -40.0, 1.95, "ff_n40C_1v95", length_domain=(-7.0, 12.0)),
}


def base(name):
    try:
        return BASES[name]
    except KeyError:
        raise UsageError(f"no base corner {name!r}; the base corners are {', '.join(BASES)}") from None


def check_domain(base, shift):
    """The shift, where it lies inside the base's domain, else a ShiftError that names the base and its domain."""
    units.check_domain(shift)
    floor, ceiling = base.length_domain
    if not floor - 1e-9 <= shift.dl_nm <= ceiling + 1e-9:
        raise units.ShiftError(f"dl = {shift.dl_nm:g} nm lies outside the length domain of base {base.name}, "
                               f"{floor:g} to {ceiling:+g} nm")
    return shift
