import json
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import units

# design steps along dVthp, dVthn and dL, in the units of the fit (mV, mV, nm)
STEPS = np.array([20.0, 20.0, 4.0])
HALF_WIDTH = np.array([units.DOMAIN[name] for name in units.NAMES])
TERMS = 10

# coefficient order is y(a), kP, kN, kL, then H11 H22 H33 H12 H13 H23, and this
# list gives each sensitivity column's index to every user of the matrix
COLUMNS = ("kP", "kN", "kL")
SENSITIVITY_COLUMNS = [1, 2, 3]


class SurrogateError(RuntimeError):
    pass


def design_shifts(anchor):
    """The ten design shifts of an anchor, each step pointing into the domain.

    `anchor` is in (mV, mV, nm). Where the anchor lies within a step of an edge,
    both axial runs of that axis go inwards, at one and two steps."""
    anchor = np.asarray(anchor, dtype=float)
    if np.any(np.abs(anchor) > HALF_WIDTH + 1e-9):
        raise SurrogateError(f"anchor {anchor} lies outside the domain")
    inward = np.where(anchor + STEPS > HALF_WIDTH + 1e-9, -1.0, 1.0)
    axial = []
    for axis in range(3):
        if anchor[axis] + STEPS[axis] > HALF_WIDTH[axis] + 1e-9:
            pair = (-1.0, -2.0)
        elif anchor[axis] - STEPS[axis] < -HALF_WIDTH[axis] - 1e-9:
            pair = (1.0, 2.0)
        else:
            pair = (1.0, -1.0)
        for factor in pair:
            offset = np.zeros(3)
            offset[axis] = factor * STEPS[axis]
            axial.append(offset)
    diagonal = []
    for first, second in ((0, 1), (0, 2), (1, 2)):
        offset = np.zeros(3)
        offset[first] = inward[first] * STEPS[first]
        offset[second] = inward[second] * STEPS[second]
        diagonal.append(offset)
    shifts = [anchor] + [anchor + offset for offset in axial + diagonal]
    for shift in shifts:
        if np.any(np.abs(shift) > HALF_WIDTH + 1e-9):
            raise SurrogateError(f"design shift {shift} leaves the domain")
    return np.array(shifts)


def normalise(shift):
    return np.asarray(shift, dtype=float) / HALF_WIDTH


def rows(anchor, shifts):
    """Design matrix in normalised offsets: 1, d, d^2/2 on the diagonal, cross terms."""
    offsets = normalise(shifts) - normalise(anchor)
    d1, d2, d3 = offsets.T
    return np.column_stack([np.ones(len(offsets)), d1, d2, d3,
                            d1 * d1 / 2, d2 * d2 / 2, d3 * d3 / 2, d1 * d2, d1 * d3, d2 * d3])


class Design:
    """The ten-by-ten system of one anchor, factored once and solved per point."""

    def __init__(self, anchor):
        self.anchor = np.asarray(anchor, dtype=float)
        self.shifts = design_shifts(self.anchor)
        self.matrix = rows(self.anchor, self.shifts)
        self.condition = float(np.linalg.cond(self.matrix))
        self._inverse = np.linalg.inv(self.matrix)

    def fit(self, values):
        """Coefficients (y(a), k, H) from the ten runs, values shaped (10, ...)."""
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise SurrogateError(f"design runs are not a numeric array: {error}") from None
        if values.ndim == 0 or values.shape[0] != TERMS:
            raise SurrogateError(f"expected {TERMS} design runs, got {values.shape[0]}")
        if not np.all(np.isfinite(values)):
            raise SurrogateError("a design run is not a finite number")
        flat = values.reshape(TERMS, -1)
        return (self._inverse @ flat).reshape(values.shape)


def hessian(coefficients):
    c = coefficients
    return np.array([[c[4], c[7], c[8]],
                     [c[7], c[5], c[9]],
                     [c[8], c[9], c[6]]])


def predict(coefficients, anchor, shift):
    """The first paper's linear model with sensitivities rebuilt at the path midpoint.

    y(s) = y(a) + k(m) . (s - a), m = (a + s) / 2, k(m) = k(a) + H (m - a)."""
    c = np.asarray(coefficients, dtype=float)
    d = normalise(shift) - normalise(anchor)
    k = c[SENSITIVITY_COLUMNS]
    h = hessian(c)
    half = d / 2
    k_mid = k + np.einsum("ij...,j->i...", h, half)
    return c[0] + np.einsum("i...,i->...", k_mid, d)


def nearest_anchor(anchors, shift):
    """Index of the anchor nearest the shift, in units of the domain's half-width."""
    distances = [np.linalg.norm(normalise(shift) - normalise(anchor)) for anchor in anchors]
    return int(np.argmin(distances))


def _weights(source, target):
    """Rows of linear-interpolation weights from source positions to target positions."""
    eye = np.eye(len(source))
    return np.stack([np.interp(target, source, column) for column in eye], axis=1)


def interpolate_indices(values, rows_from, cols_from, rows_to, cols_to):
    """Linear interpolation along grid indices, from a sub-grid to the full grid.

    The last two axes of values are the sub-grid's slew and load axes."""
    row_weights = _weights(np.asarray(rows_from, float), np.asarray(rows_to, float))
    col_weights = _weights(np.asarray(cols_from, float), np.asarray(cols_to, float))
    return np.einsum("ia,...ab,jb->...ij", row_weights, np.asarray(values, float), col_weights)


class Store:
    """The committed surrogate: named arrays and a JSON description in one .npz."""

    def __init__(self, meta=None, arrays=None):
        self.meta = meta or {}
        self.arrays = arrays or {}

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".partial.npz")
        payload = dict(self.arrays)
        payload["meta"] = np.array(json.dumps(self.meta, sort_keys=True))
        np.savez_compressed(temporary, **payload)
        temporary.replace(path)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SurrogateError(f"no surrogate file at {path}; run make library or make sample")
        try:
            data = np.load(path, allow_pickle=False)
            if not isinstance(data, np.lib.npyio.NpzFile):
                raise ValueError("not an npz archive")
            with data:
                arrays = {key: data[key] for key in data.files if key != "meta"}
                meta = json.loads(str(data["meta"]))
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, zlib.error, EOFError) as error:
            raise SurrogateError(f"{path} is not a surrogate file: {error}") from None
        return cls(meta, arrays)
