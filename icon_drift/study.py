import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import bases, characterize, kit, kitlib, libfile, liberty, netlists, units
from .characterize import Engine, FamilyError
from .kitcheck import KitCheckError, read_environment, requested_shift
from .limits import UsageError
from .spice import SpiceError
from .surrogate import Store, SurrogateError

ROOT = Path(__file__).resolve().parent.parent
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}
BINS = (-10, -5, -2.5, -1, 0, 1, 2.5, 5, 10)


class StudyError(RuntimeError):
    pass


def ratio(table, simulated):
    """Error over 5 % or 2 ps, whichever is larger, point by point, both in seconds."""
    bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(simulated), characterize.ARC_ERROR_PS * 1e-12)
    return np.abs(table - simulated) / bound


def histogram(errors_pct, bins=BINS):
    """Counts of relative errors in percent, with open bins below and above."""
    edges = [-np.inf] + list(bins) + [np.inf]
    counts, _ = np.histogram(np.clip(errors_pct, -1e9, 1e9), bins=edges)
    labels = []
    for low, high in zip(edges[:-1], edges[1:]):
        if low == -np.inf:
            labels.append(f"below {high:g} %")
        elif high == np.inf:
            labels.append(f"above {low:g} %")
        else:
            labels.append(f"{low:g} to {high:g} %")
    return list(zip(labels, counts.tolist()))


def text_histogram(name, errors_pct):
    rows = histogram(errors_pct)
    widest = max(count for _, count in rows) or 1
    lines = [f"{name}: {len(errors_pct)} points, relative error of the Liberty against ngspice"]
    for label, count in rows:
        lines.append(f"  {label:>16} {count:6d} {'#' * round(40 * count / widest)}")
    return lines


def cell_names(path):
    text = Path(path).read_text()
    names = re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M)
    if not names:
        raise StudyError(f"{path} holds no cell")
    return names


def netlist_files(signoff_netlist, cells, corner, folder):
    """The netlist sign-off handed over, and only the cell subcircuits of the others."""
    handed = Path(signoff_netlist).read_text()
    files = [Path(signoff_netlist)]
    for cell in cells:
        if re.search(rf"^\.subckt {re.escape(cell)} ", handed, re.M):
            continue
        source = ROOT / "build" / corner / f"{cell}.sp"
        if not source.is_file():
            raise StudyError(f"no drift netlist {source} for {cell}")
        extra = Path(folder) / f"{cell}.sp"
        extra.write_text(netlists.kit_subckt(cell, source.read_text()) + "\n")
        files.append(extra)
    return files


def header_models(header_path):
    """The header's model lines. The engine sets the shift and supply itself."""
    kept = []
    for line in Path(header_path).read_text().splitlines():
        if re.match(r"\s*\.param\s+(drift_dvthp|drift_dvthn|drift_dl|vdd)\s*=", line, re.I):
            continue
        kept.append(line)
    return kept


def arc_grid(cell, arc_key, tables):
    """The index grid that the arc's delay and slew tables share, in seconds and farads."""
    grids = {(tuple(tables[name].index_1), tuple(tables[name].index_2)) for name in TABLES}
    if len(grids) != 1:
        raise StudyError(f"{cell} {arc_key}: the delay and slew tables do not share one index grid")
    index_1, index_2 = grids.pop()
    return np.array(index_1) * 1e-9, np.array(index_2) * 1e-12


def group_keys(cell):
    """The key of every timing group that the cell's arcs write."""
    return [key for arc in arcs_module.cell_arcs(kitlib.read_cell(cell)) for key, _, _ in arc.groups()]


def simulate(engine, cell, shift, slews, loads):
    """Every point of each of the cell's timing groups on one grid at the shift."""
    return simulate_grids(engine, cell, shift, {key: (slews, loads) for key in group_keys(cell)})


def simulate_grids(engine, cell, shift, grids):
    """Every point of each of the cell's timing groups at the shift, each on its own grid.

    grids holds (slews, loads) by group key and must name exactly the groups of the kit's arcs."""
    kit_arcs = arcs_module.cell_arcs(kitlib.read_cell(cell))
    keys = [key for arc in kit_arcs for key, _, _ in arc.groups()]
    if set(keys) != set(grids):
        raise StudyError(f"{cell}: timing groups in the Liberty {sorted(grids)} differ from the kit's arcs "
                         f"{sorted(keys)}")
    found = {}
    runs = {}
    for arc in kit_arcs:
        for key, _, index in arc.groups():
            slews, loads = grids[key]
            family = characterize.comparison(cell, arc.pin, arc.sense, arc.states[index], index, shift,
                                             slews, loads)
            results = engine.family(family)
            points = [run[0] for run in family.runs]
            found[key] = {name: np.array([results[p][name] for p in points]).reshape(len(slews), len(loads))
                          for name in TABLES}
            runs[key] = sum(family.counts.values())
    return found, runs


def surrogate_runs(store, cell, group_key):
    """The runs that the surrogate spent on a timing group, every side state of an arc without `when`."""
    for arc in arcs_module.cell_arcs(kitlib.read_cell(cell)):
        for key, when, index in arc.groups():
            if key != group_key:
                continue
            labels = [f"{cell} {arc.pin} {arc.sense} state {state}"
                      for state in ([index] if when else range(len(arc.states)))]
            runs = store.meta.get("runs", {})
            return sum(count for label in labels for kind, count in runs.get(label, {}).items()
                       if kind in ("runs", "convergence", "retry"))
    raise StudyError(f"{cell} has no timing group {group_key}")


