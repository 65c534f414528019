import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import characterize, design, field, kit, kitlib, libfile, study, train, units
from .characterize import Engine, FamilyError
from .kitcheck import KitCheckError, read_environment, requested_shift
from .limits import corners
from .spice import SpiceError
from .surrogate import Store, SurrogateError
from .testbench import TEMPERATURE, THRESHOLDS, VDD, Switch

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_4", "sky130_fd_sc_hd__a21oi_2",
         "sky130_fd_sc_hd__o22ai_1")

# t50(second) - t50(first), 10 ps apart where both inputs move together and the
# delay bends at zero, wider where it settles to the single-input delay
SKEWS_PS = (-300, -230, -170, -130, -100, -80, -60, -40, -30, -20, -10, 0,
            10, 20, 30, 40, 60, 80, 100, 130, 170, 230, 300)

# the third slew and third load of the kit's index grid, which every refined grid holds
CONDITION_INDEX = 2

RULES = {
    "earlier": "the output switches on the first arrival, towards the controlling value, "
               "so the delay runs from the earlier input",
    "later": "the output switches on the last arrival, away from the controlling value, "
             "so the delay runs from the later input",
}
TITLE = "icon-drift multiple-input switching sidecar, format 1"
COLUMNS = "cell first second side edge output reference skew_ps delay_ps"


class MisError(RuntimeError):
    pass


class SidecarError(MisError):
    pass


@dataclass(frozen=True)
class Pair:
    """Two inputs of a cell that switch its output together, with one edge and one side state."""

    cell: str
    first: str
    second: str
    side: tuple
    edge: str
    output_edge: str
    reference: str

    @property
    def side_text(self):
        return ",".join(f"{pin}={value}" for pin, value in self.side) or "none"

    @property
    def label(self):
        return f"{self.cell} {self.first} {self.second} {self.edge} side {self.side_text}"

    @property
    def key(self):
        return train.key(self.cell, "mis", self.first, self.second, self.side_text, self.edge)

    def point(self, skew, slew, load):
        return Switch(self.cell, self.first, self.second, self.side, self.edge, self.output_edge,
                      self.reference, float(skew), float(slew), float(load))


def pairs(kit_cell):
    """Every pair of inputs, edge and side state under which the two inputs switch the output together.

    Where either input alone already switches it, the output follows the first
    arrival. Where neither alone does, it follows the last. A pair in which only
    one of the two moves the output is no multiple-input switching case and is left out."""
    output = kit_cell.outputs[0]
    function = arcs_module.Function(output.function)
    unknown = [name for name in function.variables if name not in kit_cell.inputs]
    if unknown:
        raise MisError(f"{kit_cell.name}: {output.function!r} names {unknown}, not inputs")
    found = []
    for first, second in itertools.combinations(kit_cell.inputs, 2):
        sides = [pin for pin in kit_cell.inputs if pin not in (first, second)]
        for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
            for values in itertools.product((0, 1), repeat=len(sides)):
                side = tuple(zip(sides, values))

                def value(a, b):
                    return function.evaluate({**dict(side), first: a, second: b})
                start, end = value(before, before), value(after, after)
                if start == end:
                    continue
                alone = (value(after, before), value(before, after))
                if alone == (end, end):
                    reference = "earlier"
                elif alone == (start, start):
                    reference = "later"
                else:
                    continue
                found.append(Pair(kit_cell.name, first, second, side, edge, "rise" if end else "fall", reference))
    return found


def condition(kit_cell):
    """The slew and load of a cell's sweep, in seconds and farads."""
    if len(kit_cell.slews) <= CONDITION_INDEX or len(kit_cell.loads) <= CONDITION_INDEX:
        raise MisError(f"{kit_cell.name}: the kit grid has fewer than {CONDITION_INDEX + 1} slews or loads")
    return kit_cell.slews[CONDITION_INDEX] * 1e-9, kit_cell.loads[CONDITION_INDEX] * 1e-12


