import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from icon_drift import kit
from icon_drift.bases import BASES
from icon_drift.libfile import LibertyError, LibertyFile

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the plan's reading of the kit header
EXPECTED_UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "leakage_power_unit": "1nW",
}
EXPECTED_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
PROCESS = 1.0
# a linear ramp measured between 20 % and 80 % spans the full swing in slew / 0.6
RAMP_SPAN = 0.6


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    index_1: tuple
    index_2: tuple


@dataclass(frozen=True)
class DriverWaveform:
    template: Template
    index_1: tuple
    index_2: tuple
    values: np.ndarray
    name: str


@dataclass(frozen=True)
class Header:
    library: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    voltage_map: tuple
    driver_waveform: DriverWaveform

    def check(self, base=None):
        """Raise LibertyError unless the header holds the values the plan relies on, at the
        operating conditions of the base corner (tt where none is given)."""
        base = base or BASES["tt"]
        found = []

        def expect(label, value, wanted):
            same = (
                math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-12)
                if isinstance(wanted, float)
                else value == wanted
            )
            if not same:
                found.append(f"{label} is {value!r}, expected {wanted!r}")

        for unit, wanted in EXPECTED_UNITS.items():
            expect(unit, self.units[unit], wanted)
        expect("capacitive_load_unit", self.capacitive_load_unit, (1.0, "pf"))
        for name, wanted in EXPECTED_THRESHOLDS.items():
            expect(name, self.thresholds[name], wanted)
        expect("slew_derate_from_library", self.slew_derate_from_library, 1.0)
        expect("nom_voltage", self.nom_voltage, base.supply)
        expect("nom_temperature", self.nom_temperature, base.temperature)
        expect("nom_process", self.nom_process, PROCESS)
        conditions = self.operating_conditions
        expect("default_operating_conditions", self.default_operating_conditions, base.conditions)
        expect(f"operating_conditions {conditions.name} voltage", conditions.voltage, base.supply)
        expect(f"operating_conditions {conditions.name} temperature", conditions.temperature, base.temperature)
        expect(f"operating_conditions {conditions.name} process", conditions.process, PROCESS)

        waveform = self.driver_waveform
        expect("driver_waveform_name", waveform.name, "ramp")
        expect("driver waveform variables", waveform.template.variables, ("input_net_transition", "normalized_voltage"))
        if waveform.index_2[0] != 0.0 or waveform.index_2[-1] != 1.0:
            found.append(f"driver waveform voltages {waveform.index_2} do not run from 0 to 1")
        ramp = np.outer(waveform.index_1, waveform.index_2) / RAMP_SPAN
        if waveform.values.shape != ramp.shape or not np.allclose(waveform.values, ramp, rtol=1e-6, atol=1e-9):
            found.append(f"driver waveform is not a linear ramp whose full swing takes slew / {RAMP_SPAN}")
        if found:
            raise LibertyError(f"Liberty header {self.library}: " + "; ".join(found))
        return self


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    footprint: str
    inputs: tuple
    outputs: tuple
    pg_pins: tuple
    slews: tuple
    loads: tuple
    power_slews: tuple
    leakage_whens: tuple


@lru_cache(maxsize=4)
def _opened(path, stamp):
    return LibertyFile(path)


def _file(path):
    path = Path(path) if path is not None else kit.liberty()
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as problem:
        raise LibertyError(f"cannot read Liberty file {path}: {problem}") from None
    return _opened(str(path), stamp)


def numbers(text, where):
    try:
        return tuple(float(piece) for piece in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text[:60]!r}") from None


def _index(group, name):
    args = group.single(name)
    return numbers(" ".join(args), f"{group.where()} {name}")


def _values(group):
    rows = [numbers(row, f"{group.where()} values") for row in group.single("values")]
    if len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{group.where()}: values rows differ in length")
    return np.array(rows)


def _unit(library, name):
    value = library.value(name)
    if not re.fullmatch(r"\s*[0-9.]+\s*[A-Za-z]+\s*", value):
        raise LibertyError(f"{library.where()}: {name} is not a unit: {value!r}")
    return value.strip()


