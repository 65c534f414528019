import numpy as np
import pytest

from icon_drift import basis, design, field
from icon_drift.basis import BasisError, Layout
from icon_drift.characterize import TABLES

SHAPE = (3, 4)


def reference(delay=100e-12):
    grid = np.arange(12, dtype=float).reshape(SHAPE)
    tables = {"cell_rise": delay + 10e-12 * grid, "cell_fall": 80e-12 + 5e-12 * grid,
              "rise_transition": 60e-12 + 8e-12 * grid, "fall_transition": 50e-12 + 7e-12 * grid,
              "rise_power": 5e-15 + 1e-15 * grid, "fall_power": -1e-15 + 0.5e-15 * grid}
    return tables


def shifted(tables, shapes, amounts):
    """The reference die's tables moved by a sum of table shapes, each a relative change."""
    moved = {}
    for name, values in tables.items():
        change = sum(amount * shape for amount, shape in zip(amounts, shapes))
        moved[name] = values * (1 + change)
    return moved


def shapes():
    grid = np.arange(12, dtype=float).reshape(SHAPE)
    return [np.ones(SHAPE), grid / 11, (grid / 11) ** 2]


def test_scales_hold_the_bound_floor_for_delay_and_the_largest_energy():
    found = basis.scales(reference(delay=-0.4e-12))
    assert found["cell_rise"][0, 0] == pytest.approx(40e-12)
    assert found["cell_rise"][2, 3] == pytest.approx(abs(-0.4e-12 + 110e-12))
    assert np.all(found["rise_power"] == pytest.approx(16e-15))
    assert np.all(found["fall_power"] == pytest.approx(4.5e-15))


@pytest.mark.parametrize("table, value", [("rise_power", 0.0), ("cell_fall", np.nan)])
def test_a_table_without_a_scale_fails(table, value):
    tables = reference()
    tables[table] = np.full(SHAPE, value)
    with pytest.raises(BasisError):
        basis.scales(tables)


def test_the_layout_keeps_each_points_tables_together_and_reads_back():
    layout = Layout(reference())
    rows = layout.stack(reference())
    assert rows[:6].tolist() == [reference()[name][0, 0] for name in TABLES]
    assert layout.rows([2]).tolist() == list(range(12, 18))
    back = layout.tables_of(rows)
    for name in TABLES:
        assert np.array_equal(back[name], reference()[name])


def test_a_run_missing_a_table_fails():
    layout = Layout(reference())
    tables = reference()
    del tables["fall_power"]
    with pytest.raises(BasisError, match="every table"):
        layout.changes(tables)


def test_three_shifts_of_two_shapes_give_two_vectors():
    layout = Layout(reference())
    first, second, _ = shapes()
    columns = np.stack([layout.changes(shifted(reference(), [first, second], amounts))
                        for amounts in ((0.1, 0.0), (0.0, 0.05), (0.2, -0.1))], axis=1)
    assert basis.basis_vectors(columns).shape == (72, 2)


@pytest.mark.parametrize("columns", [np.zeros((72, 0)), np.full((72, 2), np.nan), np.zeros((72, 2))])
def test_garbled_or_empty_changes_fail(columns):
    with pytest.raises(BasisError):
        basis.basis_vectors(columns)


def test_the_sampled_points_follow_the_candidates_not_their_order():
    # point 3 alone carries the second shape strongly, so it is taken whatever the order
    rng = np.random.default_rng(3)
    rows = rng.normal(size=(10, 2)) * 0.1
    rows[3] = [0.0, 5.0]
    rows[7] = [4.0, 0.0]
    chosen = basis.sample(rows, 2, 1)
    assert chosen == [3, 7]
    order = np.arange(10)[::-1]
    reversed_choice = basis.sample(rows[order], 2, 1)
    assert sorted(order[reversed_choice].tolist()) == [3, 7]


def test_a_tie_goes_to_the_lowest_point():
    rows = np.array([[1.0, 0.0], [1.0, 0.0], [0.0, 1.0]])
    assert basis.sample(rows, 1, 1) == [0]


@pytest.mark.parametrize("count", [0, 11])
def test_sampling_more_points_than_the_grid_holds_fails(count):
    with pytest.raises(BasisError):
        basis.sample(np.eye(10)[:, :2], count, 1)