def ratio(table, simulated):
    """|table - simulated| over 5 % or 2 ps, whichever is larger, entry by entry, in seconds."""
    table = np.asarray(table, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(simulated), characterize.ARC_ERROR_PS * 1e-12)
    return np.abs(table - simulated) / bound


def worst_entry(ratios):
    """The name with the largest ratio. A tie goes to the first name in sorted order."""
    if not ratios:
        raise MisError("no sidecar entry was judged")
    for name, value in ratios.items():
        if not math.isfinite(value):
            raise MisError(f"{name}: the ratio is not a finite number")
    return max(sorted(ratios), key=lambda name: ratios[name])


def _run_switches(task):
    fraction, runs = task
    # the worker's bench, which the engine's pool start-up opened in this process
    bench = characterize._bench
    out = []
    for key, point, shift in runs:
        try:
            out.append((key, bench.switch(point, shift, fraction)))
        except SpiceError as error:
            return ("error", f"{error} at shift {shift.label()}")
    return ("ok", out)


class SkewEngine(Engine):
    """The engine's pool of workers, running multiple-input switching transients."""

    def switches(self, runs, fraction):
        """Results of every run, or the first error message."""
        cells = {point.cell for _, point, _ in runs}
        if len(cells) != 1:
            raise FamilyError(f"a batch of runs must hold one cell, not {sorted(cells)}")
        tasks = [(fraction, chunk) for chunk in self._chunks(runs)]
        results = {}
        for status, payload in self.pool(cells.pop()).imap_unordered(_run_switches, tasks):
            if status == "error":
                return None, payload
            results.update(payload)
        self.runs += len(runs)
        return results, None

    def converge(self, name, points, shift):
        """The step fraction of one sweep, halved until halving it again moves every
        delay of the sweep by less than a fiftieth of the bound, and the runs it took."""
        runs = [(point, point, shift) for point in points]
        fraction = characterize.FIRST_FRACTION
        previous, error = self.switches(runs, fraction)
        count = len(runs)
        moved = math.inf
        for _ in range(characterize.HALVINGS):
            if error:
                raise FamilyError(f"{name}: convergence run failed: {error}")
            finer, error = self.switches(runs, fraction / 2)
            count += len(runs)
            if error:
                raise FamilyError(f"{name}: convergence run failed: {error}")
            moved = max(abs(finer[p]["delay"] - previous[p]["delay"]) / characterize.bound(finer[p]["delay"])
                        for p in points)
            if moved < 1 / 50:
                return fraction, count
            fraction /= 2
            previous = finer
        raise FamilyError(f"{name}: the step did not converge after {characterize.HALVINGS} halvings "
                          f"(last move {moved * 50:.2f} fiftieths of the bound)")

    def sweep(self, name, points, shift):
        """Delays of one sweep at one shift, at its converged step. A failed run reruns
        the sweep once at half the step."""
        fraction, count = self.converge(name, points, shift)
        runs = [(point, point, shift) for point in points]
        results, error = self.switches(runs, fraction)
        count += len(runs)
        if error is not None:
            fraction /= 2
            results, second = self.switches(runs, fraction)
            count += len(runs)
            if second is not None:
                raise FamilyError(f"{name}: failed at the step ({error}) and again at half of it: {second}")
        return np.array([results[point]["delay"] for point in points]), fraction, count


class SkewFamily(train.FitFamily):
    """The fit runs of one sweep: every skew point at the reference die, the fit shifts and the checks."""

    tables = ("delay",)
    timing = ("delay",)

    def simulate(self, shifts, fraction):
        runs = [((design.key_of(shift), point), point, units.from_reported(shift))
                for shift in shifts for point in self.points]
        results, error = self.engine.switches(runs, fraction)
        if error is not None:
            raise train.RunFailed(error)
        return {design.key_of(shift): {"delay": np.array([results[(design.key_of(shift), point)]["delay"]
                                                          for point in self.points])}
                for shift in shifts}


def new_store(command, design_shifts):
    return Store({"generator": command, "vdd": VDD, "temperature": TEMPERATURE, "terms": field.NAMES,
                  "design_mv_mv_um": train.to_file(design_shifts), "skews_ps": list(SKEWS_PS),
                  "thresholds": dict(THRESHOLDS), "cells": {}, "runs": {}}, {})


