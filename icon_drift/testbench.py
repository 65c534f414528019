import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, kit, measure, netlists
from .spice import MeasureError, Session, SpiceError

DECKS = Path(__file__).resolve().parent.parent / "decks"

# the reference die's conditions, at which training runs
VDD = 1.8
TEMPERATURE = 25.0
THRESHOLDS = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
START = 0.05e-9

# settling allowance after the input ramp: a fixed part and six time constants
# of a drive resistance above the weakest hd pull-up seen here at tt; a base
# corner sets its own resistance
SETTLE_FIXED = 0.4e-9
SETTLE_OHMS = 72e3

# time scale of a point's output edge, of which a family's maximum step is a
# fixed fraction. A slow input with a small load still gives a sharp output
# edge, so the ramp enters only by a twentieth.
SCALE_OHMS = 10e3
SCALE_SELF_LOAD = 2e-15
SCALE_RAMP_SHARE = 1 / 20

# the gmin of a leakage operating point. ngspice's 1e-12 S across every junction carries
# gmin * VDD^2 in each reverse-biased one, 3.8 pW at ff where inv_1 with A low leaks 26 fW
LEAKAGE_GMIN = 1e-18


@dataclass(frozen=True)
class Point:
    """One transient: a pulse on `pin` of `cell` with the side inputs at `state`."""

    cell: str
    pin: str
    state: tuple
    slew: float
    load: float

    def describe(self):
        side = " ".join(f"{name}={value}" for name, value in self.state) or "none"
        return (f"{self.cell} {self.pin} (side {side}) at {self.slew * 1e9:.4g} ns, "
                f"{self.load * 1e15:.4g} fF")


@dataclass(frozen=True)
class Switch:
    """One transient in which `first` and `second` take the same `edge` and the output
    takes `output_edge`. The skew is t50(second) - t50(first). The delay runs from the
    `reference` input, the earlier or the later of the two."""

    cell: str
    first: str
    second: str
    state: tuple
    edge: str
    output_edge: str
    reference: str
    skew: float
    slew: float
    load: float

    def describe(self):
        side = " ".join(f"{name}={value}" for name, value in self.state) or "none"
        return (f"{self.cell} {self.first} and {self.second} {self.edge} (side {side}) at skew "
                f"{self.skew * 1e12:+.4g} ps, {self.slew * 1e9:.4g} ns, {self.load * 1e15:.4g} fF")


def lateness(skew):
    """How far the first and the second input lag t1, so that t50(second) - t50(first) = skew."""
    return max(0.0, -skew), max(0.0, skew)


def reference_time(start, ramp, skew, reference):
    """The 50 % point of the earlier or the later input. At zero skew both are the same."""
    arrivals = sorted(start + late + 0.5 * ramp for late in lateness(skew))
    if reference == "earlier":
        return arrivals[0]
    if reference == "later":
        return arrivals[1]
    raise SpiceError(f"the reference input is the earlier or the later, not {reference!r}")


def window(point, settle_ohms=SETTLE_OHMS):
    ramp = point.slew / 0.6
    return ramp + SETTLE_FIXED + settle_ohms * (point.load + 5e-15)


def time_scale(point):
    return SCALE_RAMP_SHARE * point.slew / 0.6 + SCALE_OHMS * (point.load + SCALE_SELF_LOAD)


def node(cell, pin):
    return f"{cell.replace(kit.CELL_PREFIX, '')}_{pin}".lower()


def delay_name(cell, pin):
    """The parameter that holds an input's edges back from t1 and t2."""
    return f"late_{node(cell, pin)}"


def output_edge(time, out, start, stop, direction, supply, where):
    """The one output edge of a run from its DC state: settled at the start and at the
    stop, its 50 % time and its transition."""
    measure.settled(time, out, start, 0.0 if direction > 0 else supply, supply, f"{where}: output before the edge")
    try:
        found = measure.edge(time, out, start, direction, supply, THRESHOLDS)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    measure.settled(time, out, stop, supply if direction > 0 else 0.0, supply, f"{where}: output after the edge")
    return found


