import numpy as np
import pytest

from icon_drift import anchors, surrogate
from icon_drift.anchors import CheckError


def test_between_is_the_midpoint():
    assert anchors.between([0, 0, 0], [65, -65, 12]).tolist() == [32.5, -32.5, 6]


def test_the_corners_are_the_eight_domain_corners():
    corners = {tuple(c) for c in anchors.CORNERS}
    assert len(corners) == 8
    assert (65.0, 65.0, 12.0) in corners and (-65.0, -65.0, -12.0) in corners


def test_the_lattice_holds_corners_edges_and_faces_but_not_the_centre():
    lattice = {tuple(point) for point in anchors.LATTICE}
    assert len(lattice) == 26
    assert (0.0, 0.0, 0.0) not in lattice
    assert (65.0, 65.0, 0.0) in lattice and (0.0, 0.0, -12.0) in lattice


def test_ties_give_every_equally_near_anchor():
    anchor_list = [[0.0, 0.0, 0.0], [65.0, 65.0, 12.0], [65.0, -65.0, 12.0]]
    assert anchors.tied(anchor_list, [32.5, 32.5, 6.0]) == [0, 1]
    assert anchors.tied(anchor_list, [65.0, 0.0, 12.0]) == [1, 2]
    assert anchors.tied(anchor_list, [10.0, 0.0, 0.0]) == [0]


@pytest.mark.parametrize("checks", [[[0, 0]], [[66, 0, 0]], [[0, 0, 12.5]], [[np.nan, 0, 0]], [], "garbled",
                                    [["a", 0, 0]]])
def test_a_garbled_check_list_fails(checks):
    with pytest.raises(CheckError):
        anchors.validate(checks)


def test_the_domain_edge_is_a_valid_check():
    assert anchors.validate([[65, -65, 12]]).shape == (1, 3)


def test_worst_is_found_in_either_order():
    small = {("a",): np.array([[0.2, 0.4]])}
    large = {("b",): np.array([[0.9, 0.1]])}
    assert anchors.worst({**small, **large}) == (pytest.approx(0.9), ("b",))
    assert anchors.worst({**large, **small}) == (pytest.approx(0.9), ("b",))


class Fake:
    """A store whose one table is a cubic of the shift and an engine that simulates it."""

    def __init__(self):
        self.runs = 0

    @staticmethod
    def truth(shift):
        p, n, l = np.asarray(shift, float) / surrogate.HALF_WIDTH
        return 100e-12 * (1 + 0.3 * p - 0.2 * n + 0.1 * l + 0.05 * p ** 3 * n ** 0)


def test_build_adds_the_worst_check_as_an_anchor_and_replaces_it(monkeypatch):
    truth = Fake.truth
    cell = "c"
    store = surrogate.Store({"anchors_mv_mv_nm": [], "cells": {cell: {}}, "designs": [], "runs": {}}, {})

    def add_anchor(engine, store, cells, anchor, log=print):
        design = surrogate.Design(anchor)
        values = np.array([[[truth(s)]] for s in design.shifts])
        index = len(store.meta["anchors_mv_mv_nm"])
        store.meta["anchors_mv_mv_nm"].append(list(map(float, anchor)))
        store.arrays[f"{cell}/A/negative_unate/0/cell_fall/{index}"] = design.fit(values)

    def direct(engine, store, shifts):
        return {tuple(np.round(shift, 6)): ({(cell, "A", "negative_unate", 0, "cell_fall"): np.array([[truth(shift)]])},
                                            {}) for shift in shifts}

    monkeypatch.setattr(anchors, "add_anchor", add_anchor)
    monkeypatch.setattr(anchors, "direct", direct)
    add_anchor(None, store, [cell], [0.0, 0.0, 0.0])
    anchors.build(None, store, [cell], log=lambda line: None, max_anchors=2)
    added = store.meta["anchors_mv_mv_nm"][1]
    first = store.meta["checks"][0]["checks"]
    assert max(first, key=lambda c: c["worst_ratio"])["shift"] == added
    assert added not in store.meta["check_shifts"]
    assert anchors.between([0, 0, 0], added).tolist() in store.meta["check_shifts"]