def train_cell(engine, store, cell, design_shifts, checks=True, log=print):
    """Fit every skew point of every sweep of one cell on the design, with the checks and additions."""
    name = kit.full_name(cell)
    kit_cell = kitlib.read_cell(name)
    slew, load = condition(kit_cell)
    skews = np.array(store.meta["skews_ps"], dtype=float) * 1e-12
    cell_meta = {"slew_ns": slew * 1e9, "load_pf": load * 1e12, "inputs": list(kit_cell.inputs),
                 "output": kit_cell.outputs[0].name, "function": kit_cell.outputs[0].function,
                 "families": {}, "misses": []}
    store.meta["cells"][name] = cell_meta
    found = pairs(kit_cell)
    if not found:
        raise MisError(f"{name}: no two inputs switch the output together")
    for pair in found:
        started = time.time()
        points = [pair.point(skew, slew, load) for skew in skews]
        family = SkewFamily(engine, pair.label, None, points, (len(points),))
        fraction, convergence = engine.converge(pair.label, points, units.Shift())
        family.counts["convergence"] = convergence
        _, coefficients, record = family.run(list(np.asarray(design_shifts, float)), fraction, checks)
        store.arrays[pair.key] = coefficients["delay"]
        cell_meta["families"][pair.label] = {
            "first": pair.first, "second": pair.second, "side": [list(item) for item in pair.side],
            "edge": pair.edge, "output_edge": pair.output_edge, "reference": pair.reference,
            "fit_shifts_mv_mv_um": train.to_file(record["fit_shifts"]),
            "fraction": record["fraction"],
            "condition": round(record["condition"], 4),
            "additions": [{"shift": list(map(float, a["shift"])), "ratio": round(a["ratio"], 4)}
                          for a in record["additions"]],
            "checks": [{"shift": c["shift"], "ratio": round(c["ratio"], 4),
                        "skew_ps": float(store.meta["skews_ps"][c["index"][0]])} for c in record["checks"]],
            "runs_per_point": family.counts["runs"] // len(points),
        }
        for check in cell_meta["families"][pair.label]["checks"]:
            if check["ratio"] > 1.0:
                cell_meta["misses"].append({"family": pair.label, **check})
        counts = dict(family.counts)
        counts["fraction"] = record["fraction"]
        counts["seconds"] = round(time.time() - started, 1)
        store.meta["runs"][pair.label] = counts
        worst = max((c["ratio"] for c in record["checks"]), default=None)
        log(f"{pair.label}: {counts}, {len(record['additions'])} additions"
            + (f", worst check {worst:.3f} of the bound" if worst is not None else ""))
    return cell_meta


def train_cells(engine, cells, design_shifts, command, checks=True, log=print):
    store = new_store(command, design_shifts)
    for cell in cells:
        train_cell(engine, store, cell, design_shifts, checks, log)
    store.meta["total_runs"] = engine.runs
    return store


def stored_pairs(store, cell):
    meta = store.meta["cells"][cell]
    return [Pair(cell, family["first"], family["second"], tuple((pin, int(value)) for pin, value in family["side"]),
                 family["edge"], family["output_edge"], family["reference"])
            for family in meta["families"].values()]


def predict(store, shift, cells=None, log=print):
    """Delays over the skew grid at a shift, in seconds, by pair. A family whose
    final checks missed the bound is left out and named."""
    units.check_domain(shift)
    found = {}
    for cell in cells or sorted(store.meta["cells"]):
        if cell not in store.meta["cells"]:
            raise MisError(f"the MIS surrogate holds no cell {cell}")
        missed = {miss["family"] for miss in store.meta["cells"][cell]["misses"]}
        for pair in stored_pairs(store, cell):
            if pair.label in missed:
                log(f"left out: {pair.label} missed a check by more than the bound")
                continue
            try:
                coefficients = store.arrays[pair.key]
            except KeyError:
                raise MisError(f"the MIS surrogate has no entry {pair.key}") from None
            found[pair] = np.asarray(field.predict(coefficients, shift.reported()), dtype=float)
    return found


