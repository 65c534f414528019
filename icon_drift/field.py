import itertools

import numpy as np

from . import units

HALF_WIDTH = np.array([units.DOMAIN[name] for name in units.NAMES])
SYMBOLS = ("dVthp", "dVthn", "dL")

# every product of the three coordinates up to third order, and the fourth
# power of the length coordinate, where the hd pMOS current turns over
EXPONENTS = [(0, 0, 0)] + [powers for degree in (1, 2, 3)
                           for powers in sorted(itertools.product(range(degree + 1), repeat=3), reverse=True)
                           if sum(powers) == degree] + [(0, 0, 4)]
TERMS = len(EXPONENTS)

# the sensitivity vector is rebuilt at the three Gauss points of the path,
# which integrates the field's gradient exactly up to fifth order along it
GAUSS_POINTS = (0.5 - 0.5 * np.sqrt(3 / 5), 0.5 + 0.5 * np.sqrt(3 / 5), 0.5)
GAUSS_WEIGHTS = (5 / 18, 5 / 18, 8 / 18)


class FieldError(RuntimeError):
    pass


def term_name(powers):
    parts = [symbol if power == 1 else f"{symbol}^{power}"
             for symbol, power in zip(SYMBOLS, powers) if power]
    return " ".join(parts) or "1"


NAMES = [term_name(powers) for powers in EXPONENTS]


def normalise(shifts):
    """Shifts in (mV, mV, nm) as fractions of the domain's half-widths."""
    return np.asarray(shifts, dtype=float) / HALF_WIDTH


def terms(x):
    """Every term at normalised shifts x, shaped (..., TERMS)."""
    x = np.asarray(x, dtype=float)
    return np.stack([np.prod(x ** np.array(powers), axis=-1) for powers in EXPONENTS], axis=-1)


def term_gradients(x):
    """d(term)/dx at one normalised shift, shaped (3, TERMS)."""
    x = np.asarray(x, dtype=float)
    out = np.zeros((3, TERMS))
    for j, powers in enumerate(EXPONENTS):
        for axis in range(3):
            if powers[axis] == 0:
                continue
            lowered = list(powers)
            lowered[axis] -= 1
            out[axis, j] = powers[axis] * np.prod(x ** np.array(lowered))
    return out


def sensitivity(coefficients, x):
    """The paper's sensitivity vector (kP, kN, kL) of every point at normalised shift x."""
    c = np.asarray(coefficients, dtype=float)
    return np.tensordot(term_gradients(x), c, axes=(1, 0))


def predict(coefficients, shift):
    """The linear model along the straight path from the reference die.

    `shift` is in (mV, mV, nm); coefficients are shaped (TERMS, ...), the first
    being the reference die's own value."""
    c = np.asarray(coefficients, dtype=float)
    x = normalise(shift)
    value = c[0].copy() if c[0].ndim else float(c[0])
    for t, weight in zip(GAUSS_POINTS, GAUSS_WEIGHTS):
        k = sensitivity(c, t * x)
        value = value + weight * (k[0] * x[0] + k[1] * x[1] + k[2] * x[2])
    return value


def direct(coefficients, shift):
    """The sum of the terms itself, for tests of the path sum."""
    c = np.asarray(coefficients, dtype=float)
    return np.tensordot(terms(normalise(shift)), c, axes=(0, 0))


def unseparated(matrix, tolerance=1e-9):
    """Names of the terms that a design matrix cannot tell apart, empty if none."""
    matrix = np.asarray(matrix, dtype=float)
    _, singular, right = np.linalg.svd(matrix, full_matrices=True)
    rank = int(np.sum(singular > tolerance * singular[0])) if singular.size else 0
    null = right[rank:]
    if len(null) == 0:
        return []
    involved = np.any(np.abs(null) > 1e-6, axis=0)
    return [NAMES[1 + j] for j in np.nonzero(involved)[0]]


class Fit:
    """The least-squares system of one fit set, factored once and applied to every point.

    The reference die is fitted exactly, because the field is fitted to the
    changes from its own runs and the constant term is that run."""

    def __init__(self, shifts):
        shifts = np.asarray(shifts, dtype=float)
        if shifts.ndim != 2 or shifts.shape[1] != 3:
            raise FieldError(f"fit shifts must be rows of three numbers, got shape {shifts.shape}")
        if not np.all(np.isfinite(shifts)):
            raise FieldError("a fit shift is not a finite number")
        if np.any(np.all(shifts == 0, axis=1)):
            raise FieldError("the reference die is not a fit shift of the changes")
        self.shifts = shifts
        self.matrix = terms(normalise(shifts))[:, 1:]
        missing = unseparated(self.matrix)
        if missing:
            raise FieldError(f"{len(shifts)} fit shifts cannot separate the terms {', '.join(missing)}")
        self.q, self.r = np.linalg.qr(self.matrix)
        self.condition = float(np.linalg.cond(self.matrix))

    def fit(self, reference, values):
        """Coefficients shaped (TERMS, ...) from the reference die's run and one run per fit shift."""
        try:
            reference = np.asarray(reference, dtype=float)
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise FieldError(f"fit runs are not a numeric array: {error}") from None
        if values.ndim == 0 or values.shape[0] != len(self.shifts) or values.shape[1:] != reference.shape:
            raise FieldError(f"expected {len(self.shifts)} runs shaped {reference.shape}, got {values.shape}")
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(reference))):
            raise FieldError("a fit run is not a finite number")
        changes = (values - reference).reshape(len(self.shifts), -1)
        solved = np.linalg.solve(self.r, self.q.T @ changes)
        return np.concatenate([reference.reshape(1, -1), solved]).reshape((TERMS,) + reference.shape)
