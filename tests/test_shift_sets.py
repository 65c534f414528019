import tomllib
from pathlib import Path

import numpy as np

from icon_drift import anchors, surrogate, units
from icon_drift.cli import LIMITS, SURROGATE

# a drift corner of the specification may not lie within 5 mV on both thresholds and 1 nm on the length
SEPARATION = np.array([5.0, 5.0, 1.0])


def held_out():
    data = tomllib.loads(Path(LIMITS).read_text())
    shifts = [units.from_corner(corner["params"]).reported() for corner in data["corner"]]
    return [shift for shift in shifts if np.any(shift != 0)]


def too_close(shift, held):
    return bool(np.all(np.abs(np.asarray(shift) - held) <= SEPARATION))


def every_possible_check():
    """The lattice, and the check each lattice point would bring as an anchor."""
    found = list(anchors.LATTICE)
    for point in anchors.LATTICE:
        found.append(anchors.between([0, 0, 0], point))
    return found


def test_the_held_out_shifts_are_the_two_drift_corners():
    assert np.allclose(held_out(), [[45.0, -35.0, 7.0], [-40.0, 50.0, -8.0]])


def test_no_check_shift_lies_near_a_held_out_shift():
    for check in every_possible_check():
        for held in held_out():
            assert not too_close(check, held), (check, held)


def test_no_design_shift_of_any_possible_anchor_lies_near_a_held_out_shift():
    possible = [np.zeros(3)] + every_possible_check()
    for anchor in possible:
        for shift in surrogate.design_shifts(anchor):
            for held in held_out():
                assert not too_close(shift, held), (anchor, shift, held)


def test_the_committed_surrogate_keeps_its_shift_sets_apart():
    store = surrogate.Store.load(SURROGATE)
    shifts = [s for design in store.meta["designs"] for s in design["shifts"]]
    shifts += store.meta.get("check_shifts", [])
    shifts += [check["shift"] for record in store.meta.get("checks", []) for check in record["checks"]]
    assert shifts
    for shift in shifts:
        for held in held_out():
            assert not too_close(shift, held), (shift, held)


def test_the_separation_rule_itself():
    held = np.array([45.0, -35.0, 7.0])
    assert too_close([49.0, -31.0, 7.9], held)
    assert not too_close([50.5, -35.0, 7.0], held)
    assert not too_close([45.0, -35.0, 8.5], held)
