import argparse
import json
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bases, kit, units
from .devices import DRIFT_SUFFIX, DeviceError, drift_devices
from .limits import ROOT, UsageError
from .spice import Session, SpiceError

ZERO_SHIFT_LIMIT = 1e-6
THRESHOLD_SHIFTS_MV = (65.0, -65.0, 20.0, -20.0)
LENGTH_SHIFTS_NM = tuple(range(-12, 13, 2))

DOMAIN_CHANGE_LIMIT = 0.25
DOMAIN_SWEEP_NM = tuple(range(-12, 13))
DOMAINS = ROOT / "models" / "domains.txt"
DOMAIN_FOLDER = ROOT / "build" / "domain"

WIDTH_UM = {"n": 0.65, "p": 1.0}
HD_LENGTH_UM = 0.15
# inside the 0.15 to 0.18 um bin even at the dL domain edges, so a kit device can be drawn at L + dL
INNER_LENGTH_UM = 0.165

LINEAR_DRAIN_V = 0.05
CURRENT_PER_SQUARE = 100e-9
BISECTION_TOLERANCE_V = 1e-6

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
SHIFT_ENVIRONMENT = {"drift_dvthp": "SIGNOFF_DRIFT_DVTHP", "drift_dvthn": "SIGNOFF_DRIFT_DVTHN",
                     "drift_dl": "SIGNOFF_DRIFT_DL"}
POLARITY_NAME = {"n": "nMOS", "p": "pMOS"}


class KitCheckError(RuntimeError):
    pass


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise KitCheckError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise KitCheckError(f"{what} is not a finite number: {value!r}")
    return number


def delvto_error(cases):
    """Worst |measured move - requested shift| over (requested, measured) pairs, in their unit."""
    cases = list(cases)
    if not cases:
        raise KitCheckError("no threshold cases to judge")
    worst = 0.0
    for requested, measured in cases:
        requested = _finite(requested, "requested shift")
        measured = _finite(measured, "measured move")
        worst = max(worst, abs(measured - requested))
    return worst


def relative_difference(drift, reference):
    drift = _finite(drift, "drift device current")
    reference = _finite(reference, "kit device current")
    if reference == 0.0:
        raise KitCheckError("kit device current is zero, so no relative difference exists")
    return abs(drift - reference) / abs(reference)


def xl_error(pairs):
    """Worst relative difference in % over (drift current, kit current) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise KitCheckError("no length cases to judge")
    return 100.0 * max(relative_difference(drift, reference) for drift, reference in pairs)


def zero_shift_error(pairs):
    """Worst relative difference over (drift current, kit current) pairs at zero shift."""
    pairs = list(pairs)
    if not pairs:
        raise KitCheckError("no zero-shift cases to judge")
    return max(relative_difference(drift, reference) for drift, reference in pairs)


def check_zero_shift(pairs):
    error = zero_shift_error(pairs)
    if error > ZERO_SHIFT_LIMIT:
        raise KitCheckError(f"at zero shift a drift device differs from its kit device by {error:.3g} "
                            f"relative, over the {ZERO_SHIFT_LIMIT:g} allowed")
    return error


def pmos_sign_ok(cases):
    """A positive dVthp raises the pMOS threshold magnitude and a negative one lowers it.

    cases are (requested dVthp, measured move of |vth|) pairs and must hold a positive request."""
    cases = [(_finite(r, "requested shift"), _finite(m, "measured move")) for r, m in cases]
    if not any(requested > 0 for requested, _ in cases):
        raise KitCheckError("no positive dVthp among the pMOS cases, so the sign cannot be judged")
    return all(measured * requested > 0 for requested, measured in cases if requested != 0)


def constant_current_gates(measure, targets, top, tolerance=BISECTION_TOLERANCE_V):
    """Gate voltage magnitude at which each device's current magnitude meets its target.

    measure({device: gate volts}) returns {device: current magnitude}. All devices are bisected
    together between 0 V and top, so one simulation serves every device at each step."""
    if not targets:
        raise KitCheckError("no devices to bisect")
    low = {name: 0.0 for name in targets}
    high = {name: float(top) for name in targets}
    for end, below in ((low, True), (high, False)):
        currents = measure(dict(end))
        for name, target in targets.items():
            current = _finite(currents[name], f"{name} current at {end[name]:g} V")
            if (current < target) != below:
                side = "above" if below else "below"
                raise KitCheckError(f"{name}: {current:.4g} A at {end[name]:g} V is already {side} "
                                    f"the target {target:.4g} A, so the threshold lies outside 0 to {top:g} V")
    while max(high[name] - low[name] for name in targets) > tolerance:
        middle = {name: 0.5 * (low[name] + high[name]) for name in targets}
        currents = measure(dict(middle))
        for name, target in targets.items():
            current = _finite(currents[name], f"{name} current at {middle[name]:g} V")
            if current < target:
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    return {name: 0.5 * (low[name] + high[name]) for name in targets}


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temperature: str
    supply: str


def read_environment(environ):
    """The run's files, corner, temperature and supply as sign-off hands them to a bench."""
    values = {}
    for name in ENVIRONMENT:
        value = environ.get(name, "").strip()
        if not value:
            raise KitCheckError(f"{name} is not set, and sign-off sets it for every bench run")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise KitCheckError(f"{name} names no file: {values[name]}")
    _finite(values["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if _finite(values["SIGNOFF_VDD"], "SIGNOFF_VDD") <= 0:
        raise KitCheckError(f"SIGNOFF_VDD must be a positive supply, not {values['SIGNOFF_VDD']!r}")
    return Setting(Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]),
                   Path(values["SIGNOFF_DIR"]), values["SIGNOFF_CORNER"], values["SIGNOFF_TEMP"],
                   values["SIGNOFF_VDD"])


