import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .characterize import TIMING

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class ReferenceError(RuntimeError):
    pass


def read(path):
    """The sign-off reference check's entries, (cell, table, relative error in percent), every line read."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no reference entries at {path}; run the sign-off reference check first")
    entries = []
    with path.open(newline="") as handle:
        rows = csv.reader(handle)
        header = next(rows, None)
        if tuple(header or ()) != COLUMNS:
            raise ReferenceError(f"{path}: the header is {header}, expected {list(COLUMNS)}")
        for number, row in enumerate(rows, 2):
            if len(row) != len(COLUMNS):
                raise ReferenceError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            cell, table = row[0], row[3]
            if table not in TIMING:
                raise ReferenceError(f"{path}:{number}: {table!r} is no delay or slew table")
            try:
                own, kit = float(row[5]), float(row[6])
            except ValueError:
                raise ReferenceError(f"{path}:{number}: a figure is not a number: {row[5:]}") from None
            if not (np.isfinite(own) and np.isfinite(kit)) or kit == 0:
                raise ReferenceError(f"{path}:{number}: no relative error against a kit value of {kit}")
            entries.append((cell, table, 100.0 * abs(own - kit) / abs(kit)))
    if not entries:
        raise ReferenceError(f"{path} holds no entry")
    return entries


def medians(entries):
    """The median error per cell and table type, per cell over its tables, and over every entry."""
    by_cell = {}
    for cell, table, error in entries:
        by_cell.setdefault(cell, {}).setdefault(table, []).append(error)
    table = {cell: {name: float(np.median(values)) for name, values in tables.items()}
             for cell, tables in by_cell.items()}
    cells = {cell: float(np.median([value for values in tables.values() for value in values]))
             for cell, tables in by_cell.items()}
    return table, cells, float(np.median([error for _, _, error in entries]))


def lines(corner, entries):
    table, cells, overall = medians(entries)
    width = max(len(cell) for cell in table)
    found = [f"Median error against the kit's {corner} tables, percent, over {len(entries)} entries: {overall:.2f}",
             f"{'cell':<{width}}  " + "  ".join(f"{name:>15}" for name in TIMING) + f"  {'all':>7}"]
    for cell in sorted(table):
        values = [f"{table[cell][name]:15.2f}" if name in table[cell] else f"{'none':>15}" for name in TIMING]
        found.append(f"{cell:<{width}}  " + "  ".join(values) + f"  {cells[cell]:7.2f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icon-drift reference-table")
    parser.add_argument("--configuration", default="icon_drift_ssff", help="the sign-off configuration's name")
    parser.add_argument("--corner", action="append", required=True, help="a corner the reference check compared")
    parser.add_argument("--report", help="write the lines to this file")
    args = parser.parse_args(argv)
    found = []
    try:
        for corner in args.corner:
            path = Path("build") / "signoff" / args.configuration / "models" / f"reference.{corner}.csv"
            found += lines(corner, read(path)) + [""]
    except (ReferenceError, OSError) as error:
        print(f"reference-table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(found))
    if args.report:
        Path(args.report).write_text(f"Written by icon-drift reference-table {' '.join(argv or [])} from the "
                                     f"sign-off reference check's entries.\n" + "\n".join(found))
    return 0
