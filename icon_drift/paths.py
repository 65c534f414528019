import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs, libfile, measure, netlists, units
from .kitcheck import KitCheckError, read_environment, requested_shift
from .spice import Session, SpiceError
from .study import StudyError, header_models, netlist_files

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "synth"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
DECK = ROOT / "decks" / "paths.sp"

# OpenSTA's worst paths to look through, and how many of those that a vector sensitises are simulated
CANDIDATES = 40
SIMULATED = 3
# 2 ** 16 vectors of the other primary inputs are still cheap to evaluate
MOST_ENUMERATED = 16

EDGES = {"^": "rise", "v": "fall"}
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
MIDDLE = 0.5
SETTLE = 0.5e-9
START = 0.1e-9
# half of it moved the path delays of tests/cases/nand_select.v by under 0.01 %
MAX_STEP = 1e-12
# the arrival that a path request reports must equal the worst report's to its printed digits
ARRIVAL_DIGITS_NS = 2e-6


class PathsError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise PathsError(f"{name} is not on PATH")
    return found


def _checked_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"no {what} at {path}")
    return path


# mapping

def run_yosys(script, folder, liberty_path, netlist=None):
    """Map the design (or read a mapped netlist) with the Liberty alone; returns the .v and .json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / "mapped"
    # abc hangs where TERM is unset or dumb and where TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm", LIBERTY=str(Path(liberty_path).resolve()),
                       MAPPED=str(mapped.resolve()))
    if netlist is not None:
        environment["NETLIST"] = str(Path(netlist).resolve())
    log = folder / "yosys.log"
    done = subprocess.run([tool("yosys"), "-q", "-l", str(log.resolve()), "-c", str(script)], capture_output=True,
                          text=True, env=environment, cwd=folder, stdin=subprocess.DEVNULL)
    printed = done.stdout + done.stderr
    if done.returncode != 0:
        # quiet Yosys prints ABC's abort but not its reason, which only the full log holds
        full = log.read_text() if log.is_file() else ""
        reasons = [line.strip() for line in full.splitlines() if re.match(r"ABC: (Error|.*cannot be used|.*not available)", line)]
        last = reasons or [line.strip() for line in printed.splitlines() if line.strip()][-4:]
        raise PathsError(f"yosys failed ({done.returncode}): {' | '.join(last)}")
    warned = [line for line in printed.splitlines() if re.match(r"\s*(warning|error)\b", line, re.I)]
    if warned:
        raise PathsError(f"yosys warned: {warned[0].strip()}")
    return _checked_file(f"{mapped}.v", "mapped netlist"), _checked_file(f"{mapped}.json", "mapped netlist")


def map_design(folder, liberty_path, netlist=None):
    if netlist is None:
        return run_yosys(SYNTH / "map.tcl", folder, liberty_path)
    return run_yosys(SYNTH / "read.tcl", folder, liberty_path, _checked_file(netlist, "netlist"))


@dataclass(frozen=True)
class Design:
    top: str
    inputs: dict
    outputs: dict
    instances: dict

    def bit(self, pin):
        """The net bit of a port name or an instance pin as OpenSTA prints them."""
        if pin in self.inputs:
            return self.inputs[pin]
        if pin in self.outputs:
            return self.outputs[pin]
        instance, _, name = pin.rpartition("/")
        if instance in self.instances and name in self.instances[instance][1]:
            return self.instances[instance][1][name]
        raise PathsError(f"the mapped netlist has no port or pin {pin}")


def _bit(value, where):
    if isinstance(value, int):
        return value
    if value in ("0", "1"):
        return value
    raise PathsError(f"{where} is tied to {value!r}, which the bench cannot drive")


def read_design(json_path):
    try:
        data = json.loads(Path(json_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PathsError(f"cannot read the mapped netlist {json_path}: {error}") from None
    modules = data.get("modules", {})
    tops = [name for name, module in modules.items() if int(module.get("attributes", {}).get("top", 0) or 0)]
    if len(tops) != 1:
        raise PathsError(f"{json_path} names {len(tops)} top modules, expected one")
    top = tops[0]
    module = modules[top]
    inputs, outputs = {}, {}
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        if port.get("upto") or port.get("offset", 0):
            raise PathsError(f"port {name} is not numbered from 0 upwards")
        found = {"input": inputs, "output": outputs}.get(port["direction"])
        if found is None:
            raise PathsError(f"port {name} is {port['direction']}, and only inputs and outputs are timed")
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}[{index}]"
            found[label] = _bit(bit, f"port {label}")
    instances = {}
    for name, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise PathsError(f"{name}/{pin} connects {len(bits)} bits")
            pins[pin] = _bit(bits[0], f"{name}/{pin}")
        instances[name] = (cell["type"], pins)
    if not instances:
        raise PathsError(f"{json_path} holds no cell instance")
    return Design(top, inputs, outputs, instances)


# logic

@dataclass(frozen=True)
class CellLogic:
    inputs: tuple
    output: str
    table: np.ndarray

    def evaluate(self, values):
        index = sum(np.asarray(values[pin], dtype=np.int64) << place for place, pin in enumerate(self.inputs))
        return self.table[index]


def library_logic(liberty_path):
    """Each cell's inputs, output and truth table, from the functions of the written Liberty."""
    source = libfile.LibertyFile(liberty_path)
    cells = {}
    for name in source.cell_names():
        group = source.cell(name)
        inputs = tuple(pin.name for pin in group.all("pin") if pin.value("direction") == "input")
        outputs = [pin for pin in group.all("pin") if pin.value("direction") == "output"]
        if len(outputs) != 1:
            raise PathsError(f"{name} has {len(outputs)} outputs, and the bench handles one")
        function = arcs.Function(outputs[0].value("function"))
        unknown = set(function.variables) - set(inputs)
        if unknown:
            raise PathsError(f"{name}: its function names {sorted(unknown)}, which are not inputs")
        table = np.zeros(2 ** len(inputs), dtype=np.int8)
        for index in range(table.size):
            table[index] = function.evaluate({pin: (index >> place) & 1 for place, pin in enumerate(inputs)})
        cells[name] = CellLogic(inputs, outputs[0].name, table)
    if not cells:
        raise PathsError(f"{liberty_path} holds no cell")
    return cells


