import pytest

from icon_drift import pending

LIMITS = """kind = "models"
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
    (tmp_path / "signoff" / "x.limits.toml").write_text(LIMITS)

    def make(benches, rows):
        config = tmp_path / "signoff" / "x.toml"
        config.write_text('include = "signoff/x.limits.toml"\n' + "".join(
            f'[[bench]]\nname = "{name}"\ncommand = "true"\n' for name in benches))
        listing = tmp_path / "signoff" / "pending"
        listing.write_text(rows)
        return str(listing), str(config)
    return make


def test_not_built_rows_pass_while_their_bench_is_missing(project):
    listing, config = project(["shift"], "x:spec:unseen_tables  not built: no study yet\n"
                                         "cells:nor2_4  not built: later\n")
    assert pending.main([listing, config]) == 0


def test_a_not_built_row_fails_once_its_bench_exists(project):
    listing, config = project(["study"], "x:spec:unseen_tables  not built: no study yet\n")
    assert pending.main([listing, config]) == 1


def test_an_accuracy_row_with_another_reason_fails(project):
    listing, config = project([], "x:spec:ring_dl  misses by 2 nm\n")
    assert pending.main([listing, config]) == 1


@pytest.mark.parametrize("row", ["x:arcs  anything\n", "x:reference:tt  median\n",
                                 "x:spec:corner_shift  not built: but the bench is there\n"])
def test_gates_that_are_never_pending(project, row):
    listing, config = project(["shift"], row)
    assert pending.main([listing, config]) == 1


def test_a_garbled_row_fails(project):
    listing, config = project([], "just-one-word\n")
    assert pending.main([listing, config]) == 1


def test_a_missing_file_fails(project, tmp_path):
    _, config = project([], "")
    assert pending.main([str(tmp_path / "none"), config]) == 1
