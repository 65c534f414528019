import numpy as np
import pytest

from icon_drift import bases, design, surrogate, train
from icon_drift.limits import corners

# a fit or check shift may not lie within 5 mV on both thresholds and 1 nm on the length of a held-out
# shift, the length taken as at tt where a base's domain is cut, as its lattices are
SEPARATION = np.array([5.0, 5.0, 1.0])


def held_out(base="tt"):
    """The corners of a base whose shift differs from its reference die."""
    chosen = bases.BASES[base]
    shifts = [shift.reported() for shift in corners(chosen.limits, chosen.name).values()]
    return [shift for shift in shifts if np.any(shift != 0)]


def as_at_tt(shift, floor=design.FLOOR):
    shift = np.array(shift, dtype=float)
    if shift[2] < 0:
        shift[2] *= design.FLOOR / floor
    return shift


def too_close(shift, held, floor=design.FLOOR):
    return bool(np.all(np.abs(as_at_tt(shift, floor) - as_at_tt(held, floor)) <= SEPARATION))


def test_the_held_out_shifts_are_the_drift_corners_of_each_base():
    assert np.allclose(held_out(), [[45.0, -35.0, 7.0], [-40.0, 50.0, -8.0]])
    assert np.allclose(held_out("ss"), [[40.0, -25.0, 7.5]])
    assert np.allclose(held_out("ff"), [[-22.0, 42.0, -5.0]])


@pytest.mark.parametrize("base", list(bases.BASES))
@pytest.mark.parametrize("lattice", ["candidates", "offsets", "corners"])
def test_no_lattice_point_of_a_base_lies_near_its_held_out_shifts(base, lattice):
    chosen = bases.BASES[base]
    points = getattr(chosen.lattice(), lattice)
    assert len(points) > 0
    assert np.all(points[:, 2] >= chosen.floor)
    for point in points:
        for held in held_out(base):
            assert not too_close(point, held, chosen.floor), (lattice, point, held)


def test_a_length_just_past_the_scaled_separation_is_apart_at_ff():
    held = np.array([-22.0, 42.0, -5.0])
    assert too_close(held + [0.0, 0.0, 0.499], held, -6.0)
    assert not too_close(held + [0.0, 0.0, 0.501], held, -6.0)
    assert too_close(held + [0.0, 0.0, 0.999], held)


@pytest.mark.parametrize("base", list(bases.BASES))
def test_the_reference_die_stays_at_the_origin_of_every_base(base):
    lattice = bases.BASES[base].lattice()
    assert np.allclose(design.field.normalise(np.zeros(3)), 0.0)
    for name in ("candidates", "offsets", "table_checks", "corners"):
        points = getattr(lattice, name)
        positive = points[points[:, 2] > 0]
        assert np.allclose(np.sort(np.unique(positive[:, 2])),
                           np.sort(np.unique(getattr(bases.BASES["tt"].lattice(), name)[:, 2][
                               getattr(bases.BASES["tt"].lattice(), name)[:, 2] > 0]))), name


def test_the_ff_design_lies_on_its_own_lattice_and_domain():
    chosen = bases.BASES["ff"]
    shifts = design.read(chosen.design, chosen.floor)
    assert {design.key_of(shift) for shift in shifts} <= {design.key_of(point) for point in chosen.lattice().candidates}
    assert shifts[:, 2].min() == chosen.floor
    with pytest.raises(design.DesignError, match="outside the domain"):
        design.read(bases.BASES["tt"].design, chosen.floor)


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


def committed_shift_sets(base="tt"):
    """Every fit shift (mV, mV, nm) and check shift of a base's committed surrogate, by family."""
    store = surrogate.Store.load(bases.BASES[base].surrogate)
    found = []
    for cell, meta in store.meta["cells"].items():
        assert meta["families"], cell
        for name, family in meta["families"].items():
            fits = train.from_file(family["fit_shifts_mv_mv_um"])
            checks = np.array([check["shift"] for check in family["checks"]], dtype=float).reshape(-1, 3)
            found.append((name, fits, checks))
    assert found
    return store, found


@pytest.mark.parametrize("base", list(bases.BASES))
def test_a_committed_surrogate_keeps_its_shift_sets_apart(base):
    chosen = bases.BASES[base]
    _, found = committed_shift_sets(base)
    for name, fits, checks in found:
        assert len(fits) >= design.SIZE, name
        assert len(checks) == len(chosen.lattice().table_checks), name
        for shift in np.concatenate([fits, checks]):
            assert chosen.floor <= shift[2] <= 12.0, (name, shift)
            for held in held_out(base):
                assert not too_close(shift, held, chosen.floor), (name, shift, held)


@pytest.mark.parametrize("base", list(bases.BASES))
def test_a_committed_surrogate_takes_its_shifts_from_its_lattices(base):
    chosen = bases.BASES[base]
    lattice = chosen.lattice()
    store, found = committed_shift_sets(base)
    candidates = {design.key_of(point) for point in lattice.candidates}
    offsets = {design.key_of(point) for point in lattice.offsets}
    committed = {design.key_of(shift) for shift in train.from_file(store.meta["design_mv_mv_um"])}
    assert committed == {design.key_of(shift) for shift in design.read(chosen.design, chosen.floor)}
    # the tt file was built before a surrogate kept its domain, which was then the whole interval
    assert store.meta.get("length_domain_nm", [-12.0, 12.0]) == list(chosen.length_domain)
    for name, fits, checks in found:
        keys = [design.key_of(shift) for shift in fits]
        assert set(keys[:design.SIZE]) == committed, name
        assert set(keys[design.SIZE:]) <= offsets, name
        assert {design.key_of(shift) for shift in checks} <= offsets, name
        assert not {design.key_of(shift) for shift in checks} & set(keys), name
        assert set(keys) <= candidates | offsets, name
