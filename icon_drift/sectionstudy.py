import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import devices, kit, library, liberty, rings, units
from .characterize import Engine
from .spice import Session
from .study import TABLES, arc_grid, cell_names, ratio, simulate_grids
from .surrogate import Store
from .testbench import TEMPERATURE, VDD

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("ss", "ff")
FOLDER = ROOT / "build" / "section_study"
REPORT = ROOT / "models" / "reports" / "section_study.txt"
SURROGATE = ROOT / "models" / "surrogate.npz"

# a chip die names its section among its parameters, and the router takes it off before the run
SECTION_KEY = "section"


class SectionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figures:
    """Absolute relative error in percent and ratio to 5 % or 2 ps, whichever is larger, over some points."""

    points: int
    worst_pct: float
    median_pct: float
    worst_ratio: float
    over: int


def figures(tables, simulated):
    """Figures over matched lists of Liberty and ngspice arrays, both in seconds."""
    if len(tables) != len(simulated) or not tables:
        raise SectionError(f"{len(tables)} Liberty tables against {len(simulated)} simulated ones")
    table = np.concatenate([np.ravel(np.asarray(values, dtype=float)) for values in tables])
    found = np.concatenate([np.ravel(np.asarray(values, dtype=float)) for values in simulated])
    if table.shape != found.shape or table.size == 0:
        raise SectionError(f"{table.size} Liberty points against {found.size} simulated ones")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(found))):
        raise SectionError("a Liberty or ngspice value is not a finite number")
    if np.any(found == 0):
        raise SectionError("a simulated value is exactly zero, so no relative error can be taken")
    errors = 100 * np.abs(table - found) / np.abs(found)
    ratios = ratio(table, found)
    return Figures(table.size, float(np.max(errors)), float(np.median(errors)), float(np.max(ratios)),
                   int(np.sum(ratios > 1)))


def outside(offsets):
    """Why the offsets lie outside the shift domain, or None where they lie inside."""
    try:
        units.check_domain(units.from_reported(offsets))
    except units.ShiftError as error:
        return str(error)
    return None


def chosen_sections(names):
    names = list(names)
    unknown = [name for name in names if name not in SECTIONS]
    if not names or unknown:
        raise SectionError(f"the study compares the sections {', '.join(SECTIONS)}, not {', '.join(unknown) or 'none'}")
    if len(set(names)) != len(names):
        raise SectionError(f"a section is named twice in {', '.join(names)}")
    return names


def tt_store(path):
    """The tt surrogate at path. A missing file or one built at another base is refused."""
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"no tt surrogate at {path}; icon-drift library builds it")
    store = Store.load(path)
    base = library.base_of(store)
    if not base.default:
        raise SectionError(f"{path} was built at base {base.name}, and the study asks the tt surrogate")
    return store


def chosen_cells(store, wanted):
    cells = [kit.full_name(cell) for cell in wanted]
    missing = [cell for cell in cells if cell not in store.meta["cells"]]
    if not cells or missing:
        raise SectionError(f"the surrogate holds no cell {', '.join(missing) or 'of none named'}")
    return cells


def write_liberty(store, section, offsets, folder, cells, command, source, log):
    """The tt surrogate's Liberty at the section's offsets, and the shift it was written at."""
    problem = outside(offsets)
    if problem:
        raise SectionError(f"the {section} section's offsets lie outside the shift domain ({problem}), "
                           "so the tt surrogate is not asked for a prediction there")
    shift = units.from_reported(offsets)
    path = Path(folder) / f"tt_at_{section}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_library(store, shift, path, cells, source=source, log=log, command=command)
    return shift, path


@dataclass
class Group:
    cell: str
    key: str
    figures: Figures
    runs: int
    worst_at: str


def worst_point(tables, simulated, slews, loads):
    """Where the largest ratio of a timing group lies, in words."""
    peaks = {name: ratio(tables[name], simulated[name]) for name in TABLES}
    name = max(TABLES, key=lambda table: float(np.max(peaks[table])))
    i, j = np.unravel_index(np.argmax(peaks[name]), peaks[name].shape)
    return (f"{name} at {slews[i] * 1e9:.4g} ns and {loads[j] * 1e15:.4g} fF (Liberty {tables[name][i, j] * 1e12:.2f} ps, "
            f"ngspice {simulated[name][i, j] * 1e12:.2f} ps)")