def write_png(path, name, errors_pct):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3))
    axes.hist(np.clip(errors_pct, -15, 15), bins=60, range=(-15, 15), color="#4a6fa5")
    axes.set_xlabel("Liberty against ngspice (%), clipped at 15 %")
    axes.set_ylabel("table points")
    axes.set_title(name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def compare(engine, setting, shift, liberty_path, cells, store):
    """The worst ratio over every delay and slew point of the cells, and the report's lines."""
    lines = [f"Accuracy study at corner {setting.corner}, shift {shift.label()}, "
             f"{engine.temperature:g} C and {engine.supply:g} V",
             f"Liberty read: {liberty_path}",
             "Every point of every delay and slew table simulated directly at the shift with the corner's "
             "netlists and compared with the Liberty, whose arcs that several side states sensitise "
             "hold one timing group per state."]
    errors = {name: [] for name in TABLES}
    misses = []
    worst = 0.0
    cost = []
    judged = []
    for cell in cells:
        tables = liberty.read_tables(liberty_path, cell)
        grids = {arc_key: arc_grid(cell, arc_key, arc_tables) for arc_key, arc_tables in tables.items()}
        simulated, runs = simulate_grids(engine, cell, shift, grids)
        points = 0
        for arc_key, found in simulated.items():
            slews, loads = grids[arc_key]
            arc_worst = 0.0
            for name in TABLES:
                table = np.array(tables[arc_key][name].values) * 1e-9
                ratios = ratio(table, found[name])
                relative = 100 * (table - found[name]) / np.abs(found[name])
                errors[name].extend(relative.ravel().tolist())
                points += ratios.size
                peak = float(np.max(ratios))
                arc_worst = max(arc_worst, peak)
                if peak > 1.0:
                    i, j = np.unravel_index(np.argmax(ratios), ratios.shape)
                    misses.append(f"{cell} {arc_key} {name}: {int(np.sum(ratios > 1))} points miss, worst "
                                  f"{peak:.3f} of the bound at {slews[i] * 1e9:.4g} ns and "
                                  f"{loads[j] * 1e15:.4g} fF (Liberty {table[i, j] * 1e12:.2f} ps, "
                                  f"ngspice {found[name][i, j] * 1e12:.2f} ps)")
            worst = max(worst, arc_worst)
            direct_runs = len(slews) * len(loads)
            cost.append(f"{cell} {arc_key}: worst {arc_worst:.3f} of the bound; surrogate runs "
                        f"{surrogate_runs(store, cell, arc_key)}, direct characterisation "
                        f"{direct_runs} runs per side state, this study {runs[arc_key]}")
        if points == 0:
            raise StudyError(f"{cell}: the study judged no table point")
        judged.append(cell)
    if not judged:
        raise StudyError(f"no cell was judged at corner {setting.corner}")
    for name in TABLES:
        lines += text_histogram(name, np.array(errors[name]))
        write_png(Path(setting.folder) / f"study_{setting.corner}_{name}.png", f"{name} at {setting.corner}",
                  np.array(errors[name]))
    lines.append("Tables that miss 5 % or 2 ps, whichever is larger:")
    lines += [f"  {miss}" for miss in misses] or ["  none"]
    lines.append("Runs per arc (all four tables of an arc come from the same runs):")
    lines += [f"  {line}" for line in cost]
    return worst, lines


def chosen_cells(liberty_path, wanted=None):
    """The Liberty's cells, or those of them named. A named cell the Liberty lacks fails."""
    cells = cell_names(liberty_path)
    if not wanted:
        return cells
    wanted = [kit.full_name(cell) for cell in wanted]
    missing = [cell for cell in wanted if cell not in cells]
    if missing:
        raise StudyError(f"{liberty_path} lacks the cells {', '.join(missing)}")
    return wanted


def run(setting, shift, liberty_path, store, processes=None, wanted=None, base=bases.BASES["tt"]):
    cells = chosen_cells(liberty_path, wanted)
    folder = Path(setting.folder)
    files = netlist_files(setting.netlist, cells, setting.corner, folder)
    models = header_models(setting.header)
    with Engine(cells, folder, processes, models, files,
                temperature=setting.temperature, supply=setting.supply, settle_ohms=base.settle_ohms) as engine:
        return compare(engine, setting, shift, liberty_path, cells, store)


def main_study(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift study")
    parser.add_argument("--liberty", help="default: build/lib/$SIGNOFF_CORNER.lib")
    parser.add_argument("--surrogate", help="whose run counts the report gives (default: the committed surrogate "
                                            "of the base corner of $SIGNOFF_PROCESS, tt where it is unset)")
    parser.add_argument("--cells", nargs="+", help="judge only these cells of the Liberty")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    try:
        setting = read_environment(os.environ)
        shift = requested_shift(os.environ)
        liberty_path = Path(args.liberty or ROOT / "build" / "lib" / f"{setting.corner}.lib")
        if not liberty_path.is_file():
            raise StudyError(f"no Liberty at {liberty_path}")
        chosen = bases.base(os.environ.get("SIGNOFF_PROCESS", "tt"))
        store = Store.load(args.surrogate or chosen.surrogate)
        worst, lines = run(setting, shift, liberty_path, store, args.processes, args.cells, chosen)
    except (StudyError, KitCheckError, kit.KitError, SpiceError, FamilyError, SurrogateError, libfile.LibertyError,
            units.ShiftError, UsageError, OSError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    report = Path(setting.folder) / "study_report.txt"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    print(f"worst_ratio = {worst:.6g}")
    return 0