def scores_for(entries, anchor_list=None):
    """Scores as the build keeps them: (worst, shift, table, ratios per table of each tied anchor)."""
    anchor_list = anchor_list or ANCHORS
    return [(ratio, tuple(shift), None,
             {index: {("c", "A", "negative_unate", 0, "cell_fall"): np.array([[ratio]])}
              for index in anchors.tied(anchor_list, shift)})
            for shift, ratio in entries]


ANCHORS = [[0.0, 0.0, 0.0], [65.0, -65.0, 12.0]]


def store_with(entries, anchor_list=None):
    anchor_list = anchor_list or ANCHORS
    return surrogate.Store({"anchors_mv_mv_nm": anchor_list,
                            "ownership": anchors.ownership(scores_for(entries, anchor_list))}, {})


def test_ownership_keeps_each_tied_anchor_and_the_worst_table_per_cell():
    scores = [(1.5, (32.5, -32.5, 6.0), None, {
        0: {("c", "A", "negative_unate", 0, "cell_fall"): np.array([[0.2, 1.5]]),
            ("c", "A", "negative_unate", 0, "cell_rise"): np.array([[0.9]])},
        1: {("c", "A", "negative_unate", 0, "cell_fall"): np.array([[0.05]])}})]
    owned = anchors.ownership(scores)[0]
    assert owned["anchors"]["0"]["c"] == {"ratio": 1.5, "table": "A negative_unate state 0 cell_fall"}
    assert owned["anchors"]["1"]["c"]["ratio"] == 0.05


def test_a_miss_in_the_same_direction_rules_out_a_shift_by_the_cube_of_distance():
    # a check at 1.0 half-widths along dL that missed by 4 gives 4 * (2/3)^3 = 1.19 at 8 nm
    store = store_with([((0.0, 0.0, 12.0), 4.0), ((65.0, 0.0, 0.0), 0.05)])
    assert anchors.covered(store, "c", [0.0, 0.0, 8.0])["estimate"] == pytest.approx(4 * (2 / 3) ** 3, rel=1e-3)
    assert anchors.covered(store, "c", [0.0, 0.0, 7.0]) is None
    assert anchors.covered(store, "c", [60.0, 0.0, 0.0]) is None


def test_the_nearest_direction_is_found_in_either_order():
    entries = [((0.0, 0.0, 12.0), 4.0), ((65.0, 0.0, 0.0), 0.05)]
    for order in (entries, entries[::-1]):
        store = store_with(order)
        assert anchors.covered(store, "c", [5.0, 0.0, 9.0])["check_shift"] == [0.0, 0.0, 12.0]
        assert anchors.covered(store, "c", [62.0, 0.0, 1.0]) is None


def test_a_passing_check_still_limits_a_shift_beyond_it():
    store = store_with([((32.5, 0.0, 0.0), 0.9)])
    assert anchors.covered(store, "c", [32.5, 0.0, 0.0]) is None
    assert anchors.covered(store, "c", [34.0, 0.0, 0.0]) is not None


def test_the_anchor_itself_is_always_covered_and_a_cell_without_checks_is_not():
    store = store_with([((32.5, 0.0, 0.0), 9.0)])
    assert anchors.covered(store, "c", [0.0, 0.0, 0.0]) is None
    assert anchors.covered(store, "other", [1.0, 0.0, 0.0])["table"] == "no check of this anchor"


def test_a_surrogate_trained_without_checks_is_not_judged():
    store = surrogate.Store({"anchors_mv_mv_nm": ANCHORS}, {})
    assert anchors.covered(store, "c", [60.0, 60.0, 12.0]) is None
