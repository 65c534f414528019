import itertools
import re
from pathlib import Path

import numpy as np

from . import field

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "models" / "design.txt"
SIZE = 30
STARTS = 40
SEED = 130

THRESHOLD_LEVELS = (-65.0, -32.5, 0.0, 32.5, 65.0)
LENGTH_LEVELS = (-12.0, -6.0, 0.0, 6.0, 12.0)
OFFSET_THRESHOLDS = (-48.75, -16.25, 16.25, 48.75)
OFFSET_LENGTHS = (-9.0, -3.0, 3.0, 9.0)

# halfway between the outer offset level and each length face, where the ss field bent
# between basis corners that pin it at the face and checks at 9 nm that never saw it
FACE_LENGTHS = (-10.5, 10.5)

CANDIDATES = np.array([point for point in itertools.product(THRESHOLD_LEVELS, THRESHOLD_LEVELS, LENGTH_LEVELS)
                       if any(point)])
FACES = np.array(list(itertools.product(OFFSET_THRESHOLDS[::3], OFFSET_THRESHOLDS[::3], FACE_LENGTHS)))
OFFSETS = np.concatenate([np.array(list(itertools.product(OFFSET_THRESHOLDS, OFFSET_THRESHOLDS, OFFSET_LENGTHS))),
                          FACES])

# the outer octant points, and the threshold corners at -3 nm where the pMOS current turns over
FIRST_CHECKS = np.array([point for point in OFFSETS
                         if abs(point[0]) == 48.75 and abs(point[1]) == 48.75 and abs(point[2]) == 9.0]
                        + [point for point in OFFSETS
                           if abs(point[0]) == 48.75 and abs(point[1]) == 48.75 and point[2] == -3.0])

# the table basis adds the face level; the MIS sweeps keep the twelve within their 48 runs a point
TABLE_CHECKS = np.concatenate([FIRST_CHECKS, FACES])

ADDITIONS = 5
TRIGGER = 0.5

FLOOR = -12.0


def scaled(points, floor):
    """Points of tt's lattices with every negative dL scaled by the floor over -12 nm, so that a base
    whose domain is cut keeps the normalised coordinates of tt and its reference die at the origin."""
    points = np.array(points, dtype=float).reshape(-1, 3)
    if not FLOOR <= floor < 0:
        raise DesignError(f"a length floor of {floor:g} nm lies outside -12 to 0 nm")
    points[:, 2] = np.where(points[:, 2] < 0, points[:, 2] * floor / FLOOR, points[:, 2])
    return points


class Lattice:
    """The candidate lattice, the offset lattice and the table checks of a base's domain."""

    def __init__(self, floor=FLOOR):
        self.floor = float(floor)
        self.candidates = scaled(CANDIDATES, floor)
        self.offsets = scaled(OFFSETS, floor)
        self.faces = scaled(FACES, floor)
        self.table_checks = scaled(TABLE_CHECKS, floor)
        self.corners = scaled([[p, n, l] for p in (-65.0, 65.0) for n in (-65.0, 65.0) for l in (FLOOR, 12.0)],
                              floor)


class DesignError(RuntimeError):
    pass


def log_determinant(shifts):
    matrix = field.terms(field.normalise(shifts))[:, 1:]
    sign, value = np.linalg.slogdet(matrix.T @ matrix)
    return value if sign > 0 else -np.inf


def choose(candidates=CANDIDATES, size=SIZE, starts=STARTS, seed=SEED):
    """A D-optimal subset of the candidates for the field's non-constant terms.

    Fedorov exchange from several random starts with a fixed seed. Each place
    takes the best candidate, the first in candidate order on a tie, and the
    first start wins a tie between starts, so the pick repeats."""
    candidates = np.asarray(candidates, dtype=float)
    rows = field.terms(field.normalise(candidates))[:, 1:]
    rng = np.random.default_rng(seed)
    best = (-np.inf, None)
    for _ in range(starts):
        chosen = sorted(rng.choice(len(candidates), size, replace=False).tolist())
        current = log_determinant(candidates[chosen])
        improved = True
        while improved:
            improved = False
            for place in range(size):
                kept = rows[[index for slot, index in enumerate(chosen) if slot != place]]
                base = kept.T @ kept
                trials = base[None] + np.einsum("ci,cj->cij", rows, rows)
                signs, values = np.linalg.slogdet(trials)
                values = np.where(signs > 0, values, -np.inf)
                values[chosen] = -np.inf
                candidate = int(np.argmax(values))
                if values[candidate] > current + 1e-9:
                    chosen[place] = candidate
                    current = float(values[candidate])
                    improved = True
        if current > best[0] + 1e-9:
            best = (current, sorted(chosen))
    if best[1] is None:
        raise DesignError("no start gave a design that separates every term")
    return candidates[best[1]], best[0]


