import tomllib
from pathlib import Path

import numpy as np
import pytest

from icon_drift import design, surrogate, train, units
from icon_drift.cli import SURROGATE
from icon_drift.limits import LIMITS

# a fit or check shift may not lie within 5 mV on both thresholds and 1 nm on the length of a held-out shift
SEPARATION = np.array([5.0, 5.0, 1.0])


def held_out():
    data = tomllib.loads(Path(LIMITS).read_text())
    shifts = [units.from_corner(corner["params"]).reported() for corner in data["corner"]]
    return [shift for shift in shifts if np.any(shift != 0)]


def too_close(shift, held):
    return bool(np.all(np.abs(np.asarray(shift, dtype=float) - held) <= SEPARATION))


def test_the_held_out_shifts_are_the_two_drift_corners():
    assert np.allclose(held_out(), [[45.0, -35.0, 7.0], [-40.0, 50.0, -8.0]])


@pytest.mark.parametrize("lattice", ["CANDIDATES", "OFFSETS"])
def test_no_lattice_point_lies_near_a_held_out_shift(lattice):
    points = getattr(design, lattice)
    assert len(points) > 0
    for point in points:
        for held in held_out():
            assert not too_close(point, held), (lattice, point, held)


def test_the_committed_design_and_first_checks_lie_on_the_lattices():
    candidates = {design.key_of(point) for point in design.CANDIDATES}
    offsets = {design.key_of(point) for point in design.OFFSETS}
    assert {design.key_of(shift) for shift in design.read()} <= candidates
    assert {design.key_of(shift) for shift in design.FIRST_CHECKS} <= offsets


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_separation_rule_just_inside_and_just_outside_each_limit(axis, sign):
    held = np.array([45.0, -35.0, 7.0])
    near = held + sign * 0.999 * SEPARATION
    assert too_close(near, held)
    inside = held.copy()
    inside[axis] += sign * 0.999 * SEPARATION[axis]
    assert too_close(inside, held)
    outside = near.copy()
    outside[axis] = held[axis] + sign * 1.001 * SEPARATION[axis]
    assert not too_close(outside, held)


def test_the_separation_rule_needs_every_axis_near():
    held = np.array([-40.0, 50.0, -8.0])
    assert too_close(held, held)
    assert not too_close(held + [0.0, 0.0, 1.2], held)
    assert not too_close(held + [5.5, 0.0, 0.0], held)
    assert not too_close(held + [0.0, -5.5, 0.0], held)


def committed_shift_sets():
    """Every fit shift (mV, mV, nm) and check shift of the committed surrogate, by family."""
    store = surrogate.Store.load(SURROGATE)
    found = []
    for cell, meta in store.meta["cells"].items():
        assert meta["families"], cell
        for name, family in meta["families"].items():
            fits = train.from_file(family["fit_shifts_mv_mv_um"])
            checks = np.array([check["shift"] for check in family["checks"]], dtype=float).reshape(-1, 3)
            found.append((name, fits, checks))
    assert found
    return store, found


def test_the_committed_surrogate_keeps_its_shift_sets_apart():
    _, found = committed_shift_sets()
    for name, fits, checks in found:
        assert len(fits) >= design.SIZE, name
        assert len(checks) == len(design.FIRST_CHECKS), name
        for shift in np.concatenate([fits, checks]):
            for held in held_out():
                assert not too_close(shift, held), (name, shift, held)


def test_the_committed_surrogate_takes_its_shifts_from_the_lattices():
    store, found = committed_shift_sets()
    candidates = {design.key_of(point) for point in design.CANDIDATES}
    offsets = {design.key_of(point) for point in design.OFFSETS}
    committed = {design.key_of(shift) for shift in train.from_file(store.meta["design_mv_mv_um"])}
    assert committed == {design.key_of(shift) for shift in design.read()}
    for name, fits, checks in found:
        keys = [design.key_of(shift) for shift in fits]
        assert set(keys[:design.SIZE]) == committed, name
        assert set(keys[design.SIZE:]) <= offsets, name
        assert {design.key_of(shift) for shift in checks} <= offsets, name
        assert not {design.key_of(shift) for shift in checks} & set(keys), name
        assert set(keys) <= candidates | offsets, name
