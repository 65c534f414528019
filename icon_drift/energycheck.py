import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize, field, kit, units
from .characterize import ENERGY, Engine, FamilyError, energy_bound
from .limits import Transcript, UsageError, corners
from .spice import SpiceError
from .surrogate import Store, SurrogateError
from .train import family_name, key

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "build" / "sample" / "surrogate.npz"

# the second simulation's step as a share of the family's stored one, so that
# the step's own error stays far below the bound the prediction is held to
STEP_SHARE = 1 / 4


class EnergyCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Target:
    """One family of a surrogate: an arc and side state on its cell's grid, in seconds and farads."""

    cell: str
    pin: str
    sense: str
    state: tuple
    index: int
    fraction: float
    slews: tuple
    loads: tuple

    @property
    def name(self):
        return family_name(self.cell, self.pin, self.sense, self.index)


@dataclass(frozen=True)
class Verdict:
    """The worst energy point of one family at one corner."""

    family: str
    corner: str
    ratio: float
    table: str
    slew: float
    load: float
    predicted: float
    simulated: float
    points: int
    runs: int
    fraction: float

    def where(self):
        return (f"{self.table} at {self.slew * 1e9:.4g} ns and {self.load * 1e15:.4g} fF "
                f"(surrogate {self.predicted * 1e15:.3f} fJ, ngspice {self.simulated * 1e15:.3f} fJ)")

    def line(self):
        return (f"{self.corner}: {self.family} worst {self.ratio:.3f} of the bound in {self.where()}, "
                f"{self.points} table points from {self.runs} runs at {share(self.fraction)} of the time scale"
                + (", a miss" if self.ratio > 1.0 else ""))


def share(fraction):
    inverse = 1 / fraction
    return f"1/{round(inverse)}" if abs(inverse - round(inverse)) < 1e-9 else f"{fraction:.4g}"


def ratios(predicted, simulated):
    """|predicted - simulated| over 5 % of the simulated value or 1 fJ, whichever is larger, point by point."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape:
        raise EnergyCheckError(f"a predicted table of shape {predicted.shape} against a simulated one of "
                               f"shape {simulated.shape}")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(simulated))):
        raise EnergyCheckError("a predicted or simulated energy is not a finite number")
    bounds = energy_bound(simulated)
    return np.abs(predicted - simulated) / bounds


def worst_point(table_ratios):
    """The largest ratio, its table and grid index. A tie keeps the first table in ENERGY order
    and the first point in row order."""
    best = None
    for table in ENERGY:
        found = np.asarray(table_ratios[table])
        if found.size == 0:
            continue
        index = int(np.argmax(found))
        value = float(found.ravel()[index])
        if best is None or value > best[0]:
            best = (value, table, np.unravel_index(index, found.shape))
    if best is None:
        raise EnergyCheckError("no energy point was judged")
    return best


def worst_of(verdicts):
    """The verdict with the largest ratio. A tie keeps the first by family and corner name."""
    if not verdicts:
        raise EnergyCheckError("no family was judged")
    for verdict in verdicts:
        if verdict.points == 0:
            raise EnergyCheckError(f"{verdict.family} at {verdict.corner} judged no point")
    ordered = sorted(verdicts, key=lambda verdict: (verdict.family, verdict.corner))
    return max(ordered, key=lambda verdict: verdict.ratio)


def chosen_cells(store, wanted=None):
    found = store.meta.get("cells")
    if not isinstance(found, dict) or not found:
        raise EnergyCheckError("the surrogate holds no cell")
    if not wanted:
        return sorted(found)
    cells = [kit.full_name(cell) for cell in wanted]
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise EnergyCheckError(f"the surrogate holds no cell {', '.join(missing)}")
    return cells


def chosen_corners(names=None):
    """The locked corners by name, every one of them unless named."""
    found = corners()
    if not names:
        return found
    unknown = [name for name in names if name not in found]
    if unknown:
        raise EnergyCheckError(f"no corner {', '.join(unknown)} in the locked limits, which have {', '.join(found)}")
    return {name: found[name] for name in names}


def stored_fraction(families, name):
    entry = families.get(name) if isinstance(families, dict) else None
    fraction = entry.get("fraction") if isinstance(entry, dict) else None
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)):
        raise EnergyCheckError(f"{name}: the surrogate stores no step fraction for the family")
    if not math.isfinite(fraction) or fraction <= 0:
        raise EnergyCheckError(f"{name}: the stored step fraction {fraction!r} is not a positive number")
    return float(fraction)


def plan(store, cells):
    """Every family of the cells, each with its grid and stored step, checked before any run."""
    targets = []
    for cell in cells:
        meta = store.meta["cells"][cell]
        try:
            slews = tuple(float(value) * 1e-9 for value in meta["index_1_ns"])
            loads = tuple(float(value) * 1e-12 for value in meta["index_2_pf"])
            arcs = [(arc["pin"], arc["sense"], [tuple(tuple(pair) for pair in state) for state in arc["states"]])
                    for arc in meta["arcs"]]
        except (KeyError, TypeError, ValueError) as error:
            raise EnergyCheckError(f"{cell}: the surrogate's description of the cell is garbled ({error!r})") from None
        if not arcs:
            raise EnergyCheckError(f"{cell}: the surrogate holds no arc of the cell")
        for pin, sense, states in arcs:
            for index, state in enumerate(states):
                name = family_name(cell, pin, sense, index)
                fraction = stored_fraction(meta.get("families"), name)
                if not slews or not loads:
                    raise EnergyCheckError(f"{name}: the grid holds no point to judge")
                shape = (field.TERMS, len(slews), len(loads))
                for table in ENERGY:
                    coefficients = store.arrays.get(key(cell, pin, sense, index, table))
                    if coefficients is None:
                        raise EnergyCheckError(f"{name}: the surrogate has no {table} field")
                    if coefficients.shape != shape:
                        raise EnergyCheckError(f"{name}: the {table} field has shape {coefficients.shape}, "
                                               f"not {shape}")
                targets.append(Target(cell, pin, sense, state, index, fraction, slews, loads))
    return targets


def judge(engine, store, target, corner, shift):
    """The family's predicted rise_power and fall_power tables against ngspice at one corner.

    The second simulation runs every point of the family's grid at a quarter of
    the family's stored step fraction."""
    family = characterize.comparison(target.cell, target.pin, target.sense, target.state, target.index, shift,
                                     target.slews, target.loads)
    fraction = target.fraction * STEP_SHARE
    results, error = engine.pulses(target.sense, family.runs, fraction)
    if error is not None:
        raise EnergyCheckError(f"{target.name} at {corner}: {error}")
    points = [run[0] for run in family.runs]
    missing = [point for point in points if point not in results]
    if missing:
        raise EnergyCheckError(f"{target.name} at {corner}: the engine returned no result for "
                               f"{missing[0].describe()}")
    shape = (len(target.slews), len(target.loads))
    tables = {}
    for table in ENERGY:
        simulated = np.array([results[point][table] for point in points], dtype=float).reshape(shape)
        predicted = field.predict(store.arrays[key(target.cell, target.pin, target.sense, target.index, table)],
                                  shift.reported())
        try:
            tables[table] = (predicted, simulated, ratios(predicted, simulated))
        except EnergyCheckError as failure:
            raise EnergyCheckError(f"{target.name} at {corner} {table}: {failure}") from None
    judged = sum(found.size for _, _, found in tables.values())
    if judged == 0:
        raise EnergyCheckError(f"{target.name} at {corner} judged no point")
    ratio, table, (i, j) = worst_point({name: found for name, (_, _, found) in tables.items()})
    predicted, simulated, _ = tables[table]
    return Verdict(target.name, corner, ratio, table, target.slews[i], target.loads[j],
                   float(predicted[i, j]), float(simulated[i, j]), judged, len(points), fraction)