def sidecar_text(store, shift, library_name, command, source, cells=None, log=print):
    delays = predict(store, shift, cells, log)
    if not delays:
        raise MisError(f"no sweep is left to write for {shift.label()}")
    kitlib.read_header().check()
    skews = store.meta["skews_ps"]
    named = sorted({pair.cell for pair in delays})
    thresholds = store.meta["thresholds"]
    lines = [
        TITLE,
        f"generator {command}",
        f"source {source}, made by {store.meta.get('generator', 'an unknown command')}",
        f"library {library_name}",
        f"shift dvthp_mv {shift.dvthp_mv:.6g} dvthn_mv {shift.dvthn_mv:.6g} dl_nm {shift.dl_nm:.6g}",
        f"conditions vdd_v {store.meta['vdd']:g} temperature_c {store.meta['temperature']:g}",
        f"thresholds delay_pct {100 * thresholds['delay']:g} slew_lower_pct {100 * thresholds['slew_lower']:g} "
        f"slew_upper_pct {100 * thresholds['slew_upper']:g}",
        "skew t50(second) - t50(first) in ps, both inputs taking the edge, side inputs held",
        f"rule earlier {RULES['earlier']}",
        f"rule later {RULES['later']}",
        "skews_ps " + " ".join(f"{skew:g}" for skew in skews),
    ]
    for cell in named:
        meta = store.meta["cells"][cell]
        lines.append(f"cell {cell} slew_ns {meta['slew_ns']:.9g} load_pf {meta['load_pf']:.9g}")
    lines.append(f"columns {COLUMNS}")
    rows = 0
    for pair in sorted(delays, key=lambda pair: pair.label):
        values = delays[pair]
        for skew, delay in zip(skews, values):
            lines.append(f"{pair.cell} {pair.first} {pair.second} {pair.side_text} {pair.edge} {pair.output_edge} "
                         f"{pair.reference} {skew:g} {delay * 1e12:.4f}")
            rows += 1
    lines.append(f"end {rows}")
    return "\n".join(lines) + "\n"


def write_sidecar(path, store, shift, library_name, command, source, cells=None, log=print):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sidecar_text(store, shift, library_name, command, source, cells, log))
    return path


@dataclass
class Sidecar:
    path: Path
    library: str
    shift: units.Shift
    supply: float
    temperature: float
    thresholds: dict
    skews_ps: tuple
    conditions: dict
    entries: dict


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SIDE = re.compile(r"none|[A-Za-z_][A-Za-z0-9_]*=[01](?:,[A-Za-z_][A-Za-z0-9_]*=[01])*")


def _numbers(text, names, where):
    """Values of 'name number name number ...', in the order given."""
    parts = text.split()
    if len(parts) != 2 * len(names) or parts[0::2] != list(names):
        raise SidecarError(f"{where}: expected {' '.join(name + ' N' for name in names)}, found {text!r}")
    values = []
    for part in parts[1::2]:
        if not re.fullmatch(_NUMBER, part) or not math.isfinite(float(part)):
            raise SidecarError(f"{where}: {part!r} is not a finite number")
        values.append(float(part))
    return values


