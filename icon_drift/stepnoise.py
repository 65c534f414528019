import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import basis, characterize, field, grids, kit, kitlib, train, units
from .characterize import ENERGY, TIMING, Engine, FamilyError
from .limits import ROOT, Transcript
from .probe import PROBES
from .spice import SpiceError
from .surrogate import Store, SurrogateError


class StepNoiseError(RuntimeError):
    pass


def bound(table, values):
    """The bound at each point: 5 % or 2 ps for delay and slew, 5 % or 1 fJ for energy."""
    return characterize.energy_bound(values) if table in ENERGY else characterize.bound(values)


def moves(committed, refitted, dies, tables):
    """How far the refitted fields move the prediction at each die, over the bound of the
    committed prediction. The largest, with its table, grid index and die. A tie keeps the
    first die, then the first table in `tables` order."""
    best = None
    for die in dies:
        for table in tables:
            if table not in committed or table not in refitted:
                raise StepNoiseError(f"the {table} fields are missing")
            if np.shape(committed[table]) != np.shape(refitted[table]):
                raise StepNoiseError(f"the {table} fields differ in shape: "
                                     f"{np.shape(committed[table])} and {np.shape(refitted[table])}")
            before = field.predict(committed[table], die)
            after = field.predict(refitted[table], die)
            ratios = np.abs(after - before) / bound(table, before)
            if not np.all(np.isfinite(ratios)):
                raise StepNoiseError(f"the {table} prediction at {tuple(die)} is not finite")
            index = int(np.argmax(ratios))
            if best is None or ratios.flat[index] > best[0]:
                best = (float(ratios.flat[index]), table,
                        tuple(int(i) for i in np.unravel_index(index, ratios.shape)), tuple(map(float, die)))
    if best is None:
        raise StepNoiseError("no die or table was compared")
    return best


def refit(engine, store, cell, arc, state_index, measures_capacitance, scale=0.5):
    """A family of the surrogate refitted on its stored shifts at `scale` of its step. The family that
    measured its pin's capacitance takes that point first among its sampled points, as in the build."""
    meta = store.meta["cells"][cell]
    kit_cell = kitlib.read_cell(cell)
    slews, loads = grids.load(cell)
    if (np.shape(slews) != np.shape(meta["index_1_ns"]) or np.shape(loads) != np.shape(meta["index_2_pf"])
            or not np.allclose(slews * 1e9, meta["index_1_ns"], rtol=1e-9, atol=0)
            or not np.allclose(loads * 1e12, meta["index_2_pf"], rtol=1e-9, atol=0)):
        raise StepNoiseError(f"{cell}: the committed grid is not the surrogate's grid")
    family, _ = train.basis_family(engine, kit_cell, arc, state_index, slews, loads, measures_capacitance)
    fit_shifts, basis_shifts, whole, fraction = train.stored_family(store.meta, cell, family.name)
    groups, record = family.run(fit_shifts, basis_shifts, fraction * scale, False, False, whole)
    spread = {}
    for layout, vectors, fields in groups:
        spread.update(basis.point_fields(layout, vectors, fields))
    return family, spread, fraction, record["fraction"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift step-noise")
    parser.add_argument("--surrogate", default=str(ROOT / "models" / "surrogate.npz"))
    parser.add_argument("--cells", nargs="+", help="these cells only (default: every cell of the surrogate)")
    parser.add_argument("--report", help="write the lines to this file")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    log = Transcript()
    dies = [np.array(die, float) for die in PROBES]
    try:
        store = Store.load(args.surrogate)
        cells = [kit.full_name(cell) for cell in args.cells] if args.cells else sorted(store.meta["cells"])
        unknown = [cell for cell in cells if cell not in store.meta["cells"]]
        if unknown:
            raise StepNoiseError(f"the surrogate holds no cell {', '.join(unknown)}")
        for die in dies:
            units.check_domain(units.from_reported(die))
        worst = 0.0
        with Engine(cells, ROOT / "build", args.processes) as engine:
            for cell in cells:
                arc = arcs_module.cell_arcs(kitlib.read_cell(cell))[0]
                started = time.time()
                # the first arc's first side state measured its pin's capacitance in the build
                family, refitted, fraction, half = refit(engine, store, cell, arc, 0, True)
                committed = {table: store.arrays[train.key(cell, arc.pin, arc.sense, 0, table)]
                             for table in refitted}
                timing = moves(committed, refitted, dies, TIMING)
                energy = moves(committed, refitted, dies, ENERGY)
                worst = max(worst, timing[0])
                log(f"{family.name}: step 1/{round(1 / fraction)} and 1/{round(1 / half)}, "
                    f"{family.counts['runs']} runs, {time.time() - started:.0f} s; delay and slew move "
                    f"{timing[0]:.4f} of the bound ({timing[1]} {timing[2]} at {timing[3]}), energy "
                    f"{energy[0]:.4f} of 5 % or 1 fJ ({energy[1]} {energy[2]} at {energy[3]})")
    except (StepNoiseError, SurrogateError, SpiceError, FamilyError, basis.BasisError, units.ShiftError,
            kit.KitError, KeyError, OSError) as error:
        print(f"step-noise failed: {error}", file=sys.stderr)
        return 1
    log(f"step noise at the probe dies: delay and slew move at most {worst:.4f} of the bound")
    if args.report:
        report = Path(args.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(f"Written by icon-drift step-noise {' '.join(argv or [])}.\n" + "\n".join(log.lines) + "\n")
    return 0