def corner_parameters(environ):
    """SIGNOFF_DRIFT_* as sign-off gives them, in volts and metres."""
    params = {}
    for parameter, name in SHIFT_ENVIRONMENT.items():
        text = environ.get(name)
        if text is None or not text.strip():
            raise KitCheckError(f"{name} is not set, and every corner must define all three shifts")
        params[parameter] = _finite(text.strip(), name)
    return params


def corner_base(environ):
    """The base corner of the run's process section, from SIGNOFF_PROCESS."""
    name = environ.get("SIGNOFF_PROCESS", "").strip()
    if not name:
        raise KitCheckError("SIGNOFF_PROCESS is not set, and sign-off sets it for every bench run")
    try:
        return bases.base(name)
    except UsageError as error:
        raise KitCheckError(f"SIGNOFF_PROCESS: {error}") from None


def length_steps(domain):
    """The length cases of the kit check inside a base's length domain, its edges among them."""
    floor, ceiling = domain
    return sorted({dl for dl in LENGTH_SHIFTS_NM if floor <= dl <= ceiling} | {floor, ceiling})


def requested_shift(environ):
    """The corner's shift from SIGNOFF_DRIFT_*, in volts and metres, checked against the domain."""
    params = corner_parameters(environ)
    try:
        return units.from_corner(params)
    except units.ShiftError as error:
        raise KitCheckError(f"the corner's shift is refused: {error}") from None


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drift: bool
    length: float
    drain: float
    gate: float

    @property
    def subcircuit(self):
        base = kit.NFET if self.polarity == "n" else kit.PFET
        return base + DRIFT_SUFFIX if self.drift else base

    @property
    def width(self):
        return WIDTH_UM[self.polarity]

    def vector(self, quantity):
        inner = kit.NFET if self.polarity == "n" else kit.PFET
        return f"@m.x{self.name}.m{inner}[{quantity}]"

    @property
    def current(self):
        return f"i(vd_{self.name})"

    def lines(self):
        sign = 1.0 if self.polarity == "n" else -1.0
        return [
            f"vd_{self.name} d_{self.name} 0 {sign * self.drain + 0.0:g}",
            f"vg_{self.name} g_{self.name} 0 {sign * self.gate + 0.0:g}",
            f"x{self.name} d_{self.name} g_{self.name} 0 0 {self.subcircuit} "
            f"w={self.width:g} l={self.length:.6g}",
        ]