def read_sidecar(path):
    """A sidecar, every line accounted for. A garbled or truncated file fails with the line that broke it."""
    path = Path(path)
    if not path.is_file():
        raise SidecarError(f"no MIS sidecar at {path}; run icon-drift mis")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SidecarError(f"{path} cannot be read: {error}") from None
    head = ["title", "generator", "source", "library", "shift", "conditions", "thresholds", "skew",
            "rule earlier", "rule later", "skews_ps"]
    if len(lines) < len(head) + 3:
        raise SidecarError(f"{path} is truncated: {len(lines)} lines")
    if lines[0] != TITLE:
        raise SidecarError(f"{path}:1: not an MIS sidecar of format 1: {lines[0]!r}")
    for number, key in enumerate(head[1:], 2):
        if not lines[number - 1].startswith(key + " "):
            raise SidecarError(f"{path}:{number}: expected '{key} ...', found {lines[number - 1]!r}")

    def rest(number):
        return lines[number - 1].split(" ", 1)[1] if " " in lines[number - 1] else ""
    library = rest(4).strip()
    if not re.fullmatch(r"[A-Za-z0-9_]+", library):
        raise SidecarError(f"{path}:4: {library!r} is not a library name")
    shift_values = _numbers(rest(5), ("dvthp_mv", "dvthn_mv", "dl_nm"), f"{path}:5")
    try:
        shift = units.check_domain(units.from_reported(shift_values))
    except units.ShiftError as error:
        raise SidecarError(f"{path}:5: {error}") from None
    supply, temperature = _numbers(rest(6), ("vdd_v", "temperature_c"), f"{path}:6")
    delay, lower, upper = _numbers(rest(7), ("delay_pct", "slew_lower_pct", "slew_upper_pct"), f"{path}:7")
    for number, rule in ((9, "earlier"), (10, "later")):
        if rest(number) != f"{rule} {RULES[rule]}":
            raise SidecarError(f"{path}:{number}: the {rule} rule reads {rest(number)!r}")
    skew_parts = rest(11).split()
    if not skew_parts or not all(re.fullmatch(_NUMBER, part) for part in skew_parts):
        raise SidecarError(f"{path}:11: the skew grid is not a list of numbers: {rest(11)!r}")
    skews = tuple(float(part) for part in skew_parts)
    if list(skews) != sorted(set(skews)):
        raise SidecarError(f"{path}:11: the skew grid does not rise strictly")

    conditions = {}
    number = len(head) + 1
    while number <= len(lines) and lines[number - 1].startswith("cell "):
        parts = lines[number - 1].split()
        if len(parts) != 6:
            raise SidecarError(f"{path}:{number}: expected 'cell NAME slew_ns N load_pf N', found "
                               f"{lines[number - 1]!r}")
        slew, load = _numbers(" ".join(parts[2:]), ("slew_ns", "load_pf"), f"{path}:{number}")
        if slew <= 0 or load <= 0 or parts[1] in conditions:
            raise SidecarError(f"{path}:{number}: a cell's slew and load are positive and given once")
        conditions[parts[1]] = (slew * 1e-9, load * 1e-12)
        number += 1
    if not conditions:
        raise SidecarError(f"{path}:{number}: no cell line")
    if number > len(lines) or lines[number - 1] != f"columns {COLUMNS}":
        raise SidecarError(f"{path}:{number}: expected 'columns {COLUMNS}'")

    entries = {}
    ended = None
    rows = 0
    for number, line in enumerate(lines[number:], number + 1):
        if ended is not None:
            raise SidecarError(f"{path}:{number}: a line after the end: {line!r}")
        match = re.fullmatch(r"end (\d+)", line)
        if match:
            ended = int(match.group(1))
            continue
        parts = line.split()
        if len(parts) != 9:
            raise SidecarError(f"{path}:{number}: a row has 9 columns, found {line!r}")
        cell, first, second, side, edge, output, reference, skew, value = parts
        if cell not in conditions:
            raise SidecarError(f"{path}:{number}: {cell} has no cell line")
        if (not _SIDE.fullmatch(side) or edge not in ("rise", "fall") or output not in ("rise", "fall")
                or reference not in RULES):
            raise SidecarError(f"{path}:{number}: cannot read {line!r}")
        for text in (skew, value):
            if not re.fullmatch(_NUMBER, text) or not math.isfinite(float(text)):
                raise SidecarError(f"{path}:{number}: {text!r} is not a finite number")
        held = () if side == "none" else tuple((pin, int(level)) for pin, level in
                                               (item.split("=") for item in side.split(",")))
        pair = Pair(cell, first, second, held, edge, output, reference)
        entries.setdefault(pair, {})
        if float(skew) in entries[pair]:
            raise SidecarError(f"{path}:{number}: skew {skew} of {pair.label} is given twice")
        entries[pair][float(skew)] = float(value) * 1e-12
        rows += 1
    if ended is None:
        raise SidecarError(f"{path} is truncated: no end line")
    if ended != rows:
        raise SidecarError(f"{path}: the end line counts {ended} rows, the table holds {rows}")
    table = {}
    for pair, values in entries.items():
        if tuple(sorted(values)) != skews:
            lacking = sorted(set(skews) - set(values))
            raise SidecarError(f"{path}: {pair.label} does not hold the skew grid"
                               + (f", it lacks {', '.join(f'{s:g}' for s in lacking)} ps" if lacking else ""))
        table[pair] = np.array([values[skew] for skew in skews])
    return Sidecar(path, library, shift, supply, temperature,
                   {"delay": delay / 100, "slew_lower": lower / 100, "slew_upper": upper / 100},
                   skews, conditions, table)


