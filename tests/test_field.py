import itertools

import numpy as np
import pytest

from icon_drift import design, field
from icon_drift.field import Fit, FieldError

CORNERS = np.array(list(itertools.product((-65.0, 65.0), (-65.0, 65.0), (-12.0, 12.0))))


def random_field(seed, shape=()):
    """Coefficients of a field near a 50 ps delay, shaped (TERMS, *shape)."""
    rng = np.random.default_rng(seed)
    coefficients = rng.normal(0.0, 5e-12, (field.TERMS,) + shape)
    coefficients[0] = 50e-12 + rng.normal(0.0, 1e-12, shape)
    return coefficients


def shifts_to_try(count, seed):
    rng = np.random.default_rng(seed)
    inside = rng.uniform(-1.0, 1.0, (count, 3)) * field.HALF_WIDTH
    return np.concatenate([CORNERS, inside, [[0.0, 0.0, 0.0], [65.0, 0.0, 0.0], [0.0, 0.0, -12.0]]])


def committed_fit():
    return Fit(design.read())


def test_the_field_has_twenty_one_terms():
    assert field.TERMS == 21
    assert field.EXPONENTS[0] == (0, 0, 0)
    assert len(set(field.EXPONENTS)) == 21
    assert all(sum(powers) <= 3 for powers in field.EXPONENTS[:-1])
    assert field.EXPONENTS[-1] == (0, 0, 4)
    assert {"dVthp", "dVthp^3", "dVthp dVthn dL", "dL^4"} <= set(field.NAMES)


def test_the_gauss_path_sum_equals_the_direct_sum():
    coefficients = random_field(seed=21)
    for shift in shifts_to_try(200, seed=22):
        direct = field.direct(coefficients, shift)
        assert abs(field.predict(coefficients, shift) - direct) <= 1e-12 * abs(direct), shift


def test_the_gauss_path_sum_equals_the_direct_sum_on_a_table():
    coefficients = random_field(seed=23, shape=(3, 4))
    for shift in shifts_to_try(40, seed=24):
        direct = field.direct(coefficients, shift)
        assert direct.shape == (3, 4)
        assert np.all(np.abs(field.predict(coefficients, shift) - direct) <= 1e-12 * np.abs(direct)), shift


def test_a_single_midpoint_rebuild_misses_a_cubic():
    # the previous plan's rule, the sensitivities rebuilt once half way along the path
    def midpoint(coefficients, shift):
        x = field.normalise(shift)
        return coefficients[0] + field.sensitivity(coefficients, 0.5 * x) @ x

    quadratic = np.zeros(field.TERMS)
    quadratic[0] = 1.0
    quadratic[field.NAMES.index("dVthp^2")] = 0.4
    quadratic[field.NAMES.index("dVthn dL")] = -0.3
    for shift in CORNERS:
        assert midpoint(quadratic, shift) == pytest.approx(field.direct(quadratic, shift), rel=1e-12)

    cubic = quadratic.copy()
    cubic[field.NAMES.index("dVthp^3")] = 0.2
    corner = [65.0, 65.0, 12.0]
    assert field.direct(cubic, corner) == pytest.approx(1.3, rel=1e-12)
    assert midpoint(cubic, corner) == pytest.approx(1.3 - 0.25 * 0.2, rel=1e-12)
    assert field.predict(cubic, corner) == pytest.approx(1.3, rel=1e-12)


def test_the_fit_reproduces_the_reference_die_exactly():
    rng = np.random.default_rng(31)
    solver = committed_fit()
    reference = 50e-12 + rng.normal(0.0, 5e-12, (4, 5))
    values = reference + rng.normal(0.0, 3e-12, (len(solver.shifts), 4, 5))
    coefficients = solver.fit(reference, values)
    assert coefficients.shape == (field.TERMS, 4, 5)
    assert np.array_equal(coefficients[0], reference)
    assert np.array_equal(field.predict(coefficients, [0.0, 0.0, 0.0]), reference)
    assert np.array_equal(field.direct(coefficients, [0.0, 0.0, 0.0]), reference)