def _deck(title, setting, devices, quantities=("vth",)):
    lines = [f"* {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    for device in devices:
        lines.extend(device.lines())
    saved = [device.current for device in devices]
    saved += [device.vector(quantity) for device in devices for quantity in quantities]
    lines.append(".save " + " ".join(saved))
    lines.append(".end")
    return lines


def _magnitudes(session, names):
    return {name: abs(_finite(session.value(name), name)) for name in names}


def _threshold_devices():
    # The gate sits at 0 V because a channel current drops across the kit's source and drain
    # resistances and moves the internal bias, so at Vgs = Vds = 1.8 V a 20 mV delvto moves vth by 19.8 mV.
    return {f"vth_{p}_{kind}": Device(f"vth_{p}_{kind}", p, kind == "drift", HD_LENGTH_UM, LINEAR_DRAIN_V, 0.0)
            for p in "np" for kind in ("drift", "kit")}


def _kit_devices(supply, edges):
    # on and inner devices at the corner's supply, where G2 of the design review measured a wider xl gap
    devices = _threshold_devices()
    for p in "np":
        for kind in ("drift", "kit"):
            name = f"cc_{p}_{kind}"
            devices[name] = Device(name, p, kind == "drift", HD_LENGTH_UM, LINEAR_DRAIN_V, 0.0)
            name = f"on_{p}_{kind}"
            devices[name] = Device(name, p, kind == "drift", HD_LENGTH_UM, supply, supply)
            name = f"inner_{p}_{kind}"
            devices[name] = Device(name, p, kind == "drift", INNER_LENGTH_UM, supply, supply)
        for edge, label in zip(edges, ("short", "long")):
            name = f"{label}_{p}_kit"
            length = INNER_LENGTH_UM + units.length(edge, "nm", "um")
            devices[name] = Device(name, p, False, length, supply, supply)
    return devices


def _shift_params(dvthp_mv=0.0, dvthn_mv=0.0, dl_nm=0.0):
    return units.from_reported((dvthp_mv, dvthn_mv, dl_nm)).spice()


def run_kit_check(setting, base):
    """Every run of the kit check inside the base's length domain; returns the raw measurements and the figures."""
    supply = float(setting.supply)
    edges = tuple(base.length_domain)
    devices = _kit_devices(supply, edges)
    deck = _deck("kit check of the drift devices", setting, devices.values())
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / "kit_deck.spice").write_text("\n".join(deck) + "\n")
    session = Session(setting.folder)
    session.load(deck)

    def operate(params):
        session.alter(params)
        session.op()

    def currents(names):
        return {name: _finite(session.value(devices[name].current), devices[name].current) for name in names}

    operate(_shift_params())
    zero = currents([name for name in devices if name.startswith(("on_", "inner_"))])
    measured = {"zero_shift": zero, "delvto": [], "constant_current": [], "length": [], "base": base.name,
                "length_edges_nm": list(edges)}
    zero_pairs = [(zero[f"{size}_{p}_drift"], zero[f"{size}_{p}_kit"]) for size in ("on", "inner") for p in "np"]
    check_zero_shift(zero_pairs)

    targets = {name: CURRENT_PER_SQUARE * devices[name].width / devices[name].length
               for name in devices if name.startswith("cc_")}

    # Gates move by ngspice's alter on their sources, as an alterparam and reset costs 0.2 s in this deck.
    def measure(volts):
        for name, value in volts.items():
            sign = 1.0 if devices[name].polarity == "n" else -1.0
            problems = session.command(f"alter vg_{name} dc = {sign * value!r}")
            if problems:
                raise KitCheckError(f"gate of {name} not set: {' '.join(problems)}")
        session.op()
        return {name: abs(value) for name, value in currents(volts).items()}

    for shift_mv in THRESHOLD_SHIFTS_MV:
        params = _shift_params(shift_mv, shift_mv, 0.0)
        operate(params)
        vth = _magnitudes(session, [devices[f"vth_{p}_{kind}"].vector("vth") for p in "np"
                                    for kind in ("drift", "kit")])
        for p in "np":
            drift, reference = (vth[devices[f"vth_{p}_{kind}"].vector("vth")] for kind in ("drift", "kit"))
            measured["delvto"].append({"device": p, "requested_mv": shift_mv, "vth_drift_v": drift,
                                       "vth_kit_v": reference, "move_mv": 1e3 * (drift - reference)})
        found = constant_current_gates(measure, targets, supply)
        for p in "np":
            drift, reference = found[f"cc_{p}_drift"], found[f"cc_{p}_kit"]
            measured["constant_current"].append({"device": p, "requested_mv": shift_mv, "vcc_drift_v": drift,
                                                 "vcc_kit_v": reference, "move_mv": 1e3 * (drift - reference)})

    for dl_nm in length_steps(edges):
        operate(_shift_params(0.0, 0.0, dl_nm))
        names = ["on_n_drift", "on_p_drift"]
        for edge, label in zip(edges, ("short", "long")):
            if dl_nm == edge:
                names += [f"{kind}_{p}_{who}" for p in "np" for kind, who in (("inner", "drift"), (label, "kit"))]
        row = {"dl_nm": dl_nm}
        row.update({f"{name}_a": value for name, value in currents(names).items()})
        measured["length"].append(row)

    return measured, kit_figures(measured)


