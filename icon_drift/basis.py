import numpy as np

from . import characterize, design, field, units
from .characterize import ENERGY, TABLES, TIMING

# 5 % of 40 ps is the 2 ps floor of the bound, so a delay's change is scaled
# by the bound's own scale and never by a delay that passes near zero
SCALE_FLOOR = 40e-12
SINGULAR = 1e-6

# a validation grid that misses a quarter of the bound joins the basis, at most three times
VALIDATION_TRIGGER = 0.25
VALIDATION_ADDITIONS = 3

# hard caps on runs per table point over the library and over any cell, basis, fit,
# check runs and additions together
LIBRARY_BUDGET = 16
CELL_BUDGET = 20

# keeps the determinant finite while fewer points than basis vectors are chosen
RIDGE = 1e-9

CORNERS = np.array([[p, n, l] for p in (-65.0, 65.0) for n in (-65.0, 65.0) for l in (-12.0, 12.0)])


class BasisError(RuntimeError):
    pass


def scales(reference, tables=TABLES):
    """The scale of each table's changes, shaped as the table."""
    found = {}
    for table in tables:
        values = np.asarray(reference[table], dtype=float)
        if not np.all(np.isfinite(values)):
            raise BasisError(f"the reference die's {table} is not a finite table")
        if table in ENERGY:
            largest = float(np.max(np.abs(values)))
            if not largest > 0:
                raise BasisError(f"the reference die's {table} is zero everywhere, so it has no scale")
            found[table] = np.full(values.shape, largest)
        else:
            found[table] = np.maximum(np.abs(values), SCALE_FLOOR)
    return found


class Layout:
    """A family's tables stacked into rows, point by point, each point's tables adjacent."""

    def __init__(self, reference, tables=TABLES):
        self.tables = tuple(tables)
        self.width = len(self.tables)
        shapes = {np.shape(reference[table]) for table in self.tables}
        if len(shapes) != 1:
            raise BasisError(f"the reference die's tables differ in shape: {sorted(shapes)}")
        self.shape = shapes.pop()
        self.points = int(np.prod(self.shape))
        self.reference = self.stack(reference)
        self.scale = self.stack(scales(reference, self.tables))
        self.timing = np.tile([table in TIMING for table in self.tables], self.points)

    def stack(self, tables):
        try:
            columns = [np.asarray(tables[table], dtype=float).reshape(self.points) for table in self.tables]
        except (KeyError, ValueError) as error:
            raise BasisError(f"a run does not hold every table of the family on its grid: {error}") from None
        return np.stack(columns, axis=1).reshape(-1)

    def rows(self, points):
        """The row numbers of the given point numbers."""
        points = np.asarray(points, dtype=int)
        return (points[:, None] * self.width + np.arange(self.width)[None, :]).reshape(-1)

    def changes(self, tables):
        """One shift's scaled changes from the reference die, over the whole grid."""
        return (self.stack(tables) - self.reference) / self.scale

    def values(self, changes):
        return self.reference + self.scale * changes

    def ratios(self, predicted, simulated):
        """|error| over 5 % or 2 ps, whichever is larger, at the delay and slew rows; changes in, ratios out."""
        found = self.values(simulated)
        bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(found), characterize.ARC_ERROR_PS * 1e-12)
        error = np.abs(self.scale * (np.asarray(predicted) - np.asarray(simulated))) / bound
        return np.where(self.timing, error, 0.0)

    def ratios_at(self, rows, predicted, simulated):
        """The same ratios at some rows only."""
        rows = np.asarray(rows, dtype=int)
        values = self.reference[rows] + self.scale[rows] * np.asarray(simulated)
        bound = np.maximum(characterize.ARC_ERROR_PCT / 100 * np.abs(values), characterize.ARC_ERROR_PS * 1e-12)
        error = np.abs(self.scale[rows] * (np.asarray(predicted) - np.asarray(simulated))) / bound
        return np.where(self.timing[rows], error, 0.0)

    def describe(self, row):
        """The table and grid index of a row."""
        point, table = divmod(int(row), self.width)
        return self.tables[table], tuple(int(i) for i in np.unravel_index(point, self.shape))

    def tables_of(self, rows):
        """Stacked rows back to tables keyed by name."""
        rows = np.asarray(rows, dtype=float).reshape(self.points, self.width)
        return {table: rows[:, index].reshape(self.shape) for index, table in enumerate(self.tables)}


