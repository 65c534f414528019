import argparse
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import arcs, devices, grids, kit, kitlib, netlists, testbench, units
from .libfile import LibertyError
from .netlists import NetlistError
from .spice import SpiceError
from .surrogate import Store, SurrogateError
from .testbench import Bench, Point

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "single_edge.sp"
SURROGATE = ROOT / "models" / "surrogate.npz"
PROGRAM = "ngspice"

# with the same options the deck gives the bench's figures to the seven digits that
# ngspice prints. Other truncation and charge tolerances alone moved one by 0.021 %.
LIMIT = 1e-3

FIGURES = ("delay", "transition")
EDGES = ("rise", "fall")
POWER = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

_PLACEHOLDER = re.compile(r"\{(\w+)\}")
_MEASURE = re.compile(r"^\s*(\w+)\s*=?\s*(.*)$")


class SecondError(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    """One figure of one output edge, from the bench and from the single-edge deck."""

    edge: str
    figure: str
    bench: float
    deck: float

    @property
    def relative(self):
        """The bench's departure from the deck, as a share of the deck's figure."""
        return (self.bench - self.deck) / abs(self.deck)

    def describe(self):
        return (f"{self.edge} {self.figure} {self.bench * 1e12:.4f}/{self.deck * 1e12:.4f} ps "
                f"{self.relative * 100:+.4f} %")


def output_edge(rising, sense):
    """The output edge that answers a rising or falling input on an arc of `sense`."""
    if sense not in (arcs.POSITIVE, arcs.NEGATIVE):
        raise SecondError(f"an arc is {arcs.POSITIVE} or {arcs.NEGATIVE}, not {sense!r}")
    return "rise" if rising == (sense == arcs.POSITIVE) else "fall"


def where(point, rising, sense):
    return (f"{point.describe()}, input {'rising' if rising else 'falling'}, "
            f"output {output_edge(rising, sense)}")


def fill(template, values):
    """The template with every {name} replaced. A name without a value fails."""
    missing = sorted({name for name in _PLACEHOLDER.findall(template) if name not in values})
    if missing:
        raise SecondError(f"the single-edge deck template names {missing}, which have no value")
    return _PLACEHOLDER.sub(lambda match: str(values[match[1]]), template)


def write_netlists(cell, folder):
    """The drift device wrappers and the cell on them, as two files in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_text = kit.cell_spice().read_text()
    device_path = folder / "drift_devices.sp"
    cell_path = folder / f"{kit.full_name(cell)}.sp"
    device_path.write_text(devices.drift_devices())
    cell_path.write_text(netlists.drift_subckt(cell, spice_text=spice_text))
    return device_path, cell_path, netlists.ports(netlists.kit_subckt(cell, spice_text))


def deck_text(point, shift, fraction, rising, sense, device_path, cell_path, ports, *,
              temperature=testbench.TEMPERATURE, supply=testbench.VDD):
    """One input edge of `point` from the DC state of its input vector, with ngspice's measures."""
    try:
        temperature, supply = testbench.conditions(temperature, supply)
    except SpiceError as error:
        raise SecondError(f"{where(point, rising, sense)}: {error}") from None
    # every port that is neither supply, the pin nor a side input must be the one output
    inputs = [point.pin] + [pin for pin, _ in point.state]
    outputs = [port for port in ports if port not in POWER and port not in inputs]
    if any(pin not in ports for pin in inputs) or len(set(inputs)) != len(inputs) or len(outputs) != 1:
        raise SecondError(f"{where(point, rising, sense)}: the pin and side state do not match the ports {ports}")
    output = outputs[0]
    if not (math.isfinite(fraction) and fraction > 0):
        raise SecondError(f"{where(point, rising, sense)}: the step fraction {fraction!r} is not a positive number")

    ramp = point.slew / 0.6
    start = testbench.START
    stop = start + testbench.window(point)
    step = fraction * testbench.time_scale(point)
    before, after = (0.0, supply) if rising else (supply, 0.0)
    sources = [f"v{point.pin.lower()} {point.pin.lower()} 0 PWL(0 {before!r} {start!r} {before!r} "
               f"{start + ramp!r} {after!r})"]
    for pin, value in point.state:
        if value not in (0, 1):
            raise SecondError(f"{where(point, rising, sense)}: side input {pin} is {value!r}, not 0 or 1")
        sources.append(f"v{pin.lower()} {pin.lower()} 0 {value * supply!r}")

    edge = output_edge(rising, sense)
    thresholds = testbench.THRESHOLDS
    low, high = thresholds["slew_lower"] * supply, thresholds["slew_upper"] * supply
    parameters = shift.spice()
    values = {
        "dvthp": repr(parameters["drift_dvthp"]),
        "dvthn": repr(parameters["drift_dvthn"]),
        "dl": repr(parameters["drift_dl"]),
        "models": "\n".join(kit.section("tt")),
        "devices": Path(device_path).resolve(),
        "cell": Path(cell_path).resolve(),
        "temperature": repr(temperature),
        "supply": repr(supply),
        "inputs": "\n".join(sources),
        "nodes": " ".join(POWER.get(port, port.lower()) for port in ports),
        "name": kit.full_name(point.cell),
        "output": output.lower(),
        "load": repr(point.load),
        "step": repr(step),
        "stop": repr(stop),
        "pin": point.pin.lower(),
        "middle": repr(thresholds["delay"] * supply),
        "input_edge": "rise" if rising else "fall",
        "output_edge": edge,
        "first": repr(low if edge == "rise" else high),
        "second": repr(high if edge == "rise" else low),
    }
    return fill(DECK.read_text(), values)


def measures(text, names, place):
    """The value of each named measure in ngspice's output. A measure that is missing,
    printed twice, failed or not a finite number fails, naming `place`."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise SecondError(f"{place}: ngspice printed measure {name} twice")
        words = match[2].split()
        if not words or "fail" in match[2].lower():
            raise SecondError(f"{place}: measure {name} failed: {line.strip()}")
        try:
            value = float(words[0])
        except ValueError:
            raise SecondError(f"{place}: measure {name} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SecondError(f"{place}: measure {name} is not a finite number: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SecondError(f"{place}: ngspice printed no measure {', '.join(missing)}")
    return found


def batch(deck, path, program, place):
    """Run one deck with the ngspice program in batch mode, on one thread, and return
    what it printed to standard output and to standard error."""
    found = shutil.which(str(program))
    if found is None:
        raise SecondError(f"{place}: no ngspice program at {program}")
    path = Path(path)
    path.write_text(deck)
    # ngspice reads .spiceinit from its working folder, so the run starts in the kit's compatibility mode
    (path.parent / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.initialisation()))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([found, "-b", path.name], capture_output=True, text=True, cwd=path.parent,
                              env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SecondError(f"{place}: {found} did not start: {error}") from None
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SecondError(f"{place}: {found} exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout, done.stderr


def single_edge(point, shift, fraction, sense, folder, *, program=PROGRAM,
                temperature=testbench.TEMPERATURE, supply=testbench.VDD):
    """Delay and transition of both output edges of one arc point, each from its own
    ngspice batch run, keyed by the output edge as the bench keys them."""
    device_path, cell_path, ports = write_netlists(point.cell, folder)
    results = {}
    for rising in (True, False):
        place = where(point, rising, sense)
        deck = deck_text(point, shift, fraction, rising, sense, device_path, cell_path, ports,
                         temperature=temperature, supply=supply)
        name = f"{point.cell.replace(kit.CELL_PREFIX, '')}_{point.pin}_{'rising' if rising else 'falling'}.sp"
        output, errors = batch(deck, Path(folder) / name, program, place)
        # ngspice 45 leaves a failed measure out of its results and says why on standard error
        try:
            results[output_edge(rising, sense)] = measures(output, FIGURES, place)
        except SecondError as error:
            said = " ".join(line.strip() for line in errors.splitlines() if line.strip())
            raise SecondError(f"{error}" + (f"; ngspice: {said[-500:]}" if said else "")) from None
    return results


def _bench_pulse(point, shift, fraction, sense, folder):
    return Bench([point.cell], folder).pulse(point, shift, fraction, sense)


def bench_pulse(point, shift, fraction, sense, folder):
    """The bench's pulse in a process of its own, since a process holds one libngspice session."""
    context = multiprocessing.get_context("spawn")
    os.environ["OMP_NUM_THREADS"] = "1"
    with context.Pool(1) as pool:
        return pool.apply(_bench_pulse, (point, shift, fraction, sense, str(folder)))


def compare(bench_results, deck_results):
    """Delay and transition of both output edges, the bench's beside the deck's."""
    differences = []
    for edge in EDGES:
        for figure in FIGURES:
            try:
                bench, deck = float(bench_results[edge][figure]), float(deck_results[edge][figure])
            except (KeyError, TypeError, ValueError) as error:
                raise SecondError(f"no {edge} {figure} to compare: {error!r}") from None
            if not (math.isfinite(bench) and math.isfinite(deck)) or deck == 0:
                raise SecondError(f"{edge} {figure}: bench {bench!r} and deck {deck!r} cannot be compared")
            differences.append(Difference(edge, figure, bench, deck))
    return differences


def within(difference, limit=LIMIT):
    return abs(difference.relative) <= limit


def worst(differences):
    """The difference of the largest size. A tie goes to the first."""
    differences = list(differences)
    if not differences:
        raise SecondError("no comparison to judge")
    return max(differences, key=lambda difference: abs(difference.relative))


def cell_point(store, cell):
    """The point that the second simulation takes for a cell: its first arc in the
    first side state, the middle slew and load of its refined grid, and the step
    fraction recorded for that arc's family."""
    cell = kit.full_name(cell)
    if cell not in store.meta.get("cells", {}):
        raise SecondError(f"the surrogate holds no cell {cell}")
    arc = arcs.cell_arcs(kitlib.read_cell(cell))[0]
    slews, loads = grids.load(cell)
    family = f"{cell} {arc.pin} {arc.sense} state 0"
    try:
        fraction = float(store.meta["cells"][cell]["families"][family]["fraction"])
    except (KeyError, TypeError, ValueError):
        raise SecondError(f"the surrogate records no step fraction for the family {family}") from None
    if not (math.isfinite(fraction) and fraction > 0):
        raise SecondError(f"the family {family} has step fraction {fraction!r}, not a positive number")
    point = Point(cell, arc.pin, arc.states[0], float(slews[len(slews) // 2]), float(loads[len(loads) // 2]))
    return point, arc.sense, fraction


def line_of(point, sense, fraction, differences):
    top = worst(differences)
    verdict = "within" if all(within(difference) for difference in differences) else "past"
    return (f"{point.describe()}, {sense}, step 1/{1 / fraction:g} of the time scale: "
            + ", ".join(difference.describe() for difference in differences)
            + f" (bench/deck); worst {top.edge} {top.figure} {abs(top.relative) * 100:.4f} %, "
            f"{verdict} {LIMIT * 100:g} %")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="icon-drift second-simulation",
                                     description="the bench against an independent single-edge ngspice deck")
    parser.add_argument("--surrogate", default=str(SURROGATE))
    parser.add_argument("--cells", nargs="+", help="compare only these cells (default: every cell of the surrogate)")
    parser.add_argument("--die", help="dvthp=..mV,dvthn=..mV,dl=..nm (default: the reference die)")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--report", help="write the per-cell lines to this file")
    args = parser.parse_args(argv)

    lines = []
    failed = False
    try:
        store = Store.load(args.surrogate)
        cells = [kit.full_name(cell) for cell in args.cells] if args.cells else sorted(store.meta["cells"])
        shift = units.parse_shift(args.die) if args.die else units.Shift()
    except (SurrogateError, KeyError, units.ShiftError) as error:
        print(f"second simulation failed: {error}", file=sys.stderr)
        return 1
    folder = Path(args.build) / "runs" / f"second-{os.getpid()}"
    for number, cell in enumerate(cells):
        try:
            point, sense, fraction = cell_point(store, cell)
            run = folder / f"{number}-{cell.replace(kit.CELL_PREFIX, '')}"
            bench = bench_pulse(point, shift, fraction, sense, run / "bench")
            deck = single_edge(point, shift, fraction, sense, run / "deck")
            differences = compare(bench, deck)
            failed = failed or not all(within(difference) for difference in differences)
            line = line_of(point, sense, fraction, differences)
        except (SecondError, SpiceError, grids.GridError, kit.KitError, LibertyError, NetlistError,
                devices.DeviceError, arcs.FunctionError, OSError) as error:
            print(f"second simulation failed at {cell}: {error}", file=sys.stderr)
            failed = True
            line = f"{cell}: failed: {error}"
        lines.append(line)
        print(line, flush=True)
    if args.report:
        report = Path(args.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(f"Written by icon-drift second-simulation {' '.join(argv)} at shift {shift.label()}, "
                          f"limit {LIMIT * 100:g} % of the deck's figure.\n" + "\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
