import hashlib
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icon_drift.arcs import NEGATIVE, POSITIVE, Function, FunctionError
from icon_drift.kitlib import PgPin, numbers
from icon_drift.libfile import LibertyError, LibertyFile

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
POWER_PIN = "VPWR"
GROUND_PIN = "VGND"
DIGITS = 7


@dataclass
class Table:
    index_1: tuple
    index_2: tuple
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = tuple(float(x) for x in self.index_1)
        self.index_2 = tuple(float(x) for x in self.index_2)
        self.values = np.asarray(self.values, dtype=float)
        self.check()

    @property
    def grid(self):
        return self.index_1, self.index_2

    def check(self, label="table"):
        for name, axis in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(axis) < 2:
                raise LibertyError(f"{label}: {name} needs at least two points, has {len(axis)}")
            if not all(math.isfinite(x) for x in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
                raise LibertyError(f"{label}: {name} is not finite and strictly increasing: {axis}")
        shape = (len(self.index_1), len(self.index_2))
        if np.shape(self.values) != shape:
            raise LibertyError(f"{label}: values are shaped {np.shape(self.values)}, the grid is {shape}")
        if not np.all(np.isfinite(self.values)):
            raise LibertyError(f"{label}: values are not all finite")


@dataclass
class ArcModel:
    pin: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    when: str = None
    sdf_cond: str = None

    @property
    def key(self):
        return f"{self.pin}/{self.sense}" + (f"/{self.when}" if self.when else "")


@dataclass
class PinModel:
    name: str
    direction: str
    rise_capacitance: float
    fall_capacitance: float
    function: str = None


@dataclass
class CellModel:
    name: str
    area: float
    footprint: str
    pins: list
    pg_pins: list
    arcs: list
    leakage: list


def number(value):
    text = f"{float(value):.{DIGITS}g}"
    return "0" if text == "-0" else text


def _row(values):
    return ", ".join(number(x) for x in values)


def _grid_name(prefix, grid):
    key = ";".join(_row(axis) for axis in grid)
    digest = hashlib.sha1(key.encode()).hexdigest()[:8]
    return f"{prefix}_{len(grid[0])}x{len(grid[1])}_{digest}"


def _quoted(text, label):
    if '"' in text or "\n" in text:
        raise LibertyError(f"{label} {text!r} cannot be written as a Liberty string")
    return f'"{text}"'


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def table(self, kind, template, table):
        self.open(f'{kind} ("{template}")')
        self.line(f'index_1 ("{_row(table.index_1)}");')
        self.line(f'index_2 ("{_row(table.index_2)}");')
        self.values(table.values)
        self.close()

    def values(self, values):
        rows = [f'"{_row(row)}"' for row in values]
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
            return
        self.line(f"values ({rows[0]}, \\")
        for row in rows[1:-1]:
            self.line(f"  {row}, \\")
        self.line(f"  {rows[-1]});")


def _pg(pin):
    return pin if isinstance(pin, PgPin) else PgPin(*pin)


def _check_cell(cell):
    label = f"cell {cell.name}"
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell.name):
        raise LibertyError(f"{label}: not a cell name")
    if not (math.isfinite(cell.area) and cell.area > 0):
        raise LibertyError(f"{label}: area {cell.area} is not positive")
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    if len(inputs) + len(outputs) != len(cell.pins):
        raise LibertyError(f"{label}: pin directions must be input or output")
    if len(outputs) != 1 or not outputs[0].function:
        raise LibertyError(f"{label}: needs exactly one output pin with a function")
    for pin in inputs:
        for capacitance in (pin.rise_capacitance, pin.fall_capacitance):
            if capacitance is None or not (math.isfinite(capacitance) and capacitance > 0):
                raise LibertyError(f"{label} pin {pin.name}: capacitance {capacitance} is not positive")
    pg_names = {_pg(pg).name for pg in cell.pg_pins}
    for needed in (POWER_PIN, GROUND_PIN):
        if needed not in pg_names:
            raise LibertyError(f"{label}: no pg_pin {needed}")
    names = {pin.name for pin in inputs}
    if not cell.arcs:
        raise LibertyError(f"{label}: no arcs")
    keys = [arc.key for arc in cell.arcs]
    if len(set(keys)) != len(keys):
        raise LibertyError(f"{label}: an arc is given twice in {keys}")
    for arc in cell.arcs:
        if arc.pin not in names:
            raise LibertyError(f"{label} arc {arc.key}: {arc.pin} is not an input pin")
        if arc.sense not in (POSITIVE, NEGATIVE):
            raise LibertyError(f"{label} arc {arc.key}: sense {arc.sense} is not written")
        if (arc.when is None) != (arc.sdf_cond is None):
            raise LibertyError(f"{label} arc {arc.key}: a when needs its sdf_cond and the other way round")
        if arc.when is not None:
            try:
                named = Function(arc.when).variables
            except FunctionError as problem:
                raise LibertyError(f"{label} arc {arc.key}: {problem}") from None
            if arc.pin in named or not set(named) <= names:
                raise LibertyError(f"{label} arc {arc.key}: when {arc.when!r} must name side inputs only")
        grids = set()
        for kind in TIMING_TABLES + POWER_TABLES:
            table = getattr(arc, kind)
            if not isinstance(table, Table):
                raise LibertyError(f"{label} arc {arc.key}: {kind} is not a Table")
            table.check(f"{label} arc {arc.key} {kind}")
            grids.add(table.grid)
        if len(grids) != 1:
            raise LibertyError(f"{label} arc {arc.key}: its tables do not share one grid")
    if not cell.leakage:
        raise LibertyError(f"{label}: no leakage states")
    for when, value in cell.leakage:
        if not math.isfinite(value):
            raise LibertyError(f"{label} leakage {when}: {value} is not finite")
    return inputs, outputs[0]


