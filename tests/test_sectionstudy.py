import numpy as np
import pytest

from icon_drift import rings, sectionstudy, units
from icon_drift.rings import Ring, RingError, Run
from icon_drift.sectionstudy import ChipsOnSections, Group, SectionError
from icon_drift.surrogate import Store, SurrogateError
from sessions import ring_session_json

PS = 1e-12


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_and_median_pick_the_largest_and_the_middle_error_in_either_order(order):
    # errors of 3, 4 and 1 %, ratios 0.6, 0.8 and 0.2
    simulated = np.array([100.0, 200.0, 50.0])[order] * PS
    table = np.array([103.0, 192.0, 50.5])[order] * PS
    found = sectionstudy.figures([table], [simulated])
    assert found.worst_pct == pytest.approx(4.0)
    assert found.median_pct == pytest.approx(3.0)
    assert found.worst_ratio == pytest.approx(0.8)
    assert (found.points, found.over) == (3, 0)


@pytest.mark.parametrize("simulated, table, over", [(100.0, 105.01, 1), (100.0, 104.99, 0),
                                                    (20.0, 22.01, 1), (20.0, 21.99, 0)])
def test_a_point_just_past_five_percent_or_two_ps_is_counted(simulated, table, over):
    found = sectionstudy.figures([np.array([table * PS])], [np.array([simulated * PS])])
    assert found.over == over
    assert (found.worst_ratio > 1) == bool(over)


def test_group_figures_by_hand():
    # cell_rise errors 2, 4.5, 2, 1 % and cell_fall 4, 6, 2, 5 %; sorted 1 2 2 2 4 4.5 5 6, so the median
    # is (2 + 4) / 2 = 3 %; the worst ratio is cell_fall at 60 ps, 3.6 ps over 3 ps
    rise_simulated, rise_table = np.array([[100.0, 200.0], [50.0, 40.0]]) * PS, np.array([[102.0, 191.0], [51.0, 40.4]]) * PS
    fall_simulated, fall_table = np.array([[80.0, 60.0], [30.0, 10.0]]) * PS, np.array([[83.2, 63.6], [29.4, 10.5]]) * PS
    found = sectionstudy.figures([rise_table, fall_table], [rise_simulated, fall_simulated])
    assert found.points == 8 and found.over == 1
    assert found.worst_pct == pytest.approx(6.0)
    assert found.median_pct == pytest.approx(3.0)
    assert found.worst_ratio == pytest.approx(1.2)
    line = sectionstudy.group_lines([Group("sky130_fd_sc_hd__inv_1", "A/negative_unate", found, 40, "cell_fall")])[1]
    assert line.split()[:7] == ["inv_1", "A/negative_unate", "8", "6", "3.00", "1.200", "40"]


@pytest.mark.parametrize("table, simulated", [([np.array([np.nan])], [np.array([1e-10])]),
                                              ([np.array([1e-10])], [np.array([0.0])]),
                                              ([np.array([1e-10, 2e-10])], [np.array([1e-10])]),
                                              ([], [])])
def test_garbled_figures_fail(table, simulated):
    with pytest.raises(SectionError):
        sectionstudy.figures(table, simulated)


def test_without_the_surrogate_the_study_fails_and_writes_nothing(tmp_path):
    report = tmp_path / "report.txt"
    with pytest.raises(SectionError, match="no tt surrogate at"):
        sectionstudy.run(["ss"], ["inv_1"], report, surrogate=tmp_path / "missing.npz", folder=tmp_path)
    assert not report.exists()


def test_a_garbled_surrogate_or_one_of_another_base_fails(tmp_path):
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not an archive\n")
    with pytest.raises(SurrogateError, match="is not a surrogate file"):
        sectionstudy.tt_store(garbled)
    other = tmp_path / "ss.npz"
    Store({"base": "ss", "cells": {}}).save(other)
    with pytest.raises(SectionError, match="built at base ss"):
        sectionstudy.tt_store(other)


