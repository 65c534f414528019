import argparse
import math
import multiprocessing
import os
import re
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from multiprocessing.connection import wait
from pathlib import Path

import numpy as np

from . import devices, kit, netlists, study, units
from .kitcheck import KitCheckError, corner_parameters, read_environment
from .limits import corners
from .spice import Session, SpiceError
from .testbench import TEMPERATURE, VDD, conditions

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "ring.sp"

RINGS = ("STD", "PPASS_I", "NPASS_I")
STAGES = 19

# a stage's delay at tt, the reference die's period in models/reports/rings.txt over twice the
# stage count; it predicts a period before any run
STAGE_DELAY = {"STD": 26.48e-12, "PPASS_I": 378.1e-12, "NPASS_I": 83.38e-12}

SETTLE_PERIODS = 1
COUNTED_PERIODS = 2
# room for a predicted period that falls short of the run's own
SPARE_PERIODS = 0.5

FIRST_FRACTION = 1 / 800
HALVINGS = 4
STEP_MOVE = 2e-6
# a limit cycle locked to the time grid repeats to rounding error, far inside this
QUANTUM_STEPS = 1e-6

MISMATCH_TARGET = 1e-5
ITERATIONS = 10
STEP_HALVINGS = 6
DIFFERENCE_STEPS = np.array([1.0, 1.0, 0.25])
DOMAIN = np.array([units.DOMAIN[name] for name in units.NAMES])

# the first paper's Tables I and II, and equation (5) on its Table I
PAPER_TABLE_I = {"STD": (-0.038, -0.035, -0.026), "PPASS_I": (-0.18, -0.033, -0.063),
                 "NPASS_I": (-0.028, -0.2, -0.034)}
PAPER_TABLE_II_CONDITION = 26
PAPER_STAGES = 171
ESTIMATION_SIGMA_MV = 2.0
MISMATCH_SAMPLES = 30
FIRST_SEED = 1
OTHER_STAGES = 17
# a die of negative dL, where the pMOS current turns over, for the report's second recovery
TURNOVER_DIE = (20.0, 20.0, -6.0)
SMOOTHNESS_DIES = 9
SMOOTHNESS_STEPS = np.array([0.1, 0.1, 0.025])
# the sign of the length move that a corner section must show against tt
CORNER_LENGTH_SIGN = {"ss": 1, "ff": -1}


class RingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str
    stages: int = STAGES

    @property
    def name(self):
        return self.kind if self.stages == STAGES else f"{self.kind} of {self.stages} stages"

    @property
    def subcircuit(self):
        return "ring_" + self.kind.lower()

    def nominal_period(self):
        return 2 * self.stages * STAGE_DELAY[self.kind]


