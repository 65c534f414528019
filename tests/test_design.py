import itertools

import numpy as np
import pytest

from icon_drift import design, field
from icon_drift.design import DesignError

COMMAND = "icon-drift design -o models/design.txt"


def keys(points):
    return {design.key_of(point) for point in points}


def unseparated_names(message):
    return set(message.split("separate the terms ", 1)[1].split(", "))


def committed_text():
    return design.DESIGN.read_text()


def written(tmp_path, text):
    path = tmp_path / "design.txt"
    path.write_text(text)
    return path


def test_a_three_level_lattice_cannot_separate_the_linear_terms_from_the_cubic_ones():
    lattice = [point for point in itertools.product((-65.0, 0.0, 65.0), (-65.0, 0.0, 65.0), (-12.0, 0.0, 12.0))
               if any(point)]
    with pytest.raises(DesignError, match="cannot separate") as caught:
        design.check(lattice)
    names = unseparated_names(str(caught.value))
    assert {"dVthp", "dVthp^3", "dVthn", "dVthn^3", "dL^2", "dL^4"} <= names
    assert "dVthp dVthn" not in names


def test_the_committed_design_passes_its_check():
    shifts = design.read()
    assert np.array_equal(design.check(shifts), shifts)
    assert shifts.shape == (design.SIZE, 3) == (30, 3)
    assert len(keys(shifts)) == 30
    assert np.all(np.abs(shifts) <= field.HALF_WIDTH)
    assert not np.any(np.all(shifts == 0, axis=1))
    assert keys(shifts) <= keys(design.CANDIDATES)
    assert field.unseparated(field.terms(field.normalise(shifts))[:, 1:]) == []


def test_the_committed_header_matches_its_rows():
    shifts = design.read()
    lines = committed_text().splitlines()
    assert lines[0] == f"generator {COMMAND}"
    assert float(lines[2].split()[1]) == pytest.approx(design.log_determinant(shifts), abs=1e-6)
    matrix = field.terms(field.normalise(shifts))[:, 1:]
    assert float(lines[3].split()[1]) == pytest.approx(np.linalg.cond(matrix), abs=1e-4)


def test_the_candidate_and_offset_lattices():
    assert len(design.CANDIDATES) == 5 ** 3 - 1
    assert len(design.OFFSETS) == 4 ** 3 + 8
    assert keys(design.FACES) <= keys(design.OFFSETS)
    assert not keys(design.CANDIDATES) & keys(design.OFFSETS)
    assert np.all(np.abs(design.OFFSETS) < field.HALF_WIDTH)


def test_write_then_read_round_trips(tmp_path):
    shifts = design.read()
    path = design.write(tmp_path / "design.txt", shifts, COMMAND, design.log_determinant(shifts))
    assert np.array_equal(design.read(path), shifts)
    assert path.read_text() == committed_text()


def test_write_refuses_a_design_that_fails_its_check(tmp_path):
    shifts = design.read()[:19]
    with pytest.raises(DesignError):
        design.write(tmp_path / "design.txt", shifts, COMMAND, 0.0)
    assert not (tmp_path / "design.txt").exists()


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="no design table"):
        design.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new", [
    ("\n-65 -65 12\n", "\n-65 -65 twelve\n"),
    ("\n-65 -65 12\n", "\n-65 -65\n"),
    ("\n-65 -65 12\n", "\n-65 -65 12 0\n"),
    ("\n-65 -65 12\n", "\n-65 -65 12nm\n"),
    ("\n-65 -65 12\n", "\n\n"),
])
def test_a_garbled_row_fails(tmp_path, old, new):
    text = committed_text()
    assert old in text
    with pytest.raises(DesignError, match="a row is three numbers"):
        design.read(written(tmp_path, text.replace(old, new, 1)))


def test_a_wrong_column_line_fails(tmp_path):
    text = committed_text().replace("columns dvthp_mv dvthn_mv dl_nm", "columns dvthp_mv dvthn_mv dl_um")
    with pytest.raises(DesignError, match="unexpected columns"):
        design.read(written(tmp_path, text))


def test_swapped_columns_fail(tmp_path):
    text = committed_text().replace("columns dvthp_mv dvthn_mv dl_nm", "columns dvthn_mv dvthp_mv dl_nm")
    with pytest.raises(DesignError, match="unexpected columns"):
        design.read(written(tmp_path, text))