def kit_figures(measured):
    """Figures and verdicts of the kit check from its raw measurements."""
    cases = [(case["requested_mv"], case["move_mv"]) for case in measured["delvto"]]
    pmos = [(case["requested_mv"], case["move_mv"]) for case in measured["delvto"] if case["device"] == "p"]
    if not pmos_sign_ok(pmos):
        raise KitCheckError("a positive dVthp did not raise the pMOS threshold magnitude: "
                            + ", ".join(f"{r:+g} mV moved {m:+.4f} mV" for r, m in pmos))
    edges = measured.get("length_edges_nm")
    if not isinstance(edges, list) or len(edges) != 2:
        raise KitCheckError(f"the measurements name no two length edges: {edges!r}")
    pairs = []
    for row in measured["length"]:
        for edge, label in zip(edges, ("short", "long")):
            if row["dl_nm"] == edge:
                pairs += [(row[f"inner_{p}_drift_a"], row[f"{label}_{p}_kit_a"]) for p in "np"]
    if len(pairs) != 4:
        raise KitCheckError(f"expected four length cases, found {len(pairs)}")
    return {"delvto_error_mv": delvto_error(cases), "xl_error_pct": xl_error(pairs)}


def kit_report(setting, measured, figures):
    zero = measured["zero_shift"]
    lines = [
        f"Kit check of the drift devices, made by icon-drift check-kit at sign-off corner {setting.corner}, "
        f"{setting.temperature} C.",
        f"Header {setting.header}, netlist {setting.netlist}, deck kit_deck.spice in the run folder.",
        "Each drift device sits beside the kit device of the same drawn size in one deck, each on its own",
        "drain source. Shifts were set with alterparam, so the header's corner values play no part.",
        "",
        f"Zero shift, drain current at |Vgs| and |Vds| of {setting.supply} V (limit {ZERO_SHIFT_LIMIT:g} relative)",
        "  device  L um    drift uA    kit uA      relative",
    ]
    for size, length in (("on", HD_LENGTH_UM), ("inner", INNER_LENGTH_UM)):
        for p in "np":
            drift, reference = zero[f"{size}_{p}_drift"], zero[f"{size}_{p}_kit"]
            lines.append(f"  {POLARITY_NAME[p]}    {length:.3f}  {1e6 * abs(drift):10.4f}  {1e6 * abs(reference):10.4f}"
                         f"  {relative_difference(drift, reference):.2e}")
    lines += [
        "",
        f"Operating-point vth at Vgs 0 V and |Vds| {1e3 * LINEAR_DRAIN_V:g} mV, L {HD_LENGTH_UM:g} um",
        "  device  requested mV  vth drift V  vth kit V    move mV    error mV",
    ]
    for case in measured["delvto"]:
        lines.append(f"  {POLARITY_NAME[case['device']]}    {case['requested_mv']:+8.1f}"
                     f"      {case['vth_drift_v']:.6f}     {case['vth_kit_v']:.6f}   {case['move_mv']:+9.4f}"
                     f"   {case['move_mv'] - case['requested_mv']:+.2e}")
    lines += [
        "",
        f"Threshold by constant current, 100 nA x W/L at |Vds| {1e3 * LINEAR_DRAIN_V:g} mV, by bisection "
        f"to {1e6 * BISECTION_TOLERANCE_V:g} uV (no limit)",
        "  device  requested mV  vcc drift V  vcc kit V    move mV    ratio",
    ]
    ratios = {"n": [], "p": []}
    for case in measured["constant_current"]:
        ratio = case["move_mv"] / case["requested_mv"]
        ratios[case["device"]].append(ratio)
        lines.append(f"  {POLARITY_NAME[case['device']]}    {case['requested_mv']:+8.1f}"
                     f"      {case['vcc_drift_v']:.6f}     {case['vcc_kit_v']:.6f}   {case['move_mv']:+9.4f}"
                     f"   {ratio:.4f}")
    for p in "np":
        lines.append(f"  mean ratio {POLARITY_NAME[p]} {sum(ratios[p]) / len(ratios[p]):.4f}")
    floor, ceiling = measured["length_edges_nm"]
    lines += [
        "",
        f"Length in xl against drawn length, drift device drawn at {INNER_LENGTH_UM:g} um, "
        f"|Vgs| and |Vds| {setting.supply} V,",
        f"at the edges of the length domain of base {measured['base']}, {floor:g} to {ceiling:+g} nm",
        "  device  dL nm   kit L um   drift uA    kit uA      difference %",
    ]
    for row in measured["length"]:
        labels = [label for edge, label in zip((floor, ceiling), ("short", "long")) if row["dl_nm"] == edge]
        for label in labels:
            length = INNER_LENGTH_UM + units.length(row["dl_nm"], "nm", "um")
            for p in "np":
                drift, reference = row[f"inner_{p}_drift_a"], row[f"{label}_{p}_kit_a"]
                lines.append(f"  {POLARITY_NAME[p]}    {row['dl_nm']:+5g}   {length:.3f}     {1e6 * abs(drift):9.4f}"
                             f"  {1e6 * abs(reference):9.4f}   {100 * (abs(drift) / abs(reference) - 1):+.4f}")
    lines += [
        "",
        f"Saturation current of the hd-size drift devices against dL, |Vgs| and |Vds| {setting.supply} V (no limit)",
        "  dL nm   pMOS uA    nMOS uA",
    ]
    for row in measured["length"]:
        lines.append(f"  {row['dl_nm']:+5g}  {1e6 * abs(row['on_p_drift_a']):9.4f}"
                     f"  {1e6 * abs(row['on_n_drift_a']):9.4f}")
    lines += [
        "",
        "Figures",
        f"  worst delvto error {figures['delvto_error_mv']:.3e} mV over {len(measured['delvto'])} cases",
        f"  worst xl difference {figures['xl_error_pct']:.4f} %",
    ]
    return "\n".join(lines) + "\n"


