import itertools

import numpy as np
import pytest

from icon_drift import surrogate
from icon_drift.surrogate import Design, Store, SurrogateError

HALF = surrogate.HALF_WIDTH
THRESHOLD_STOPS = (-65.0, -50.0, 0.0, 50.0, 65.0)
LENGTH_STOPS = (-12.0, -9.0, 0.0, 9.0, 12.0)
ANCHORS = list(itertools.product(THRESHOLD_STOPS, THRESHOLD_STOPS, LENGTH_STOPS))
CORNERS = np.array(list(itertools.product((-65.0, 65.0), (-65.0, 65.0), (-12.0, 12.0))))


def quadratic(seed):
    """A random quadratic in the normalised shift, and its value at shifts (mV, mV, nm)."""
    rng = np.random.default_rng(seed)
    constant, linear, square = rng.normal(), rng.normal(size=3), rng.normal(size=(3, 3))

    def value(shifts):
        x = np.atleast_2d(shifts) / HALF
        return constant + x @ linear + np.einsum("ni,ij,nj->n", x, square, x)
    return value


def test_design_shifts_at_reference():
    shifts = surrogate.design_shifts((0, 0, 0))
    assert shifts.shape == (10, 3)
    assert len({tuple(s) for s in shifts}) == 10
    assert tuple(shifts[0]) == (0, 0, 0)


@pytest.mark.parametrize("anchor", ANCHORS, ids=str)
def test_design_inside_and_nonsingular(anchor):
    # design review L2
    design = Design(anchor)
    assert len({tuple(s) for s in design.shifts}) == 10
    assert np.all(np.abs(design.shifts) <= HALF + 1e-9)
    assert np.linalg.matrix_rank(design.matrix) == 10
    assert design.condition < 1e3


def test_anchor_outside_refused():
    with pytest.raises(SurrogateError):
        surrogate.design_shifts((66, 0, 0))


@pytest.mark.parametrize("anchor", [(0, 0, 0), (50, -65, 9), (-65, 65, -12), (13, -20, 3)])
def test_quadratic_exact_far_from_anchor(anchor):
    truth = quadratic(seed=7)
    design = Design(anchor)
    coefficients = design.fit(truth(design.shifts))
    targets = np.vstack([CORNERS, [[0, 0, 0], [-33, 41, 5.5]]])
    predicted = [surrogate.predict(coefficients, anchor, target) for target in targets]
    assert predicted == pytest.approx(truth(targets), abs=1e-9)

    # sensitivities fixed at the anchor miss, so the midpoint rebuild matters
    linear = coefficients.copy()
    linear[4:] = 0
    missed = [abs(surrogate.predict(linear, anchor, t) - y) for t, y in zip(CORNERS, truth(CORNERS))]
    assert max(missed) > 0.5


def test_fit_per_point():
    truths = [quadratic(seed) for seed in (1, 2, 3)]
    design = Design((20, -40, 4))
    values = np.stack([t(design.shifts) for t in truths], axis=1).reshape(10, 3, 1)
    coefficients = design.fit(values)
    assert coefficients.shape == (10, 3, 1)
    target = (-60, 60, -11)
    predicted = surrogate.predict(coefficients, design.anchor, target)
    assert predicted.ravel() == pytest.approx([t([target])[0] for t in truths], abs=1e-9)