def test_a_table_for_another_term_count_fails(tmp_path):
    text = committed_text().replace("terms 21", "terms 20")
    with pytest.raises(DesignError, match="20 terms"):
        design.read(written(tmp_path, text))


def test_a_missing_header_line_fails(tmp_path):
    lines = committed_text().splitlines(keepends=True)
    with pytest.raises(DesignError, match="expected 'condition"):
        design.read(written(tmp_path, "".join(lines[:3] + lines[4:])))


def test_a_duplicate_row_fails(tmp_path):
    text = committed_text().replace("\n65 65 12\nend 30", "\n65 65 12\n65 65 12\nend 31")
    with pytest.raises(DesignError, match="listed twice"):
        design.read(written(tmp_path, text))


def test_a_row_equal_in_value_but_not_in_spelling_is_a_duplicate(tmp_path):
    text = committed_text().replace("\n65 65 12\nend 30", "\n65 65 12\n65.0 +65 1.2e1\nend 31")
    with pytest.raises(DesignError, match="listed twice"):
        design.read(written(tmp_path, text))


@pytest.mark.parametrize("row", ["65.1 65 0", "65 -65.001 0", "0 65 12.001", "0 0 -13"])
def test_a_shift_outside_the_domain_fails(tmp_path, row):
    text = committed_text().replace("\nend 30", f"\n{row}\nend 31")
    with pytest.raises(DesignError, match="outside the domain"):
        design.read(written(tmp_path, text))


def test_a_shift_on_the_domain_edge_is_inside(tmp_path):
    text = committed_text().replace("\nend 30", "\n0 0 -12\nend 31")
    assert len(design.read(written(tmp_path, text))) == 31


def test_the_reference_die_as_a_row_fails(tmp_path):
    text = committed_text().replace("\nend 30", "\n0 0 0\nend 31")
    with pytest.raises(DesignError, match="reference die"):
        design.read(written(tmp_path, text))


def test_a_table_without_its_end_line_fails(tmp_path):
    text = committed_text().replace("end 30\n", "")
    with pytest.raises(DesignError, match="no end line"):
        design.read(written(tmp_path, text))


@pytest.mark.parametrize("count", [29, 31, 0])
def test_an_end_line_with_another_count_fails(tmp_path, count):
    text = committed_text().replace("end 30", f"end {count}")
    with pytest.raises(DesignError, match="end line counts"):
        design.read(written(tmp_path, text))


def test_a_line_after_the_end_fails(tmp_path):
    text = committed_text() + "65 0 12\n"
    with pytest.raises(DesignError, match="after the end"):
        design.read(written(tmp_path, text))


def test_a_table_cut_after_some_rows_fails(tmp_path):
    lines = committed_text().splitlines(keepends=True)
    with pytest.raises(DesignError, match="no end line"):
        design.read(written(tmp_path, "".join(lines[:20])))


@pytest.mark.parametrize("kept", [0, 1, 3, 5])
def test_a_table_cut_in_the_header_fails(tmp_path, kept):
    lines = committed_text().splitlines(keepends=True)
    with pytest.raises(DesignError, match="truncated"):
        design.read(written(tmp_path, "".join(lines[:kept])))


def test_a_table_cut_inside_a_header_line_fails(tmp_path):
    text = committed_text()
    cut = text.index("columns") + len("colu")
    with pytest.raises(DesignError):
        design.read(written(tmp_path, text[:cut]))


def test_the_twelve_first_checks():
    expected = ([(p, n, l) for p in (-48.75, 48.75) for n in (-48.75, 48.75) for l in (-9.0, 9.0)]
                + [(p, n, -3.0) for p in (-48.75, 48.75) for n in (-48.75, 48.75)])
    assert len(design.FIRST_CHECKS) == 12
    assert keys(design.FIRST_CHECKS) == keys(expected)
    assert keys(design.FIRST_CHECKS) <= keys(design.OFFSETS)


def test_the_table_checks_add_the_face_level_at_the_threshold_corners():
    faces = [(p, n, l) for p in (-48.75, 48.75) for n in (-48.75, 48.75) for l in (-10.5, 10.5)]
    assert len(design.TABLE_CHECKS) == 20
    assert keys(design.TABLE_CHECKS) == keys(design.FIRST_CHECKS) | keys(faces)
    assert keys(design.TABLE_CHECKS) <= keys(design.OFFSETS)


def test_the_worst_check_at_a_tie_does_not_depend_on_order():
    first, second, third = (48.75, 48.75, 9.0), (-48.75, 48.75, -3.0), (16.25, -16.25, 3.0)
    forward = {first: 0.7, second: 0.7, third: 0.2}
    backward = dict(reversed(list(forward.items())))
    assert design.worst_check(forward) == design.worst_check(backward) == second