def test_the_fit_recovers_an_exact_field_on_the_committed_design():
    truth = random_field(seed=41, shape=(2, 3))
    solver = committed_fit()
    assert len(solver.shifts) == 30
    values = np.stack([field.direct(truth, shift) for shift in solver.shifts])
    coefficients = solver.fit(truth[0], values)
    assert np.allclose(coefficients, truth, rtol=0, atol=1e-9 * np.abs(truth).max())
    for shift in shifts_to_try(20, seed=42):
        assert np.allclose(field.predict(coefficients, shift), field.direct(truth, shift), rtol=1e-10, atol=0)


def test_the_condition_number_is_reported():
    solver = committed_fit()
    assert np.isfinite(solver.condition) and solver.condition >= 1.0


def test_a_wrong_run_count_fails():
    solver = committed_fit()
    reference = np.full((2, 2), 50e-12)
    for count in (29, 31, 0):
        with pytest.raises(FieldError, match="expected 30 runs"):
            solver.fit(reference, np.full((count, 2, 2), 51e-12))


def test_a_wrong_run_shape_fails():
    solver = committed_fit()
    reference = np.full((2, 2), 50e-12)
    for shape in ((30, 2, 3), (30, 4), (30,), (2, 2)):
        with pytest.raises(FieldError):
            solver.fit(reference, np.full(shape, 51e-12))
    with pytest.raises(FieldError):
        solver.fit(50e-12, 51e-12)


def test_a_non_finite_run_fails():
    solver = committed_fit()
    reference = np.full((2, 2), 50e-12)
    for bad in (np.nan, np.inf, -np.inf):
        values = np.full((30, 2, 2), 51e-12)
        values[17, 1, 0] = bad
        with pytest.raises(FieldError, match="finite"):
            solver.fit(reference, values)
        with pytest.raises(FieldError, match="finite"):
            solver.fit(np.where(np.eye(2) > 0, bad, 50e-12), np.full((30, 2, 2), 51e-12))


def test_a_non_numeric_run_fails():
    solver = committed_fit()
    values = [["51 ps"] for _ in range(30)]
    with pytest.raises(FieldError, match="numeric"):
        solver.fit([50e-12], values)


def test_wrong_fit_shift_shapes_fail():
    shifts = design.read()
    for bad in (shifts[:, :2], shifts.ravel(), shifts[None]):
        with pytest.raises(FieldError, match="rows of three"):
            Fit(bad)


def test_too_few_fit_shifts_fail():
    with pytest.raises(FieldError, match="cannot separate"):
        Fit(design.read()[:19])


def test_the_sensitivity_vector_is_the_gradient_of_the_direct_sum():
    coefficients = random_field(seed=51)
    step = 1e-5
    for shift in shifts_to_try(10, seed=52):
        x = field.normalise(shift)
        expected = []
        for axis in range(3):
            offset = np.zeros(3)
            offset[axis] = step * field.HALF_WIDTH[axis]
            expected.append((field.direct(coefficients, shift + offset)
                             - field.direct(coefficients, shift - offset)) / (2 * step))
        assert np.allclose(field.sensitivity(coefficients, x), expected, rtol=1e-6, atol=1e-6 * 5e-12), shift


def test_the_sensitivity_vector_of_one_term_at_one_point():
    coefficients = np.zeros(field.TERMS)
    coefficients[field.NAMES.index("dVthp dVthn^2")] = 1.0
    coefficients[field.NAMES.index("dL^4")] = 2.0
    x = np.array([0.5, -0.4, 0.3])
    assert np.allclose(field.sensitivity(coefficients, x), [0.16, 2 * 0.5 * -0.4, 8 * 0.3 ** 3], rtol=1e-14)


def test_the_fit_refuses_the_reference_die_as_a_fit_shift():
    shifts = np.concatenate([design.read(), [[0.0, 0.0, 0.0]]])
    with pytest.raises(FieldError, match="reference die"):
        Fit(shifts)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_non_finite_fit_shift_fails(bad):
    shifts = design.read().copy()
    shifts[3, 1] = bad
    with pytest.raises(FieldError):
        Fit(shifts)