def check(engine, store, targets, shifts, log):
    """Every family at every corner, cell by cell so that the engine keeps each cell's pool."""
    verdicts = []
    for cell in dict.fromkeys(target.cell for target in targets):
        for corner, shift in shifts.items():
            for target in targets:
                if target.cell != cell:
                    continue
                verdict = judge(engine, store, target, corner, shift)
                log(verdict.line())
                verdicts.append(verdict)
    return verdicts


def write_report(path, argv, surrogate, lines):
    report = Path(path)
    report.parent.mkdir(parents=True, exist_ok=True)
    source = Path(surrogate).resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    report.write_text(f"Written by icon-drift energy-check {' '.join(argv)} from {source}.\n"
                      + "\n".join(lines) + "\n")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="icon-drift energy-check")
    parser.add_argument("--surrogate", default=str(SAMPLE))
    parser.add_argument("--cells", nargs="+", help="check only these cells (default: every cell of the surrogate)")
    parser.add_argument("--corner", action="append", help="a corner of the locked limits (default: every one)")
    parser.add_argument("--processes", type=int)
    parser.add_argument("--report", help="write the printed lines to this file")
    args = parser.parse_args(argv)
    log = Transcript()
    try:
        if args.processes is not None and args.processes < 1:
            raise EnergyCheckError(f"--processes must be at least 1, not {args.processes}")
        store = Store.load(args.surrogate)
        cells = chosen_cells(store, args.cells)
        shifts = chosen_corners(args.corner)
        targets = plan(store, cells)
        with Engine(cells, ROOT / "build", args.processes) as engine:
            verdicts = check(engine, store, targets, shifts, log)
        worst = worst_of(verdicts)
        log(f"energy check: worst {worst.ratio:.4f} of the bound at {worst.corner} in {worst.family} "
            f"{worst.where()}")
        if args.report:
            write_report(args.report, argv, args.surrogate, log.lines)
    except (EnergyCheckError, UsageError, SurrogateError, SpiceError, FamilyError, units.ShiftError, kit.KitError,
            OSError) as error:
        print(f"energy check failed: {error}", file=sys.stderr)
        return 1
    return 0 if worst.ratio <= 1.0 else 1