def test_the_worst_check_picks_the_larger_ratio_in_both_orders():
    low, high = (-48.75, -48.75, -9.0), (48.75, 48.75, 9.0)
    assert design.worst_check({low: 0.6, high: 0.61}) == high
    assert design.worst_check({high: 0.61, low: 0.6}) == high
    assert design.worst_check({low: 0.61, high: 0.6}) == low
    assert design.worst_check({high: 0.6, low: 0.61}) == low


def test_the_worst_check_of_nothing_fails():
    with pytest.raises(DesignError):
        design.worst_check({})


def reach(point, fit_shifts):
    return min(np.linalg.norm(field.normalise(point) - field.normalise(shift)) for shift in fit_shifts)


def test_the_replacement_at_a_tie_does_not_depend_on_order():
    # every outer octant point lies equally far from these three fit shifts
    fit_shifts = [[0.0, 0.0, 0.0], [65.0, 65.0, 12.0], [-65.0, -65.0, -12.0]]
    picks = {design.key_of(design.replacement(shifts, [], offsets))
             for shifts in (fit_shifts, fit_shifts[::-1])
             for offsets in (design.OFFSETS, design.OFFSETS[::-1])}
    assert len(picks) == 1
    pick = picks.pop()
    tied = [point for point in design.OFFSETS
            if reach(point, fit_shifts) == pytest.approx(reach(pick, fit_shifts), abs=1e-9)]
    assert len(tied) > 1
    assert pick == min(design.key_of(point) for point in tied)


def test_the_replacement_picks_the_farthest_point_in_both_orders():
    fit_shifts = [[0.0, 0.0, 0.0], [65.0, 65.0, 12.0]]
    near, far = [48.75, 48.75, 9.0], [-48.75, 48.75, -9.0]
    for offsets in ([near, far], [far, near]):
        for shifts in (fit_shifts, fit_shifts[::-1]):
            assert design.key_of(design.replacement(shifts, [], offsets)) == design.key_of(far)


def test_the_replacement_is_the_farthest_free_point_of_the_committed_design():
    fit_shifts = np.concatenate([[[0.0, 0.0, 0.0]], design.read()])
    taken = keys(design.FIRST_CHECKS)
    pick = design.replacement(fit_shifts, design.FIRST_CHECKS)
    free = [point for point in design.OFFSETS if design.key_of(point) not in taken]
    assert design.key_of(pick) not in taken
    assert reach(pick, fit_shifts) == pytest.approx(max(reach(point, fit_shifts) for point in free), abs=1e-12)


def test_the_replacement_never_returns_a_taken_point_and_fails_when_none_is_free():
    fit_shifts = np.concatenate([[[0.0, 0.0, 0.0]], design.read()])
    taken = [tuple(point) for point in design.FIRST_CHECKS]
    for _ in range(len(design.OFFSETS) - len(taken)):
        pick = design.replacement(fit_shifts, taken)
        assert design.key_of(pick) not in keys(taken)
        assert design.key_of(pick) in keys(design.OFFSETS)
        taken.append(tuple(pick))
    assert keys(taken) == keys(design.OFFSETS)
    with pytest.raises(DesignError, match="every point of the offset lattice"):
        design.replacement(fit_shifts, taken)


def small_candidate_set():
    committed = design.read()
    others = np.array([point for point in design.CANDIDATES if design.key_of(point) not in keys(committed)])
    extra = others[np.random.default_rng(7).choice(len(others), 10, replace=False)]
    return np.concatenate([committed, extra])


def test_choose_repeats_its_pick():
    candidates = small_candidate_set()
    first, value = design.choose(candidates, size=24, starts=3, seed=5)
    second, again = design.choose(candidates, size=24, starts=3, seed=5)
    assert np.array_equal(first, second)
    assert value == again
    assert value == pytest.approx(design.log_determinant(first), abs=1e-9)
    assert len(keys(first)) == 24
    assert keys(first) <= keys(candidates)


def test_choose_beats_a_random_subset():
    candidates = small_candidate_set()
    _, value = design.choose(candidates, size=24, starts=3, seed=5)
    rng = np.random.default_rng(11)
    for _ in range(20):
        subset = candidates[rng.choice(len(candidates), 24, replace=False)]
        assert value > design.log_determinant(subset)