def test_coefficients_come_back_from_the_sampled_rows():
    vectors = np.linalg.qr(np.random.default_rng(1).normal(size=(30, 3)))[0]
    truth = np.array([0.3, -0.2, 0.05])
    rows = np.arange(0, 30, 3)
    assert basis.coefficients(vectors, rows, (vectors @ truth)[rows]) == pytest.approx(truth)


def test_sampled_rows_that_lose_rank_fail():
    vectors = np.zeros((6, 2))
    vectors[:3, 0] = 1 / np.sqrt(3)
    vectors[3:, 1] = 1 / np.sqrt(3)
    with pytest.raises(BasisError, match="determine only 1 of 2"):
        basis.coefficients(vectors, [0, 1, 2], [0.1, 0.1, 0.1])


def test_a_basis_missing_one_shape_fails_the_left_out_test():
    layout = Layout(reference())
    first, second, third = shapes()
    amounts = [(0.1, 0.0, 0.0), (0.0, 0.1, 0.0), (0.1, 0.1, 0.0), (-0.1, 0.05, 0.0)]
    spanned = np.stack([layout.changes(shifted(reference(), [first, second, third], a)) for a in amounts], axis=1)
    worst = max(ratio for ratio, _ in basis.left_out(layout, spanned, 4))
    assert worst < 1e-6
    # the last shift alone carries the third shape, so the others cannot predict it
    amounts[-1] = (0.0, 0.0, 0.1)
    lonely = np.stack([layout.changes(shifted(reference(), [first, second, third], a)) for a in amounts], axis=1)
    found = basis.left_out(layout, lonely, 4)
    assert found[-1][0] > basis.VALIDATION_TRIGGER
    assert max(ratio for ratio, _ in found[:-1]) < found[-1][0]


def test_noise_at_a_fiftieth_of_the_floor_stays_small_near_a_delay_through_zero():
    # cell_rise passes near zero at one corner, where a relative change would run into the hundreds
    tables = reference(delay=-0.4e-12)
    layout = Layout(tables)
    first, second, _ = shapes()
    rng = np.random.default_rng(7)
    noise = 2e-12 / 50
    columns = []
    for amounts in ((0.1, 0.0), (0.0, 0.1), (0.1, 0.1)):
        moved = shifted(tables, [first, second], amounts)
        moved = {name: values + (noise * rng.normal(size=SHAPE) if name in ("cell_rise", "cell_fall") else 0)
                 for name, values in moved.items()}
        columns.append(layout.changes(moved))
    columns = np.stack(columns, axis=1)
    vectors = basis.basis_vectors(columns)
    rows = layout.rows(basis.sample(vectors, 4, layout.width))
    truth = layout.changes(shifted(tables, [first, second], (0.05, 0.05)))
    predicted = vectors @ basis.coefficients(vectors, rows, truth[rows])
    assert np.max(layout.ratios(predicted, truth)) < 0.1


def test_point_fields_predict_through_the_gauss_path_sum():
    layout = Layout(reference())
    vectors = np.linalg.qr(np.random.default_rng(2).normal(size=(72, 2)))[0]
    fields = np.zeros((field.TERMS, 2))
    fields[1:, :] = np.random.default_rng(4).normal(size=(field.TERMS - 1, 2)) * 1e-2
    spread = basis.point_fields(layout, vectors, fields)
    shift = np.array([20.0, -35.0, 7.5])
    amounts = field.predict(fields, shift)
    expected = layout.tables_of(layout.values(vectors @ amounts))
    for name in TABLES:
        assert field.predict(spread[name], shift) == pytest.approx(expected[name], rel=1e-9, abs=1e-24)
        assert np.array_equal(spread[name][0], reference()[name])


def test_point_fields_of_the_wrong_shape_fail():
    layout = Layout(reference())
    with pytest.raises(BasisError):
        basis.point_fields(layout, np.zeros((72, 2)), np.zeros((field.TERMS, 3)))


