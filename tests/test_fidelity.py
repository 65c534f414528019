import numpy as np
import pytest

from icon_drift import basis, design, fidelity, field, surrogate
from icon_drift.characterize import TIMING
from icon_drift.fidelity import FidelityError

from test_basis import Spiked, first_validation, response_family, spike_for


def tables(value=100e-12):
    return {table: np.full((2, 3), value) for table in TIMING}


def test_the_ratio_is_taken_against_five_percent_or_two_picoseconds():
    predicted, simulated = tables(), tables()
    predicted["cell_fall"][1, 2] = 102e-12
    assert fidelity.worst_point(predicted, simulated) == (pytest.approx(0.4), "cell_fall", [1, 2])
    small, fast = tables(10e-12), tables(10e-12)
    fast["rise_transition"][0, 1] = 12e-12
    assert fidelity.worst_point(fast, small) == (pytest.approx(1.0), "rise_transition", [0, 1])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_table_is_found_in_either_order(order):
    predicted, simulated = tables(), tables()
    predicted["cell_rise"][0, 0] = 101e-12
    predicted["fall_transition"][1, 1] = 103e-12
    chosen = TIMING[::order]
    assert fidelity.worst_point(predicted, simulated, chosen)[1:] == ("fall_transition", [1, 1])


def test_a_tie_keeps_the_first_table():
    predicted, simulated = tables(), tables()
    predicted["cell_rise"][0, 0] = 102e-12
    predicted["cell_fall"][0, 0] = 102e-12
    assert fidelity.worst_point(predicted, simulated)[1] == "cell_rise"
    assert fidelity.worst_point(predicted, simulated, TIMING[::-1])[1] == "cell_fall"


def test_a_missing_misshapen_or_garbled_table_fails():
    predicted, simulated = tables(), tables()
    del predicted["cell_rise"]
    with pytest.raises(FidelityError, match="missing"):
        fidelity.worst_point(predicted, simulated)
    with pytest.raises(FidelityError, match="shape"):
        fidelity.worst_point({**tables(), "cell_fall": np.zeros((3, 2))}, tables())
    garbled = tables()
    garbled["fall_transition"][0, 0] = np.nan
    with pytest.raises(FidelityError, match="not finite"):
        fidelity.worst_point(garbled, tables())
    with pytest.raises(FidelityError, match="no table"):
        fidelity.worst_point(tables(), tables(), ())


def test_whole_shifts_come_back_in_nanometres():
    family = {"basis_shifts_mv_mv_um": [[65.0, -65.0, -0.012]], "whole_shifts_mv_mv_um": [[-65.0, 0.0, 0.006]]}
    shifts = fidelity.whole_shifts(family)
    assert [design.key_of(shift) for shift in shifts] == [(65.0, -65.0, -12.0), (-65.0, 0.0, 6.0)]


@pytest.mark.parametrize("family", [{}, {"basis_shifts_mv_mv_um": [[1.0, 2.0]], "whole_shifts_mv_mv_um": []},
                                    {"basis_shifts_mv_mv_um": [], "whole_shifts_mv_mv_um": []}])
def test_a_family_without_whole_grids_fails(family):
    with pytest.raises(FidelityError):
        fidelity.whole_shifts(family)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_worst_family_and_those_past_half_the_bound(order):
    found = [("a", (65.0, 65.0, 12.0), 0.2, "cell_rise", [0, 0]),
             ("a", (65.0, -65.0, -12.0), 0.51, "cell_fall", [3, 1]),
             ("b", (65.0, 65.0, 12.0), 0.49, "cell_fall", [0, 2])][::order]
    lines = []
    worst, past = fidelity.summary(found, lines.append)
    assert worst == 0.51 and past == ["a"]
    assert "a: worst 0.5100 of the bound at (65.0, -65.0, -12.0) in cell_fall [3, 1]" in lines[order == -1]
    assert "1 families past half the bound: a" in lines[-1]


def test_an_empty_summary_fails():
    with pytest.raises(FidelityError):
        fidelity.summary([], print)


def test_a_build_without_its_record_is_judged_with_runs():
    store = surrogate.Store({"cells": {"c": {"families": {"c A negative_unate state 0": {"checks": []}}}}}, {})
    with pytest.raises(FidelityError, match="with runs instead"):
        fidelity.recorded(store, "c")


def test_the_committed_tt_build_recorded_its_whole_grids_within_half_the_bound(capsys):
    assert fidelity.main(["--recorded", "--cells", "inv_1"]) == 0
    assert "0 families past half the bound" in capsys.readouterr().out


def test_a_surrogate_of_another_base_or_a_missing_cell_fails(capsys):
    assert fidelity.main(["--base", "ss", "--surrogate", str(fidelity.ROOT / "models" / "surrogate.npz")]) == 1
    assert "built at base tt, not ss" in capsys.readouterr().err
    assert fidelity.main(["--cells", "nokit_1"]) == 1
    assert "holds no cell" in capsys.readouterr().err


def test_the_committed_fields_judged_again_give_the_figures_the_build_recorded():
    # a second path to the same figure: the point fields as the surrogate stores them, predicted and
    # compared over each whole grid, against the ratios the build took on its own layout
    shift = first_validation()
    family = response_family(Spiked(shift, spike_for(0.4)))
    groups, record = family.attempt(list(design.read()), list(basis.CORNERS), 1 / 32, True)
    spread = {}
    for layout, vectors, fields in groups:
        spread.update(basis.point_fields(layout, vectors, fields))
    for entry in record["grids"]:
        simulated = family.grid(np.array(entry["shift"]))
        predicted = {table: field.predict(spread[table], np.array(entry["shift"])) for table in TIMING}
        # points of the made-up response tie, so only the ratio is compared
        assert fidelity.worst_point(predicted, simulated)[0] == pytest.approx(entry["ratio"], rel=1e-6, abs=1e-9)
    assert max(entry["ratio"] for entry in record["grids"]) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("ratio, missed", [(1.0001, True), (1.0, False)])
def test_a_kept_check_joins_the_record_and_a_miss_of_the_bound_the_cell(ratio, missed):
    label = "c A negative_unate state 0"
    store = surrogate.Store({"total_runs": 1000, "runs": {label: {"runs": 400}}, "cells": {"c": {
        "index_1_ns": [0.1, 0.2], "index_2_pf": [0.001, 0.002, 0.003, 0.004], "misses": [],
        "families": {label: {"checks": [{"shift": [48.75, 48.75, 9.0], "ratio": 0.2}], "runs_per_point": 50.0}}}}},
        {})
    fidelity.keep_checks(store, "c", [(label, (48.75, -48.75, -10.5), ratio, "cell_fall", [1, 3], 6)])
    family = store.meta["cells"]["c"]["families"][label]
    assert [check["shift"] for check in family["checks"]] == [[48.75, 48.75, 9.0], [48.75, -48.75, -10.5]]
    assert family["added_checks"] == family["checks"][1:]
    assert store.meta["runs"][label]["runs"] == 406 and family["runs_per_point"] == 50.75
    assert store.meta["total_runs"] == 1006
    assert bool(store.meta["cells"]["c"]["misses"]) is missed


def test_keeping_checks_needs_checks(capsys):
    assert fidelity.main(["--keep"]) == 1
    assert "needs --checks" in capsys.readouterr().err