@pytest.mark.parametrize("sections", [["sf"], ["nokit"], [], ["ss", "ss"]])
def test_an_unknown_or_repeated_section_fails_before_anything_runs(tmp_path, sections):
    with pytest.raises(SectionError, match="section"):
        sectionstudy.run(sections, ["inv_1"], tmp_path / "report.txt", surrogate=tmp_path / "missing.npz",
                         folder=tmp_path)
    with pytest.raises(RingError, match="offsets are read for the sections ss, ff"):
        rings.corner_offsets(None, "sf")


def test_a_cell_the_surrogate_lacks_fails():
    store = Store({"cells": {"sky130_fd_sc_hd__inv_1": {}}})
    with pytest.raises(SectionError, match="nokit_1"):
        sectionstudy.chosen_cells(store, ["inv_1", "nokit_1"])


def test_offsets_outside_the_domain_are_named_and_get_no_liberty(tmp_path):
    assert sectionstudy.outside(np.array([60.745, 44.929, 11.0])) is None
    assert "dl = -13 nm lies outside the domain -12 to +12 nm" in sectionstudy.outside(np.array([-60.0, -44.0, -13.0]))
    with pytest.raises(SectionError, match="ff section's offsets lie outside the shift domain .*dvthp = 70 mV"):
        sectionstudy.write_liberty(None, "ff", np.array([70.0, 0.0, 0.0]), tmp_path, [], "test", "none", print)
    assert not list(tmp_path.iterdir())


class Recording:
    temperature, supply = 25.0, 1.8

    def __init__(self, name):
        self.name, self.seen = name, []

    def run(self, runs):
        self.seen += runs
        return [{"period": self.name, "where": run.where} for run in runs]


def test_chip_runs_go_to_their_section_without_the_marker():
    model, chip = Recording("tt"), Recording("ss")
    router = ChipsOnSections(model, {"ss": chip})
    zero = tuple(sorted(units.Shift().spice().items()))
    on_ss = sectionstudy.chip_on("ss", [60.745, 44.929, 11.0])
    runs = [Run(Ring("STD"), "model", zero, 1e-12, 1e-9, 1.8),
            Run(Ring("STD"), "chip", on_ss.parameters, 1e-12, 1e-9, 1.8),
            Run(Ring("PPASS_I"), "model again", zero, 1e-12, 1e-9, 1.8)]
    found = router.run(runs)
    assert [result["where"] for result in found] == ["model", "chip", "model again"]
    assert [result["period"] for result in found] == ["tt", "ss", "tt"]
    assert chip.seen[0].parameters == zero and len(model.seen) == 2
    with pytest.raises(SectionError, match="no chip engine on section ff"):
        router.run([Run(Ring("STD"), "chip", sectionstudy.chip_on("ff", [0.0, 0.0, 0.0]).parameters, 1e-12, 1e-9, 1.8)])
    chip.temperature = 100.0
    with pytest.raises(SectionError, match="runs at 100 C"):
        ChipsOnSections(model, {"ss": chip})


def test_the_ss_and_ff_offsets_mirror_each_other(tmp_path):
    found = ring_session_json("[rings.corner_offsets(session)[0].tolist(), "
                              "rings.corner_offsets(session, 'ff')[0].tolist()]", tmp_path)
    ss, ff = (np.array(values) for values in found)
    assert ss == pytest.approx([60.745, 44.929, 11.0], abs=1e-3)
    assert ff == pytest.approx(-ss, abs=1e-3)


def test_a_huge_percentage_keeps_its_column():
    found = sectionstudy.Figures(832, 116557.76e2, 2.88, 4.464, 3)
    line = sectionstudy.group_lines([Group("sky130_fd_sc_hd__mux2i_1", "A0/negative_unate/A1&!S", found, 224, "x")])[1]
    assert line.split()[:7] == ["mux2i_1", "A0/negative_unate/A1&!S", "832", "1.166e+07", "2.88", "4.464", "224"]
