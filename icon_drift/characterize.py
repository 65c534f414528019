import multiprocessing
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spice import SpiceError
from .testbench import SETTLE_OHMS, TEMPERATURE, VDD, Bench, Point, conditions, settle_resistance

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
TIMING = TABLES[:4]
ENERGY = TABLES[4:]

# a family's maximum step starts at this fraction of each point's time scale
FIRST_FRACTION = 1 / 16
# nor2_4 at drift_a still moved 1.09 fiftieths of the bound between 1/256 and 1/512
HALVINGS = 6
ARC_ERROR_PCT = 5.0
ARC_ERROR_PS = 2.0

# the project's own energy bound, and the share of it that a halving may move.
# Gear wanders 0.04 to 0.34 fJ per halving on nor2_4 A into 251.8 fF, so a
# fiftieth of the bound, as for timing, never converges there.
ENERGY_ERROR_PCT = 5.0
ENERGY_ERROR_FJ = 1.0
ENERGY_SHARE = 1 / 2
TIMING_SHARE = 1 / 50


class FamilyError(RuntimeError):
    pass


def bound(value):
    """5 % or 2 ps, whichever is larger, in seconds, for a value or an array of them."""
    return np.maximum(ARC_ERROR_PCT / 100 * np.abs(value), ARC_ERROR_PS * 1e-12)


def energy_bound(value):
    """5 % or 1 fJ, whichever is larger, in joules, for a value or an array of them."""
    return np.maximum(ENERGY_ERROR_PCT / 100 * np.abs(value), ENERGY_ERROR_FJ * 1e-15)


def step_moves(coarse, fine, keys):
    """The largest move between two steps over the runs `keys`, as a share of the
    share of the bound that a halving may take: below 1 the step has converged.

    Timing may move a fiftieth of 5 % or 2 ps, energy half of 5 % or 1 fJ."""
    worst = 0.0
    for key in keys:
        for name in TIMING:
            moved = abs(fine[key][name] - coarse[key][name]) / bound(fine[key][name]) / TIMING_SHARE
            worst = max(worst, moved)
        for name in ENERGY:
            moved = abs(fine[key][name] - coarse[key][name]) / energy_bound(fine[key][name]) / ENERGY_SHARE
            worst = max(worst, moved)
    return worst


def tables_of(results):
    return {
        "cell_rise": results["rise"]["delay"],
        "cell_fall": results["fall"]["delay"],
        "rise_transition": results["rise"]["transition"],
        "fall_transition": results["fall"]["transition"],
        "rise_power": results["rise"]["energy"],
        "fall_power": results["fall"]["energy"],
        "rise_charge": results["rise"]["charge"],
        "fall_charge": results["fall"]["charge"],
    }


@dataclass
class Family:
    """Every run that enters one fit or one comparison, at one step fraction."""

    name: str
    sense: str
    runs: list
    hardest: tuple
    fraction: float = 0.0
    counts: dict = field(default_factory=dict)


_bench = None


def _start_worker(cells, build, counter, models, netlist_files, temperature, supply, settle_ohms):
    global _bench
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    # the engine's process id keeps two jobs that share a build folder out of each other's decks
    folder = Path(build) / "runs" / f"{os.getppid()}-worker-{number}"
    _bench = Bench(cells, folder, models, netlist_files, temperature=temperature, supply=supply,
                   settle_ohms=settle_ohms).open()


def _run_chunk(task):
    fraction, sense, runs = task
    out = []
    for key, point, shift in runs:
        try:
            out.append((key, tables_of(_bench.pulse(point, shift, fraction, sense))))
        except SpiceError as error:
            return ("error", f"{error} ({sense}) at shift {shift.label()}")
    return ("ok", out)