def interval(currents_by_dl):
    """The length domain that the rule gives, (floor, ceiling) in nm.

    currents_by_dl maps every whole nanometre of the sweep to each device's current, None where
    ngspice failed. The domain is the widest interval of those points, containing 0, over which
    each device stays within 25 % of its current at dL = 0. A failed point lies outside."""
    points = {}
    for dl, currents in currents_by_dl.items():
        number = _finite(dl, "dL of a sweep point")
        if number != round(number):
            raise KitCheckError(f"dL = {number:g} nm is not a whole nanometre")
        if not isinstance(currents, dict) or not currents:
            raise KitCheckError(f"dL = {number:g} nm holds no device currents: {currents!r}")
        points[int(round(number))] = currents
    missing = [dl for dl in DOMAIN_SWEEP_NM if dl not in points]
    if missing:
        raise KitCheckError(f"the sweep lacks dL = {', '.join(f'{dl:+d}' for dl in missing)} nm")
    outside = sorted(set(points) - set(DOMAIN_SWEEP_NM))
    if outside:
        raise KitCheckError(f"the sweep holds dL = {', '.join(f'{dl:+d}' for dl in outside)} nm, outside -12 to +12 nm")
    zero = points[0]
    for dl, currents in points.items():
        if set(currents) != set(zero):
            raise KitCheckError(f"dL = {dl} nm holds the devices {sorted(currents)}, not {sorted(zero)}")
        for device, current in currents.items():
            if current is None and dl == 0:
                raise KitCheckError(f"{device} failed at dL = 0, so the sweep has no current to compare with")
            if current is not None:
                _finite(current, f"{device} current at dL = {dl} nm")

    def inside(dl):
        return all(current is not None and relative_difference(current, zero[device]) <= DOMAIN_CHANGE_LIMIT
                   for device, current in points[dl].items())

    floor = 0
    while floor - 1 in points and inside(floor - 1):
        floor -= 1
    ceiling = 0
    while ceiling + 1 in points and inside(ceiling + 1):
        ceiling += 1
    return float(floor), float(ceiling)


@dataclass(frozen=True)
class Sweep:
    base: str
    temperature: float
    supply: float
    currents: dict
    failures: dict
    interval: tuple


def domain_setting(base, folder):
    """Header and device files of a sweep at a base's section, temperature and supply."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* base {base.name}", *base.models(), f".temp {base.temperature!r}",
                                  ".param drift_dvthp=0 drift_dvthn=0 drift_dl=0"]) + "\n")
    netlist = folder / "devices.spice"
    netlist.write_text(drift_devices())
    return Setting(header, netlist, folder, base.name, f"{base.temperature:g}", f"{base.supply:g}")


def domain_sweep(base, session, folder=DOMAIN_FOLDER):
    """Saturation current in amperes of each hd-size drift device at every whole nanometre of dL
    at a base, None where ngspice fails, with each failure's message."""
    setting = domain_setting(base, folder / base.name)
    currents = {dl: {} for dl in DOMAIN_SWEEP_NM}
    failures = {}
    for p in "np":
        # each device in its own deck, so that a pMOS that stops BSIM4 leaves the nMOS figure
        device = Device(f"on_{p}", p, True, HD_LENGTH_UM, base.supply, base.supply)
        deck = _deck(f"saturation current of the drift {POLARITY_NAME[p]} against dL at base {base.name}",
                     setting, [device])
        (setting.folder / f"domain_{p}.spice").write_text("\n".join(deck) + "\n")
        session.load(deck)
        for dl in DOMAIN_SWEEP_NM:
            try:
                session.alter(_shift_params(0.0, 0.0, dl))
                session.op()
                currents[dl][p] = _finite(session.value(device.current), device.current)
            except SpiceError as error:
                currents[dl][p] = None
                failures[(p, dl)] = str(error)

        # dL = 0 again, outside the catch, so that a session lost partway fails rather than cuts the domain
        session.alter(_shift_params())
        session.op()
        again = _finite(session.value(device.current), device.current)
        if currents[0][p] is None or relative_difference(again, currents[0][p]) > ZERO_SHIFT_LIMIT:
            raise KitCheckError(f"base {base.name}: the {POLARITY_NAME[p]} at dL = 0 gave {currents[0][p]!r} A "
                                f"in the sweep and {again!r} A after it")
    return Sweep(base.name, base.temperature, base.supply, currents, failures, interval(currents))