def compare_section(engine, path, cells, log):
    """Every delay and slew point of each cell's timing groups in the Liberty, simulated at zero shift on
    the engine's section. Returns the groups, each table type's Liberty and ngspice arrays, and the
    cells that the Liberty lacks."""
    written = set(cell_names(path))
    groups = []
    by_table = {name: ([], []) for name in TABLES}
    left_out = []
    for cell in cells:
        if cell not in written:
            left_out.append(cell)
            continue
        tables = liberty.read_tables(path, cell)
        grids = {key: arc_grid(cell, key, value) for key, value in tables.items()}
        simulated, runs = simulate_grids(engine, cell, units.Shift(), grids)
        for key, found in simulated.items():
            predicted = {name: np.array(tables[key][name].values) * 1e-9 for name in TABLES}
            group = figures([predicted[name] for name in TABLES], [found[name] for name in TABLES])
            for name in TABLES:
                by_table[name][0].append(predicted[name])
                by_table[name][1].append(found[name])
            groups.append(Group(cell, key, group, runs[key], worst_point(predicted, found, *grids[key])))
            log(f"{cell} {key}: worst {group.worst_pct:.2f} %, median {group.median_pct:.2f} %, "
                f"worst {group.worst_ratio:.3f} of the bound, {runs[key]} runs")
    if not groups:
        raise SectionError(f"{path} holds none of the cells {', '.join(cells)}, so nothing was compared")
    return groups, by_table, left_out


class ChipsOnSections:
    """Ring runs of the model on its own engine, and those of a chip on another section on that section's
    engine, so that chip and model keep their own sessions and memos at the same steps."""

    def __init__(self, model, chips):
        for section, chip in chips.items():
            if (chip.temperature, chip.supply) != (model.temperature, model.supply):
                raise SectionError(f"the chip on section {section} runs at {chip.temperature:g} C and {chip.supply:g} V, "
                                   f"the model at {model.temperature:g} C and {model.supply:g} V")
        self.model = model
        self.chips = dict(chips)

    @property
    def supply(self):
        return self.model.supply

    def destination(self, run):
        named = [value for name, value in run.parameters if name == SECTION_KEY]
        if not named:
            return self.model, run
        if len(named) > 1 or named[0] not in self.chips:
            raise SectionError(f"{run.where}: no chip engine on section {', '.join(map(str, named))}")
        plain = tuple(item for item in run.parameters if item[0] != SECTION_KEY)
        return self.chips[named[0]], replace(run, parameters=plain)

    def run(self, runs):
        results = [None] * len(runs)
        batches = {}
        for index, run in enumerate(runs):
            engine, plain = self.destination(run)
            batches.setdefault(id(engine), (engine, []))[1].append((index, plain))
        # one engine after the other, so that no more than its processes simulate at once
        for engine, batch in batches.values():
            for (index, _), result in zip(batch, engine.run([run for _, run in batch])):
                results[index] = result
        return results


def chip_on(section, offsets):
    """The chip: drift devices at zero shift on the section, its periods predicted at the section's offsets."""
    parameters = tuple(sorted(units.Shift().spice().items())) + ((SECTION_KEY, section),)
    return rings.Die(f"the chip on section {section}", parameters, tuple(float(value) for value in offsets))


def _shift_text(values):
    return ", ".join(f"{value:+.3f}" for value in values)


def offset_lines(section, detail):
    return [f"Offsets of the kit's {section} section against tt, by operating point of its own devices at the hd "
            "inverter's sizes, as the ring report reads them",
            f"  dVthp {detail['dvthp_mv']:+.3f} mV and dVthn {detail['dvthn_mv']:+.3f} mV as delvto moves, dL "
            f"{detail['dl_nm']:+.3f} nm as the move of the effective length (nMOS {detail['dl_nm_n']:+.4f}, "
            f"pMOS {detail['dl_nm_p']:+.4f} nm)"]


def group_lines(groups):
    lines = [f"  {'cell':<10}{'timing group':<34}{'points':>7}{'worst %':>11}{'median %':>10}{'worst ratio':>12}"
             f"{'runs':>7}   worst ratio at"]
    for group in groups:
        found = group.figures
        lines.append(f"  {group.cell.replace(kit.CELL_PREFIX, ''):<10}{group.key:<34}{found.points:7d}"
                     f"{found.worst_pct:11.4g}{found.median_pct:10.2f}{found.worst_ratio:12.3f}{group.runs:7d}   "
                     f"{group.worst_at}")
    return lines


def table_lines(by_table):
    lines = [f"  {'table':<18}{'points':>7}{'worst %':>11}{'median %':>10}{'worst ratio':>12}{'past the bound':>16}"]
    for name in TABLES:
        found = figures(*by_table[name])
        lines.append(f"  {name:<18}{found.points:7d}{found.worst_pct:11.4g}{found.median_pct:10.2f}"
                     f"{found.worst_ratio:12.3f}{found.over:16d}")
    return lines