def _run_leakage(task):
    cell, runs = task
    out = []
    for key, assignment, shift in runs:
        try:
            out.append((key, _bench.leakage(cell, dict(assignment), shift)))
        except SpiceError as error:
            return ("error", f"{error} at shift {shift.label()}")
    return ("ok", out)


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Engine:
    """A pool of worker sessions, each with its own run folder and deck.

    The pool serves one cell at a time and is replaced when a job needs another,
    because a libngspice session that loads a second deck grows slower with every
    load."""

    def __init__(self, cells, build, processes=None, models=None, netlist_files=None, *,
                 temperature=TEMPERATURE, supply=VDD, settle_ohms=SETTLE_OHMS):
        self.processes = processes or workers()
        self.settle_ohms = settle_resistance(settle_ohms)
        self.cells = list(cells)
        self.build = str(build)
        self.models = models
        self.netlist_files = netlist_files

        # checked here, since a pool whose worker start-up raises starts workers without end
        self.temperature, self.supply = conditions(temperature, supply)
        self.context = multiprocessing.get_context("spawn")
        self.counter = self.context.Value("i", 0)
        self.cell = None
        self._pool = None
        self.pools = 0
        self.runs = 0
        os.environ["OMP_NUM_THREADS"] = "1"

    def pool(self, cell):
        if cell not in self.cells:
            raise FamilyError(f"{cell} is not among the engine's cells {self.cells}")
        if cell != self.cell:
            self._stop()
            self._pool = self.context.Pool(self.processes, _start_worker,
                                           ([cell], self.build, self.counter, self.models, self.netlist_files,
                                            self.temperature, self.supply, self.settle_ohms))
            self.cell = cell
            self.pools += 1
        return self._pool

    def _stop(self):
        if self._pool is not None:
            self._pool.terminate()
            self._pool.join()
        self._pool = None
        self.cell = None

    def close(self):
        self._stop()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self._stop()

    def _chunks(self, runs, size=None):
        size = size or max(1, min(24, len(runs) // (2 * self.processes) + 1))
        return [runs[i:i + size] for i in range(0, len(runs), size)]

    def pulses(self, sense, runs, fraction):
        """Results of every run, or the first error message."""
        tasks = [(fraction, sense, chunk) for chunk in self._chunks(runs)]
        cells = {point.cell for _, point, _ in runs}
        if len(cells) != 1:
            raise FamilyError(f"a batch of runs must hold one cell, not {sorted(cells)}")
        results = {}
        for status, payload in self.pool(cells.pop()).imap_unordered(_run_chunk, tasks):
            if status == "error":
                return None, payload
            results.update(payload)
        self.runs += len(runs)
        return results, None

    def converge(self, family):
        """The family's step fraction: halved until halving it again moves every
        delay and transition at the family's corner points by less than a fiftieth
        of the bound, and every energy by less than half of its own bound."""
        runs = list(family.hardest)
        fraction = FIRST_FRACTION
        previous, error = self.pulses(family.sense, runs, fraction)
        count = len(runs)
        for _ in range(HALVINGS):
            if error:
                raise FamilyError(f"{family.name}: convergence run failed: {error}")
            finer, error = self.pulses(family.sense, runs, fraction / 2)
            count += len(runs)
            if error:
                raise FamilyError(f"{family.name}: convergence run failed: {error}")
            moved = step_moves(previous, finer, [key for key, _, _ in runs])
            if moved < 1:
                family.counts["convergence"] = count
                return fraction
            fraction /= 2
            previous = finer
        raise FamilyError(f"{family.name}: the step did not converge after {HALVINGS} halvings "
                          f"(last move {moved:.2f} of what a halving may move)")

    def family(self, family):
        """Run a family at its converged step, and halve the step while halving it moves the tightest points.

        The step test runs at the grid's corners. At a slow input the delay can pass through zero
        inside the grid, where the bound is at its 2 ps floor while the step is a share of the slow
        ramp, so the whole family is halved again until its tightest points hold the step test too."""
        family.fraction = self.converge(family)
        results = self._run(family)
        for _ in range(HALVINGS):
            chosen = tightest(family.runs, results)
            finer, error = self.pulses(family.sense, chosen, family.fraction / 2)
            family.counts["tightest"] = family.counts.get("tightest", 0) + len(chosen)
            if error:
                raise FamilyError(f"{family.name}: step test at the tightest points failed: {error}")
            moved = step_moves(results, finer, [key for key, _, _ in chosen])
            if moved < 1:
                return results
            family.fraction /= 2
            results = self._run(family)
        raise FamilyError(f"{family.name}: the step did not converge at the tightest points after {HALVINGS} "
                          f"halvings (last move {moved:.2f} of what a halving may move)")

    def _run(self, family):
        """Every run of a family at its step. A failure reruns it once at half the step."""
        results, error = self.pulses(family.sense, family.runs, family.fraction)
        family.counts["runs"] = family.counts.get("runs", 0) + len(family.runs)
        if error is None:
            return results
        family.fraction /= 2
        family.counts["retry"] = family.counts.get("retry", 0) + len(family.runs)
        results, second = self.pulses(family.sense, family.runs, family.fraction)
        if second is not None:
            raise FamilyError(f"{family.name}: failed at the step and again at half of it: {second}")
        return results

    def leakage(self, cell, runs):
        tasks = [(cell, chunk) for chunk in self._chunks(runs)]
        results = {}
        for status, payload in self.pool(cell).imap_unordered(_run_leakage, tasks):
            if status == "error":
                raise FamilyError(f"{cell} leakage: {payload}")
            results.update(payload)
        self.runs += len(runs)
        return results


def tightest(runs, results):
    """For every delay and transition table and every input slew, the run whose value is nearest zero."""
    chosen = {}
    for table in TIMING:
        rows = {}
        for run in runs:
            key, point = run[0], run[1]
            value = abs(results[key][table])
            if point.slew not in rows or value < rows[point.slew][0]:
                rows[point.slew] = (value, run)
        for _, run in rows.values():
            chosen[run[0]] = run
    return list(chosen.values())


def hardest(points, shift):
    """The four corners of a family's grid, at one shift, as runs keyed by point.

    The smallest slew and load is where the 2 ps floor of the bound is tightest;
    the other corners hold the sharpest edge for a slow input and the slowest edges."""
    slews = sorted({point.slew for point in points})
    loads = sorted({point.load for point in points})
    corners = {(slews[i], loads[j]) for i in (0, -1) for j in (0, -1)}
    chosen = [point for point in points if (point.slew, point.load) in corners]
    return [(("corner", point), point, shift) for point in chosen]


def comparison(cell, pin, sense, state, state_index, shift, slews, loads):
    """One arc and side state simulated over the whole grid at one shift, as a family."""
    points = [Point(cell, pin, state, float(s), float(l)) for s in slews for l in loads]
    name = f"{cell} {pin} {sense} state {state_index} at {shift.label()}"
    return Family(name, sense, [(p, p, shift) for p in points], hardest(points, shift))
