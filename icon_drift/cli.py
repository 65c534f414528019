import argparse
import shlex
import sys
import time
from pathlib import Path

from . import bases, kit, units
from .limits import ROOT, UsageError, corners

SURROGATE = ROOT / "models" / "surrogate.npz"
DESIGN = ROOT / "models" / "design.txt"
SAMPLE_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")
LIBRARY_CELLS = SAMPLE_CELLS + ("sky130_fd_sc_hd__nor2_4", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__o22ai_1",
                                "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xor2_1")
DEFAULT_CORNER = "drift_a"


def command_line(argv):
    return "icon-drift " + " ".join(shlex.quote(arg) for arg in argv)


def _engine(cells, processes, base=None):
    """A pool at the base corner's process section, temperature, supply and settling window."""
    from .characterize import Engine
    return Engine(cells, ROOT / "build", processes, **(base or bases.BASES["tt"]).engine_options())


def refine_grid(args, argv):
    from . import arcs, grids, kitlib
    chosen = bases.base(args.base)
    store, record = None, None
    if not args.reference_only:
        store, source = _base_store(chosen, args.served)
        dies = grids.served_dies(chosen)
        record = {"surrogate": str(source), "dies": len(dies)}
    for cell in args.cells:
        name = kit.full_name(cell)
        kit_cell = kitlib.read_cell(name, chosen.liberty())
        served = None
        if store is not None:
            if name not in store.meta["cells"]:
                raise UsageError(f"the surrogate of base {chosen.name} holds no {name}, so it gives no dies to "
                                 "judge midpoints at; build it, or pass --reference-only")
            served = (lambda slews, loads, name=name: grids.least_bounds(store, name, dies, slews, loads))
        started = time.time()
        with _engine([name], args.processes, chosen) as engine:
            slews, loads, history = grids.refine(
                engine, name, arcs.cell_arcs(kit_cell),
                [s * 1e-9 for s in kit_cell.slews], [l * 1e-12 for l in kit_cell.loads], served=served)
            path = grids.save(name, slews, loads, history, command_line(argv), engine.runs, chosen, record)
        print(f"{name}: {len(slews)} slews by {len(loads)} loads, {engine.runs} runs, "
              f"{time.time() - started:.0f} s; written to {path.relative_to(ROOT)}")
    return 0


def choose_design(args, argv):
    from . import design
    chosen = bases.base(args.base)
    lattice = chosen.lattice()
    shifts, value = design.choose(lattice.candidates)
    path = design.write(args.output or chosen.design, shifts, command_line(argv), value, lattice)
    print(f"{len(shifts)} fit shifts, log determinant {value:.4f}; written to {path}")
    return 0


def train(args, argv):
    """The CI sample: the committed fit shifts and step fractions at the kit's index points."""
    from . import train as training
    cells = [kit.full_name(cell) for cell in (args.cells or SAMPLE_CELLS)]
    chosen = bases.base(args.base)
    committed = _store(args.fit_set or chosen.surrogate)
    shifts = training.from_file(committed.meta["design_mv_mv_um"])
    started = time.time()
    with _engine(cells, args.processes, chosen) as engine:
        store = training.train(engine, cells, shifts, command_line(argv), checks=False,
                               committed=committed.meta, grid=args.grid, log=lambda line: print(line, flush=True),
                               base=chosen)
    _finish(store, started, args.output, "surrogate")
    return 0


def _store(path):
    from .surrogate import Store
    return Store.load(path)


def _base_store(chosen, path):
    """The base corner's surrogate, which must exist and have been built at that base."""
    from . import library
    path = Path(path or chosen.surrogate)
    if not path.is_file():
        raise UsageError(f"base {chosen.name} has no surrogate at {path}; icon-drift library --base {chosen.name} "
                         "builds it")
    store = _store(path)
    found = library.base_of(store)
    if found != chosen:
        raise UsageError(f"{path} was built at base {found.name}, not {chosen.name}")
    # a file of the project is named from its root, so that a written Liberty names no machine's folders
    shown = path.resolve()
    return store, shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else path


def liberty(args, argv):
    from . import library
    chosen = bases.base(args.base)
    corner = DEFAULT_CORNER if chosen.default else f"{chosen.name}_drift"
    shift = units.parse_shift(args.shift) if args.shift else corners(chosen.limits)[corner]
    # refused before the surrogate is read, so that a base without one still names its domain
    bases.check_domain(chosen, shift)
    store, source = _base_store(chosen, args.surrogate)
    output = Path(args.output or ROOT / "build" / f"icon_drift_{corner}.lib")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_library(store, shift, output, source=str(source), command=command_line(argv))
    print(f"{library.library_name(shift, chosen)} written to {output}")
    return 0


