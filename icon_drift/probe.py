import argparse
import sys
from pathlib import Path

import numpy as np

from . import anchors, kit, library, units
from .characterize import Engine, FamilyError
from .spice import SpiceError
from .study import TABLES, ratio, simulate
from .surrogate import Store, SurrogateError

ROOT = Path(__file__).resolve().parent.parent

# dies the build never simulates, where anchors are sparsest: 1.5 half-widths
# from the nearest anchor of the committed build, both thresholds slow
PROBES = ([65.0, 65.0, -6.0], [-65.0, 65.0, -6.0])


def judge(engine, store, shift, log):
    """Worst ratio over every written cell's delay and slew tables at one die."""
    worst = 0.0
    for cell in sorted(store.meta["cells"]):
        miss = anchors.covered(store, cell, shift.reported())
        if miss is not None:
            log(f"{shift.label()}: {cell} is left out of this die's Liberty, so it is not judged")
            continue
        predicted = library.predict_cell(store, cell, shift)
        slews, loads = predicted["slews"] * 1e-9, predicted["loads"] * 1e-12
        simulated, runs = simulate(engine, cell, shift, slews, loads)
        for pin, sense, tables in predicted["arcs"]:
            found = simulated[f"{pin}/{sense}"]
            peak = max(float(np.max(ratio(tables[name], found[name]))) for name in TABLES)
            worst = max(worst, peak)
            log(f"{shift.label()}: {cell} {pin}/{sense} worst {peak:.3f} of the bound in {runs[f'{pin}/{sense}']} runs")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift probe")
    parser.add_argument("--surrogate", default=str(ROOT / "models" / "surrogate.npz"))
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    log = lambda line: print(line, flush=True)
    try:
        store = Store.load(args.surrogate)
        shifts = [units.check_domain(units.from_reported(probe)) for probe in PROBES]
        with Engine(sorted(store.meta["cells"]), ROOT / "build", args.processes) as engine:
            worst = max(judge(engine, store, shift, log) for shift in shifts)
    except (SurrogateError, SpiceError, FamilyError, units.ShiftError, kit.KitError, OSError) as error:
        print(f"probe failed: {error}", file=sys.stderr)
        return 1
    print(f"probe dies: worst {worst:.4f} of the bound")
    return 0 if worst <= 1.0 else 1