class Response:
    """An engine whose runs come from a smooth response of a few table shapes, with no ngspice.

    `bump` adds a change at one shift and one point, which no other shift sees."""

    def __init__(self, shape=(5, 6), bump=None):
        self.shape = shape
        self.bump = bump
        self.calls = []

    def truth(self, number, shift):
        x = field.normalise(shift)
        i, j = np.unravel_index(number, self.shape)
        u, v = i / (self.shape[0] - 1), j / (self.shape[1] - 1)
        first = 0.08 * x[0] + 0.03 * x[1] * x[0] + 0.02 * x[2] ** 2
        second = 0.05 * x[1] - 0.02 * x[0] * x[2] + 0.01 * x[1] ** 3
        change = first * (1 + u) + second * v * (1 - u)
        base = 50e-12 + 200e-12 * u + 300e-12 * v
        if self.bump and design.key_of(shift) == self.bump[0] and number == self.bump[1]:
            change += self.bump[2]
        delay = base * (1 + change)
        return {"cell_rise": delay, "cell_fall": 0.8 * delay, "rise_transition": 1.2 * delay,
                "fall_transition": delay, "rise_power": 1e-3 * delay, "fall_power": 2e-4 * delay}

    def pulses(self, sense, runs, fraction):
        self.calls.append(len(runs))
        return {key: self.truth(point, shift.reported()) for key, point, shift in runs}, None


def response_family(engine, count=8):
    points = list(range(int(np.prod(engine.shape))))
    # a grid of 30 points pays far more per point than the library's cap, so the cap here is loose
    return basis.BasisFamily(engine, "made-up family", "negative_unate", points, engine.shape, count,
                             kit_points=[0, 7, 14], allowance=3000)


def test_a_family_on_an_exact_basis_meets_every_check_with_no_addition():
    engine = Response()
    family = response_family(engine)
    groups, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    assert record["additions"] == [] and [h["joined"] for h in record["validation"]] == [False]
    assert max(check["ratio"] for check in record["checks"]) < 1e-6
    spread = {}
    for layout, vectors, fields in groups:
        spread.update(basis.point_fields(layout, vectors, fields))
    assert sorted(spread) == sorted(TABLES)
    shift = np.array([37.0, -21.0, 5.0])
    truth = np.array([engine.truth(n, shift)["cell_fall"] for n in range(30)]).reshape(engine.shape)
    assert field.predict(spread["cell_fall"], shift) == pytest.approx(truth, rel=1e-6)
    energy = np.array([engine.truth(n, shift)["fall_power"] for n in range(30)]).reshape(engine.shape)
    assert field.predict(spread["fall_power"], shift) == pytest.approx(energy, rel=1e-6)
    # 30 points at the reference die, eight corners and one validation shift, 8 sampled at 21 fit shifts,
    # 20 checks on 10 or 11 points
    assert family.counts["runs"] <= 30 * 10 + 8 * 21 + 20 * 11


@pytest.mark.parametrize("share, joins", [(0.51, True), (0.49, False)])
def test_a_check_just_past_half_the_bound_becomes_a_basis_shift(share, joins):
    check = design.key_of(design.FIRST_CHECKS[0])
    engine = Response(bump=(check, 0, 0.0))
    family = response_family(engine)
    base = engine.truth(0, np.array(check))["cell_rise"]
    engine.bump = (check, 0, share * max(0.05 * base, 2e-12) / base)
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    added = [design.key_of(addition["shift"]) for addition in record["additions"]]
    assert (check in added) is joins
    if joins:
        assert design.key_of(record["basis_shifts"][-1]) == check


def first_validation():
    return design.key_of(basis.farthest(
        [s for s in design.read() if design.key_of(s) not in {design.key_of(c) for c in basis.CORNERS}],
        [np.zeros(3)] + list(basis.CORNERS)))


def unsampled_point(engine, count=8):
    family = response_family(engine, count)
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, False)
    return next(n for n in range(30) if n not in record["sampled"] and n not in family.first)


@pytest.mark.parametrize("share, joins", [(0.26, True), (0.24, False)])
def test_a_validation_grid_just_past_a_quarter_of_the_bound_joins_the_basis(share, joins):
    shift = first_validation()
    number = unsampled_point(Response())
    engine = Response()
    delay = engine.truth(number, np.array(shift))["cell_rise"]
    engine.bump = (shift, number, 1e-3)
    slope = (engine.truth(number, np.array(shift))["cell_rise"] - delay) / 1e-3
    # a change at one point that no basis shift sees, a share of the bound at the changed delay
    error = share * 0.05 * delay / (1 - share * 0.05)
    assert 0.05 * (delay + error) > 2e-12
    engine.bump = (shift, number, error / slope)
    _, record = response_family(engine).attempt(list(design.read()), list(basis.CORNERS), 1 / 32, False)
    first = record["validation"][0]
    assert design.key_of(first["shift"]) == shift
    assert first["ratio"] == pytest.approx(share, rel=1e-3)
    assert first["joined"] is joins
    assert (shift in {design.key_of(s) for s in record["basis_shifts"]}) is joins
    if joins:
        assert len(record["validation"]) == 2 and not record["validation"][1]["joined"]