def coverage(sidecar, cell):
    """The sidecar's sweeps of a cell, which must be every sweep that the cell's function gives."""
    expected = set(pairs(kitlib.read_cell(cell)))
    held = {pair for pair in sidecar.entries if pair.cell == cell}
    missing = sorted(pair.label for pair in expected - held)
    foreign = sorted(pair.label for pair in held - expected)
    if missing:
        raise SidecarError(f"{sidecar.path} lacks the sweeps {'; '.join(missing)}")
    if foreign:
        raise SidecarError(f"{sidecar.path} holds sweeps that {cell}'s function does not give: {'; '.join(foreign)}")
    return sorted(held, key=lambda pair: pair.label)


def agree(sidecar, shift, temperature, supply):
    """The sidecar must be for the shift and conditions of the runs that judge it."""
    if not np.allclose(sidecar.shift.reported(), shift.reported(), rtol=0, atol=1e-6):
        raise SidecarError(f"{sidecar.path} is for the shift {sidecar.shift.label()}, the corner's is "
                           f"{shift.label()}")
    if not (math.isclose(sidecar.supply, supply, rel_tol=1e-9) and
            math.isclose(sidecar.temperature, temperature, rel_tol=0, abs_tol=1e-9)):
        raise SidecarError(f"{sidecar.path} holds delays at {sidecar.supply:g} V and {sidecar.temperature:g} C, "
                           f"the runs are at {supply:g} V and {temperature:g} C")
    if any(not math.isclose(sidecar.thresholds[name], THRESHOLDS[name], abs_tol=1e-12) for name in THRESHOLDS):
        raise SidecarError(f"{sidecar.path} measures at thresholds {sidecar.thresholds}, the testbench at "
                           f"{THRESHOLDS}")


def playback(engine, sidecar, shift, cells, log=print):
    """Every entry of the cells' sweeps simulated at the shift, as the worst ratio and the report's lines."""
    lines = []
    ratios = {}
    values = {}
    for cell in cells:
        if cell not in sidecar.conditions:
            raise SidecarError(f"{sidecar.path} holds no cell {cell}")
        slew, load = sidecar.conditions[cell]
        for pair in coverage(sidecar, cell):
            points = [pair.point(skew * 1e-12, slew, load) for skew in sidecar.skews_ps]
            simulated, fraction, count = engine.sweep(pair.label, points, shift)
            found = ratio(sidecar.entries[pair], simulated)
            for skew, table, direct, value in zip(sidecar.skews_ps, sidecar.entries[pair], simulated, found):
                name = f"{pair.label} skew {skew:+g} ps"
                ratios[name] = float(value)
                values[name] = (table, direct)
            peak = int(np.argmax(found))
            line = (f"{pair.label}: worst {found[peak]:.3f} of the bound at skew {sidecar.skews_ps[peak]:+g} ps, "
                    f"step fraction 1/{round(1 / fraction)}, {count} runs")
            lines.append(line)
            log(line)
    worst = worst_entry(ratios)
    misses = [name for name in sorted(ratios) if ratios[name] > 1.0]
    lines.append("Entries that miss 5 % or 2 ps, whichever is larger:")
    lines += [f"  {name}: sidecar {values[name][0] * 1e12:.2f} ps, ngspice {values[name][1] * 1e12:.2f} ps, "
              f"{ratios[name]:.3f} of the bound" for name in misses] or ["  none"]
    lines.append(f"worst: {worst}, {ratios[worst]:.4f} of the bound over {len(ratios)} entries")
    return ratios[worst], lines