def corner_libraries(args, argv):
    """A Liberty per locked corner of the base, and the drift netlists that sign-off simulates."""
    from . import library, netlists
    chosen = bases.base(args.base)
    store, source = _base_store(chosen, args.surrogate)
    found = corners(chosen.limits, chosen.name)
    cells = sorted(store.meta["cells"])
    if args.cells:
        wanted = [kit.full_name(cell) for cell in args.cells]
        unknown = [cell for cell in wanted if cell not in cells]
        if unknown:
            raise UsageError(f"the surrogate holds no cell {', '.join(unknown)}")
        cells = sorted(wanted)
    output = Path(args.output)
    for name, shift in found.items():
        path = output / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_library(store, shift, path, cells=cells, source=str(source), command=command_line(argv))
        print(f"{name}: {library.library_name(shift, chosen)} written to {path}")
    if args.netlists:
        written = netlists.write_signoff_netlists(cells, list(found), Path(args.netlists))
        print(f"{len(written)} drift netlists written under {args.netlists}")
    return 0


def study(args, argv):
    from . import study as study_module
    return study_module.main_study(args.rest)


def build_library(args, argv):
    """The fit design and its checks over every point of every table of each cell."""
    from . import design, train as training
    cells = [kit.full_name(cell) for cell in (args.cells or LIBRARY_CELLS)]
    chosen = bases.base(args.base)
    shifts = design.read(args.design or chosen.design, chosen.floor)
    started = time.time()
    with _engine(cells, args.processes, chosen) as engine:
        store = training.train(engine, cells, shifts, command_line(argv), checks=True,
                               log=lambda line: print(line, flush=True), sampled=args.sampled, base=chosen)
    _finish(store, started, args.output or chosen.surrogate, "surrogate")
    for cell, meta in store.meta["cells"].items():
        for miss in meta["misses"]:
            print(f"miss: {miss['family']} {miss['table']} at check {miss['shift']}: {miss['ratio']} of the bound")
    return 0


def refit_leakage(args, argv):
    """A committed surrogate's leakage fields measured again, its tables untouched."""
    from . import train as training
    chosen = bases.base(args.base)
    store, _ = _base_store(chosen, args.surrogate)
    path = Path(args.surrogate or chosen.surrogate)
    started = time.time()
    with _engine(sorted(store.meta["cells"]), args.processes, chosen) as engine:
        training.refit_leakage(engine, store, chosen, command_line(argv))
        store.meta["total_runs"] = store.meta.get("total_runs", 0) + engine.runs
    store.save(path)
    print(f"{len(store.meta['cells'])} cells, {engine.runs} leakage runs, {time.time() - started:.0f} s; "
          f"written to {path}")
    return 0


def _finish(store, started, output, what):
    store.meta["seconds"] = round(time.time() - started, 1)
    store.save(output)
    print(f"{len(store.meta['cells'])} cells, {store.meta['total_runs']} runs, {store.meta['seconds']} s; "
          f"{what} written to {output}")


def mis_train(args, argv):
    """Every multiple-input switching sweep of the cells, fitted on the design with its checks."""
    from . import design, mis
    cells = [kit.full_name(cell) for cell in (args.cells or mis.CELLS)]
    shifts = design.read(args.design)
    started = time.time()
    with mis.SkewEngine(cells, ROOT / "build", args.processes) as engine:
        store = mis.train_cells(engine, cells, shifts, command_line(argv), log=lambda line: print(line, flush=True))
    _finish(store, started, args.output, "MIS surrogate")
    for cell, meta in store.meta["cells"].items():
        for miss in meta["misses"]:
            print(f"miss: {miss['family']} at check {miss['shift']}, skew {miss['skew_ps']:g} ps: "
                  f"{miss['ratio']} of the bound")
    return 0


def mis_sidecars(args, argv):
    """An MIS sidecar beside the Liberty of every locked corner, or for one shift."""
    from . import library, mis
    store = _store(args.surrogate)
    cells = [kit.full_name(cell) for cell in args.cells] if args.cells else None
    if args.shift:
        shift = units.parse_shift(args.shift)
        shifts = {library.library_name(shift): shift}
    else:
        shifts = corners()
    output = Path(args.output)
    for name, shift in shifts.items():
        path = mis.write_sidecar(output / f"{name}.mis", store, shift, library.library_name(shift),
                                 command_line(argv), str(args.surrogate), cells)
        print(f"{name}: MIS sidecar for {shift.label()} written to {path}")
    return 0


def mis_playback(args, argv):
    from . import mis
    return mis.main_playback(args.rest)


