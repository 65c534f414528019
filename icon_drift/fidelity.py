import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import bases, characterize, design, field, grids, kit, kitlib, library, train, units
from .characterize import TIMING, Engine, FamilyError
from .limits import ROOT, Transcript, UsageError
from .spice import SpiceError
from .surrogate import Store, SurrogateError


class FidelityError(RuntimeError):
    pass


def worst_point(predicted, simulated, tables=TIMING):
    """The largest error over 5 % or 2 ps, whichever is larger, with its table and grid index.
    A tie keeps the first table in `tables` order."""
    best = None
    for table in tables:
        if table not in predicted or table not in simulated:
            raise FidelityError(f"the {table} table is missing")
        if np.shape(predicted[table]) != np.shape(simulated[table]):
            raise FidelityError(f"the {table} tables differ in shape: {np.shape(predicted[table])} "
                                f"and {np.shape(simulated[table])}")
        ratios = np.abs(predicted[table] - simulated[table]) / characterize.bound(simulated[table])
        if not np.all(np.isfinite(ratios)):
            raise FidelityError(f"the {table} comparison is not finite")
        index = int(np.argmax(ratios))
        if best is None or ratios.flat[index] > best[0]:
            best = (float(ratios.flat[index]), table, [int(i) for i in np.unravel_index(index, ratios.shape)])
    if best is None:
        raise FidelityError("no table was compared")
    return best


def whole_shifts(family):
    """The family's basis shifts and validation grids, every shift whose whole grid the build simulated."""
    try:
        found = [train.from_file(family[name]) for name in ("basis_shifts_mv_mv_um", "whole_shifts_mv_mv_um")]
    except (KeyError, TypeError, ValueError) as error:
        raise FidelityError(f"the family holds no whole-grid shifts ({error!r})") from None
    shifts = [shift for part in found for shift in part.reshape(-1, 3)]
    if not shifts:
        raise FidelityError("the family holds no whole-grid shift")
    return shifts


def judge_cell(engine, store, cell, base, only=None):
    """Each family of a cell at each of its whole-grid shifts, simulated again at the family's own step,
    against the committed field. (label, shift, ratio, table, index) per shift judged."""
    meta = store.meta["cells"][cell]
    slews, loads = grids.load(cell, base)
    if (np.shape(slews) != np.shape(meta["index_1_ns"]) or np.shape(loads) != np.shape(meta["index_2_pf"])
            or not np.allclose(slews * 1e9, meta["index_1_ns"], rtol=1e-9, atol=0)
            or not np.allclose(loads * 1e12, meta["index_2_pf"], rtol=1e-9, atol=0)):
        raise FidelityError(f"{cell}: the committed grid is not the surrogate's grid")
    found = []
    for arc, state_index, family, stored in families(engine, store, cell, base):
        shifts = whole_shifts(stored)
        if only is not None:
            shifts = [shift for shift in shifts if design.key_of(shift) in only]
        family.simulate(shifts, range(len(family.points)), float(stored["fraction"]))
        for shift in shifts:
            simulated = family.grid(shift)
            predicted = {table: field.predict(store.arrays[train.key(cell, arc.pin, arc.sense, state_index,
                                                                     table)], shift) for table in TIMING}
            found.append((family.name, design.key_of(shift), *worst_point(predicted, simulated)))
    return found


def families(engine, store, cell, base):
    """(arc, state index, family on the surrogate's grid, its stored record) of every arc and side state."""
    meta = store.meta["cells"][cell]
    kit_cell = kitlib.read_cell(cell, base.liberty())
    slews, loads = np.array(meta["index_1_ns"]) * 1e-9, np.array(meta["index_2_pf"]) * 1e-12
    for arc in arcs_module.cell_arcs(kit_cell):
        for state_index in range(len(arc.states)):
            family, _ = train.basis_family(engine, kit_cell, arc, state_index, slews, loads, False)
            stored = meta["families"].get(family.name)
            if stored is None:
                raise FidelityError(f"the surrogate holds no family {family.name}")
            yield arc, state_index, family, stored


def added_checks(engine, store, cell, base):
    """The table checks that a family of an earlier build never ran, on its sampled points and the kit's
    16 index points, against the committed field, as the build judges a check. (label, shift, ratio,
    table, index, runs) per check run here."""
    meta = store.meta["cells"][cell]
    shape = (len(meta["index_1_ns"]), len(meta["index_2_pf"]))
    found = []
    for arc, state_index, family, stored in families(engine, store, cell, base):
        # a first check that joined the fit was replaced in the build, so it is no check any more
        done = ({tuple(check["shift"]) for check in stored["checks"]}
                | {design.key_of(shift) for shift in train.from_file(stored["fit_shifts_mv_mv_um"])})
        missing = [np.array(check) for check in base.lattice().table_checks if design.key_of(check) not in done]
        watched = sorted(set(stored["sampled"]) | set(family.kit_points))
        family.simulate(missing, watched, float(stored["fraction"]))
        for check in missing:
            simulated = {table: np.array([family.found[(design.key_of(check), number)][table]
                                          for number in watched]) for table in TIMING}
            predicted = {table: field.predict(store.arrays[train.key(cell, arc.pin, arc.sense, state_index,
                                                                     table)], check).reshape(-1)[watched]
                         for table in TIMING}
            ratio, table, index = worst_point(predicted, simulated)
            point = [int(i) for i in np.unravel_index(watched[index[0]], shape)]
            found.append((family.name, design.key_of(check), ratio, table, point, len(watched)))
    return found