def test_no_more_than_three_validation_grids_join():
    plain = {design.key_of(c) for c in [np.zeros(3)] + list(basis.CORNERS)}

    class Scattered(Response):
        def truth(self, point, shift):
            found = super().truth(point, shift)
            if design.key_of(shift) not in plain:
                # every other grid gets a pattern of its own that no basis shift carries
                seed = [int(round(value * 100)) + 100000 for value in shift]
                found["cell_rise"] *= 1 + 0.2 * np.random.default_rng(seed).normal(size=30)[point]
            return found
    _, record = response_family(Scattered()).attempt(list(design.read()), list(basis.CORNERS), 1 / 32, False)
    assert [h["joined"] for h in record["validation"]] == [True] * basis.VALIDATION_ADDITIONS
    assert len(record["basis_shifts"]) == 8 + basis.VALIDATION_ADDITIONS


@pytest.mark.parametrize("order", [1, -1])
def test_the_farthest_candidate_does_not_depend_on_their_order(order):
    candidates = [(0.0, 0.0, 6.0), (65.0, 0.0, 0.0), (30.0, 0.0, 0.0)][::order]
    assert design.key_of(basis.farthest(candidates, [np.zeros(3), (-65.0, 0.0, 0.0)])) == (65.0, 0.0, 0.0)


def test_an_addition_that_would_pass_the_allowance_is_not_made():
    check = design.key_of(design.FIRST_CHECKS[0])
    engine = Response(bump=(check, 0, 0.3))
    family = response_family(engine)
    family.allowance = 24 * 30
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    assert record["additions"] == []
    assert record["stopped"] == "budget before an addition"
    assert family.counts["runs"] <= 24 * 30
    rich = response_family(Response(bump=(check, 0, 0.3)))
    _, record = rich.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    assert [design.key_of(a["shift"]) for a in record["additions"]][:1] == [check]


def test_a_replay_takes_the_stored_shifts_and_adds_nothing():
    check = design.key_of(design.FIRST_CHECKS[0])
    engine = Response(bump=(check, 0, 0.3))
    validation = first_validation()
    family = response_family(engine)
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, False, grow=False,
                               whole=[np.array(validation)])
    assert record["validation"] == [] and record["additions"] == [] and record["checks"] == []
    assert len(record["basis_shifts"]) == 8
    assert all((validation, n) in family.found for n in range(30))


def test_a_whole_grid_that_is_no_fit_shift_fails():
    family = response_family(Response())
    with pytest.raises(BasisError, match="no fit shift"):
        family.attempt(list(design.read())[:-1], list(basis.CORNERS), 1 / 32, False, grow=False,
                       whole=[np.array(design.read()[-1])])


class NoisyEnergy(Response):
    """The same response with noise of 0.3 fJ on every energy, drawn per run with a fixed seed."""

    def truth(self, number, shift):
        found = super().truth(number, shift)
        rng = np.random.default_rng([number, *[int(round(v * 1000)) + 100000 for v in shift]])
        for name in ("rise_power", "fall_power"):
            found[name] += 0.3e-15 * rng.normal()
        return found


def test_energy_noise_does_not_reach_the_delay_and_slew_fit():
    shift = np.array([37.0, -21.0, 5.0])
    predicted = []
    for engine in (Response(), NoisyEnergy()):
        groups, _ = response_family(engine).attempt(list(design.read()), list(basis.CORNERS), 1 / 32, False)
        spread = {}
        for layout, vectors, fields in groups:
            spread.update(basis.point_fields(layout, vectors, fields))
        predicted.append({name: field.predict(spread[name], shift) for name in TABLES[:4]})
    for name in TABLES[:4]:
        bound = np.maximum(0.05 * np.abs(predicted[0][name]), 2e-12)
        assert np.max(np.abs(predicted[1][name] - predicted[0][name]) / bound) < 0.05


def test_the_capacitance_point_stays_sampled_through_an_addition():
    check = design.key_of(design.FIRST_CHECKS[0])
    engine = Response(bump=(check, 0, 0.3))
    points = list(range(30))
    family = basis.BasisFamily(engine, "made-up family", "negative_unate", points, engine.shape, 8,
                               kit_points=[0, 7, 14], first=[29], allowance=3000)
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    assert record["additions"]
    assert 29 in record["sampled"]
    assert all((design.key_of(shift), 29) in family.found for shift in record["fit_shifts"])


