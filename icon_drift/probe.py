import argparse
import sys
from pathlib import Path

import numpy as np

from . import kit, library, units
from .characterize import Engine, FamilyError
from .spice import SpiceError
from .study import TABLES, ratio, simulate
from .surrogate import Store, SurrogateError

ROOT = Path(__file__).resolve().parent.parent

# dies that no fit or check shift comes near, at three domain corners where the
# field leans on its highest terms, and the two dies of the first build's review
# where its reach rule wrote cells that no check had judged
PROBES = ([65.0, 65.0, -10.5], [-65.0, 65.0, -4.5], [65.0, -65.0, -10.5], [0.0, -65.0, 6.0], [0.0, -40.0, 9.0])


class ProbeError(RuntimeError):
    pass


def judge(engine, store, shift, log):
    """Worst ratio over every written cell's delay and slew tables at one die, and the points judged."""
    worst = 0.0
    judged = 0
    for cell in sorted(store.meta["cells"]):
        if store.meta["cells"][cell].get("misses"):
            log(f"{shift.label()}: {cell} is left out of every Liberty, so it is not judged")
            continue
        predicted = library.predict_cell(store, cell, shift)
        slews, loads = predicted["slews"] * 1e-9, predicted["loads"] * 1e-12
        simulated, runs = simulate(engine, cell, shift, slews, loads)
        for pin, sense, tables in predicted["arcs"]:
            found = simulated[f"{pin}/{sense}"]
            peak = max(float(np.max(ratio(tables[name], found[name]))) for name in TABLES)
            judged += sum(found[name].size for name in TABLES)
            worst = max(worst, peak)
            log(f"{shift.label()}: {cell} {pin}/{sense} worst {peak:.3f} of the bound in {runs[f'{pin}/{sense}']} runs")
    return worst, judged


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
    parser.add_argument("--surrogate", default=str(ROOT / "models" / "surrogate.npz"))
    parser.add_argument("--die", action="append", help="dvthp=..mV,dvthn=..mV,dl=..nm (default: the probe dies)")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    log = lambda line: print(line, flush=True)
    try:
        store = Store.load(args.surrogate)
        if args.die:
            shifts = [units.parse_shift(text) for text in args.die]
        else:
            shifts = [units.check_domain(units.from_reported(probe)) for probe in PROBES]
        results = {}
        with Engine(sorted(store.meta["cells"]), ROOT / "build", args.processes) as engine:
            for shift in shifts:
                results[shift.label()] = judge(engine, store, shift, log)
        worst, label = worst_of(results)
    except (ProbeError, SurrogateError, SpiceError, FamilyError, units.ShiftError, kit.KitError,
            library.PredictionError, OSError) as error:
        print(f"probe failed: {error}", file=sys.stderr)
        return 1
    print(f"probe dies: worst {worst:.4f} of the bound, at {label}")
    return 0 if worst <= 1.0 else 1