def read_header(path=None):
    library = _file(path).header()
    units = {name: _unit(library, name) for name in UNITS}
    load_unit = library.single("capacitive_load_unit")
    if len(load_unit) != 2:
        raise LibertyError(f"{library.where()}: capacitive_load_unit needs a value and a unit")
    capacitive = (numbers(load_unit[0], "capacitive_load_unit")[0], load_unit[1].strip().lower())
    thresholds = {name: library.number(name) for name in THRESHOLDS}

    default = library.value("default_operating_conditions")
    group = library.get("operating_conditions", default)
    conditions = OperatingConditions(
        default,
        group.number("voltage"),
        group.number("process"),
        group.number("temperature"),
        group.value("tree_type"),
    )

    voltage_map = []
    for args in library.arguments("voltage_map"):
        if len(args) != 2:
            raise LibertyError(f"{library.where()}: voltage_map {args} needs a name and a voltage")
        voltage_map.append((args[0], numbers(args[1], "voltage_map")[0]))
    if not voltage_map:
        raise LibertyError(f"{library.where()}: no voltage_map")

    waveform = library.get("normalized_driver_waveform")
    template_group = library.get("lu_table_template", waveform.name)
    template = Template(
        template_group.name,
        tuple(template_group.value(f"variable_{n}") for n in (1, 2)),
        _index(template_group, "index_1"),
        _index(template_group, "index_2"),
    )
    driver = DriverWaveform(
        template,
        _index(waveform, "index_1"),
        _index(waveform, "index_2"),
        _values(waveform),
        waveform.value("driver_waveform_name"),
    )
    return Header(
        library.name,
        units,
        capacitive,
        thresholds,
        library.number("slew_derate_from_library"),
        library.number("nom_voltage"),
        library.number("nom_temperature"),
        library.number("nom_process"),
        default,
        conditions,
        tuple(voltage_map),
        driver,
    )


def _same_grid(grids, label, cell):
    distinct = set(grids)
    if len(distinct) > 1:
        raise LibertyError(f"cell {cell}: its {label} tables use {len(distinct)} different grids")


def read_cell(name, path=None):
    name = kit.full_name(name)
    cell = _file(path).cell(name)

    inputs, outputs, delay_grids, power_grids = [], [], [], []
    for pin in cell.all("pin"):
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(pin.name)
            for power in pin.all("internal_power"):
                for table in power.groups:
                    power_grids.append(_index(table, "index_1"))
        elif direction == "output":
            outputs.append(OutputPin(pin.name, pin.value("function")))
            for timing in pin.all("timing"):
                for table in timing.groups:
                    if table.kind in DELAY_TABLES:
                        delay_grids.append((_index(table, "index_1"), _index(table, "index_2")))
        else:
            raise LibertyError(f"cell {name} pin {pin.name} at {pin.where()}: direction {direction} is not handled")
    if not inputs or not outputs:
        raise LibertyError(f"cell {name} at {cell.where()}: needs input and output pins")

    rise = [
        (_index(table, "index_1"), _index(table, "index_2"))
        for pin in cell.all("pin")
        for timing in pin.all("timing")
        for table in timing.all("cell_rise")
    ]
    if not rise:
        raise LibertyError(f"cell {name} at {cell.where()}: no cell_rise table")
    _same_grid(delay_grids, "delay and transition", name)
    _same_grid(power_grids, "input power", name)
    slews, loads = rise[0]

    pg_pins = tuple(
        PgPin(pin.name, pin.value("pg_type"), pin.value("voltage_name")) for pin in cell.all("pg_pin")
    )
    whens = tuple(group.value("when") for group in cell.all("leakage_power"))
    return KitCell(
        name,
        cell.number("area"),
        cell.value("cell_footprint"),
        tuple(inputs),
        tuple(outputs),
        pg_pins,
        slews,
        loads,
        power_grids[0] if power_grids else None,
        whens,
    )


def lef_area(name, path=None):
    name = kit.full_name(name)
    path = Path(path) if path is not None else kit.lef()
    text = path.read_text(encoding="utf-8")
    macro = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$(.*?)^\s*END\s+" + re.escape(name) + r"\s*$", text, re.M | re.S)
    if macro is None:
        raise LibertyError(f"{path.name}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise LibertyError(f"{path.name}: MACRO {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