def check(shifts, floor=FLOOR):
    """Refuse a design that cannot separate the field's terms or leaves the domain."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != 3:
        raise DesignError(f"design shifts must be rows of three numbers, got shape {shifts.shape}")
    if not np.all(np.isfinite(shifts)):
        raise DesignError("a design shift is not a finite number")
    outside = np.any(np.abs(shifts) > field.HALF_WIDTH + 1e-9, axis=1) | (shifts[:, 2] < floor - 1e-9)
    if np.any(outside):
        raise DesignError(f"design shift {shifts[np.argmax(outside)].tolist()} lies outside the domain")
    if len({tuple(row) for row in shifts.tolist()}) != len(shifts):
        raise DesignError("a design shift is listed twice")
    if np.any(np.all(shifts == 0, axis=1)):
        raise DesignError("the reference die is not one of the design shifts")
    missing = field.unseparated(field.terms(field.normalise(shifts))[:, 1:])
    if missing:
        raise DesignError(f"the design cannot separate the terms {', '.join(missing)}")
    return shifts


def noise_gain(shifts, points):
    """The largest factor by which the fit carries a change of one run into a prediction.

    It is the square root of the largest prediction variance per unit run
    variance over the points, for runs whose errors are independent."""
    matrix = field.terms(field.normalise(shifts))[:, 1:]
    rows = field.terms(field.normalise(points))[:, 1:]
    inverse = np.linalg.inv(matrix.T @ matrix)
    return float(np.sqrt(np.max(np.einsum("ni,ij,nj->n", rows, inverse, rows))))


def write(path, shifts, command, value, lattice=None):
    lattice = lattice or Lattice()
    shifts = check(shifts, lattice.floor)
    matrix = field.terms(field.normalise(shifts))[:, 1:]
    lines = [f"generator {command}",
             f"terms {field.TERMS}",
             f"log_determinant {value:.6f}",
             f"condition {np.linalg.cond(matrix):.4f}",
             f"noise_gain {noise_gain(shifts, np.vstack([lattice.candidates, lattice.offsets])):.4f}",
             "columns dvthp_mv dvthn_mv dl_nm"]
    lines += [f"{row[0]:g} {row[1]:g} {row[2]:g}" for row in shifts]
    lines.append(f"end {len(shifts)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path=DESIGN, floor=FLOOR):
    """The committed fit design, every line accounted for."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design table at {path}; run icon-drift design")
    lines = path.read_text().splitlines()
    keys = ("generator", "terms", "log_determinant", "condition", "noise_gain", "columns")
    if len(lines) < len(keys) + 1:
        raise DesignError(f"{path} is truncated: {len(lines)} lines")
    for number, expected in enumerate(keys, 1):
        if not lines[number - 1].startswith(expected + " "):
            raise DesignError(f"{path}:{number}: expected '{expected} ...', found {lines[number - 1]!r}")
    if lines[1].split()[1] != str(field.TERMS):
        raise DesignError(f"{path}: the design was chosen for {lines[1].split()[1]} terms, the field has "
                          f"{field.TERMS}")
    if lines[5].split()[1:] != ["dvthp_mv", "dvthn_mv", "dl_nm"]:
        raise DesignError(f"{path}:6: unexpected columns {lines[5]!r}")
    rows = []
    ended = None
    for number, line in enumerate(lines[len(keys):], len(keys) + 1):
        if ended is not None:
            raise DesignError(f"{path}:{number}: a line after the end: {line!r}")
        match = re.fullmatch(r"end (\d+)", line.strip())
        if match:
            ended = int(match.group(1))
            continue
        parts = line.split()
        if len(parts) != 3 or not all(re.fullmatch(_NUMBER, part) for part in parts):
            raise DesignError(f"{path}:{number}: a row is three numbers, found {line!r}")
        rows.append([float(part) for part in parts])
    if ended is None:
        raise DesignError(f"{path} is truncated: no end line")
    if ended != len(rows):
        raise DesignError(f"{path}: the end line counts {ended} rows, the table holds {len(rows)}")
    return check(rows, floor)


def distance(first, second):
    return float(np.linalg.norm(field.normalise(first) - field.normalise(second)))


def key_of(shift):
    return tuple(round(float(v), 6) for v in shift)


def worst_check(ratios):
    """The check with the largest ratio. A tie goes to the smallest shift in sorted order,
    so the pick does not depend on the order the checks come in."""
    if not ratios:
        raise DesignError("no check was judged")
    return max(sorted(ratios, key=key_of), key=lambda shift: ratios[shift])


def replacement(fit_shifts, taken, offsets=OFFSETS):
    """The offset-lattice point farthest from every fit shift, among those not yet taken.

    Farthest means the largest distance to the nearest fit shift, in half-widths.
    A tie goes to the smallest point in sorted order."""
    taken = {key_of(shift) for shift in taken}
    free = sorted((key_of(point) for point in offsets if key_of(point) not in taken))
    if not free:
        raise DesignError("every point of the offset lattice is already a check")
    fit_shifts = np.asarray(fit_shifts, dtype=float)

    def reach(point):
        return min(distance(point, shift) for shift in fit_shifts)
    best = max(free, key=lambda point: round(reach(point), 9))
    return np.array(best)