def conditions(temperature, supply):
    """Temperature in C and supply in V of a bench, as finite numbers and a positive supply."""
    found = []
    for what, value in (("temperature", temperature), ("supply", supply)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SpiceError(f"the bench's {what} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"the bench's {what} is not a finite number: {value!r}")
        found.append(number)
    if found[1] <= 0:
        raise SpiceError(f"the bench's supply must be positive, not {supply!r}")
    return tuple(found)


def settle_resistance(value):
    """The settling window's drive resistance in ohms, a positive finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpiceError(f"the bench's settling resistance is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SpiceError(f"the bench's settling resistance must be a positive number of ohms, not {value!r}")
    return number


class Bench:
    """A worker's session that holds the deck of one cell of the job at a time."""

    def __init__(self, cells, folder, models=None, netlist_files=None, *, temperature=TEMPERATURE, supply=VDD,
                 settle_ohms=SETTLE_OHMS):
        """models and netlist_files replace the kit's tt section and the generated
        drift netlists, as a sign-off bench must use the files it is handed."""
        self.temperature, self.supply = conditions(temperature, supply)
        self.settle_ohms = settle_resistance(settle_ohms)
        self.cells = [kit.full_name(cell) for cell in cells]
        self.folder = Path(folder)
        self.models = models
        self.netlist_files = netlist_files
        self.pins = {}
        self.session = None
        self.current = None
        self.applied = None

    def deck(self, only=None):
        """The deck for the cells, or for one of them: an idle cell still costs
        its devices' evaluation in every run, so a worker loads one at a time."""
        spice_text = kit.cell_spice().read_text()
        self.folder.mkdir(parents=True, exist_ok=True)
        files = self.netlist_files
        if files is None:
            device_path = self.folder / "drift_devices.sp"
            cell_path = self.folder / "drift_cells.sp"
            device_path.write_text(devices.drift_devices())
            cell_path.write_text("".join(netlists.drift_subckt(cell, spice_text=spice_text)
                                         for cell in self.cells))
            files = [device_path, cell_path]

        lines = []
        for cell in self.cells:
            if only is not None and cell != only:
                continue
            port_list = netlists.ports(netlists.kit_subckt(cell, spice_text))
            inputs = [p for p in port_list if p not in ("VGND", "VNB", "VPB", "VPWR") and p not in ("X", "Y")]
            outputs = [p for p in port_list if p in ("X", "Y")]
            if len(outputs) != 1:
                raise SpiceError(f"{cell}: expected one output, found {outputs}")
            self.pins[cell] = (inputs, outputs[0])
            supply = node(cell, "vpwr")
            lines.append(f"V{supply} {supply} 0 {{vdd}}")
            for pin in inputs:
                a0, a1, late = f"a0_{node(cell, pin)}", f"a1_{node(cell, pin)}", delay_name(cell, pin)
                lines.append(f".param {a0}=0 {a1}=0 {late}=0")
                lines.append(f"V{node(cell, pin)} {node(cell, pin)} 0 PWL(0 {{{a0}*vdd}} {{t1+{late}}} {{{a0}*vdd}} "
                             f"{{t1+{late}+ramp}} {{{a1}*vdd}} {{t2+{late}}} {{{a1}*vdd}} {{t2+{late}+ramp}} "
                             f"{{{a0}*vdd}})")
            nodes = [node(cell, p) if p not in ("VGND", "VNB", "VPB", "VPWR") else
                     ("0" if p in ("VGND", "VNB") else supply) for p in port_list]
            out = node(cell, outputs[0])
            nodes[port_list.index(outputs[0])] = out
            lines.append(f"X{node(cell, 'dut')} {' '.join(nodes)} {cell}")
            lines.append(f"C{out} {out} 0 {{cload}}")
        template = (DECKS / "characterize.sp").read_text()
        models = self.models if self.models is not None else kit.section("tt")
        includes = [f'.include "{Path(path).resolve()}"' for path in files]
        return (template.replace("{temperature}", repr(self.temperature))
                .replace("{supply}", repr(self.supply))
                .replace("{models}", "\n".join(models))
                .replace("{netlists}", "\n".join(includes))
                .replace("{stimulus}", "\n".join(lines)))

    def open(self):
        if self.session is None:
            self.session = Session(self.folder)
            self.use(self.cells[0])
        return self

    def use(self, cell):
        """Load the deck of one cell, in place of the one loaded before."""
        if cell not in self.cells:
            raise SpiceError(f"{cell} is not among this bench's cells {self.cells}")
        if self.current != cell:
            if self.current is not None:
                self.session.command("remcirc")
            self.current = None
            self.applied = None
            self.session.load(self.deck(only=cell).splitlines())
            self.current = cell

    def _levels(self, point, rising=True):
        """Source levels and lateness by pin: the pin takes its edge, the side inputs hold their state."""
        state = dict(point.state)
        inputs, _ = self.pins[point.cell]
        return {pin: ((0, 1, 0.0) if rising else (1, 0, 0.0)) if pin == point.pin else (state[pin], state[pin], 0.0)
                for pin in inputs}

    def _drive(self, cell, shift, levels, slew, load, t1, t2):
        """The shift by alterparam and reset where it moved, the sources and the load by alter.

        A reset reads the model library again and costs about as much as two transients of a small
        cell, and the shift is the only value of a run that needs one. The corners are the deck's
        own expressions (t1 + late, then + ramp), so a run sees the times that the deck would give."""
        drift = dict(shift.spice())
        key = (cell, tuple(sorted(drift.items())))
        if self.applied != key:
            self.applied = None
            self.session.alter({**drift, "vdd": self.supply})
            self.applied = key
        ramp = slew / 0.6
        inputs, output = self.pins[cell]
        if sorted(levels) != sorted(inputs):
            raise SpiceError(f"{cell}: levels for {sorted(levels)}, the inputs are {sorted(inputs)}")
        for pin in inputs:
            a0, a1, late = levels[pin]
            first, second = a0 * self.supply, a1 * self.supply
            corners = [0.0, first, t1 + late, first, t1 + late + ramp, second, t2 + late, second,
                       t2 + late + ramp, first]
            self.session.set(f"v{node(cell, pin)}", "pwl", corners)
        self.session.set(f"c{node(cell, output)}", "capacitance", load)

    def pulse(self, point, shift, fraction, sense):
        """Both output edges of one arc point: delay, transition, energy, input charge.

        Each edge is its own transient from the DC operating point of its input
        vector, as the sign-off decks run it. The maximum step is `fraction` of the
        point's time scale."""
        self.open()
        self.use(point.cell)
        results = {}
        for rising in (True, False):
            direction = (1 if rising else -1) * (-1 if sense == "negative_unate" else 1)
            edge_name = "rise" if direction > 0 else "fall"
            results[edge_name] = self.edge(point, shift, fraction, rising, direction)
        return results

    def edge(self, point, shift, fraction, rising, direction):
        """One input edge from the DC state, and the output edge in `direction` that answers it."""
        inputs, output = self.pins[point.cell]
        span = window(point, self.settle_ohms)
        t1 = START
        stop = t1 + span
        ramp = point.slew / 0.6
        # the return edge lies past the stop time, so the run holds one input edge
        self._drive(point.cell, shift, self._levels(point, rising), point.slew, point.load, t1, stop + ramp)
        step = fraction * time_scale(point)
        self.session.tran(step, stop, step)

        time = self.session.vector("time")
        out = self.session.vector(f"v({node(point.cell, output)})")
        current = self.session.vector(f"i(v{node(point.cell, 'vpwr')})")
        pin_current = self.session.vector(f"i(v{node(point.cell, point.pin)})")
        supply = self.supply
        edge_name = "rise" if direction > 0 else "fall"
        where = f"{point.describe()}, input {'rising' if rising else 'falling'}"

        t_out, transition = output_edge(time, out, t1, stop, direction, supply, where)
        supply_power = -current * supply
        leakage = supply_power[-1]
        total = measure.energy(time, supply_power, t1, stop)
        internal = total - leakage * (stop - t1) - (point.load * supply ** 2 if direction > 0 else 0.0)
        charge = -measure.energy(time, pin_current, t1, stop)
        return {
            "delay": measure.finite(t_out - (t1 + 0.5 * ramp), f"{where} {edge_name} delay"),
            "transition": measure.finite(transition, f"{where} {edge_name} transition"),
            "energy": measure.finite(internal, f"{where} {edge_name} energy"),
            "charge": measure.finite(abs(charge), f"{where} {edge_name} input charge"),
        }

    def switch(self, point, shift, fraction):
        """Delay and output transition of one multiple-input switching run.

        The maximum step is `fraction` of the point's time scale, as for a pulse."""
        self.open()
        self.use(point.cell)
        inputs, output = self.pins[point.cell]
        where = point.describe()
        if point.edge not in ("rise", "fall") or point.output_edge not in ("rise", "fall"):
            raise SpiceError(f"{where}: edges are rise or fall, not {point.edge} and {point.output_edge}")
        state = dict(point.state)
        sides = [pin for pin in inputs if pin not in (point.first, point.second)]
        if sorted(state) != sorted(sides) or point.first not in inputs or point.second not in inputs:
            raise SpiceError(f"{where}: the pins and side state do not cover the inputs {inputs}")

        ramp = point.slew / 0.6
        t1 = START
        stop = t1 + abs(point.skew) + window(point, self.settle_ohms)
        before, after = (0, 1) if point.edge == "rise" else (1, 0)
        held = dict(zip((point.first, point.second), lateness(point.skew)))
        reference = reference_time(t1, ramp, point.skew, point.reference)
        levels = {pin: (before, after, held[pin]) if pin in held else (state[pin], state[pin], 0.0)
                  for pin in inputs}
        # the return edges lie past the stop time, so the run holds one switching event
        self._drive(point.cell, shift, levels, point.slew, point.load, t1, stop + ramp)
        step = fraction * time_scale(point)
        self.session.tran(step, stop, step)

        time = self.session.vector("time")
        out = self.session.vector(f"v({node(point.cell, output)})")
        supply = self.supply
        direction = 1 if point.output_edge == "rise" else -1
        t_out, transition = output_edge(time, out, t1, stop, direction, supply, where)
        return {"delay": measure.finite(t_out - reference, f"{where} delay"),
                "transition": measure.finite(transition, f"{where} transition")}

    def leakage(self, cell, assignment, shift):
        """Supply power in one static input state, in watts."""
        self.open()
        self.use(cell)
        cell_inputs, _ = self.pins[cell]
        if sorted(assignment) != sorted(cell_inputs) or any(assignment[pin] not in (0, 1) for pin in cell_inputs):
            raise SpiceError(f"{cell}: a leakage state sets each of {', '.join(cell_inputs)} to 0 or 1, "
                             f"not {assignment}")
        levels = {pin: (assignment[pin], assignment[pin], 0.0) for pin in cell_inputs}
        # a static state, so the deck's own ramp and load play no part
        self._drive(cell, shift, levels, 0.1e-9, 1e-15, START, 5e-9)

        # an option holds until the next reset, which the next run is made to take, so that
        # every transient keeps the deck's gmin
        try:
            problems = self.session.command(f"option gmin={LEAKAGE_GMIN!r}")
            if problems:
                raise SpiceError(f"{cell}: gmin for leakage not set: " + " ".join(problems[-3:]))
            self.session.op()
            power = -self.session.value(f"i(v{node(cell, 'vpwr')})") * self.supply
        finally:
            self.applied = None
        return measure.finite(power, f"{cell} leakage")