def keep_checks(store, cell, found):
    """The added checks into the family's record and run count, and a miss of the bound into the cell's."""
    meta = store.meta["cells"][cell]
    for label, shift, ratio, table, index, runs in found:
        entry = {"shift": list(shift), "ratio": round(ratio, 4), "table": table, "index": index}
        meta["families"][label]["checks"].append(entry)
        meta["families"][label].setdefault("added_checks", []).append(entry)
        store.meta["runs"][label]["runs"] += runs
        points = len(meta["index_1_ns"]) * len(meta["index_2_pf"])
        meta["families"][label]["runs_per_point"] = round(store.meta["runs"][label]["runs"] / points, 3)
        store.meta["total_runs"] = store.meta.get("total_runs", 0) + runs
        if ratio > 1.0:
            meta["misses"].append({"family": label, **entry})
    return store


def recorded(store, cell):
    """The same figures from the build's own record, where the build judged its whole grids."""
    found = []
    for label, stored in store.meta["cells"][cell]["families"].items():
        if "grids" not in stored:
            raise FidelityError(f"{label}: the build kept no whole-grid figures; judge it with runs instead")
        for entry in stored["grids"]:
            found.append((label, tuple(entry["shift"]), entry["ratio"], entry["table"], entry["index"]))
    return found


def summary(found, log, what="whole grids"):
    """A line per family, its worst shift first, and the worst over all."""
    if not found:
        raise FidelityError(f"no {what[:-1]} was judged")
    families = {}
    for label, shift, ratio, table, index in found:
        families.setdefault(label, []).append((ratio, shift, table, index))
    for label, entries in families.items():
        entries.sort(key=lambda entry: (-entry[0], entry[1]))
        ratio, shift, table, index = entries[0]
        rest = ", ".join(f"{entry[0]:.3f}" for entry in entries[1:])
        log(f"{label}: worst {ratio:.4f} of the bound at {shift} in {table} {index}"
            + (f"; the other {len(entries) - 1} shifts {rest}" if rest else "")
            + (", past half the bound" if ratio > design.TRIGGER else ""))
    worst = max(found, key=lambda entry: (entry[2], entry[0]))
    past = sorted({label for label, entries in families.items() if entries[0][0] > design.TRIGGER})
    log(f"{what}: {len(found)} judged in {len(families)} families, worst {worst[2]:.4f} of the bound "
        f"({worst[0]} at {worst[1]} in {worst[3]}), {len(past)} families past half the bound"
        + (f": {', '.join(past)}" if past else ""))
    return worst[2], past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift fidelity")
    parser.add_argument("--base", default="tt", help="base corner of the surrogate (default tt)")
    parser.add_argument("--surrogate", help="default: the committed surrogate of the base corner")
    parser.add_argument("--cells", nargs="+", help="these cells only (default: every cell of the surrogate)")
    parser.add_argument("--shift", action="append",
                        help="dvthp=..mV,dvthn=..mV,dl=..nm, only this whole-grid shift (default: every one)")
    parser.add_argument("--recorded", action="store_true",
                        help="read the figures the build recorded in place of simulating the grids again")
    parser.add_argument("--checks", action="store_true",
                        help="run the table checks that the build never ran, in place of the whole grids")
    parser.add_argument("--keep", action="store_true",
                        help="with --checks, add those checks to the surrogate file's record and run counts")
    parser.add_argument("--report", help="write the lines to this file")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    log = Transcript()
    try:
        chosen = bases.base(args.base)
        source = Path(args.surrogate or chosen.surrogate)
        store = Store.load(source)
        if library.base_of(store) != chosen:
            raise FidelityError(f"{source} was built at base {library.base_of(store).name}, not {chosen.name}")
        cells = [kit.full_name(cell) for cell in args.cells] if args.cells else sorted(store.meta["cells"])
        unknown = [cell for cell in cells if cell not in store.meta["cells"]]
        if unknown:
            raise FidelityError(f"the surrogate holds no cell {', '.join(unknown)}")
        only = None
        if args.shift:
            only = {design.key_of(units.check_domain(units.parse_shift(text)).reported()) for text in args.shift}
        if args.keep and not args.checks:
            raise FidelityError("--keep keeps added checks, so it needs --checks")
        found = []
        if args.checks:
            with Engine(cells, ROOT / "build", args.processes, **chosen.engine_options()) as engine:
                for cell in cells:
                    checked = added_checks(engine, store, cell, chosen)
                    log(f"{cell}: {len(checked)} added checks, {sum(entry[5] for entry in checked)} runs")
                    found += [entry[:5] for entry in checked]
                    if args.keep:
                        keep_checks(store, cell, checked)
            if args.keep:
                store.save(source)
        elif args.recorded:
            for cell in cells:
                found += [entry for entry in recorded(store, cell) if only is None or entry[1] in only]
        else:
            with Engine(cells, ROOT / "build", args.processes, **chosen.engine_options()) as engine:
                for cell in cells:
                    started = time.time()
                    judged = judge_cell(engine, store, cell, chosen, only)
                    log(f"{cell}: {len(judged)} whole grids simulated again, {time.time() - started:.0f} s")
                    found += judged
        worst, _ = summary(found, log, "checks" if args.checks else "whole grids")
    except (FidelityError, UsageError, SurrogateError, SpiceError, FamilyError, units.ShiftError, kit.KitError,
            library.PredictionError, KeyError, OSError) as error:
        print(f"fidelity failed: {error}", file=sys.stderr)
        return 1
    if args.report:
        report = Path(args.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        resolved = source.resolve()
        named = resolved.relative_to(ROOT) if resolved.is_relative_to(ROOT) else resolved
        report.write_text(f"Written by icon-drift fidelity {' '.join(argv or [])} from {named}.\n"
                          + "\n".join(log.lines) + "\n")
    return 0