def check_cells(design, cells):
    """Every instance is a library cell with its pins; the output pin of each, by instance."""
    for name, (cell, pins) in design.instances.items():
        if cell not in cells:
            raise PathsError(f"instance {name} is a {cell}, which the Liberty does not hold")
        expected = set(cells[cell].inputs) | {cells[cell].output}
        if set(pins) != expected:
            raise PathsError(f"instance {name} connects {sorted(pins)}, and {cell} has {sorted(expected)}")


def evaluate(design, cells, inputs):
    """Every net bit's value over the vectors, given each primary input's values as an array."""
    width = len(next(iter(inputs.values())))
    values = {"0": np.zeros(width, dtype=np.int8), "1": np.ones(width, dtype=np.int8)}
    for name, bit in design.inputs.items():
        values[bit] = np.asarray(inputs[name], dtype=np.int8)
    waiting = dict(design.instances)
    while waiting:
        ready = [name for name, (cell, pins) in waiting.items()
                 if all(pins[pin] in values for pin in cells[cell].inputs)]
        if not ready:
            raise PathsError(f"the netlist has a loop or an undriven net at {sorted(waiting)[:4]}")
        for name in ready:
            cell, pins = waiting.pop(name)
            logic = cells[cell]
            values[pins[logic.output]] = logic.evaluate({pin: values[pins[pin]] for pin in logic.inputs})
    return values


def fanout_cone(design, cells, bit):
    """Net bits that a change on `bit` can reach."""
    reached = {bit}
    grown = True
    while grown:
        grown = False
        for cell, pins in design.instances.values():
            out = pins[cells[cell].output]
            if out not in reached and any(pins[pin] in reached for pin in cells[cell].inputs):
                reached.add(out)
                grown = True
    return reached


# OpenSTA report

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float = None
    fanout: int = None


@dataclass(frozen=True)
class TimedPath:
    points: tuple
    arrival: float

    @property
    def start(self):
        return self.points[0]

    @property
    def end(self):
        return self.points[-1]

    def stages(self):
        """(input point, output point) of each cell on the path."""
        middle = self.points[1:-1]
        return [(middle[i], middle[i + 1]) for i in range(0, len(middle), 2)]

    def pins(self):
        return tuple(point.pin for point in self.points)

    def request(self):
        return " ".join(f"{point.edge} {point.pin}" for point in self.points)

    def label(self):
        through = ", ".join(into.pin for into, _ in self.stages())
        return f"{self.start.pin} {self.start.edge} to {self.end.pin} {self.end.edge} through {through}"