def merge_parts(args, argv):
    from . import library
    stores = [_store(path) for path in args.parts]
    merged = library.merge(stores, args.parts, command_line(argv), replace=args.replace)
    merged.save(args.output)
    print(f"{len(merged.meta['cells'])} cells from {len(stores)} parts, {merged.meta['total_runs']} runs; "
          f"surrogate written to {args.output}")
    return 0


def ring_bench(args, argv):
    from . import rings
    return rings.main_bench(args.rest)


def ring_report(args, argv):
    from . import rings
    path = rings.library_report(args.report, args.processes, command_line(argv),
                                log=lambda line: print(line, flush=True))
    print(f"ring report written to {path}")
    return 0


def section_study(args, argv):
    from . import sectionstudy
    path = sectionstudy.run(args.sections, args.cells, args.report, args.processes, args.surrogate,
                            command=command_line(argv), log=lambda line: print(line, flush=True))
    print(f"section study written to {path}")
    return 0


def probe(args, argv):
    from . import probe as probe_module
    return probe_module.main(args.rest)


def timed_paths(args, argv):
    from . import paths
    return paths.main(args.rest)


def second_simulation(args, argv):
    from . import second
    return second.main(args.rest)


def energy_check(args, argv):
    from . import energycheck
    return energycheck.main(args.rest)


def step_noise(args, argv):
    from . import stepnoise
    return stepnoise.main(args.rest)


def fidelity(args, argv):
    from . import fidelity as fidelity_module
    return fidelity_module.main(args.rest)


def reference_table(args, argv):
    from . import reference
    return reference.main(args.rest)


def check_kit(args, argv):
    from . import kitcheck
    return kitcheck.main_check_kit(args.rest)


def check_shift(args, argv):
    from . import kitcheck
    return kitcheck.main_check_shift(args.rest)