def test_predict_by_hand():
    # normalised offset d = (13/65, -26/65, 6/12) = (0.2, -0.4, 0.5)
    # k.d = 0.6 + 2.0 + 3.5 = 6.1
    # d'Hd/2 = (2*0.04 + 4*0.16 - 6*0.25)/2 + 1*(-0.08) + 0.5*0.1 - 3*(-0.2) = 0.18
    coefficients = np.array([1.0, 3.0, -5.0, 7.0, 2.0, 4.0, -6.0, 1.0, 0.5, -3.0])
    assert surrogate.predict(coefficients, (13, 0, 0), (26, -26, 6)) == pytest.approx(7.28, abs=1e-12)
    assert surrogate.predict(coefficients, (13, 0, 0), (13, 0, 0)) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("shift, offsets, nearest", [
    # 10 mV is 0.154 half-widths, 2 nm is 0.167
    ((10, -20, 3), [(10, 0, 0), (0, 0, 2)], 0),
    # 13 mV is 0.200 half-widths
    ((10, -20, 3), [(0, 13, 0), (0, 0, -2)], 1),
    # 0.435 against 0.417 in the plane, where a largest-axis distance would pick the first
    ((-40, 30, -6), [(-20, 20, 0), (0, 0, 5)], 1),
])
def test_nearest_anchor(shift, offsets, nearest):
    anchors = [tuple(np.add(shift, offset)) for offset in offsets]
    assert surrogate.nearest_anchor(anchors, shift) == nearest
    assert surrogate.nearest_anchor(anchors[::-1], shift) == 1 - nearest


def test_interpolate_indices():
    values = np.array([[1.0, 2.0, 7.0],
                       [3.0, 11.0, 5.0],
                       [13.0, 17.0, 29.0]])
    stacked = np.stack([values, 2 * values])
    full = surrogate.interpolate_indices(stacked, [0, 2, 5], [0, 2, 4], np.arange(6), np.arange(5))
    assert full.shape == (2, 6, 5)
    assert full[0][np.ix_([0, 2, 5], [0, 2, 4])] == pytest.approx(values)
    # first intervals, u = v = 1/2: (1 + 3 + 2 + 11) / 4
    assert full[0, 1, 1] == pytest.approx(4.25)
    # last intervals, u = 2/3 and v = 1/2: (11 + 5) / 6 + (17 + 29) / 3
    assert full[0, 4, 3] == pytest.approx(18.0)
    # off the grid in rows only, u = 1/3 from 3 to 13
    assert full[0, 3, 0] == pytest.approx(3 + (13 - 3) / 3)
    assert full[1] == pytest.approx(2 * full[0])


def test_store_round_trip(tmp_path):
    meta = {"generator": "test", "anchors_mv_mv_nm": [[0.0, 0.0, 0.0]]}
    arrays = {"a/b/0": np.arange(12.0).reshape(3, 4), "c": np.array([1.5, -2.5])}
    Store(meta, arrays).save(tmp_path / "library.npz")
    loaded = Store.load(tmp_path / "library.npz")
    assert loaded.meta == meta
    assert set(loaded.arrays) == set(arrays)
    for name, array in arrays.items():
        assert np.array_equal(loaded.arrays[name], array)
    assert [p.name for p in tmp_path.iterdir()] == ["library.npz"]


def test_store_missing(tmp_path):
    with pytest.raises(SurrogateError):
        Store.load(tmp_path / "absent.npz")


def test_store_random_bytes(tmp_path):
    target = tmp_path / "garbled.npz"
    target.write_bytes(np.random.default_rng(3).bytes(512))
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_without_meta(tmp_path):
    target = tmp_path / "bare.npz"
    np.savez(target, values=np.arange(3.0))
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_truncated(tmp_path):
    target = tmp_path / "library.npz"
    Store({"a": 1}, {"x": np.arange(100.0)}).save(target)
    target.write_bytes(target.read_bytes()[:200])
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_plain_array(tmp_path):
    target = tmp_path / "library.npz"
    with target.open("wb") as handle:
        np.save(handle, np.arange(3.0))
    with pytest.raises(SurrogateError):
        Store.load(target)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_fit_non_finite(bad):
    values = np.ones(10)
    values[4] = bad
    with pytest.raises(SurrogateError):
        Design((0, 0, 0)).fit(values)


@pytest.mark.parametrize("count", [9, 11])
def test_fit_wrong_count(count):
    with pytest.raises(SurrogateError):
        Design((0, 0, 0)).fit(np.ones(count))