def inverter_sizes(spice_text=None):
    """The width and length text of the hd inverter's two devices, in the kit's own scale."""
    text = netlists.kit_subckt("inv_1", spice_text)
    sizes = {}
    for device, key in ((kit.NFET, "nfet"), (kit.PFET, "pfet")):
        found = re.findall(rf"^X\S+ .*\b{re.escape(device)}\s+(w=\S+ l=\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RingError(f"the kit's inv_1 holds {len(found)} {device} lines, not one")
        sizes[key] = found[0]
    return sizes


def ring_lines(ring, supply):
    """The stages, their start from alternating levels, and the saved nodes."""
    if ring.kind not in RINGS or ring.stages < 3 or ring.stages % 2 == 0:
        raise RingError(f"a ring is one of {', '.join(RINGS)} with an odd count of stages, not {ring}")
    lines = [f"xstage{k} n{k} n{(k + 1) % ring.stages} vpwr 0 {ring.subcircuit}" for k in range(ring.stages)]
    # an odd ring has one pair of equal neighbours, which starts a single edge around it
    levels = " ".join(f"v(n{k})={0.0 if k % 2 == 0 else supply!r}" for k in range(ring.stages))
    lines.append(f".ic {levels}")
    lines.append(".save " + " ".join(f"v(n{k})" for k in range(ring.stages)))
    return lines


def deck(ring, models, netlist_files, temperature=TEMPERATURE, supply=VDD, sizes=None):
    temperature, supply = conditions(temperature, supply)
    sizes = sizes or inverter_sizes()
    template = DECK.read_text()
    includes = [f'.include "{Path(path).resolve()}"' for path in netlist_files]
    return (template.replace("{supply}", repr(supply))
            .replace("{temperature}", repr(temperature))
            .replace("{models}", "\n".join(models))
            .replace("{netlists}", "\n".join(includes))
            .replace("{nfet}", sizes["nfet"])
            .replace("{pfet}", sizes["pfet"])
            .replace("{ring}", "\n".join(ring_lines(ring, supply)))).splitlines()


def crossings(time, wave, level, direction):
    """Every crossing of level going up (+1) or down (-1), interpolated linearly."""
    below = wave < level if direction > 0 else wave > level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ring_period(time, waves, supply, step, where):
    """Mean period over the counted periods of every node's rising and falling crossings,
    after the settling periods. Anything short of a clean oscillation is an error."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise RingError(f"{where}: the time vector is missing, too short or not rising")
    if not waves:
        raise RingError(f"{where}: no node waveform")
    needed = SETTLE_PERIODS + COUNTED_PERIODS + 1
    level = 0.5 * supply
    periods = []
    for node, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RingError(f"{where}: node n{node} holds no finite waveform of the run's length")
        for direction, edge in ((1, "rising"), (-1, "falling")):
            found = crossings(time, wave, level, direction)
            if len(found) == 0:
                raise RingError(f"{where}: does not oscillate, node n{node} never crosses {level:g} V {edge}")
            if len(found) < needed:
                raise RingError(f"{where}: too few crossings, node n{node} crosses {level:g} V {edge} "
                                f"{len(found)} times of the {needed} needed by {time[-1]:.4g} s")
            counted = found[SETTLE_PERIODS:needed]
            periods.append((counted[-1] - counted[0]) / COUNTED_PERIODS)
    periods = np.array(periods)
    period = float(np.mean(periods))
    if not math.isfinite(period) or period <= 0:
        raise RingError(f"{where}: the period is not a finite positive number: {period}")
    steps = period / step
    if abs(steps - round(steps)) < QUANTUM_STEPS:
        raise RingError(f"{where}: the period is a whole number of steps ({steps:.9f} steps of {step:.4g} s), "
                        "so the run is locked to its time grid and carries no frequency")
    return period, float(np.std(periods) / period)


@dataclass(frozen=True)
class Run:
    ring: Ring
    where: str
    parameters: tuple
    step: float
    stop: float
    supply: float


def _measure(session, run):
    started = time.process_time()
    session.alter(dict(run.parameters))
    session.tran(run.step, run.stop, run.step)
    points = session.vector("time")
    waves = [session.vector(f"v(n{k})") for k in range(run.ring.stages)]
    period, spread = ring_period(points, waves, run.supply, run.step, run.where)
    return {"period": period, "spread": spread, "points": len(points), "cpu": time.process_time() - started}


def _serve(connection, folder, lines):
    started = time.process_time()
    try:
        session = Session(folder)
        session.load(lines)
    except SpiceError as error:
        connection.send(("error", f"the ring deck did not load: {error}"))
        return
    connection.send(("ready", time.process_time() - started))
    while True:
        request = connection.recv()
        if request[0] == "stop":
            return
        started = time.process_time()
        try:
            if request[0] == "load":
                session.command("remcirc")
                session.load(request[1])
                connection.send(("ok", {"cpu": time.process_time() - started}))
            else:
                connection.send(("ok", _measure(session, request[1])))
        except (SpiceError, RingError) as error:
            connection.send(("error", str(error)))


class RingEngine:
    """One process and one libngspice session per ring, at most `processes` of them simulating at once."""

    def __init__(self, folder, models, netlist_files, temperature=TEMPERATURE, supply=VDD, processes=None):
        self.folder = Path(folder)
        self.models = list(models)
        self.netlist_files = [Path(path) for path in netlist_files]
        self.temperature, self.supply = conditions(temperature, supply)
        self.processes = processes or len(RINGS)
        if self.processes < 1:
            raise RingError(f"at least one process is needed, not {processes}")
        self.context = multiprocessing.get_context("spawn")
        self.sizes = inverter_sizes()
        self.workers = {}
        self.memo = {}
        self.runs = 0
        self.cpu = 0.0
        self.ring_cpu = {}
        self.history = []
        os.environ["OMP_NUM_THREADS"] = "1"

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close(abort=exc[0] is not None)

    def close(self, abort=False):
        # after a failure a worker may still be inside a run, so it is stopped rather than asked
        for process, connection in self.workers.values():
            if not abort:
                try:
                    connection.send(("stop",))
                except (OSError, ValueError):
                    abort = True
            if abort:
                process.terminate()
            process.join()
        self.workers.clear()

    def deck(self, ring, models=None):
        return deck(ring, self.models if models is None else models, self.netlist_files, self.temperature,
                    self.supply, self.sizes)

    def _worker(self, ring):
        if ring not in self.workers:
            folder = self.folder / f"{ring.kind.lower()}_{ring.stages}"
            folder.mkdir(parents=True, exist_ok=True)
            lines = self.deck(ring)
            (folder / "ring.spice").write_text("\n".join(lines) + "\n")
            ours, theirs = self.context.Pipe()
            process = self.context.Process(target=_serve, args=(theirs, str(folder), lines), daemon=True)
            process.start()
            # the parent's copy of the child's end would keep a dead child's pipe open
            theirs.close()
            status, payload = self._receive(ring, ours)
            if status != "ready":
                raise RingError(f"{ring.name}: {payload}")
            self.cpu += payload
            self.workers[ring] = (process, ours)
        return self.workers[ring][1]

    def _receive(self, ring, connection):
        try:
            return connection.recv()
        except (EOFError, OSError):
            raise RingError(f"{ring.name}: the ring's ngspice process ended without an answer") from None

    def reload(self, ring, models):
        """The ring's deck again with other models, as a mismatch sample needs a new seed."""
        connection = self._worker(ring)
        connection.send(("load", self.deck(ring, models)))
        status, payload = self._receive(ring, connection)
        if status != "ok":
            raise RingError(f"{ring.name}: {payload}")
        self.cpu += payload["cpu"]
        self.memo = {key: value for key, value in self.memo.items() if key[0] != ring}

    def run(self, runs):
        """Periods of the runs, in their order; a run seen before is not simulated again."""
        results = [None] * len(runs)
        queues = {}
        for index, run in enumerate(runs):
            key = (run.ring, run.parameters, run.step)
            if key in self.memo:
                results[index] = self.memo[key]
            else:
                queues.setdefault(run.ring, deque()).append((index, run))
        busy = {}
        while queues or busy:
            idle = sorted((ring for ring in queues if ring not in busy.values()),
                          key=lambda ring: (-len(queues[ring]), ring.kind, ring.stages))
            for ring in idle[:max(0, self.processes - len(busy))]:
                index, run = queues[ring][0]
                connection = self._worker(ring)
                connection.send(("run", run))
                busy[connection] = ring
            for connection in wait(list(busy)):
                ring = busy.pop(connection)
                index, run = queues[ring].popleft()
                if not queues[ring]:
                    del queues[ring]
                status, payload = self._receive(ring, connection)
                if status != "ok":
                    # the other rings' answers are still on their way, so no run may follow on this engine
                    self.close(abort=True)
                    raise RingError(payload)
                self.runs += 1
                self.cpu += payload["cpu"]
                self.ring_cpu[ring] = self.ring_cpu.get(ring, 0.0) + payload["cpu"]
                self.history.append((run, payload))
                self.memo[(run.ring, run.parameters, run.step)] = payload
                results[index] = payload
        return results


@dataclass(frozen=True)
class Die:
    """What a ring run is simulated at: its SPICE parameters and, to predict its periods, its shift."""

    label: str
    parameters: tuple
    position: tuple


def model_die(reported):
    shift = units.from_reported(reported)
    return Die(shift.label(), tuple(sorted(shift.spice().items())), tuple(float(v) for v in reported))


def chip_die(parameters, label):
    """A die at parameters in volts and metres, passed to the deck as they are."""
    position = (units.voltage(parameters["drift_dvthp"], "V", "mV"), units.voltage(parameters["drift_dvthn"], "V", "mV"),
                units.length(parameters["drift_dl"], "m", "nm"))
    return Die(label, tuple(sorted((name, float(value)) for name, value in parameters.items())), position)


@dataclass
class Family:
    """Every run of one recovery with its emulated chip: each ring at one step, chip and model alike."""

    engine: RingEngine
    rings: tuple = tuple(Ring(kind) for kind in RINGS)
    steps: dict = field(default_factory=dict)
    halvings: dict = field(default_factory=dict)
    slopes: np.ndarray = None
    known: dict = field(default_factory=dict)
    moves: list = field(default_factory=list)

    def predicted(self, ring, position):
        """The period at a shift, from the nearest die measured and the latest sensitivities."""
        seen = self.known.get(ring, [])
        if not seen:
            return ring.nominal_period()
        here = np.array(position) / DOMAIN
        near, frequency = min(seen, key=lambda item: float(np.sum((np.array(item[0]) / DOMAIN - here) ** 2)))
        log_frequency = math.log(frequency)
        if self.slopes is not None:
            log_frequency += float(self.slopes[self.rings.index(ring)] @ (np.array(position) - np.array(near)))
        return 1.0 / math.exp(log_frequency)

    def _runs(self, die, ring, step):
        period = self.predicted(ring, die.position)
        stop = (SETTLE_PERIODS + COUNTED_PERIODS + 1 + SPARE_PERIODS) * period
        return Run(ring, f"{ring.name} at {die.label}", die.parameters, step, stop, self.engine.supply)

    def frequencies_at(self, dies, scale=1.0, rings=None):
        """Each ring's frequency at each die at `scale` times the family's step, as an array
        of dies by rings. A frequency at step h is (4 f(h) - f(2h)) / 3 from runs at h and 2h,
        since the trapezoidal step error is h squared times a slowly varying constant."""
        rings = self.rings if rings is None else rings
        runs = []
        for die in dies:
            for ring in rings:
                step = self.steps[ring] * scale
                runs += [self._runs(die, ring, step), self._runs(die, ring, 2 * step)]
        periods = [result["period"] for result in self.engine.run(runs)]
        periods = np.array(periods, dtype=float)
        found = extrapolated(1 / periods[0::2], 1 / periods[1::2]).reshape(len(dies), len(rings))
        if not np.all(np.isfinite(found)) or np.any(found <= 0):
            raise RingError(f"a ring frequency is not a finite positive number: {found}")
        if scale == 1.0:
            for die, row in zip(dies, found):
                for ring, value in zip(rings, row):
                    self.known.setdefault(ring, []).append((die.position, float(value)))
        return found

    def model(self, points):
        return self.frequencies_at([model_die(point) for point in points])

    def single(self, points):
        """Each ring's frequency at each point from one run at twice the family's step, without
        the extrapolation. That run is the coarse one the extrapolation makes, so a point already
        measured costs nothing."""
        runs = [self._runs(model_die(point), ring, 2 * self.steps[ring]) for point in points for ring in self.rings]
        periods = np.array([result["period"] for result in self.engine.run(runs)])
        return (1 / periods).reshape(len(points), len(self.rings))

    def converge(self, die):
        """Each ring's step, halved from a fixed fraction of its predicted period until halving it
        once more moves the frequency by less than STEP_MOVE."""
        for ring in self.rings:
            self.steps.setdefault(ring, FIRST_FRACTION * self.predicted(ring, die.position))
            self.halvings.setdefault(ring, 0)
        pending = list(self.rings)
        while pending:
            _, pending = self.unsettled(die, pending)
            for ring in pending:
                self.halve(ring, die)

    def unsettled(self, die, rings):
        """The rings' frequencies at the die, and those rings whose frequency moves by STEP_MOVE or more
        when their step is halved."""
        current = self.frequencies_at([die], rings=rings)[0]
        finer = self.frequencies_at([die], scale=0.5, rings=rings)[0]
        found = []
        for ring, value, half in zip(rings, current, finer):
            move = half / value - 1
            self.moves.append((ring.name, die.label, self.steps[ring], move))
            if abs(move) >= STEP_MOVE:
                found.append(ring)
        return current, found

    def halve(self, ring, die):
        if self.halvings[ring] >= HALVINGS:
            raise RingError(f"{ring.name} at {die.label}: halving the step still moves the frequency "
                            f"by {STEP_MOVE:g} or more after {HALVINGS} halvings")
        self.steps[ring] /= 2
        self.halvings[ring] += 1


def extrapolated(fine, coarse):
    """(4 f(h) - f(2h)) / 3 from the frequencies of runs at h and 2h."""
    return (4 * np.asarray(fine, dtype=float) - np.asarray(coarse, dtype=float)) / 3


def roughness(offsets, values):
    """RMS residual of ln f from a quadratic in the offset, for each column of values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or len(offsets) != len(values) or len(offsets) < 4:
        raise RingError(f"roughness needs at least four dies with a value for each, not {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError(f"roughness needs finite positive frequencies: {values}")
    found = []
    for column in np.log(values).T:
        fitted = np.polyval(np.polyfit(offsets, column, 2), offsets)
        found.append(float(np.sqrt(np.mean((column - fitted) ** 2))))
    return np.array(found)


def smoothness(family, steps=SMOOTHNESS_STEPS, count=SMOOTHNESS_DIES):
    """How smooth ln f is in the shift at the family's step, along each axis through the reference
    die: the roughness of single runs at the step, at twice it, and of their extrapolation, each
    an array of axes by rings."""
    offsets = np.arange(count) - count // 2
    found = {"step": [], "twice the step": [], "extrapolated": []}
    for axis, delta in enumerate(steps):
        dies = []
        for offset in offsets:
            point = np.zeros(3)
            point[axis] = offset * delta
            dies.append(model_die(point))
        runs = [family._runs(die, ring, scale * family.steps[ring])
                for die in dies for ring in family.rings for scale in (1, 2)]
        periods = np.array([result["period"] for result in family.engine.run(runs)], dtype=float)
        periods = periods.reshape(len(dies), len(family.rings), 2)
        fine, coarse = 1 / periods[:, :, 0], 1 / periods[:, :, 1]
        found["step"].append(roughness(offsets * delta, fine))
        found["twice the step"].append(roughness(offsets * delta, coarse))
        found["extrapolated"].append(roughness(offsets * delta, extrapolated(fine, coarse)))
    return {name: np.array(rows) for name, rows in found.items()}


def difference_points(position, steps=DIFFERENCE_STEPS):
    """One forward step along each axis, turned inwards where it would leave the domain."""
    position = np.asarray(position, dtype=float)
    points = []
    for axis in range(3):
        step = steps[axis] if position[axis] + steps[axis] <= DOMAIN[axis] else -steps[axis]
        point = position.copy()
        point[axis] += step
        points.append(point)
    return points


def sensitivity(model, position, frequencies=None):
    """d(ln f)/dX of each ring (rows) for dVthp, dVthn in mV and dL in nm (columns),
    with the frequencies at the difference points. Without frequencies at the position
    the model gives them too."""
    points = difference_points(position)
    if frequencies is None:
        found = np.asarray(model([position] + points), dtype=float)
        frequencies, found = found[0], found[1:]
    else:
        found = np.asarray(model(points), dtype=float)
    slopes = np.empty((len(frequencies), 3))
    for axis, point in enumerate(points):
        step = point[axis] - position[axis]
        slopes[:, axis] = (np.log(found[axis]) - np.log(frequencies)) / step
    return slopes, points, found


def normalised(points, found, position, frequencies, offsets):
    """k = (df / f0) / (dX / dX0), the first paper's Table I form, from the difference runs."""
    k = np.empty((len(frequencies), 3))
    for axis, point in enumerate(points):
        step = point[axis] - position[axis]
        k[:, axis] = (found[axis] / frequencies - 1) / (step / offsets[axis])
    return k


def condition_number(matrix):
    """Equation (5) of the first paper: the infinity norm of the matrix times that of its inverse."""
    matrix = np.asarray(matrix, dtype=float)
    return float(np.linalg.norm(matrix, np.inf) * np.linalg.norm(np.linalg.inv(matrix), np.inf))


def clamp(position):
    return np.clip(position, -DOMAIN, DOMAIN)


def solve_step(slopes, residual):
    """v of S v = d(ln f), by least squares where S is not square or singular, or None where
    S or d(ln f) is not finite."""
    slopes = np.asarray(slopes, dtype=float)
    if not np.all(np.isfinite(slopes)) or not np.all(np.isfinite(residual)):
        return None
    try:
        step = np.linalg.solve(slopes, residual)
    except np.linalg.LinAlgError:
        step = np.linalg.lstsq(slopes, residual, rcond=None)[0]
    return step if np.all(np.isfinite(step)) else None


def step_within(slopes, residual, position):
    """The step from position, clamped to the domain. A coordinate on the domain's edge that the
    step would take further out is held there and the others are solved again without it; what
    remains is shortened along its direction to the edge. Returns the step and whether it was
    clamped, or None where no step can be solved."""
    position = np.asarray(position, dtype=float)
    held = np.zeros(3, dtype=bool)
    while True:
        step = np.zeros(3)
        if held.all():
            return step, True
        solved = solve_step(np.asarray(slopes)[:, ~held], residual)
        if solved is None:
            return None
        step[~held] = solved
        outward = ~held & (np.abs(position) >= DOMAIN) & (step * position > 0)
        if not outward.any():
            break
        held |= outward
    target = position + step
    share = 1.0
    for axis in range(3):
        if abs(target[axis]) > DOMAIN[axis]:
            share = min(share, (math.copysign(DOMAIN[axis], step[axis]) - position[axis]) / step[axis])
    return clamp(position + share * step) - position, bool(held.any() or share < 1.0)


def mismatch(frequencies, chip):
    """Relative frequency mismatch of each ring against the chip."""
    return np.asarray(frequencies, dtype=float) / np.asarray(chip, dtype=float) - 1


def worst(values):
    """The largest magnitude, whatever the order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RingError(f"no finite mismatch to judge: {values}")
    return float(np.max(np.abs(values)))


@dataclass
class Iteration:
    estimate: np.ndarray
    frequencies: np.ndarray
    mismatch: np.ndarray
    clamped: bool = False
    halvings: int = 0
    kept: bool = True
    determinant: float = None


@dataclass
class Recovery:
    estimate: np.ndarray
    chip: np.ndarray
    iterations: list
    reason: str


def correction_size(slopes, residual):
    """The Newton correction S^-1 d(ln f) as a length in shares of the domain, or infinity where
    none can be solved."""
    step = solve_step(slopes, residual)
    return math.inf if step is None else float(np.linalg.norm(step / DOMAIN))


def recover(chip, model, start=(0.0, 0.0, 0.0), slopes_model=None):
    """Section II-C of the first paper on ln f. From the start, solve S v = d(ln f), move to
    the estimate with the step clamped to the domain, simulate there, rebuild S there, and
    repeat. A step whose estimate leaves a larger correction S^-1 d(ln f), with the S of the
    step, is halved, at most STEP_HALVINGS times, before the iteration stops with the estimate
    before it. S comes from slopes_model where one is given, the frequencies that are judged
    always from model. Always ends with an estimate; a matrix that gives no step ends the
    iteration."""
    chip = np.asarray(chip, dtype=float)
    position = clamp(np.asarray(start, dtype=float))
    frequencies = np.asarray(model([position]), dtype=float)[0]
    history = [Iteration(position, frequencies, mismatch(frequencies, chip))]
    kept = history[0]
    reason = f"{ITERATIONS} iterations"
    for _ in range(ITERATIONS):
        if worst(kept.mismatch) < MISMATCH_TARGET:
            reason = "mismatch below target"
            break
        if slopes_model is None:
            slopes, _, _ = sensitivity(model, kept.estimate, kept.frequencies)
        else:
            slopes, _, _ = sensitivity(slopes_model, kept.estimate)
        kept.determinant = float(np.linalg.det(slopes)) if np.all(np.isfinite(slopes)) else math.nan
        residual = np.log(chip) - np.log(kept.frequencies)
        found = step_within(slopes, residual, kept.estimate)
        if found is None:
            reason = "the sensitivity matrix gives no step"
            break
        step, clamped = found
        if not np.any(step):
            reason = "every coordinate is held at the domain's edge, so no step is left"
            break

        # the plain mismatch is no measure of progress here, since PPASS_I's dL term outweighs
        # a long way along the valley where PPASS_I trades dVthp against dL
        current = correction_size(slopes, residual)
        for halvings in range(STEP_HALVINGS + 1):
            position = clamp(kept.estimate + step / 2 ** halvings)
            frequencies = np.asarray(model([position]), dtype=float)[0]
            latest = Iteration(position, frequencies, mismatch(frequencies, chip), clamped, halvings, False)
            history.append(latest)
            if worst(latest.mismatch) < MISMATCH_TARGET:
                break
            if correction_size(slopes, np.log(chip) - np.log(frequencies)) <= current:
                break
        else:
            reason = (f"the correction grew at every one of {STEP_HALVINGS + 1} step lengths, "
                      "the estimate before it is kept")
            break
        latest.kept = True
        kept = latest
    else:
        if worst(kept.mismatch) < MISMATCH_TARGET:
            reason = "mismatch below target"
    return Recovery(kept.estimate, chip, history, reason)


def stages_for(sigma_mv, stages=STAGES, target_mv=ESTIMATION_SIGMA_MV):
    """Stages at which an estimation sigma, falling as 1/sqrt(stages), meets the target."""
    return stages * (sigma_mv / target_mv) ** 2


def estimation_sigma(slopes, sigmas):
    """Equation (8) of the first paper: sigma of each estimate from z = S^-1 and each ring's
    relative frequency sigma."""
    inverse = np.linalg.inv(np.asarray(slopes, dtype=float))
    return np.sqrt(np.sum((inverse * np.asarray(sigmas, dtype=float)[None, :]) ** 2, axis=1))


def device_thresholds(session, seeds, sizes=None):
    """delvto of the kit's own hd-size nMOS and pMOS in section tt_mm at each seed, as dVthp and
    dVthn in mV (a pMOS delvto below zero raises its threshold), an array of seeds by the two."""
    device_lines, _ = _offset_lines(sizes or inverter_sizes())
    found = []
    for seed in seeds:
        if session.loaded:
            session.command("remcirc")
        session.load([f"* kit devices at the hd inverter's sizes, section tt_mm, seed {seed}"] + kit.section("tt_mm")
                     + [f".option seed={seed}"] + device_lines + [".end"])
        session.op()
        pmos, nmos = session.value(f"@m.xp.m{kit.PFET}[delvto]"), session.value(f"@m.xn.m{kit.NFET}[delvto]")
        if not (math.isfinite(pmos) and math.isfinite(nmos)):
            raise RingError(f"delvto at seed {seed} is not a finite number")
        found.append((-1e3 * pmos, 1e3 * nmos))
    return np.array(found)


def ring_sigma_from_devices(slopes, device_sigmas, stages=STAGES):
    """The relative frequency sigma of an inverter ring whose every device draws its own threshold:
    each device carries 1/stages of the ring's sensitivity to a shift of all its kind, so the
    sigma falls as one over the square root of the stage count."""
    slopes, device_sigmas = np.asarray(slopes, dtype=float), np.asarray(device_sigmas, dtype=float)
    if slopes.shape != (2,) or device_sigmas.shape != (2,) or not np.all(np.isfinite(slopes)) \
            or not np.all(np.isfinite(device_sigmas)) or np.any(device_sigmas < 0) or stages < 1:
        raise RingError(f"a ring sigma needs two finite slopes and two device sigmas, not {slopes} and {device_sigmas}")
    return float(np.sqrt(np.sum((slopes * device_sigmas) ** 2) / stages))


def prepare(family, chip, log=print):
    """The chip's frequencies, with the family's steps converged at the reference die and checked
    at the chip. A ring that fails the check at the chip has its step halved and its runs repeated."""
    reference = model_die(np.zeros(3))
    family.converge(reference)
    while True:
        # the reference die at the present steps, from which the chip's periods are predicted
        family.frequencies_at([reference])
        # S serves to predict the chip's periods, which a chip at the reference die does without
        if chip.parameters != reference.parameters:
            family.slopes, _, _ = sensitivity(family.single, np.zeros(3))
        measured, failed = family.unsettled(chip, family.rings)
        if not failed:
            return measured
        for ring in failed:
            family.halve(ring, chip)
            log(f"{ring.name}: the check at {chip.label} failed, its step is halved to {family.steps[ring]:.4g} s")


def _megahertz(values):
    return "  ".join(f"{value / 1e6:14.6f}" for value in values)


def iteration_lines(recovery, rings):
    head = "".join(f"{ring.name + ' MHz':>16}" for ring in rings)
    lines = [f"  {'':10}{'dVthp mV':>10}{'dVthn mV':>10}{'dL nm':>10}{head}",
             f"  {'chip':10}{'':30}  {_megahertz(recovery.chip)}"]
    for number, item in enumerate(recovery.iterations):
        shift = "".join(f"{value:+10.4f}" for value in item.estimate)
        notes = (["clamped"] if item.clamped else []) + ([f"halved {item.halvings}x"] if item.halvings else []) \
            + ([] if item.kept else ["not kept"]) + ([] if item.determinant is None else [f"det S {item.determinant:+.3e}"])
        lines.append(f"  {number:<10}{shift}  {_megahertz(item.frequencies)}  {', '.join(notes)}".rstrip())
        lines.append(f"  {'':10}{'mismatch':>30}  " + "  ".join(f"{value:+14.3e}" for value in item.mismatch))
    lines.append(f"  stopped: {recovery.reason}")
    return lines


def step_lines(family, frequencies):
    lines = ["  ring            step ps   steps per period at the reference die"]
    for ring, frequency in zip(family.rings, frequencies):
        lines.append(f"  {ring.name:<14}{1e12 * family.steps[ring]:9.4f}   {1 / (frequency * family.steps[ring]):.0f}")
    lines.append("  move of the frequency when the step is halved, by ring, die and step:")
    lines += [f"    {name} at {label}, {1e12 * step:.4f} ps: {move:+.3e}" for name, label, step, move in family.moves]
    return lines


def netlist_text(path, depth=4):
    """A netlist with the files it includes, as sign-off hands over a file that includes the cell's netlist."""
    path = Path(path)
    text = path.read_text()
    if depth == 0:
        raise RingError(f"{path}: includes nest too deep")
    parts = [text]
    for match in re.finditer(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", text, re.M | re.I):
        included = Path(match.group(1))
        parts.append(netlist_text(included if included.is_absolute() else path.parent / included, depth - 1))
    return "\n".join(parts)


def check_netlist(path):
    text = netlist_text(path)
    for device in (kit.NFET, kit.PFET):
        if not re.search(rf"^\.subckt\s+{re.escape(device + devices.DRIFT_SUFFIX)}\s", text, re.M):
            raise RingError(f"{path} holds no {device}{devices.DRIFT_SUFFIX} wrapper")
    return path


def corner_truth(parameters):
    """The corner's shift in mV, mV and nm from its parameters in volts and metres. The factors
    are written out here rather than taken from units, so that a slip in units moves the emulated
    chip and not the yardstick it is judged by."""
    return np.array([parameters["drift_dvthp"] * 1e3, parameters["drift_dvthn"] * 1e3, parameters["drift_dl"] * 1e9])


def _signoff_bench(args):
    setting = read_environment(os.environ)
    parameters = corner_parameters(os.environ)
    shift = units.from_corner(parameters)
    truth = corner_truth(parameters)
    folder = Path(setting.folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = study.header_models(setting.header)
    chip = chip_die(shift.spice(), f"the chip of corner {setting.corner}")
    started = time.time()
    with RingEngine(folder / "rings", models, [check_netlist(setting.netlist)], setting.temperature,
                    setting.supply, args.processes) as engine:
        family = Family(engine)
        measured = prepare(family, chip, log=lambda line: print(line, file=sys.stderr))
        reference = family.frequencies_at([model_die(np.zeros(3))])[0]
        recovery = recover(measured, family.model, slopes_model=family.single)
        runs, cpu, history = engine.runs, engine.cpu, list(engine.history)
        by_ring = ", ".join(f"{ring.name} {seconds:.1f} s" for ring, seconds in engine.ring_cpu.items())
    errors = np.abs(recovery.estimate - truth)
    lines = [
        f"Ring recovery at sign-off corner {setting.corner}, {setting.temperature} C and {setting.supply} V, "
        "made by icon-drift rings.",
        f"Header {setting.header}, netlist {setting.netlist}, ring decks in {folder / 'rings'}.",
        f"The chip is simulated at {shift.label()}, the corner's parameters read through units.from_corner. "
        "The truth is " + ", ".join(f"{value:+.4f}" for value in truth) + " (mV, mV, nm), the parameters as sign-off "
        "gives them scaled by fixed factors.",
        f"A frequency at step h is (4 f(h) - f(2h)) / 3, each f the mean over {COUNTED_PERIODS} periods after "
        f"{SETTLE_PERIODS} settling period of every node's rising and falling crossings.",
        "",
        "Steps",
    ] + step_lines(family, reference) + ["", "Iterations"] + iteration_lines(recovery, family.rings) + [
        "", "Runs in their order: ring, die, step ps, time points, CPU s"] + [
        f"  {run.ring.name:<10}{run.where:>60}{1e12 * run.step:10.4f}{result['points']:9d}{result['cpu']:9.2f}"
        for run, result in history] + [
        "",
        "Recovered " + ", ".join(f"{v:+.4f}" for v in recovery.estimate) + " (mV, mV, nm), truth "
        + ", ".join(f"{v:+.4f}" for v in truth),
        f"Errors {errors[0]:.4f} mV, {errors[1]:.4f} mV, {errors[2]:.4f} nm",
        f"{runs} ring runs, {cpu:.1f} s of ngspice CPU ({by_ring} in runs, the rest loading decks), "
        f"{time.time() - started:.0f} s wall",
    ]
    text = "\n".join(lines) + "\n"
    (folder / "rings_report.txt").write_text(text)
    sys.stderr.write(text)
    print(f"dvthp_error_mv = {errors[0]:.6g}")
    print(f"dvthn_error_mv = {errors[1]:.6g}")
    print(f"dl_error_nm = {errors[2]:.6g}")
    return 0


def main_bench(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift rings",
                                     description="Ring recovery of the corner's shift, run as a sign-off bench.")
    parser.add_argument("--processes", type=int, help="rings simulating at once (default: one per ring)")
    args = parser.parse_args(argv)
    try:
        return _signoff_bench(args)
    except (RingError, KitCheckError, kit.KitError, SpiceError, units.ShiftError, netlists.NetlistError,
            OSError) as error:
        print(f"rings failed: {error}", file=sys.stderr)
        return 1


def _offset_lines(sizes):
    lines = [f"xn dn 0 0 0 {kit.NFET} {sizes['nfet']}", "vdn dn 0 0.05",
             f"xp dp 0 0 0 {kit.PFET} {sizes['pfet']}", "vdp dp 0 -0.05"]
    vectors = [f"@m.x{p}.m{device}[{quantity}]" for p, device in (("n", kit.NFET), ("p", kit.PFET))
               for quantity in ("vth", "delvto", "leff")]
    return lines + [".save " + " ".join(vectors)], vectors


def corner_offsets(session, section="ss", sizes=None):
    """dX0: the kit's ss or ff section against its tt section, by operating point of the kit's own
    devices at the hd sizes, drain at 50 mV and gate at 0 V. The thresholds are delvto moves, as the
    project's shifts are, and the length is the move of BSIM4's effective length."""
    if section not in CORNER_LENGTH_SIGN:
        raise RingError(f"offsets are read for the sections {', '.join(CORNER_LENGTH_SIGN)}, not {section!r}")
    sizes = sizes or inverter_sizes()
    device_lines, vectors = _offset_lines(sizes)
    readings = {}
    for name in ("tt", section):
        if session.loaded:
            session.command("remcirc")
        session.load([f"* kit devices at the hd inverter's sizes, section {name}"] + kit.section(name)
                     + device_lines + [".end"])
        session.op()
        values = {}
        for vector in vectors:
            value = session.value(vector)
            if not math.isfinite(value):
                raise RingError(f"{vector} in section {name} is not a finite number")
            values[vector] = value
        readings[name] = values

    def move(device, quantity):
        name = f"@m.x{device}.m{kit.NFET if device == 'n' else kit.PFET}[{quantity}]"
        return readings[section][name] - readings["tt"][name]
    offsets = {
        "dvthp_mv": -1e3 * move("p", "delvto"), "dvthn_mv": 1e3 * move("n", "delvto"),
        "dl_nm_n": units.length(move("n", "leff"), "m", "nm"), "dl_nm_p": units.length(move("p", "leff"), "m", "nm"),
        "vth_p_mv": 1e3 * (abs(readings[section][f"@m.xp.m{kit.PFET}[vth]"])
                           - abs(readings["tt"][f"@m.xp.m{kit.PFET}[vth]"])),
        "vth_n_mv": 1e3 * move("n", "vth"),
    }
    if abs(offsets["dl_nm_n"] - offsets["dl_nm_p"]) > 1e-6 or offsets["dl_nm_n"] * CORNER_LENGTH_SIGN[section] <= 0:
        raise RingError(f"the {section} section moves the effective length by {offsets['dl_nm_n']:.4g} nm on the nMOS "
                        f"and {offsets['dl_nm_p']:.4g} nm on the pMOS, so no single dL0 can be read")
    offsets["dl_nm"] = offsets["dl_nm_n"]
    return np.array([offsets["dvthp_mv"], offsets["dvthn_mv"], offsets["dl_nm"]]), offsets, readings


class Part:
    """Runs and CPU seconds that one part of the report cost."""

    def __init__(self, engine, name, costs):
        self.engine, self.name, self.costs = engine, name, costs

    def __enter__(self):
        self.runs, self.cpu, self.started = self.engine.runs, self.engine.cpu, time.time()
        print(f"{self.name} ...", flush=True)
        return self

    def __exit__(self, *exc):
        if exc[0] is None:
            self.costs.append((self.name, self.engine.runs - self.runs, self.engine.cpu - self.cpu,
                               time.time() - self.started))


def domain_corners():
    return [np.array([p, n, l]) * DOMAIN for p in (-1, 1) for n in (-1, 1) for l in (-1, 1)]


def _shift_text(values):
    return ", ".join(f"{value:+.4f}" for value in values)


def _recovery_lines(title, recovery, truth, rings):
    errors = recovery.estimate - truth
    return [title] + iteration_lines(recovery, rings) + [
        f"  recovered ({_shift_text(recovery.estimate)}), truth ({_shift_text(truth)}), "
        f"error ({_shift_text(errors)}) mV, mV, nm", ""]


def kit_engine(folder, processes=None):
    """A ring engine on section tt of the combined library, with the drift devices written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    device_file = folder / "drift_devices.sp"
    device_file.write_text(devices.drift_devices())
    return RingEngine(folder, kit.section("tt"), [device_file], processes=processes)


def recover_shift(engine, shift, log=print):
    """A chip at the shift recovered in a new family on the engine, its steps converged at the reference die
    and checked at the chip."""
    family = Family(engine)
    measured = prepare(family, chip_die(shift.spice(), f"the chip at {shift.label()}"), log)
    return recover(measured, family.model, slopes_model=family.single)


def library_report(output, processes=None, command="icon-drift rings-report", log=print):
    """Every ring figure of make library, written to output."""
    found = corners()
    folder = ROOT / "build" / "rings"
    folder.mkdir(parents=True, exist_ok=True)
    # one libngspice session serves this process's own runs, the offsets and the device thresholds
    session = Session(folder / "offsets")
    offsets, offset_detail, _ = corner_offsets(session)
    costs = []
    lines = [
        f"Ring oscillator experiment, written by {command}.",
        f"Kit models: section tt of the combined library, drift devices copied from its models_fet.spice, "
        f"{TEMPERATURE:g} C and {VDD:g} V. {STAGES}-stage STD, PPASS_I and NPASS_I rings from decks/ring.sp at the "
        "hd inverter's sizes, each ring in its own ngspice process.",
        f"A frequency at step h is (4 f(h) - f(2h)) / 3, each f the mean over {COUNTED_PERIODS} periods after "
        f"{SETTLE_PERIODS} settling period of every node's rising and falling crossings at half the supply.",
        "",
        "Corner offsets dX0, the kit's ss section against tt, operating point of the kit's own devices at the hd sizes",
        f"  dVthp0 {offset_detail['dvthp_mv']:.3f} mV and dVthn0 {offset_detail['dvthn_mv']:.3f} mV as delvto moves "
        f"(operating-point vth moves {offset_detail['vth_p_mv']:.3f} and {offset_detail['vth_n_mv']:.3f} mV)",
        f"  dL0 {offset_detail['dl_nm']:.3f} nm as the move of the effective length (nMOS {offset_detail['dl_nm_n']:.4f}, "
        f"pMOS {offset_detail['dl_nm_p']:.4f} nm)",
        "",
    ]
    with kit_engine(folder, processes) as engine:
        reference = model_die(np.zeros(3))
        families = {}
        with Part(engine, "reference die and its sensitivities", costs):
            family = Family(engine)
            families["tt"] = family
            measured = prepare(family, chip_die(found["tt"].spice(), "the chip of corner tt"), log)
            frequencies = family.frequencies_at([reference])[0]
            slopes, points, difference = sensitivity(family.model, np.zeros(3), frequencies)
            family.slopes = slopes
            single_slopes, _, _ = sensitivity(family.single, np.zeros(3))
            k = normalised(points, difference, np.zeros(3), frequencies, offsets)
        lines += ["Frequencies at the reference die (tt)"]
        lines += [f"  {ring.name:<10}{frequency / 1e6:14.6f} MHz  period {1e9 / frequency:.6f} ns"
                  for ring, frequency in zip(family.rings, frequencies)]
        lines += ["", "Steps"] + step_lines(family, frequencies) + [""]
        lines += ["Single runs at the reference die, before the extrapolation",
                  "  ring            step ps   steps per period   frequency MHz   change from the run at twice the step"]
        for ring in family.rings:
            runs = sorted(((key[2], result["period"]) for key, result in engine.memo.items()
                           if key[0] == ring and key[1] == reference.parameters), reverse=True)
            previous = None
            for step, period in runs:
                change = "" if previous is None else f"{previous / period - 1:+.3e}"
                lines.append(f"  {ring.name:<14}{1e12 * step:9.4f}   {period / step:16.0f}   {1e-6 / period:13.6f}   {change}")
                previous = period
        lines.append("")

        paper = np.array([PAPER_TABLE_I[kind] for kind in RINGS])
        lines += ["Sensitivity matrix S = d(ln f)/dX at the reference die, per mV, per mV and per nm",
                  f"  forward differences of {_shift_text(DIFFERENCE_STEPS)} (mV, mV, nm)"]
        lines += [f"  {ring.name:<10}" + "".join(f"{value:+14.6e}" for value in row) for ring, row in zip(family.rings, slopes)]
        lines += ["", "S from single runs at twice the family's step, as the recovery steers by it, and its relative "
                  "departure from S above"]
        lines += [f"  {ring.name:<10}" + "".join(f"{value:+14.6e}" for value in row)
                  + "   " + "".join(f"{value:+10.2e}" for value in row / theirs - 1)
                  for ring, row, theirs in zip(family.rings, single_slopes, slopes)]
        lines += ["", "Normalised k = (df/f0) / (dX/dX0), beside the first paper's Table I",
                  f"  {'':10}{'kP':>10}{'kN':>10}{'kL':>10}    paper{'kP':>9}{'kN':>9}{'kL':>9}"]
        lines += [f"  {ring.name:<10}" + "".join(f"{value:+10.4f}" for value in row) + "         "
                  + "".join(f"{value:+9.3f}" for value in theirs) for ring, row, theirs in zip(family.rings, k, paper)]
        lines += ["", "Condition number by equation (5), infinity norm",
                  f"  this k {condition_number(k):.2f}",
                  f"  the paper's Table I for the same three rings {condition_number(paper):.1f}",
                  f"  the paper's Table II for the same set {PAPER_TABLE_II_CONDITION}", ""]

        with Part(engine, "smoothness in the shift", costs):
            smooth = smoothness(family)
        lines += [f"Smoothness of ln f in the shift at the reference die's steps: {SMOOTHNESS_DIES} dies "
                  f"{_shift_text(SMOOTHNESS_STEPS)} (mV, mV, nm) apart along each axis, the RMS residual from a "
                  "quadratic", f"  {'axis':<8}{'frequency':<18}" + "".join(f"{ring.name:>12}" for ring in family.rings)]
        for axis, name in enumerate(("dVthp", "dVthn", "dL")):
            for kind, values in smooth.items():
                lines.append(f"  {name:<8}{kind:<18}" + "".join(f"{value:12.2e}" for value in values[axis]))
        lines.append("")

        with Part(engine, "the domain corners", costs):
            corner_frequencies = family.frequencies_at([model_die(point) for point in domain_corners()])
        lines += ["Oscillation at the eight corners of the domain (step of the reference die's family)",
                  f"  {'dVthp mV':>9}{'dVthn mV':>10}{'dL nm':>8}" + "".join(f"{ring.name + ' MHz':>16}" for ring in family.rings)]
        lines += [f"  {point[0]:+9.0f}{point[1]:+10.0f}{point[2]:+8.0f}" + "".join(f"{value / 1e6:16.6f}" for value in row)
                  for point, row in zip(domain_corners(), corner_frequencies)]
        lines.append("")

        for name in ("tt", "drift_a", "drift_b"):
            truth = found[name].reported()
            with Part(engine, f"recovery at {name}", costs):
                if name not in families:
                    families[name] = Family(engine)
                    measured = prepare(families[name], chip_die(found[name].spice(), f"the chip of corner {name}"), log)
                else:
                    measured = families[name].frequencies_at([chip_die(found[name].spice(), "the chip of corner tt")])[0]
                recovery = recover(measured, families[name].model, slopes_model=families[name].single)
            lines += _recovery_lines(f"Recovery at {name}, chip at {found[name].label()}", recovery, truth, family.rings)
            if name != "tt":
                lines += [f"  steps of this family"] + step_lines(families[name], frequencies)[1:len(RINGS) + 1] + [""]
                with Part(engine, f"+1 % case at {name}", costs):
                    shifted = recover(measured * 1.01, families[name].model,
                                      slopes_model=families[name].single)
                lines += _recovery_lines(f"Recovery at {name} with every chip frequency 1 % high (first paper, "
                                         "Section IV-C), reported without a bound", shifted, truth, family.rings)

        with Part(engine, "recovery at a die of negative dL", costs):
            shift = units.from_reported(TURNOVER_DIE)
            recovery = recover_shift(engine, shift, log)
        lines += _recovery_lines(f"Recovery of a chip at {shift.label()}, where the hd pMOS current has turned over in dL",
                                 recovery, np.array(TURNOVER_DIE), family.rings)

        with Part(engine, f"chip of {OTHER_STAGES} stages at drift_a", costs):
            model_family = families["drift_a"]
            chip = chip_die(found["drift_a"].spice(), f"the chip of corner drift_a, {OTHER_STAGES} stages")
            others = Family(engine, rings=tuple(Ring(kind, OTHER_STAGES) for kind in RINGS))
            for ring, twin in zip(others.rings, model_family.rings):
                others.steps[ring] = model_family.steps[twin]
                others.known[ring] = [(position, value * STAGES / OTHER_STAGES)
                                      for position, value in model_family.known[twin]]
            others.slopes = model_family.slopes
            measured = others.frequencies_at([chip])[0]
            recovery = recover(measured, model_family.model, slopes_model=model_family.single)
        lines += _recovery_lines(f"Recovery at drift_a of a chip whose rings have {OTHER_STAGES} stages, with the "
                                 f"{STAGES}-stage model (the chip in its own ngspice processes at the model's steps)",
                                 recovery, found["drift_a"].reported(), model_family.rings)

        with Part(engine, f"{MISMATCH_SAMPLES} mismatch samples", costs):
            samples = []
            mismatch_models = kit.section("tt_mm")
            for seed in range(FIRST_SEED, FIRST_SEED + MISMATCH_SAMPLES):
                for ring in family.rings:
                    engine.reload(ring, mismatch_models + [f".option seed={seed}"])
                samples.append((seed, family.frequencies_at([reference])[0]))
                log(f"mismatch sample with seed {seed}: {_megahertz(samples[-1][1])} MHz")
        values = np.array([row for _, row in samples])
        sigmas = np.std(values, axis=0, ddof=1) / np.mean(values, axis=0)
        with Part(engine, f"device thresholds at the same {MISMATCH_SAMPLES} seeds", costs):
            thresholds = device_thresholds(session, [seed for seed, _ in samples])
        device_sigmas = np.std(thresholds, axis=0, ddof=1)
        predicted = ring_sigma_from_devices(slopes[0, :2], device_sigmas)
        estimation = estimation_sigma(slopes, sigmas)
        needed = [stages_for(estimation[index]) for index in range(2)]
        lines += [f"Within-die sigma from {MISMATCH_SAMPLES} mismatch samples at the reference die: section tt_mm of the "
                  "combined library (MC_MM_SWITCH=1), one .option seed per sample",
                  f"  {'seed':>6}" + "".join(f"{ring.name + ' MHz':>16}" for ring in family.rings)]
        lines += [f"  {seed:6d}" + "".join(f"{value / 1e6:16.6f}" for value in row) for seed, row in samples]
        lines += [f"  {'mean':>6}" + "".join(f"{value / 1e6:16.6f}" for value in np.mean(values, axis=0)),
                  f"  {'sigma %':>6}" + "".join(f"{100 * value:16.4f}" for value in sigmas), "",
                  f"Sigma of delvto of the kit's own hd-size devices at the same seeds: {device_sigmas[0]:.3f} mV (pMOS), "
                  f"{device_sigmas[1]:.3f} mV (nMOS), mean {np.mean(thresholds[:, 0]):+.3f} and "
                  f"{np.mean(thresholds[:, 1]):+.3f} mV",
                  f"  STD sigma from them and S, each device drawing its own threshold: {100 * predicted:.4f} %, "
                  f"against {100 * sigmas[0]:.4f} % from the ring samples (ratio {sigmas[0] / predicted:.3f})", "",
                  f"Equation (8) with z = S^-1 at the reference die: estimation sigma {estimation[0]:.3f} mV (dVthp), "
                  f"{estimation[1]:.3f} mV (dVthn), {estimation[2]:.3f} nm (dL) at {STAGES} stages",
                  f"  stages for {ESTIMATION_SIGMA_MV:g} mV, with the random sigma falling as 1/sqrt(stages): "
                  f"{needed[0]:.0f} (dVthp), {needed[1]:.0f} (dVthn), so {math.ceil(max(needed))}; "
                  f"the first paper (Section V-E) gives {PAPER_STAGES}", ""]
    lines += ["Runs and ngspice CPU seconds, by part"]
    lines += [f"  {name}: {runs} runs, {cpu:.0f} s CPU, {wall:.0f} s wall" for name, runs, cpu, wall in costs]
    lines.append("  CPU seconds in runs by ring: " + ", ".join(f"{ring.name} {seconds:.0f}"
                                                              for ring, seconds in engine.ring_cpu.items()))
    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