def parser():
    top = argparse.ArgumentParser(prog="icon-drift", description="sky130 hd timing for a drifted die")
    commands = top.add_subparsers(dest="command", required=True)

    grid = commands.add_parser("refine-grid", help="grow a cell's index grid until midpoints interpolate")
    grid.add_argument("cells", nargs="+")
    grid.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    grid.add_argument("--processes", type=int)
    grid.add_argument("--served", help="the surrogate whose dies judge the midpoints (default: the base's)")
    grid.add_argument("--reference-only", action="store_true",
                      help="judge midpoints at the reference die alone, as for a base with no surrogate yet")
    grid.set_defaults(run=refine_grid)

    chosen = commands.add_parser("design", help="choose the fit shifts by D-optimality")
    chosen.add_argument("--base", default="tt", help="the base corner whose domain the lattice covers "
                                                    "(default: %(default)s)")
    chosen.add_argument("-o", "--output", help="default: the base corner's design table")
    chosen.set_defaults(run=choose_design)

    fit = commands.add_parser("train",
                              help="rebuild on a surrogate's stored basis, fit shifts and steps, without checks")
    fit.add_argument("--cells", nargs="*")
    fit.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    fit.add_argument("--fit-set", help="the surrogate whose stored basis, fit shifts and steps to take "
                                       "(default: the base corner's committed surrogate)")
    fit.add_argument("--grid", choices=("kit", "refined"), default="kit")
    fit.add_argument("--processes", type=int)
    fit.add_argument("-o", "--output", required=True)
    fit.set_defaults(run=train)

    lib = commands.add_parser("liberty", help="a Liberty for one shift, from the surrogate")
    lib.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    lib.add_argument("--shift", help="dvthp=..mV,dvthn=..mV,dl=..nm, counted from the base corner's devices "
                                     "(default: its drift corner, drift_a at tt)")
    lib.add_argument("--surrogate", help="default: the base corner's committed surrogate")
    lib.add_argument("-o", "--output", help="default: build/icon_drift_CORNER.lib")
    lib.set_defaults(run=liberty)

    corner = commands.add_parser("corners", help="a Liberty for every locked corner, and the netlists")
    corner.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    corner.add_argument("--surrogate", help="default: the base corner's committed surrogate")
    corner.add_argument("-o", "--output", default=str(ROOT / "build" / "lib"))
    corner.add_argument("--netlists", help="folder for the {corner}/{cell}.sp drift netlists")
    corner.add_argument("--cells", nargs="+", help="only these cells (default: every cell of the surrogate)")
    corner.set_defaults(run=corner_libraries)

    whole = commands.add_parser("library", help="fit the design and run the check shifts")
    whole.add_argument("--cells", nargs="*")
    whole.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    whole.add_argument("--design", help="default: the base corner's design table")
    whole.add_argument("--processes", type=int)
    whole.add_argument("--sampled", type=int, help="sampled points per family in place of the build's own count")
    whole.add_argument("-o", "--output", help="default: the base corner's committed surrogate")
    whole.set_defaults(run=build_library)

    skews = commands.add_parser("mis-train", help="fit the multiple-input switching sweeps on the design")
    skews.add_argument("--cells", nargs="*", help="default: nand3_1, nor2_4, a21oi_2 and o22ai_1")
    skews.add_argument("--design", default=str(DESIGN))
    skews.add_argument("--processes", type=int)
    skews.add_argument("-o", "--output", default=str(ROOT / "models" / "mis.npz"))
    skews.set_defaults(run=mis_train)

    sidecar = commands.add_parser("mis", help="an MIS sidecar beside each corner's Liberty, from the MIS surrogate")
    sidecar.add_argument("--surrogate", default=str(ROOT / "models" / "mis.npz"))
    sidecar.add_argument("--shift", help="dvthp=..mV,dvthn=..mV,dl=..nm in place of the locked corners")
    sidecar.add_argument("--cells", nargs="+", help="only these cells (default: every cell of the MIS surrogate)")
    sidecar.add_argument("-o", "--output", default=str(ROOT / "build" / "lib"))
    sidecar.set_defaults(run=mis_sidecars)

    leak = commands.add_parser("refit-leakage", help="measure a surrogate's leakage fields again")
    leak.add_argument("--base", default="tt", help="the base corner: tt, ss or ff (default: %(default)s)")
    leak.add_argument("--surrogate", help="default: the base corner's committed surrogate")
    leak.add_argument("--processes", type=int)
    leak.set_defaults(run=refit_leakage)

    joined = commands.add_parser("merge", help="one surrogate from parts trained on different cells")
    joined.add_argument("parts", nargs="+")
    joined.add_argument("-o", "--output", required=True)
    joined.add_argument("--replace", action="store_true",
                        help="take a cell from the first part that holds it and drop it from later parts")
    joined.set_defaults(run=merge_parts)

    ring = commands.add_parser("rings-report", help="the ring experiment of make library, as a report")
    ring.add_argument("--report", default=str(ROOT / "models" / "reports" / "rings.txt"))
    ring.add_argument("--processes", type=int, help="rings simulating at once (default: one per ring)")
    ring.set_defaults(run=ring_report)

    sections = commands.add_parser("section-study",
                                   help="the tt surrogate at the ss and ff sections' offsets against those sections")
    sections.add_argument("--sections", nargs="+", default=["ss", "ff"])
    sections.add_argument("--cells", nargs="+", default=list(LIBRARY_CELLS))
    sections.add_argument("--processes", type=int, help="runs at once (default: every core for timing, one per ring)")
    sections.add_argument("--surrogate", default=str(SURROGATE), help="the tt surrogate (default: %(default)s)")
    sections.add_argument("--report", default=str(ROOT / "models" / "reports" / "section_study.txt"))
    sections.set_defaults(run=section_study)

    for name, (_, text) in BENCHES.items():
        commands.add_parser(name, help=text, add_help=False)
    return top


BENCHES = {
    "check-kit": (check_kit, "the kit check bench"),
    "check-shift": (check_shift, "the corner shift bench"),
    "study": (study, "the accuracy study bench at a sign-off corner"),
    "probe": (probe, "compare the surrogate with ngspice at the probe dies"),
    "paths": (timed_paths, "the timed path bench at a sign-off corner"),
    "mis-playback": (mis_playback, "the MIS playback bench at a sign-off corner"),
    "rings": (ring_bench, "the ring recovery bench at a sign-off corner"),
    "second-simulation": (second_simulation, "the bench against an independent single-edge deck, a point a cell"),
    "energy-check": (energy_check, "every energy point against runs at a quarter of the step"),
    "step-noise": (step_noise, "one family of each cell refitted at half the step, compared at the probe dies"),
    "reference-table": (reference_table, "the median error against the kit's tables per cell and table type, "
                                         "from the sign-off reference check's entries"),
    "fidelity": (fidelity, "the field against its own build's whole grids, simulated again at each family's step"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] in BENCHES:
        # a bench reads its own options, so they pass through untouched
        run, args = BENCHES[argv[0]][0], argparse.Namespace(rest=argv[1:])
    else:
        args = parser().parse_args(argv)
        run = args.run
    try:
        return run(args, argv)
    except Exception as error:
        if type(error).__module__.startswith("icon_drift") or isinstance(error, (UsageError, units.ShiftError)):
            print(f"icon-drift: {error}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
