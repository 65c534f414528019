import argparse
import sys
from pathlib import Path

import numpy as np

from . import bases, kit, library, units
from .characterize import Engine, FamilyError
from .limits import Transcript, UsageError, corners
from .spice import SpiceError
from .study import TABLES, ratio, simulate, text_histogram
from .surrogate import Store, SurrogateError

ROOT = Path(__file__).resolve().parent.parent

# dies that no fit or check shift comes near, at three domain corners where the
# field leans on its highest terms, and the two dies of the first build's review
# where its reach rule wrote cells that no check had judged
PROBES = ([65.0, 65.0, -10.5], [-65.0, 65.0, -4.5], [65.0, -65.0, -10.5], [0.0, -65.0, 6.0], [0.0, -40.0, 9.0])


def probes(base):
    """The probe dies of a base, tt's with every negative dL scaled to the base's floor."""
    from .design import scaled
    return [[float(value) for value in die] for die in scaled(PROBES, base.floor)]


class ProbeError(RuntimeError):
    pass


def judge(engine, store, shift, log, cells=None, errors=None, misses=None):
    """Worst ratio over every written cell's delay and slew tables at one die, and the points judged.

    `errors`, where given, collects the relative errors in percent per table type, and `misses`
    each timing group past the bound. A cell left out for a probe die's miss is judged again, so
    that it comes back once it passes."""
    worst = 0.0
    judged = 0
    for cell in cells or sorted(store.meta["cells"]):
        if store.meta["cells"][cell].get("misses"):
            log(f"{shift.label()}: {cell} is left out of every Liberty, so it is not judged")
            continue
        predicted = library.predict_cell(store, cell, shift)
        slews, loads = predicted["slews"] * 1e-9, predicted["loads"] * 1e-12
        simulated, runs = simulate(engine, cell, shift, slews, loads)
        for group in predicted["arcs"]:
            tables, found = group.tables, simulated[group.key]
            peaks = {name: float(np.max(ratio(tables[name], found[name]))) for name in TABLES}
            peak = max(peaks.values())
            name = max(TABLES, key=lambda table: peaks[table])
            judged += sum(found[table].size for table in TABLES)
            worst = max(worst, peak)
            if errors is not None:
                for table in TABLES:
                    errors.setdefault(table, []).extend(
                        (100 * (tables[table] - found[table]) / np.abs(found[table])).ravel().tolist())
            log(f"{shift.label()}: {cell} {group.key} worst {peak:.3f} of the bound in {name}, "
                f"{runs[group.key]} runs" + (", a miss" if peak > 1.0 else ""))
            if peak > 1.0 and misses is not None:
                misses.setdefault(cell, []).append({"die": [float(v) for v in shift.reported()],
                                                    "group": group.key, "table": name, "ratio": round(peak, 4)})
    return worst, judged


def record(store, cells, misses):
    """The probe dies' misses of the judged cells into the surrogate's meta, each judged cell's list
    replaced, so that a Liberty leaves those cells out until they pass."""
    for cell in cells:
        found = misses.get(cell, [])
        if found:
            store.meta["cells"][cell]["probe_misses"] = found
        else:
            store.meta["cells"][cell].pop("probe_misses", None)
    return store


def worst_of(results):
    """The largest ratio over the dies, and its die. A die that judged no point fails."""
    if not results:
        raise ProbeError("no probe die was judged")
    for label, (_, judged) in results.items():
        if judged == 0:
            raise ProbeError(f"no table point was judged at {label}")
    label = max(sorted(results), key=lambda name: results[name][0])
    return results[label][0], label


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift probe")
    parser.add_argument("--base", default="tt", help="base corner of the dies (default tt)")
    parser.add_argument("--surrogate", help="default: the committed surrogate of the base corner")
    parser.add_argument("--die", action="append", help="dvthp=..mV,dvthn=..mV,dl=..nm (default: the probe dies)")
    parser.add_argument("--corner", action="append", help="a corner of the locked limits, in place of the dies")
    parser.add_argument("--cells", nargs="+", help="judge only these cells (default: every cell of the surrogate)")
    parser.add_argument("--report", help="write the per-arc lines and histograms to this file")
    parser.add_argument("--record", action="store_true",
                        help="keep each judged cell's misses at the probe dies in the surrogate file, which leaves "
                             "those cells out of every Liberty written from it")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    log = Transcript()
    try:
        chosen = bases.base(args.base)
        surrogate = Path(args.surrogate or chosen.surrogate)
        store = Store.load(surrogate)
        built = library.base_of(store)
        if built != chosen:
            raise ProbeError(f"{surrogate} was built at base {built.name}, and the dies are at base {chosen.name}")
        shifts = [units.parse_shift(text) for text in args.die or []]
        if args.corner:
            found = corners(chosen.limits, chosen.name)
            for name in args.corner:
                if name not in found:
                    raise ProbeError(f"no corner {name} of base {chosen.name} in the locked limits, which have "
                                     f"{', '.join(found)}")
                shifts.append(found[name])
        if not shifts:
            shifts = [units.check_domain(units.from_reported(probe)) for probe in probes(chosen)]
        shifts = [bases.check_domain(chosen, shift) for shift in shifts]
        cells = [kit.full_name(cell) for cell in args.cells] if args.cells else sorted(store.meta["cells"])
        unknown = [cell for cell in cells if cell not in store.meta["cells"]]
        if unknown:
            raise ProbeError(f"the surrogate holds no cell {', '.join(unknown)}")
        if args.record and (args.die or args.corner):
            raise ProbeError("--record keeps the misses of the probe dies, so it takes no --die or --corner")
        results = {}
        errors = {}
        misses = {}
        with Engine(cells, ROOT / "build", args.processes, **chosen.engine_options()) as engine:
            for shift in shifts:
                results[shift.label()] = judge(engine, store, shift, log, cells, errors, misses)
        worst, label = worst_of(results)
        if args.record:
            record(store, [cell for cell in cells if not store.meta["cells"][cell].get("misses")], misses).save(
                surrogate)
    except (ProbeError, UsageError, SurrogateError, SpiceError, FamilyError, units.ShiftError, kit.KitError,
            library.PredictionError, OSError) as error:
        print(f"probe failed: {error}", file=sys.stderr)
        return 1
    log(f"probe dies: worst {worst:.4f} of the bound, at {label}")
    if args.report:
        for table in TABLES:
            log.lines += text_histogram(table, np.array(errors[table]))
        report = Path(args.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        source = surrogate.resolve()
        source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        report.write_text(f"Written by icon-drift probe {' '.join(argv or [])} from {source}.\n"
                          + "\n".join(log.lines) + "\n")
    return 0 if worst <= 1.0 else 1