def chosen_cells(sidecar, wanted):
    if not wanted:
        return sorted(sidecar.conditions)
    cells = [kit.full_name(cell) for cell in wanted]
    missing = [cell for cell in cells if cell not in sidecar.conditions]
    if missing:
        raise SidecarError(f"{sidecar.path} holds no cell {', '.join(missing)}")
    return cells


def _signoff_playback(args):
    setting = read_environment(os.environ)
    shift = requested_shift(os.environ)
    sidecar = read_sidecar(args.sidecar or ROOT / "build" / "lib" / f"{setting.corner}.mis")
    agree(sidecar, shift, float(setting.temperature), float(setting.supply))
    cells = chosen_cells(sidecar, args.cells)
    folder = Path(setting.folder)
    files = study.netlist_files(setting.netlist, cells, setting.corner, folder)
    models = study.header_models(setting.header)
    head = [f"MIS playback at corner {setting.corner}, shift {shift.label()}, {setting.temperature} C and "
            f"{setting.supply} V", f"Sidecar read: {sidecar.path} ({sidecar.library})"]
    with SkewEngine(cells, folder, args.processes, models, files, temperature=setting.temperature,
                    supply=setting.supply) as engine:
        worst, lines = playback(engine, sidecar, shift, cells, log=lambda line: None)
    report = folder / "mis_report.txt"
    report.write_text("\n".join(head + lines) + "\n")
    print("\n".join(head + lines), file=sys.stderr)
    print(f"worst_ratio = {worst:.6g}")
    return 0


def _corner_playback(args):
    found = corners()
    unknown = [name for name in args.corner if name not in found]
    if unknown:
        raise MisError(f"no corner {', '.join(unknown)} in the locked limits, which have {', '.join(found)}")
    sidecars = {name: read_sidecar(Path(args.folder) / f"{name}.mis") for name in args.corner}
    for name, sidecar in sidecars.items():
        agree(sidecar, found[name], TEMPERATURE, VDD)
    cells = chosen_cells(next(iter(sidecars.values())), args.cells)
    report = [f"Written by icon-drift mis-playback {' '.join(args.argv)}."]
    worst = {}
    with SkewEngine(cells, ROOT / "build", args.processes) as engine:
        for name, sidecar in sidecars.items():
            head = f"MIS playback at corner {name}, shift {found[name].label()}, sidecar {sidecar.path}"
            print(head, flush=True)
            worst[name], lines = playback(engine, sidecar, found[name], chosen_cells(sidecar, cells),
                                          log=lambda line: print(line, flush=True))
            print(lines[-1], flush=True)
            report += [head] + lines
    report.append("Worst per corner: " + ", ".join(f"{name} {value:.4f}" for name, value in worst.items()))
    print(report[-1])
    if args.report:
        path = Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(report) + "\n")
    return 0 if max(worst.values()) <= 1.0 else 1


def main_playback(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift mis-playback")
    parser.add_argument("--sidecar", help="under sign-off (default: build/lib/$SIGNOFF_CORNER.mis)")
    parser.add_argument("--corner", action="append",
                        help="a corner of the locked limits, played back outside sign-off with the engine's own deck")
    parser.add_argument("--folder", default=str(ROOT / "build" / "lib"), help="where --corner finds CORNER.mis")
    parser.add_argument("--cells", nargs="+", help="play back only these cells of the sidecar")
    parser.add_argument("--report", help="with --corner, write the report to this file")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    args.argv = list(argv or [])
    try:
        return _corner_playback(args) if args.corner else _signoff_playback(args)
    except (MisError, KitCheckError, kit.KitError, SpiceError, FamilyError, SurrogateError, study.StudyError,
            libfile.LibertyError, units.ShiftError, OSError) as error:
        print(f"mis playback failed: {error}", file=sys.stderr)
        return 1