@dataclass(frozen=True)
class Report:
    input_transition: float
    output_load: float
    sections: dict


_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_ROW = re.compile(rf"^\s*((?:{_NUMBER}\s+)+)(?:([v^])\s+)?(\S.*?)\s*$")
_POINT = re.compile(r"^(\S+) \(([A-Za-z0-9_]+)\)$")
_LABELS = ("clock virtual (rise edge)", "clock network delay (ideal)", "clock reconvergence pessimism",
           "input external delay", "output external delay", "data required time", "data arrival time",
           "slack (MET)", "slack (VIOLATED)")
_COLUMNS = ["Fanout", "Cap", "Slew", "Delay", "Time", "Description"]
_SECTION = re.compile(r"^section (units|setting|worst|request \d+|end)$")
_UNITS = {"time": "1ns", "capacitance": "1pF"}


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise PathsError(f"{what} is not a number: {text!r}") from None


def _point(numbers, edge, label, line):
    found = _POINT.match(label)
    if found is None or edge is None:
        raise PathsError(f"unparsed line in the path: {line.strip()!r}")
    pin, cell = found.groups()
    if len(numbers) == 3:
        slew, delay, time = numbers
        return Point(pin, cell, EDGES[edge], slew, delay, time)
    if len(numbers) == 5:
        fanout, cap, slew, delay, time = numbers
        if fanout != int(fanout):
            raise PathsError(f"fanout is not a whole number in: {line.strip()!r}")
        return Point(pin, cell, EDGES[edge], slew, delay, time, cap, int(fanout))
    raise PathsError(f"{len(numbers)} numbers where 3 or 5 belong: {line.strip()!r}")


def _path(lines, start_name, end_name):
    """The arrival part of one path block."""
    points, arrival, header = [], None, False
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"}:
            continue
        if text.split() == _COLUMNS:
            header = True
            continue
        row = _ROW.match(line)
        if row is None or not header:
            raise PathsError(f"unparsed line in the path: {text!r}")
        numbers = [_number(word, "a path column") for word in row.group(1).split()]
        edge, label = row.group(2), row.group(3)
        if label in _LABELS:
            if label == "data arrival time":
                arrival = numbers[-1]
                break
            continue
        points.append(_point(numbers, edge, label, line))
    if not header:
        raise PathsError(f"path {start_name} to {end_name} has no column header")
    if arrival is None:
        raise PathsError(f"path {start_name} to {end_name} has no data arrival time")
    path = TimedPath(tuple(points), arrival)
    check_path(path, start_name, end_name)
    return path


def check_path(path, start_name, end_name):
    where = f"path {start_name} to {end_name}"
    points = path.points
    if len(points) < 4 or (len(points) - 2) % 2:
        raise PathsError(f"{where} has {len(points)} points, not a port, cell pin pairs and a port")
    if (path.start.pin, path.start.cell) != (start_name, "in") or (path.end.pin, path.end.cell) != (end_name, "out"):
        raise PathsError(f"{where} runs from {path.start.pin} to {path.end.pin}")
    for into, out in path.stages():
        if into.cell != out.cell or into.pin.rpartition("/")[0] != out.pin.rpartition("/")[0] or "/" not in into.pin:
            raise PathsError(f"{where}: {into.pin} and {out.pin} are not the input and output of one cell")
    if abs(path.end.time - path.arrival) > ARRIVAL_DIGITS_NS:
        raise PathsError(f"{where}: the endpoint time {path.end.time} differs from the arrival {path.arrival}")


def parse_paths(lines):
    """Every path block of a report_checks section."""
    blocks = []
    for line in lines:
        if line.startswith("Startpoint:"):
            blocks.append([line])
        elif blocks:
            blocks[-1].append(line)
        elif line.strip():
            raise PathsError(f"unparsed line before the first path: {line.strip()!r}")
    if not blocks:
        raise PathsError("the section holds no path")
    paths = []
    for block in blocks:
        start = re.match(r"^Startpoint: (\S+) \(input port", block[0])
        end = re.match(r"^Endpoint: (\S+) \(output port", block[1]) if len(block) > 1 else None
        if start is None or end is None:
            raise PathsError(f"a path does not run from an input port to an output port: {block[:2]}")
        rest = block[2:]
        for prefix in ("Path Group:", "Path Type: max"):
            if not rest or not rest[0].startswith(prefix):
                raise PathsError(f"path {start[1]} to {end[1]} lacks '{prefix}'")
            rest = rest[1:]
        paths.append(_path(rest, start[1], end[1]))
    return paths