def ring_lines(section, recovery, offsets, family, at_offsets):
    lines = [f"Ring recovery of a chip on section {section}",
             f"  The chip is the {rings.STAGES}-stage STD, PPASS_I and NPASS_I rings of the drift devices at zero "
             f"shift on the kit's {section} section, in ngspice processes of its own at the model's steps. The model "
             "is the same rings on section tt."]
    lines += rings.iteration_lines(recovery, family.rings)
    if at_offsets is not None:
        lines += [f"  {'tt at the offsets':<40}  " + "  ".join(f"{value / 1e6:14.6f}" for value in at_offsets),
                  f"  {'mismatch':>40}  "
                  + "  ".join(f"{value:+14.3e}" for value in rings.mismatch(at_offsets, recovery.chip))]
    lines += [f"  recovered ({_shift_text(recovery.estimate)}), the section's offsets ({_shift_text(offsets)}), "
              f"difference ({_shift_text(recovery.estimate - offsets)}) mV, mV, nm"]
    return lines


def run(sections, cells, report, processes=None, surrogate=SURROGATE, folder=FOLDER,
        command="icon-drift section-study", log=print):
    """The study of each section, written to report."""
    sections = chosen_sections(sections)
    store = tt_store(surrogate)
    cells = chosen_cells(store, cells)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(surrogate).resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    lines = [f"How much of a kit corner three shifts explain, written by {command}.",
             f"Surrogate {source}, base tt, made by {store.meta.get('generator', 'an unknown command')} in "
             f"{store.meta.get('total_runs', 'an unrecorded number of')} runs.",
             f"The tt surrogate's Liberty at each section's offsets against ngspice on the kit's section at "
             f"{TEMPERATURE:g} C and {VDD:g} V, the drift devices at zero shift, at every delay and slew point of "
             "every timing group on the Liberty's own grid. The error is |Liberty - ngspice| / |ngspice| in percent, "
             "so a delay near zero gives a large percentage and a small ratio. The ratio is |Liberty - ngspice| over "
             "5 % or 2 ps, whichever is larger. No figure is gated.", ""]
    costs = []
    session = Session(folder / "offsets")
    device_file = folder / "rings" / "drift_devices.sp"
    device_file.parent.mkdir(parents=True, exist_ok=True)
    device_file.write_text(devices.drift_devices())
    with rings.RingEngine(folder / "rings" / "tt", kit.section("tt"), [device_file], processes=processes) as model:
        for section in sections:
            started = time.time()
            offsets, detail, _ = rings.corner_offsets(session, section)
            lines += [f"Section {section}"] + offset_lines(section, detail)
            problem = outside(offsets)
            timing_runs = 0
            if problem:
                lines += [f"  These offsets lie outside the shift domain ({problem}). The tt surrogate is not asked "
                          "for a prediction there, and no table is compared.", ""]
                log(f"{section}: the offsets lie outside the shift domain, {problem}")
            else:
                shift, path = write_liberty(store, section, offsets, folder, cells, command, str(source), log)
                shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
                with Engine(cells, folder, processes, kit.section(section), None,
                            temperature=TEMPERATURE, supply=VDD) as engine:
                    groups, by_table, left_out = compare_section(engine, path, cells, log)
                    timing_runs = engine.runs
                lines += [f"  Liberty {shown}, {library.library_name(shift)}, against ngspice on section {section}", ""]
                if left_out:
                    lines += ["  Left out of the Liberty by the surrogate's own checks, so not compared: "
                              + ", ".join(left_out), ""]
                lines += ["Per timing group, every delay and slew point"] + group_lines(groups) + [""]
                lines += [f"Per table type over section {section}"] + table_lines(by_table) + [""]

            model_runs, model_cpu = model.runs, model.cpu
            with rings.RingEngine(folder / "rings" / section, kit.section(section), [device_file],
                                  processes=processes) as chip:
                family = rings.Family(ChipsOnSections(model, {section: chip}))
                measured = rings.prepare(family, chip_on(section, offsets), log)
                at_offsets = None if problem else family.model([offsets])[0]
                recovery = rings.recover(measured, family.model, slopes_model=family.single)
                chip_runs, chip_cpu = chip.runs, chip.cpu
            lines += ring_lines(section, recovery, offsets, family, at_offsets)
            if problem:
                lines.append("  The recovery is held to the shift domain, which the offsets leave.")
            lines.append("")
            log(f"{section}: recovered ({_shift_text(recovery.estimate)}), offsets ({_shift_text(offsets)})")
            costs.append((section, timing_runs, chip_runs, model.runs - model_runs,
                          chip_cpu + model.cpu - model_cpu, time.time() - started))
    lines.append("Runs by section. A timing run is one table point with both edges in two transients, step convergence "
                 "and retries included. A ring run is one ring at one die and step.")
    for section, timing_runs, chip_runs, model_runs, cpu, wall in costs:
        lines.append(f"  {section}: {timing_runs} timing runs ({2 * timing_runs} transients), {chip_runs} ring runs "
                     f"of the chip and {model_runs} of the model ({cpu:.0f} s of ngspice CPU in rings), "
                     f"{wall:.0f} s wall")
    path = Path(report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