def _library_text(header, library_name, cells, comment, base=None):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", library_name):
        raise LibertyError(f"library name {library_name!r} is not a Liberty name")
    if "*/" in comment:
        raise LibertyError("the comment must not contain '*/'")
    header.check(base)
    checked = [(cell, *_check_cell(cell)) for cell in cells]
    if not checked:
        raise LibertyError("no cells to write")
    if len({cell.name for cell in cells}) != len(cells):
        raise LibertyError("a cell is given twice")

    delay_templates, power_templates = {}, {}
    for cell in cells:
        for arc in cell.arcs:
            delay_templates.setdefault(arc.cell_rise.grid, _grid_name("del", arc.cell_rise.grid))
            power_templates.setdefault(arc.rise_power.grid, _grid_name("pwr", arc.rise_power.grid))

    out = _Text()
    out.open(f'library ("{library_name}")')
    out.line("/*")
    for line in comment.strip().splitlines():
        out.line(f"  {line}".rstrip())
    out.line("*/")
    out.attribute("delay_model", '"table_lookup"')
    for unit, value in header.units.items():
        out.attribute(unit, _quoted(value, unit))
    load, load_unit = header.capacitive_load_unit
    out.line(f'capacitive_load_unit ({number(load)}, "{load_unit}");')
    for name, value in header.thresholds.items():
        out.attribute(name, number(value))
    out.attribute("slew_derate_from_library", number(header.slew_derate_from_library))
    out.attribute("nom_process", number(header.nom_process))
    out.attribute("nom_temperature", number(header.nom_temperature))
    out.attribute("nom_voltage", number(header.nom_voltage))

    conditions = header.operating_conditions
    out.open(f'operating_conditions ("{conditions.name}")')
    out.attribute("process", number(conditions.process))
    out.attribute("temperature", number(conditions.temperature))
    out.attribute("voltage", number(conditions.voltage))
    out.attribute("tree_type", _quoted(conditions.tree_type, "tree_type"))
    out.close()
    out.attribute("default_operating_conditions", _quoted(header.default_operating_conditions, "operating conditions"))
    for name, volts in header.voltage_map:
        out.line(f'voltage_map ("{name}", {number(volts)});')

    waveform = header.driver_waveform
    template = waveform.template
    def template_group(kind, name, variables, grid):
        out.open(f'{kind} ("{name}")')
        out.attribute("variable_1", variables[0])
        out.attribute("variable_2", variables[1])
        out.line(f'index_1 ("{_row(grid[0])}");')
        out.line(f'index_2 ("{_row(grid[1])}");')
        out.close()

    template_group("lu_table_template", template.name, template.variables, (template.index_1, template.index_2))
    for grid, name in delay_templates.items():
        template_group("lu_table_template", name, ("input_net_transition", "total_output_net_capacitance"), grid)
    for grid, name in power_templates.items():
        template_group("power_lut_template", name, ("input_transition_time", "total_output_net_capacitance"), grid)
    out.open(f'normalized_driver_waveform ("{template.name}")')
    out.attribute("driver_waveform_name", _quoted(waveform.name, "driver_waveform_name"))
    out.line(f'index_1 ("{_row(waveform.index_1)}");')
    out.line(f'index_2 ("{_row(waveform.index_2)}");')
    out.values(waveform.values)
    out.close()

    for cell, inputs, output in checked:
        _cell_text(out, cell, inputs, output, delay_templates, power_templates)
    out.close()
    return "\n".join(out.lines) + "\n"