def parse_report(text):
    """The setting and the paths of each section of what sta/paths.tcl printed."""
    sections, current = {}, None
    for line in text.splitlines():
        if re.match(r"\s*(warning|error)\b", line, re.I):
            raise PathsError(f"OpenSTA: {line.strip()}")
        found = _SECTION.match(line)
        if found:
            current = found.group(1)
            if current in sections:
                raise PathsError(f"section {current} is printed twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise PathsError(f"unparsed line before the first section: {line.strip()!r}")
        else:
            sections[current].append(line)
    for needed in ("units", "setting", "end"):
        if needed not in sections:
            raise PathsError(f"the OpenSTA report has no {needed} section")
    units_found = dict(line.split() for line in sections["units"] if len(line.split()) == 2)
    for quantity, unit in _UNITS.items():
        if units_found.get(quantity) != unit:
            raise PathsError(f"OpenSTA reports {quantity} in {units_found.get(quantity)}, the bench reads {unit}")
    setting = {}
    for line in sections["setting"]:
        words = line.split()
        if len(words) != 2 or words[0] not in ("input_transition", "output_load"):
            raise PathsError(f"unparsed setting line: {line.strip()!r}")
        setting[words[0]] = _number(words[1], words[0])
    for needed in ("input_transition", "output_load"):
        if setting.get(needed, 0) <= 0:
            raise PathsError(f"the report states no positive {needed}")
    paths = {name: parse_paths(lines) for name, lines in sections.items()
             if name == "worst" or name.startswith("request")}
    if not paths:
        raise PathsError("the OpenSTA report has no path section")
    return Report(setting["input_transition"] * 1e-9, setting["output_load"] * 1e-12, paths)


def run_sta(folder, liberty_path, netlist, top, requests=None, name="sta"):
    environment = dict(os.environ, STA_LIBERTY=str(Path(liberty_path).resolve()),
                       STA_NETLIST=str(Path(netlist).resolve()), STA_TOP=top, STA_PATHS=str(CANDIDATES))
    if requests is not None:
        request_file = Path(folder) / f"{name}_requests.txt"
        request_file.write_text("".join(f"{line}\n" for line in requests))
        environment["STA_REQUESTS"] = str(request_file.resolve())
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], capture_output=True,
                          text=True, env=environment, cwd=folder, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        last = [line.strip() for line in text.splitlines() if line.strip()][-4:]
        raise PathsError(f"sta failed ({done.returncode}): {' | '.join(last)}")
    return parse_report(text)


def distinct(paths):
    """The paths in report order, each pin sequence once."""
    seen, kept = set(), []
    for path in paths:
        if path.pins() not in seen:
            seen.add(path.pins())
            kept.append(path)
    return kept


# sensitisation

@dataclass(frozen=True)
class Sensitised:
    path: TimedPath
    vector: dict
    edges: dict
    outside_cone: bool

    def requests(self):
        """Request lines for both edges of the start, with the edge of every pin that the vector gives."""
        lines = []
        for start_edge in ("rise", "fall"):
            words = []
            for point in self.path.points:
                edge = self.edges[point.pin]
                if start_edge == "fall":
                    edge = "fall" if edge == "rise" else "rise"
                words.append(f"{edge} {point.pin}")
            lines.append(" ".join(words))
        return lines