def _reason(message):
    found = re.search(r"Fatal: (.*?)(?:\s*stderr|$)", message)
    return " ".join((found[1] if found else message).split())


DOMAIN_COLUMNS = "  dL nm    nMOS uA  change %    pMOS uA  change %"


def domain_report(sweeps, command):
    lines = [
        f"Written by {command}.",
        "Saturation current of the hd-size drift devices against dL at each base's section, temperature and supply,",
        f"nMOS {kit.NFET}{DRIFT_SUFFIX} W {WIDTH_UM['n']:g} um and pMOS {kit.PFET}{DRIFT_SUFFIX} "
        f"W {WIDTH_UM['p']:g} um,",
        f"both at L {HD_LENGTH_UM:g} um with |Vgs| and |Vds| at the supply. The length domain is the widest interval "
        "of whole",
        "nanometres inside -12 to +12 nm, containing 0, over which each device stays within 25 % of its current at "
        "dL = 0.",
        "A point where ngspice fails lies outside.",
    ]
    for sweep in sweeps:
        zero = sweep.currents[0]
        lines += ["", f"base {sweep.base}, section {sweep.base}, {sweep.temperature:g} C, {sweep.supply:g} V",
                  DOMAIN_COLUMNS]
        for dl in DOMAIN_SWEEP_NM:
            columns = []
            for p in "np":
                current = sweep.currents[dl][p]
                if current is None:
                    columns += ["failed", "failed"]
                else:
                    columns += [f"{1e6 * abs(current):.4f}", f"{100 * (abs(current) / abs(zero[p]) - 1):+.2f}"]
            lines.append(f"  {dl:+5d}  {columns[0]:>9}  {columns[1]:>8}  {columns[2]:>9}  {columns[3]:>8}")
        for (p, dl), message in sorted(sweep.failures.items(), key=lambda item: (item[0][1], item[0][0])):
            lines.append(f"  {POLARITY_NAME[p]} at {dl:+d} nm failed: {_reason(message)}")
        floor, ceiling = sweep.interval
        lines.append(f"  length domain {floor:g} to {ceiling:+g} nm")
    return "\n".join(lines) + "\n"


_BASE_LINE = re.compile(r"^base (\w+), section (\w+), (\S+) C, (\S+) V$")
_ROW = re.compile(r"^  +([-+]\d+)  +(\S+)  +(\S+)  +(\S+)  +(\S+)$")
_FAILURE = re.compile(r"^  (nMOS|pMOS) at ([-+]\d+) nm failed: (.+)$")
_DOMAIN_LINE = re.compile(r"^  length domain (\S+) to (\S+) nm$")
_POLARITY = {name: p for p, name in POLARITY_NAME.items()}


def _sweep_row(match, where):
    """dL and each device's (current in A, change in %) of one row, None where it failed."""
    found = {}
    for p, (current, change) in zip("np", (match.group(2, 3), match.group(4, 5))):
        if (current == "failed") != (change == "failed"):
            raise KitCheckError(f"{where}: the {POLARITY_NAME[p]} is failed in one column only")
        found[p] = None if current == "failed" else (
            1e-6 * _finite(current, f"{where}: {POLARITY_NAME[p]} current"),
            _finite(change, f"{where}: {POLARITY_NAME[p]} change"))
    return int(match[1]), found


def _currents(rows, where):
    """The currents of a base's rows, each printed change held to its current and the one at dL = 0."""
    zero = rows.get(0, {})
    currents = {}
    for dl, row in rows.items():
        currents[dl] = {}
        for p, value in row.items():
            if value is None:
                currents[dl][p] = None
                continue
            amperes, percent = value
            if zero.get(p) is None or abs(100 * (amperes / zero[p][0] - 1) - percent) > 0.01:
                raise KitCheckError(f"{where}: the {POLARITY_NAME[p]} change {percent:+.2f} % at {dl:+d} nm "
                                    "disagrees with its current and the one at dL = 0")
            currents[dl][p] = amperes
    return currents