def test_the_ledger_lends_a_family_what_earlier_ones_saved_up_to_the_cell_cap():
    ledger = basis.Ledger()
    assert ledger.allowance("inv_1", 100) == 1600
    ledger.book("inv_1", 1200, 100)
    # 400 runs saved by inv_1, but a cell may spend no more than 20 runs a point
    assert ledger.allowance("xor2_1", 100) == 2000
    ledger.book("xor2_1", 1900, 100)
    assert ledger.allowance("xor2_1", 100) == 1700
    ledger.book("xor2_1", 1700, 100)
    assert ledger.runs == 4800 and ledger.points == 300
    assert ledger.allowance("nor2_4", 100) == 1600
    ledger.book("nor2_4", 1601, 100)
    assert ledger.allowance("nor2_4", 100) == 1599


def test_a_family_past_the_library_cap_is_lent_nothing():
    ledger = basis.Ledger()
    ledger.book("inv_1", 2000, 100)
    assert ledger.allowance("nand3_1", 100) == 1200
    ledger.book("nand3_1", 2400, 100)
    assert ledger.allowance("xor2_1", 50) == -400


@pytest.mark.parametrize("extra, room", [(100, True), (101, False)])
def test_a_family_may_spend_its_allowance_to_the_last_run(extra, room):
    family = response_family(Response())
    family.allowance = 1000
    family.counts["runs"] = 900
    assert family.affordable(extra) is room


class Spiked(Response):
    """The response with a change along the first table shape at one shift, every point alike,
    which the basis spans but which the 21 terms cannot follow at that shift alone."""

    def __init__(self, spike, size):
        super().__init__()
        self.spike = spike
        self.size = size

    def truth(self, number, shift):
        found = super().truth(number, shift)
        if design.key_of(shift) == self.spike:
            i, _ = np.unravel_index(number, self.shape)
            for name in TABLES:
                found[name] *= 1 + self.size * (1 + i / (self.shape[0] - 1))
        return found


def spiked_record(size, checks=True):
    engine = Spiked(first_validation(), size)
    return response_family(engine).attempt(list(design.read()), list(basis.CORNERS), 1 / 32, checks)[1]


def grid_ratio(record, shift, which="first_grids"):
    return next(entry["ratio"] for entry in record[which] if tuple(entry["shift"]) == shift)


def spike_for(share):
    """The spike that puts the field's worst ratio at the validation grid at `share` of the bound."""
    shift, size = first_validation(), 0.02
    for _ in range(4):
        size *= share / grid_ratio(spiked_record(size, checks=False), shift, "grids")
    return size


@pytest.mark.parametrize("share, joins", [(0.51, True), (0.49, False)])
def test_a_validation_grid_whose_field_misses_half_the_bound_joins_the_basis(share, joins):
    shift = first_validation()
    record = spiked_record(spike_for(share))
    assert [entry["joined"] for entry in record["validation"]] == [False]
    assert grid_ratio(record, shift) == pytest.approx(share, rel=1e-3)
    added = [(tuple(addition["shift"]), addition["whole"]) for addition in record["additions"]]
    assert ((shift, True) in added) is joins
    assert (shift in {design.key_of(s) for s in record["basis_shifts"]}) is joins
    assert (shift in {design.key_of(s) for s in record["whole"]}) is not joins


def test_a_joined_validation_grid_is_not_simulated_again():
    shift = first_validation()
    family = response_family(Spiked(shift, spike_for(0.8)))
    _, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    assert record["additions"][0]["whole"] is True
    assert tuple(record["additions"][0]["shift"]) == shift
    assert sum(1 for label, _ in family.found if label == shift) == 30


def test_the_field_is_judged_at_every_whole_grid_of_the_build():
    record = spiked_record(0.0)
    judged = {tuple(entry["shift"]) for entry in record["grids"]}
    assert judged == {design.key_of(s) for s in list(record["basis_shifts"]) + list(record["whole"])}
    assert len(judged) == 9
    assert max(entry["ratio"] for entry in record["grids"]) < 1e-6
    assert {tuple(entry["shift"]) for entry in record["first_checks"]} == {design.key_of(s) for s in
                                                                            design.TABLE_CHECKS}