def sensitise(design, cells, path):
    """The first vector of the other primary inputs under which the path alone carries the start's edges
    as OpenSTA timed them, every side input static. Vectors whose side inputs lie outside the start's fanout
    cone come first, since they cannot glitch. None where no vector does."""
    start = path.start.pin
    others = sorted(name for name in design.inputs if name != start)
    if len(others) > MOST_ENUMERATED:
        raise PathsError(f"{len(others)} other inputs are too many to enumerate")
    count = 2 ** len(others)
    grid = (np.arange(count)[:, None] >> np.arange(len(others))[None, :]) & 1
    fixed = {name: grid[:, index] for index, name in enumerate(others)}
    low = evaluate(design, cells, {**fixed, start: np.zeros(count, dtype=np.int8)})
    high = evaluate(design, cells, {**fixed, start: np.ones(count, dtype=np.int8)})

    # a path that starts falling ends with the start low
    final = high if path.start.edge == "rise" else low
    chain = [design.bit(start)]
    sides = []
    for into, out in path.stages():
        if design.bit(into.pin) != chain[-1]:
            raise PathsError(f"{into.pin} is not on the net of the point before it")
        instance = into.pin.rpartition("/")[0]
        cell, pins = design.instances[instance]
        chain.append(design.bit(out.pin))
        sides += [pins[pin] for pin in cells[cell].inputs if pin != into.pin.rpartition("/")[2]]
    if design.bit(path.end.pin) != chain[-1]:
        raise PathsError(f"{path.end.pin} is not on the net of the last cell's output")

    good = np.ones(count, dtype=bool)
    for bit, point in zip(chain, [path.start] + [out for _, out in path.stages()]):
        good &= low[bit] != high[bit]
        good &= final[bit] == (point.edge == "rise")
    for bit in sides:
        good &= low[bit] == high[bit]
    cone = fanout_cone(design, cells, design.bit(start))
    outside = good & all(bit not in cone for bit in sides)
    for choice, is_outside in ((outside, True), (good, False)):
        hits = np.nonzero(choice)[0]
        if hits.size:
            index = int(hits[0])
            vector = {name: int(grid[index, i]) for i, name in enumerate(others)}
            edges = {}
            for point in path.points:
                bit = design.bit(point.pin)
                edges[point.pin] = "rise" if high[bit][index] == 1 else "fall"
            return Sensitised(path, vector, edges, is_outside)
    return None


# transistor-level run

def subcircuit_ports(files):
    found = {}
    for path in files:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                found[words[1]] = words[2:]
    return found


def node(bit):
    return {"0": "0", "1": "vpwr"}.get(bit, f"n{bit}")


def design_lines(design, ports, sensitised, supply, ramp, t1, t2, load):
    start = sensitised.path.start.pin
    lines = [f"vpwr vpwr 0 {supply!r}"]
    for index, (name, bit) in enumerate(sorted(design.inputs.items())):
        if name == start:
            lines.append(f"vstart {node(bit)} 0 PWL(0 0 {t1!r} 0 {t1 + ramp!r} {supply!r} "
                         f"{t2!r} {supply!r} {t2 + ramp!r} 0)")
        else:
            lines.append(f"vin{index} {node(bit)} 0 {sensitised.vector[name] * supply!r}")
    for index, (name, (cell, pins)) in enumerate(sorted(design.instances.items())):
        if cell not in ports:
            raise PathsError(f"no drift netlist defines {cell}")
        nodes = []
        for port in ports[cell]:
            if port in pins:
                nodes.append(node(pins[port]))
            elif port in SUPPLY_PORTS:
                nodes.append("vpwr")
            elif port in GROUND_PORTS:
                nodes.append("0")
            else:
                raise PathsError(f"{cell} port {port} is neither a pin of {name} nor a supply")
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
    for index, (name, bit) in enumerate(sorted(design.outputs.items())):
        lines.append(f"cload{index} {node(bit)} 0 {load!r}")
    return lines


def deck(design, ports, sensitised, shift, setting, models, files, ramp, t1, t2, load):
    spice = shift.spice()
    supply = float(setting.supply)
    text = (DECK.read_text()
            .replace("{dvthp}", repr(spice["drift_dvthp"]))
            .replace("{dvthn}", repr(spice["drift_dvthn"]))
            .replace("{dl}", repr(spice["drift_dl"]))
            .replace("{supply}", repr(supply))
            .replace("{models}", "\n".join(models))
            .replace("{netlists}", "\n".join(f'.include "{Path(path).resolve()}"' for path in files))
            .replace("{temperature}", repr(float(setting.temperature)))
            .replace("{design}", "\n".join(design_lines(design, ports, sensitised, supply, ramp, t1, t2, load))))
    return text.splitlines()