def read_domains(path=DOMAINS):
    """The sweeps of a file that icon-drift check-kit --domain wrote, by base; each interval must be the rule's."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitCheckError(f"cannot read the domain sweep {path}: {error}") from None
    if not lines or not lines[0].startswith("Written by icon-drift check-kit --domain"):
        raise KitCheckError(f"{path} does not say that icon-drift check-kit --domain wrote it")
    sweeps = {}
    block = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        heading = _BASE_LINE.match(line)
        if heading:
            if block is not None:
                raise KitCheckError(f"{where}: base {block['base']} has no length domain line")
            if heading[1] in sweeps or heading[1] != heading[2]:
                raise KitCheckError(f"{where}: base {heading[1]} is given twice or at section {heading[2]}")
            block = {"base": heading[1], "temperature": _finite(heading[3], f"{where}: temperature"),
                     "supply": _finite(heading[4], f"{where}: supply"), "rows": {}, "failures": {}}
            continue
        if block is None:
            if sweeps and line.strip():
                raise KitCheckError(f"{where}: cannot read {line!r} between two bases")
            continue
        row, failure, closing = _ROW.match(line), _FAILURE.match(line), _DOMAIN_LINE.match(line)
        if line == DOMAIN_COLUMNS and not block["rows"]:
            continue
        if row and not block["failures"]:
            dl, found = _sweep_row(row, where)
            if dl in block["rows"]:
                raise KitCheckError(f"{where}: dL = {dl} nm is given twice")
            block["rows"][dl] = found
        elif failure:
            p, dl = _POLARITY[failure[1]], int(failure[2])
            if dl not in block["rows"] or block["rows"][dl][p] is not None:
                raise KitCheckError(f"{where}: the {failure[1]} at {dl:+d} nm is not marked failed")
            block["failures"][(p, dl)] = failure[3]
        elif closing:
            if list(block["rows"]) != list(DOMAIN_SWEEP_NM):
                raise KitCheckError(f"{where}: base {block['base']} does not hold dL = -12 to +12 nm in order")
            block["currents"] = _currents(block["rows"], where)
            given = (_finite(closing[1], f"{where}: floor"), _finite(closing[2], f"{where}: ceiling"))
            rule = interval(block["currents"])
            if given != rule:
                raise KitCheckError(f"{where}: base {block['base']} gives {given[0]:g} to {given[1]:+g} nm, "
                                    f"and the rule on its figures gives {rule[0]:g} to {rule[1]:+g} nm")
            sweeps[block["base"]] = Sweep(block["base"], block["temperature"], block["supply"], block["currents"],
                                          block["failures"], rule)
            block = None
        else:
            raise KitCheckError(f"{where}: cannot read {line!r}")
    if block is not None:
        raise KitCheckError(f"{path} ends inside base {block['base']}")
    if not sweeps:
        raise KitCheckError(f"{path} holds no base")
    return sweeps


def shift_devices(dl_um):
    devices = {}
    for p in "np":
        devices[f"shift_{p}_drift"] = Device(f"shift_{p}_drift", p, True, INNER_LENGTH_UM, LINEAR_DRAIN_V, 0.0)
        devices[f"shift_{p}_kit"] = Device(f"shift_{p}_kit", p, False, INNER_LENGTH_UM + dl_um, LINEAR_DRAIN_V, 0.0)
    return devices


def shift_cases(shift, readings):
    """(requested, measured) threshold moves in mV of the nMOS and the pMOS.

    readings hold the vth of each device. The drift device drawn at L takes the kit's length
    terms at L + dL, as the kit device drawn at L + dL does, so the whole move is the shift."""
    requested = {"n": shift.dvthn_mv, "p": shift.dvthp_mv}
    return [(requested[p], 1e3 * (abs(readings[f"shift_{p}_drift"]["vth"]) - abs(readings[f"shift_{p}_kit"]["vth"])))
            for p in "np"]


def run_shift_check(setting, shift):
    devices = shift_devices(shift.dl_um)
    deck = _deck("threshold shift of the drift devices at this corner", setting, devices.values(),
                 quantities=("vth", "delvto"))
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / "shift_deck.spice").write_text("\n".join(deck) + "\n")
    session = Session(setting.folder)
    session.load(deck)
    session.op()
    readings = {name: {quantity: _finite(session.value(device.vector(quantity)), device.vector(quantity))
                       for quantity in ("vth", "delvto")}
                for name, device in devices.items()}
    cases = shift_cases(shift, readings)
    return readings, cases, delvto_error(cases)


def shift_report(setting, shift, readings, cases, error):
    lines = [
        f"Corner shift bench, made by icon-drift check-shift at sign-off corner {setting.corner}, "
        f"{setting.temperature} C.",
        f"Header {setting.header}, netlist {setting.netlist}, deck shift_deck.spice in the run folder.",
        f"Requested {shift.label()} as dVthp, dVthn and dL, read from SIGNOFF_DRIFT_*. "
        "The header's values were not altered.",
        f"Drift devices drawn at L {INNER_LENGTH_UM:g} um, kit references at L {INNER_LENGTH_UM + shift.dl_um:.6g} um,",
        f"operating point at Vgs 0 V and |Vds| {1e3 * LINEAR_DRAIN_V:g} mV.",
        "",
        "  device  vth drift V  vth kit V    kit delvto mV   requested mV  move mV    error mV",
    ]
    for p, (requested, move) in zip("np", cases):
        drift, reference = (readings[f"shift_{p}_{who}"] for who in ("drift", "kit"))
        lines.append(f"  {POLARITY_NAME[p]}    {abs(drift['vth']):.6f}     {abs(reference['vth']):.6f}"
                     f"     {1e3 * reference['delvto']:+8.4f}       {requested:+8.3f}   {move:+9.4f}   {move - requested:+.2e}")
    lines += ["", f"Worst error {error:.3e} mV"]
    return "\n".join(lines) + "\n"


def _report(setting, name, text):
    sys.stderr.write(text)
    (setting.folder / name).write_text(text)


def main_domain(names, output, command):
    try:
        session = Session(DOMAIN_FOLDER)
        sweeps = [domain_sweep(bases.BASES[name], session) for name in names]
        text = domain_report(sweeps, command)
        if output:
            Path(output).write_text(text)
    except (KitCheckError, SpiceError, kit.KitError, DeviceError, OSError) as error:
        print(f"check-kit failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    disagreeing = 0
    for sweep in sweeps:
        committed = tuple(bases.BASES[sweep.base].length_domain)
        if sweep.interval != committed:
            disagreeing += 1
            print(f"check-kit: base {sweep.base} commits {committed[0]:g} to {committed[1]:+g} nm, and the rule "
                  f"gives {sweep.interval[0]:g} to {sweep.interval[1]:+g} nm", file=sys.stderr)
    return 1 if disagreeing else 0


def main_check_kit(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift check-kit",
                                     description="Kit check of the drift devices, run as a sign-off bench.")
    parser.add_argument("--domain", action="store_true",
                        help="sweep each drift device's saturation current over dL at each base and print the length "
                             "domain that the rule gives, in place of the bench")
    parser.add_argument("--base", nargs="+", choices=list(bases.BASES),
                        help="with --domain, the bases to sweep (default: every base)")
    parser.add_argument("-o", "--output", help="with --domain, also write the sweep to this file")
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(argv)
    if args.domain:
        return main_domain(args.base or list(bases.BASES), args.output,
                           "icon-drift check-kit " + " ".join(shlex.quote(arg) for arg in argv))
    if args.base or args.output:
        parser.error("--base and --output go with --domain")
    try:
        setting = read_environment(os.environ)
        measured, figures = run_kit_check(setting, corner_base(os.environ))
        (setting.folder / "kit_measurements.json").write_text(json.dumps(measured, indent=1) + "\n")
        _report(setting, "kit_report.txt", kit_report(setting, measured, figures))
    except (KitCheckError, SpiceError, kit.KitError, units.ShiftError, OSError) as error:
        print(f"check-kit failed: {error}", file=sys.stderr)
        return 1
    print(f"delvto_error_mv = {figures['delvto_error_mv']:.6g}")
    print(f"xl_error_pct = {figures['xl_error_pct']:.6g}")
    return 0


def main_check_shift(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift check-shift",
                                     description="Threshold shift of the drift devices at one sign-off corner.")
    parser.parse_args(argv)
    try:
        setting = read_environment(os.environ)
        shift = requested_shift(os.environ)
        readings, cases, error = run_shift_check(setting, shift)
        (setting.folder / "shift_measurements.json").write_text(
            json.dumps({"readings": readings, "cases": cases}, indent=1) + "\n")
        _report(setting, "shift_report.txt", shift_report(setting, shift, readings, cases, error))
    except (KitCheckError, SpiceError, kit.KitError, units.ShiftError, OSError) as error:
        print(f"check-shift failed: {error}", file=sys.stderr)
        return 1
    print(f"error_mv = {error:.6g}")
    return 0