def _cell_text(out, cell, inputs, output, delay_templates, power_templates):
    out.open(f'cell ("{cell.name}")')
    out.attribute("area", number(cell.area))
    out.attribute("cell_footprint", _quoted(cell.footprint, "cell_footprint"))
    leakage = [value for _, value in cell.leakage]
    out.attribute("cell_leakage_power", number(sum(leakage) / len(leakage)))
    for when, value in cell.leakage:
        out.open("leakage_power ()")
        out.attribute("when", _quoted(when, "when"))
        out.attribute("value", number(value))
        out.close()
    for pg in cell.pg_pins:
        pg = _pg(pg)
        out.open(f'pg_pin ("{pg.name}")')
        out.attribute("pg_type", pg.pg_type)
        out.attribute("voltage_name", _quoted(pg.voltage_name, "voltage_name"))
        out.close()
    for pin in inputs:
        out.open(f'pin ("{pin.name}")')
        out.attribute("direction", "input")
        out.attribute("capacitance", number((pin.rise_capacitance + pin.fall_capacitance) / 2))
        out.attribute("rise_capacitance", number(pin.rise_capacitance))
        out.attribute("fall_capacitance", number(pin.fall_capacitance))
        out.attribute("related_power_pin", _quoted(POWER_PIN, "pin"))
        out.attribute("related_ground_pin", _quoted(GROUND_PIN, "pin"))
        out.close()

    out.open(f'pin ("{output.name}")')
    out.attribute("direction", "output")
    out.attribute("function", _quoted(output.function, "function"))
    out.attribute("related_power_pin", _quoted(POWER_PIN, "pin"))
    out.attribute("related_ground_pin", _quoted(GROUND_PIN, "pin"))
    for arc in cell.arcs:
        out.open("timing ()")
        out.attribute("related_pin", _quoted(arc.pin, "related_pin"))
        out.attribute("timing_sense", arc.sense)
        out.attribute("timing_type", "combinational")
        if arc.when:
            out.attribute("when", _quoted(arc.when, "when"))
            out.attribute("sdf_cond", _quoted(arc.sdf_cond, "sdf_cond"))
        template = delay_templates[arc.cell_rise.grid]
        for kind in TIMING_TABLES:
            out.table(kind, template, getattr(arc, kind))
        out.close()
    # a pin with two arcs gets two groups, which OpenSTA weighs equally
    for arc in cell.arcs:
        out.open("internal_power ()")
        out.attribute("related_pin", _quoted(arc.pin, "related_pin"))
        if arc.when:
            out.attribute("when", _quoted(arc.when, "when"))
        template = power_templates[arc.rise_power.grid]
        for kind in POWER_TABLES:
            out.table(kind, template, getattr(arc, kind))
        out.close()
    out.close()
    out.close()


def write(path, header, library_name, cells, comment, base=None):
    """Write one Liberty file; nothing is touched unless every cell checks out against the header
    of the base corner's kit Liberty."""
    text = _library_text(header, library_name, cells, comment, base)
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        # mkstemp makes the file private, and a library is read by other tools
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def _table(group):
    where = group.where()
    index_1 = numbers(" ".join(group.single("index_1")), f"{where} index_1")
    index_2 = numbers(" ".join(group.single("index_2")), f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in group.single("values")]
    try:
        return Table(index_1, index_2, np.array(rows))
    except (LibertyError, ValueError) as problem:
        raise LibertyError(f"{where} {group.kind}: {problem}") from None


def read_tables(path, cell):
    """Tables of a written cell by arc key, such as 'A/negative_unate' or 'B1/negative_unate/!A1&A2'
    for a group with a `when`, and table kind."""
    group = LibertyFile(path).cell(cell)
    tables = {}
    for pin in group.all("pin"):
        powers = {}
        for power in pin.all("internal_power"):
            powers.setdefault((power.value("related_pin"), power.attributes.get("when")), []).append(power)
        for timing in pin.all("timing"):
            related = timing.value("related_pin")
            when = timing.attributes.get("when")
            key = f"{related}/{timing.value('timing_sense')}" + (f"/{when}" if when else "")
            if key in tables:
                raise LibertyError(f"{timing.where()}: arc {key} is written twice")
            entry = {kind: _table(timing.get(kind)) for kind in TIMING_TABLES}
            # internal_power groups follow the timing groups of their pin in the same order
            if not powers.get((related, when)):
                raise LibertyError(f"{timing.where()}: arc {key} has no internal_power group")
            power = powers[(related, when)].pop(0)
            entry.update({kind: _table(power.get(kind)) for kind in POWER_TABLES})
            tables[key] = entry
    if not tables:
        raise LibertyError(f"{group.where()}: cell {cell} has no timing groups")
    return tables


def _cells(axis, values):
    """Interval index and weight of each value on an axis, the outer intervals extended as OpenSTA extends them."""
    axis = np.asarray(axis, float)
    values = np.asarray(values, float)
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


def interpolate_grid(table, slews, loads):
    """The bilinear value at every pair of the given slews and loads, as an array of slews by loads."""
    (i, u), (j, v) = _cells(table.index_1, slews), _cells(table.index_2, loads)
    y = np.asarray(table.values, float)
    u, v = u[:, None], v[None, :]
    i, j = i[:, None], j[None, :]
    return ((1 - u) * (1 - v) * y[i, j] + u * (1 - v) * y[i + 1, j]
            + u * v * y[i + 1, j + 1] + (1 - u) * v * y[i, j + 1])


def interpolate(table, slew, load):
    """Bilinear in both indices, extrapolated linearly from the outer intervals as OpenSTA does."""
    return float(interpolate_grid(table, [slew], [load])[0, 0])
