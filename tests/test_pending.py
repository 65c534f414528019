import pytest

from icon_drift import pending

LIMITS = """kind = "models"
[[spec]]
name = "kit_delvto"
figure = "kit.delvto_error_mv"
max = 0.5
[[spec]]
name = "unseen_tables"
figure = "study.worst_ratio"
max = 1.0
[[spec]]
name = "ring_dl"
figure = "rings.dl_error_nm"
max = 1
[[spec]]
name = "corner_shift"
figure = "shift.error_mv"
max = 0.5
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "icon_drift.limits.toml").write_text(LIMITS)

    def make(benches, rows, name=None):
        config = tmp_path / "signoff" / "icon_drift.toml"
        config.write_text('include = "signoff/icon_drift.limits.toml"\n'
                          + (f'name = "{name}"\n' if name else "")
                          + "".join(f'[[bench]]\nname = "{bench}"\ncommand = "true"\n' for bench in benches))
        listing = tmp_path / "signoff" / "pending"
        listing.write_text(rows)
        return str(listing), str(config)
    return make


def test_not_built_rows_pass_while_their_bench_is_missing(project):
    listing, config = project(["shift"], "icon_drift:spec:unseen_tables  not built: no study yet\n"
                                         "icon_drift:spec:ring_*  not built: no rings yet\n"
                                         "cells:nor2_4  not built: later\n")
    assert pending.main([listing, config]) == 0


def test_a_not_built_row_fails_once_its_bench_exists(project):
    listing, config = project(["study"], "icon_drift:spec:unseen_tables  not built: no study yet\n")
    assert pending.main([listing, config]) == 1


@pytest.mark.parametrize("row", ["icon_drift:spec  not built: later\n", "*:spec:*  not built: later\n",
                                 "icon_drift:spec:unseen*  not built: later\n"])
def test_a_wide_not_built_row_fails_once_a_covered_bench_exists(project, row):
    listing, config = project(["study"], row)
    assert pending.main([listing, config]) == 1
    listing, config = project([], row)
    assert pending.main([listing, config]) == 0


def test_an_accuracy_row_with_another_reason_fails(project):
    listing, config = project([], "icon_drift:spec:ring_dl  misses by 2 nm\n")
    assert pending.main([listing, config]) == 1


@pytest.mark.parametrize("row", ["icon_drift:spec  later", "icon_drift:spec:*  later",
                                 "icon_drift:spec:unseen*  later", "*:spec:kit_*  later"])
def test_rows_that_cover_an_accuracy_row_by_pattern_fail(project, row, capsys):
    listing, config = project([], row + "\n")
    assert pending.main([listing, config]) == 1
    assert "covers spec:" in capsys.readouterr().err


def test_a_row_without_item_is_judged_on_every_accuracy_row(project):
    _, config = project(["kit", "shift"], "")
    wrong = pending.accuracy_rows([(1, "icon_drift:spec", "not built: later")], config)
    assert sorted(reason.split(",")[0] for _, _, reason in wrong) == ["covers spec:corner_shift",
                                                                       "covers spec:kit_delvto"]


@pytest.mark.parametrize("row", ["icon_drift:arcs  anything here\n", "icon_drift:reference:tt  median\n",
                                 "*:arcs:*  not built: later\n",
                                 "icon_drift:spec:corner_shift  not built: but the bench is there\n"])
def test_gates_that_are_never_pending(project, row):
    listing, config = project(["shift"], row)
    assert pending.main([listing, config]) == 1


@pytest.mark.parametrize("row", ["method:step_noise  measured: the step converges on single runs\n",
                                 "other:spec:unseen_tables  later\n", "icon:spec  later\n",
                                 "faults:swap_kp_kn:rings  not built: later\n",
                                 "icon_drift:faults:swap  not built: later\n"])
def test_a_row_for_a_project_own_key_passes(project, row):
    listing, config = project(["study", "shift", "kit"], row)
    assert pending.main([listing, config]) == 0


def test_the_configuration_name_and_the_file_stem_both_match(project):
    for row in ("drift-a:spec:unseen_tables  later\n", "drift-*:spec:unseen_tables  later\n",
                "icon_drift:spec:unseen_tables  later\n"):
        listing, config = project([], row, name="drift-a")
        assert pending.main([listing, config]) == 1, row
    listing, config = project([], "drift-b:spec:unseen_tables  later\n", name="drift-a")
    assert pending.main([listing, config]) == 0


def test_only_the_star_is_special():
    assert pending.matches("ring_*", "ring_dl") and pending.matches("*", "")
    assert not pending.matches("ring_?l", "ring_dl")
    assert not pending.matches("unseen", "unseen_tables")


def test_a_missing_specification_row_fails(project):
    listing, config = project([], "icon_drift:spec:ring_dvthp  not built: no rings yet\n")
    assert pending.main([listing, config]) == 1


def test_a_garbled_row_fails(project):
    listing, config = project([], "just-one-word\n")
    assert pending.main([listing, config]) == 1


def test_a_missing_file_fails(project, tmp_path):
    _, config = project([], "")
    assert pending.main([str(tmp_path / "none"), config]) == 1


def test_a_missing_include_fails(project, tmp_path):
    listing, config = project([], "")
    (tmp_path / "signoff" / "icon_drift.limits.toml").unlink()
    assert pending.main([listing, config]) == 1


def test_the_project_pending_list_passes():
    root = __import__("pathlib").Path(__file__).resolve().parent.parent
    assert pending.main([str(root / "signoff" / "pending"), str(root / "signoff" / "icon_drift.toml")]) == 0