def basis_vectors(columns):
    """The basis: left singular vectors of the stacked changes above 1e-6 of the largest singular value."""
    matrix = np.asarray(columns, dtype=float)
    if matrix.ndim != 2 or 0 in matrix.shape:
        raise BasisError(f"the basis needs a matrix of changes, one column a shift, not shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise BasisError("a change of a basis shift is not a finite number")
    left, singular, _ = np.linalg.svd(matrix, full_matrices=False)
    if not singular[0] > 0:
        raise BasisError("no basis shift changes any table")
    return left[:, singular > SINGULAR * singular[0]]


def sample(basis, count, width, first=()):
    """Point numbers chosen greedily for the determinant of U_P' U_P, each point bringing its `width` rows.

    `first` are points that are taken before the greedy choice. A tie goes to the lowest point number."""
    basis = np.asarray(basis, dtype=float)
    total = basis.shape[0] // width
    if basis.shape[0] != total * width:
        raise BasisError(f"{basis.shape[0]} rows are not whole points of {width} rows")
    if not 0 < count <= total:
        raise BasisError(f"cannot sample {count} of {total} points")
    chosen = []
    gram = RIDGE * np.eye(basis.shape[1])
    for point in first:
        if point in chosen or not 0 <= point < total:
            raise BasisError(f"point {point} cannot be taken first")
        block = basis[point * width:(point + 1) * width]
        gram = gram + block.T @ block
        chosen.append(int(point))
    while len(chosen) < count:
        best = None
        for point in range(total):
            if point in chosen:
                continue
            block = basis[point * width:(point + 1) * width]
            _, value = np.linalg.slogdet(gram + block.T @ block)
            if best is None or value > best[0]:
                best = (value, point, block)
        chosen.append(best[1])
        gram = gram + best[2].T @ best[2]
    return sorted(chosen)


def coefficients(basis, rows, values):
    """Basis coefficients of one shift by least squares on its sampled rows."""
    part = np.asarray(basis, dtype=float)[rows]
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BasisError("a sampled run is not a finite number")
    if np.linalg.matrix_rank(part) < part.shape[1]:
        raise BasisError(f"the sampled rows determine only {np.linalg.matrix_rank(part)} of "
                         f"{part.shape[1]} basis coefficients")
    solution, *_ = np.linalg.lstsq(part, values, rcond=None)
    return solution


def validate(layout, columns, changes, count, first=()):
    """A grid that is not in the basis, predicted from its sampled points on the basis of
    the columns. The worst ratio over every point and its row."""
    vectors = basis_vectors(columns)
    rows = layout.rows(sample(vectors, count, layout.width, first))
    predicted = vectors @ coefficients(vectors, rows, np.asarray(changes)[rows])
    ratios = layout.ratios(predicted, changes)
    worst = int(np.argmax(ratios))
    return float(ratios[worst]), worst


def left_out(layout, columns, count, first=()):
    """Each basis shift left out in turn, predicted from its sampled points on the basis of
    the others. The worst ratio and its row, per shift."""
    columns = np.asarray(columns, dtype=float)
    if columns.shape[1] < 2:
        raise BasisError("cross-validation needs two basis shifts at least")
    return [validate(layout, np.delete(columns, index, axis=1), columns[:, index], count, first)
            for index in range(columns.shape[1])]


def point_fields(layout, basis, fields):
    """The coefficient fields, shaped (TERMS, k), spread to each point of each table,
    shaped (TERMS, slews, loads), so that the Gauss path sum predicts every point."""
    fields = np.asarray(fields, dtype=float)
    if fields.shape != (field.TERMS, basis.shape[1]):
        raise BasisError(f"expected fields shaped {(field.TERMS, basis.shape[1])}, got {fields.shape}")
    spread = layout.scale[:, None] * (basis @ fields.T)
    spread[:, 0] = layout.reference
    found = {}
    for index, table in enumerate(layout.tables):
        per_point = spread[index::layout.width]
        found[table] = per_point.T.reshape((field.TERMS,) + layout.shape)
    return found


class RunFailed(RuntimeError):
    pass


class Ledger:
    """The runs and table points of the families built so far, which set each new family's
    allowance so that the library and every cell stay within their caps per table point."""

    def __init__(self):
        self.runs = 0
        self.points = 0
        self.cells = {}

    def allowance(self, cell, points):
        cell_runs, cell_points = self.cells.get(cell, (0, 0))
        return min(LIBRARY_BUDGET * (self.points + points) - self.runs,
                   CELL_BUDGET * (cell_points + points) - cell_runs)

    def book(self, cell, runs, points):
        self.runs += runs
        self.points += points
        cell_runs, cell_points = self.cells.get(cell, (0, 0))
        self.cells[cell] = (cell_runs + runs, cell_points + points)


def farthest(candidates, taken):
    """The candidate farthest from every shift taken, in half-widths. A tie goes to the
    smallest point in sorted order."""
    keys = {design.key_of(shift) for shift in taken}
    free = sorted(design.key_of(point) for point in candidates if design.key_of(point) not in keys)
    if not free:
        raise BasisError("every candidate is already taken")

    def reach(point):
        return min(design.distance(point, shift) for shift in taken)
    return np.array(max(free, key=lambda point: round(reach(point), 9)))


class BasisFamily:
    """The runs of one arc and side state on the table basis: the whole grid at the
    reference die, the basis shifts and the validation shifts, the sampled points at the other
    fit shifts, and the checks on the sampled points and 16 of the kit's index points."""

    def __init__(self, engine, name, sense, points, shape, count, kit_points=(), first=(), allowance=None,
                 lattice=None):
        self.engine = engine
        self.lattice = lattice or design.Lattice()
        self.name = name
        self.sense = sense
        self.points = list(points)
        self.shape = shape
        self.count = min(count, len(self.points))
        self.kit_points = sorted(set(kit_points))
        self.first = list(first)
        self.allowance = LIBRARY_BUDGET * len(self.points) if allowance is None else allowance
        self.found = {}
        self.counts = {"runs": 0}

    def simulate(self, shifts, numbers, fraction):
        """Every point of `numbers` at each shift that is not yet simulated there."""
        runs = []
        for shift in shifts:
            label = design.key_of(shift)
            runs += [((label, number), self.points[number], units.from_reported(shift))
                     for number in numbers if (label, number) not in self.found]
        if not runs:
            return
        results, error = self.engine.pulses(self.sense, runs, fraction)
        if error is not None:
            raise RunFailed(error)
        self.found.update(results)
        self.counts["runs"] += len(runs)

    def affordable(self, extra):
        """Whether `extra` more runs keep the family within its allowance of runs."""
        return self.counts["runs"] + extra <= self.allowance

    def grid(self, shift):
        label = design.key_of(shift)
        return {table: np.array([self.found[(label, number)][table] for number in range(len(self.points))])
                .reshape(self.shape) for table in TABLES}

    def at(self, layout, shift, numbers):
        """One shift's scaled changes at the rows of the given points."""
        label = design.key_of(shift)
        values = np.array([[self.found[(label, number)][table] for table in layout.tables] for number in numbers])
        rows = layout.rows(numbers)
        return rows, (values.reshape(-1) - layout.reference[rows]) / layout.scale[rows]

    def attempt(self, fit_shifts, basis_shifts, fraction, checks, grow=True, whole=()):
        """The family's runs and fit. With `grow` the validation test and the checks may add basis
        shifts, and without it the stored basis shifts and validation grids are replayed as they are."""
        zero = np.zeros(3)
        everything = range(len(self.points))
        fit_shifts = [np.asarray(shift, float) for shift in fit_shifts]
        basis_shifts = [np.asarray(shift, float) for shift in basis_shifts]
        whole = [np.asarray(shift, float) for shift in whole]
        keys = {design.key_of(shift) for shift in fit_shifts}
        for shift in basis_shifts + whole:
            if design.key_of(shift) not in keys:
                raise BasisError(f"{self.name}: shift {design.key_of(shift)} of the whole grid is no fit shift")
        self.simulate([zero] + basis_shifts + whole, everything, fraction)
        # energy gets a basis and coefficients of its own from the same runs, so that its
        # noise, within its own step test, never steers the delay and slew fit
        layout = Layout(self.grid(zero), TIMING)
        energy = Layout(self.grid(zero), ENERGY)
        record = {"fraction": fraction, "validation": [], "additions": [], "checks": [], "stopped": None}

        def columns(which=layout):
            return np.stack([which.changes(self.grid(shift)) for shift in basis_shifts], axis=1)

        def others():
            taken = {design.key_of(shift) for shift in basis_shifts + whole}
            return [shift for shift in fit_shifts if design.key_of(shift) not in taken]

        record["left_out"] = [round(ratio, 4) for ratio, _ in left_out(layout, columns(), self.count, self.first)]

        # the basis judged at every point of a design shift that is not in it
        while grow and sum(entry["joined"] for entry in record["validation"]) < VALIDATION_ADDITIONS:
            if not others():
                break
            joining = farthest(others(), [zero] + basis_shifts)
            if not self.affordable(len(self.points)):
                record["stopped"] = "budget before a validation grid"
                break
            self.simulate([joining], everything, fraction)
            ratio, row = validate(layout, columns(), layout.changes(self.grid(joining)), self.count, self.first)
            table, index = layout.describe(row)
            joined = ratio > VALIDATION_TRIGGER
            record["validation"].append({"shift": joining, "ratio": ratio, "table": table, "index": list(index),
                                       "joined": joined})
            if joined:
                basis_shifts.append(joining)
            else:
                whole.append(joining)
                break

        def solve():
            vectors = basis_vectors(columns())
            sampled = sample(vectors, self.count, layout.width, self.first)
            whole_keys = {design.key_of(shift) for shift in basis_shifts + whole}
            self.simulate(others(), sampled, fraction)
            solver = field.Fit(fit_shifts)
            groups = []
            for which, shapes in ((layout, vectors), (energy, basis_vectors(columns(energy)))):
                amounts = []
                for shift in fit_shifts:
                    if design.key_of(shift) in whole_keys:
                        amounts.append(shapes.T @ which.changes(self.grid(shift)))
                    else:
                        rows, values = self.at(which, shift, sampled)
                        amounts.append(coefficients(shapes, rows, values))
                groups.append((which, shapes, solver.fit(np.zeros(shapes.shape[1]), np.array(amounts))))
            return groups, sampled, solver

        def fidelity():
            """The field at every shift whose whole grid was simulated, over every point."""
            _, vectors, fields = groups[0]
            found = {}
            for shift in basis_shifts + whole:
                ratios = layout.ratios(vectors @ field.predict(fields, shift), layout.changes(self.grid(shift)))
                worst_row = int(np.argmax(ratios))
                found[design.key_of(shift)] = (float(ratios[worst_row]), layout.describe(worst_row))
            return found

        def listed(judged):
            return [{"shift": list(label), "ratio": value[0], "table": value[1][0], "index": list(value[1][1])}
                    for label, value in sorted(judged.items())]

        groups, sampled, solver = solve()
        grids = fidelity()

        if checks:
            current = [np.asarray(check, float) for check in self.lattice.table_checks]
            taken = list(current)
            while True:
                watched = sorted(set(sampled) | set(self.kit_points))
                self.simulate(current, watched, fraction)
                judged = {}
                for check in current:
                    _, vectors, fields = groups[0]
                    rows, values = self.at(layout, check, watched)
                    predicted = vectors[rows] @ field.predict(fields, check)
                    ratios = layout.ratios_at(rows, predicted, values)
                    worst_row = int(np.argmax(ratios))
                    judged[design.key_of(check)] = (float(ratios[worst_row]), layout.describe(rows[worst_row]))
                if not record["additions"]:
                    record["first_checks"], record["first_grids"] = listed(judged), listed(grids)
                # a validation grid that misses is a missed check whose runs are all there. A basis
                # shift is in the fit already, so its miss only stands in the record.
                basis_keys = {design.key_of(shift) for shift in basis_shifts}
                open_grids = {label: value for label, value in grids.items() if label not in basis_keys}
                candidates = {**{label: value[0] for label, value in judged.items()},
                              **{label: value[0] for label, value in open_grids.items()}}
                worst = design.worst_check(candidates)
                if candidates[worst] <= design.TRIGGER or len(record["additions"]) >= design.ADDITIONS:
                    break
                missed = open_grids.get(worst) or judged[worst]
                joining = np.array(worst, float)
                if worst in open_grids:
                    # the sampled points chosen again at every other fit shift, counted at most
                    if not self.affordable(self.count * len(others())):
                        record["stopped"] = "budget before an addition"
                        break
                    whole = [shift for shift in whole if design.key_of(shift) != worst]
                else:
                    # the whole grid, a new check on the watched points and the sampled points chosen
                    # again at every other fit shift, counted at most
                    cost = len(self.points) + len(watched) + self.count + self.count * len(others())
                    if not self.affordable(cost):
                        record["stopped"] = "budget before an addition"
                        break
                    self.simulate([joining], everything, fraction)
                    fit_shifts.append(joining)
                    current = [check for check in current if design.key_of(check) != worst]
                    replacement = design.replacement([zero] + fit_shifts, taken + fit_shifts, self.lattice.offsets)
                    current.append(replacement)
                    taken.append(replacement)
                record["additions"].append({"shift": joining, "ratio": missed[0], "table": missed[1][0],
                                            "whole": worst in open_grids})
                basis_shifts.append(joining)
                groups, sampled, solver = solve()
                grids = fidelity()
            record["checks"] = listed(judged)
        record.update(fit_shifts=fit_shifts, basis_shifts=basis_shifts, whole=whole, sampled=sampled,
                      grids=listed(grids), size=[int(shapes.shape[1]) for _, shapes, _ in groups],
                      condition=solver.condition)
        return groups, record

    def run(self, fit_shifts, basis_shifts, fraction, checks, grow=True, whole=()):
        """The family at its step. A failed run reruns the whole family once at half the step."""
        try:
            return self.attempt(fit_shifts, basis_shifts, fraction, checks, grow, whole)
        except RunFailed as error:
            first = error
        self.counts["retry"] = self.counts["runs"]
        self.found = {}
        try:
            return self.attempt(fit_shifts, basis_shifts, fraction / 2, checks, grow, whole)
        except RunFailed as error:
            raise characterize.FamilyError(f"{self.name}: failed at the step ({first}) and again at half of it: "
                                           f"{error}") from None
