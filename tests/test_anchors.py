import numpy as np
import pytest

from icon_drift import anchors, surrogate
from icon_drift.anchors import CheckError


def test_nearby_moves_half_a_step_inwards():
    assert anchors.nearby([65, -65, 12]).tolist() == [55, -55, 10]
    assert anchors.nearby([-65, 65, -12]).tolist() == [-55, 55, -10]


def test_between_is_the_midpoint():
    assert anchors.between([0, 0, 0], [65, -65, 12]).tolist() == [32.5, -32.5, 6]


def test_the_corners_are_the_eight_domain_corners():
    corners = {tuple(c) for c in anchors.CORNERS}
    assert len(corners) == 8
    assert (65.0, 65.0, 12.0) in corners and (-65.0, -65.0, -12.0) in corners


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

    def direct(engine, store, shift):
        return {(cell, "A", "negative_unate", 0, "cell_fall"): np.array([[truth(shift.reported())]])}, {}

    monkeypatch.setattr(anchors, "add_anchor", add_anchor)
    monkeypatch.setattr(anchors, "direct", direct)
    add_anchor(None, store, [cell], [0.0, 0.0, 0.0])
    anchors.build(None, store, [cell], log=lambda line: None, max_anchors=2)
    added = store.meta["anchors_mv_mv_nm"][1]
    first = store.meta["checks"][0]["checks"]
    assert max(first, key=lambda c: c["worst_ratio"])["shift"] == added
    assert added not in store.meta["check_shifts"]
    assert anchors.nearby(added).tolist() in store.meta["check_shifts"]
    assert anchors.between([0, 0, 0], added).tolist() in store.meta["check_shifts"]


def scores_for(entries):
    """Scores as the build keeps them: (worst, shift, table, ratios per table)."""
    return [(ratio, tuple(shift), None, {("c", "A", "negative_unate", 0, "cell_fall"): np.array([[ratio]])})
            for shift, ratio in entries]


ANCHORS = [[0.0, 0.0, 0.0], [65.0, -65.0, 12.0]]


@pytest.mark.parametrize("entries", [
    [((32.5, 0.0, 0.0), 1.2), ((52.0, 0.0, 0.0), 1.01)],
    [((52.0, 0.0, 0.0), 1.01), ((32.5, 0.0, 0.0), 1.2)]])
def test_reach_is_the_nearest_missed_check_in_either_order(entries):
    found = anchors.reach(scores_for(entries), ANCHORS)
    assert found["c"][0]["distance"] == pytest.approx(0.5)
    assert found["c"][1] is None


def test_a_check_just_past_the_bound_limits_the_reach():
    assert anchors.reach(scores_for([((32.5, 0.0, 0.0), 1.0)]), ANCHORS)["c"][0] is None
    assert anchors.reach(scores_for([((32.5, 0.0, 0.0), 1.001)]), ANCHORS)["c"][0] is not None


def test_a_check_belongs_to_the_anchor_that_predicts_it():
    found = anchors.reach(scores_for([((55.0, -55.0, 10.0), 3.0)]), ANCHORS)
    assert found["c"][0] is None and found["c"][1]["check_shift"] == [55.0, -55.0, 10.0]


def test_covered_inside_the_reach_and_not_at_or_past_it():
    store = surrogate.Store({"anchors_mv_mv_nm": ANCHORS,
                             "reach": anchors.reach(scores_for([((32.5, 0.0, 0.0), 1.2)]), ANCHORS)}, {})
    assert anchors.covered(store, "c", [32.0, 0.0, 0.0]) is None
    assert anchors.covered(store, "c", [32.5, 0.0, 0.0])["worst_ratio"] == 1.2
    assert anchors.covered(store, "c", [0.0, 40.0, 0.0]) is not None
    assert anchors.covered(store, "other", [60.0, 0.0, 0.0]) is None