def single_crossing(time, wave, level, begin, end, direction, what):
    """The one crossing of level inside the window, which must go the expected way."""
    inside = (time >= begin) & (time <= end)
    above = wave[inside] >= level
    changes = int(np.count_nonzero(above[1:] != above[:-1]))
    if changes != 1:
        raise measure.MeasureError(f"{what} crosses {level:.3g} V {changes} times between "
                                   f"{begin * 1e9:.3g} and {end * 1e9:.3g} ns, not once")
    return measure.crossing(time, wave, level, begin, direction)


@dataclass(frozen=True)
class Edge:
    path: TimedPath
    start_edge: str
    sta: float
    simulated: float
    sta_stages: tuple
    simulated_stages: tuple

    @property
    def error_pct(self):
        return 100.0 * (self.sta - self.simulated) / self.simulated

    def label(self):
        return self.path.label()


def simulate(session, design, ports, sensitised, timed, shift, setting, models, files, ramp, load):
    """Both edges of the path in one transient; the start rises first and falls second.

    timed holds the requested OpenSTA path of each start edge."""
    longest = max(path.arrival for path in timed.values()) * 1e-9
    window = ramp + SETTLE + 3 * longest
    t1 = START
    t2 = t1 + window
    stop = t2 + window
    lines = deck(design, ports, sensitised, shift, setting, models, files, ramp, t1, t2, load)
    session.load(lines)
    session.tran(MAX_STEP, stop, MAX_STEP)
    time = session.vector("time")
    supply = float(setting.supply)
    path = sensitised.path
    bits = [design.bit(path.start.pin)] + [design.bit(out.pin) for _, out in path.stages()]
    waves = {bit: session.vector(f"v({node(bit)})") for bit in bits}
    session.command("remcirc")
    found = []
    for begin, start_edge in ((t1, "rise"), (t2, "fall")):
        end = begin + window
        sta_path = timed[start_edge]
        crossings = []
        for bit, point in zip(bits, [sta_path.start] + [out for _, out in sta_path.stages()]):
            direction = 1 if point.edge == "rise" else -1
            what = f"{point.pin} ({start_edge} start)"
            crossings.append(single_crossing(time, waves[bit], MIDDLE * supply, begin, end, direction, what))
            measure.settled(time, waves[bit], end, supply if direction > 0 else 0.0, supply, what)
        origin = begin + MIDDLE * ramp
        arrival = measure.finite(crossings[-1] - origin, f"{path.label()} {start_edge} arrival")
        if arrival <= 0:
            raise measure.MeasureError(f"{path.label()} {start_edge}: the endpoint crosses before the start")
        sta_stages = tuple((out.time - into.time) * 1e-9 for into, out in sta_path.stages())
        simulated_stages = tuple(b - a for a, b in zip(crossings, crossings[1:]))
        found.append(Edge(sta_path, start_edge, sta_path.arrival * 1e-9, arrival, sta_stages, simulated_stages))
    return found


def worst(edges):
    """The edge whose OpenSTA delay is furthest from ngspice's, in either direction."""
    edges = list(edges)
    if not edges:
        raise PathsError("no path edge was compared")
    return max(edges, key=lambda edge: abs(edge.error_pct))


# the bench

def timed_paths(report, chosen):
    """The requested OpenSTA path of each chosen path and start edge, checked against the request."""
    timed = []
    for number, sensitised in enumerate(chosen):
        pair = {}
        for offset, start_edge in enumerate(("rise", "fall")):
            key = f"request {2 * number + offset}"
            if key not in report.sections:
                raise PathsError(f"the OpenSTA report has no section {key}")
            found = report.sections[key]
            if len(found) != 1:
                raise PathsError(f"section {key} holds {len(found)} paths, expected one")
            path = found[0]
            if path.request() != sensitised.requests()[offset]:
                raise PathsError(f"OpenSTA timed {path.request()!r} for the request {sensitised.requests()[offset]!r}")
            if start_edge == sensitised.path.start.edge:
                if abs(path.arrival - sensitised.path.arrival) > ARRIVAL_DIGITS_NS:
                    raise PathsError(f"the request for {sensitised.path.label()} arrives at {path.arrival} ns, "
                                     f"the worst report at {sensitised.path.arrival} ns")
            pair[start_edge] = path
        timed.append(pair)
    return timed


def choose(design, cells, candidates, count=SIMULATED):
    """The first `count` paths that a vector sensitises, and those before them that none does."""
    chosen, skipped = [], []
    for path in candidates:
        if len(chosen) == count:
            break
        found = sensitise(design, cells, path)
        if found is None:
            skipped.append(path)
        else:
            chosen.append(found)
    if not chosen:
        raise PathsError(f"no vector sensitises any of OpenSTA's {len(candidates)} worst paths")
    return chosen, skipped


