import numpy as np
import pytest

from icon_drift import field, stepnoise
from icon_drift.stepnoise import StepNoiseError

DIE = np.array([30.0, -20.0, 4.0])
OTHER = np.array([-65.0, 65.0, -4.5])


def constant(values):
    """A field whose every term but the reference value is zero, so it predicts the same table everywhere."""
    values = np.asarray(values, float)
    fields = np.zeros((field.TERMS,) + values.shape)
    fields[0] = values
    return fields


def tables(delay=40e-12, energy=10e-15):
    return {"cell_rise": constant([[delay, 200e-12], [300e-12, 400e-12]]),
            "rise_power": constant([[energy, 30e-15], [40e-15, 50e-15]])}


def test_a_move_of_2_1_ps_at_40_ps_is_1_05_of_the_bound():
    moved = tables()
    moved["cell_rise"][0, 0, 0] += 2.1e-12
    found = stepnoise.moves(tables(), moved, [DIE], ["cell_rise"])
    assert found[0] == pytest.approx(1.05, rel=1e-9)
    assert found[1:3] == ("cell_rise", (0, 0))


def test_energy_takes_one_femtojoule_below_twenty():
    moved = tables(energy=10e-15)
    moved["rise_power"][0, 0, 0] += 0.5e-15
    assert stepnoise.moves(tables(energy=10e-15), moved, [DIE], ["rise_power"])[0] == pytest.approx(0.5)
    moved = tables(energy=40e-15)
    moved["rise_power"][0, 0, 0] += 0.5e-15
    assert stepnoise.moves(tables(energy=40e-15), moved, [DIE], ["rise_power"])[0] == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_move_is_found_whatever_the_order(order):
    moved = tables()
    moved["cell_rise"][0, 1, 1] += 12e-12
    moved["rise_power"][0, 1, 0] += 1e-15
    found = stepnoise.moves(tables(), moved, [DIE, OTHER][::order], ["cell_rise", "rise_power"][::order])
    assert found[0] == pytest.approx(12e-12 / 20e-12)
    assert found[1:3] == ("cell_rise", (1, 1))


@pytest.mark.parametrize("damage", ["missing", "shape", "nan"])
def test_missing_or_garbled_fields_fail(damage):
    moved = tables()
    if damage == "missing":
        del moved["cell_rise"]
    elif damage == "shape":
        moved["cell_rise"] = moved["cell_rise"][:, :1]
    else:
        moved["cell_rise"][0, 0, 0] = np.nan
    with pytest.raises(StepNoiseError):
        stepnoise.moves(tables(), moved, [DIE], ["cell_rise"])


def test_no_die_fails():
    with pytest.raises(StepNoiseError, match="no die"):
        stepnoise.moves(tables(), tables(), [], ["cell_rise"])


def test_a_surrogate_on_another_grid_fails_before_any_run():
    from icon_drift import arcs, grids, kitlib, surrogate
    cell = "sky130_fd_sc_hd__inv_1"
    slews, loads = grids.load(cell)
    meta = {"cells": {cell: {"index_1_ns": (slews[1:] * 1e9).tolist(), "index_2_pf": (loads * 1e12).tolist()}}}
    arc = arcs.cell_arcs(kitlib.read_cell(cell))[0]
    with pytest.raises(StepNoiseError, match="not the surrogate's grid"):
        stepnoise.refit(None, surrogate.Store(meta, {}), cell, arc, 0, True)