def stage_lines(edge):
    lines = []
    for (into, out), sta, simulated in zip(edge.path.stages(), edge.sta_stages, edge.simulated_stages):
        lines.append(f"    {into.pin} {into.edge} to {out.pin.rpartition('/')[2]} {out.edge} ({into.cell}) at "
                     f"{into.slew * 1e3:.1f} ps and {out.cap * 1e3:.2f} fF: OpenSTA {sta * 1e12:.1f} ps, "
                     f"ngspice {simulated * 1e12:.1f} ps")
    return lines


def run(setting, shift, liberty_path, netlist=None, count=SIMULATED):
    folder = Path(setting.folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog, json_path = map_design(folder, liberty_path, netlist)
    design = read_design(json_path)
    cells = library_logic(liberty_path)
    check_cells(design, cells)

    report = run_sta(folder, liberty_path, verilog, design.top, name="sta_worst")
    if "worst" not in report.sections:
        raise PathsError("the OpenSTA report has no worst section")
    candidates = distinct(report.sections["worst"])
    chosen, skipped = choose(design, cells, candidates, count)
    requests = [line for sensitised in chosen for line in sensitised.requests()]
    requested = run_sta(folder, liberty_path, verilog, design.top, requests, name="sta_requests")
    timed = timed_paths(requested, chosen)

    used = sorted({cell for cell, _ in design.instances.values()})
    files = netlist_files(setting.netlist, used, setting.corner, folder)
    ports = subcircuit_ports(files)
    models = header_models(setting.header)
    ramp = report.input_transition / 0.6
    lines = [f"Timed paths at corner {setting.corner}, shift {shift.label()}, {setting.temperature} C and "
             f"{setting.supply} V",
             f"Liberty read: {liberty_path}",
             f"Design {design.top}: {len(design.instances)} cells of {len(used)} kinds, inputs driven by "
             f"{report.input_transition * 1e12:g} ps ramps, outputs loaded by {report.output_load * 1e15:g} fF"]
    for path in skipped:
        lines.append(f"No vector sensitises {path.label()}, so it is not simulated")
    edges = []
    session = Session(folder / "ngspice")
    for sensitised, pair in zip(chosen, timed):
        vector = " ".join(f"{name}={value}" for name, value in sensitised.vector.items())
        sides = "outside the start's fanout cone" if sensitised.outside_cone else "static, inside its cone"
        lines.append(f"Path {sensitised.path.label()}, side inputs {sides}: {vector}")
        for edge in simulate(session, design, ports, sensitised, pair, shift, setting, models, files, ramp,
                             report.output_load):
            lines.append(f"  start {edge.start_edge}: OpenSTA {edge.sta * 1e12:.1f} ps, ngspice "
                         f"{edge.simulated * 1e12:.1f} ps, {edge.error_pct:+.2f} %")
            lines += stage_lines(edge)
            edges.append(edge)
    picked = worst(edges)
    lines.append(f"Worst: {picked.label()}, {picked.error_pct:+.2f} %")
    return abs(picked.error_pct), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift paths")
    parser.add_argument("--liberty", help="default: build/lib/$SIGNOFF_CORNER.lib")
    parser.add_argument("--netlist", help="a mapped Verilog netlist to time in place of mapping synth/")
    parser.add_argument("--paths", type=int, default=SIMULATED, help="how many sensitised paths to simulate")
    args = parser.parse_args(argv)
    try:
        if args.paths < 1:
            raise PathsError("--paths must be at least 1")
        setting = read_environment(os.environ)
        shift = requested_shift(os.environ)
        liberty_path = _checked_file(args.liberty or ROOT / "build" / "lib" / f"{setting.corner}.lib", "Liberty")
        error, lines = run(setting, shift, liberty_path, args.netlist, args.paths)
    except (PathsError, StudyError, KitCheckError, SpiceError, libfile.LibertyError, arcs.FunctionError,
            netlists.NetlistError, units.ShiftError, OSError) as error:
        print(f"paths failed: {error}", file=sys.stderr)
        return 1
    (Path(setting.folder) / "paths_report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    print(f"worst_error_pct = {error:.6g}")
    return 0
