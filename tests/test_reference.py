import shutil
from pathlib import Path

import pytest

from icon_drift import reference
from icon_drift.reference import ReferenceError

CASE = Path(__file__).parent / "cases" / "reference.ss.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def written(tmp_path, text):
    path = tmp_path / "reference.ss.csv"
    path.write_text(text)
    return path


def test_medians_per_cell_and_table_by_hand():
    table, cells, overall = reference.medians(reference.read(CASE))
    # inv_1 cell_fall errors 10, 30 and 1 %, its cell_rise 25 %, nand3_1 fall_transition 20 %
    assert table["sky130_fd_sc_hd__inv_1"] == {"cell_fall": pytest.approx(10.0), "cell_rise": pytest.approx(25.0)}
    assert cells["sky130_fd_sc_hd__inv_1"] == pytest.approx(17.5)
    assert table["sky130_fd_sc_hd__nand3_1"] == {"fall_transition": pytest.approx(20.0)}
    assert overall == pytest.approx(20.0)


def test_the_order_of_entries_does_not_move_a_median(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    backward = written(tmp_path, lines[0] + "".join(reversed(lines[1:])))
    assert reference.medians(reference.read(backward)) == reference.medians(reference.read(CASE))


@pytest.mark.parametrize("text, problem", [
    ("", "header"),
    ("cell,arc,table,index,own_ps,kit_ps\n", "header"),
    (HEADER, "holds no entry"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,90\n", "fields"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,ninety,100\n", "not a number"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,90,0\n", "kit value of 0"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,nan,100\n", "kit value"),
    (HEADER + "c,A-Y,combinational,rise_power,0 0,90,100\n", "no delay or slew table"),
])
def test_a_garbled_file_fails(tmp_path, text, problem):
    with pytest.raises(ReferenceError, match=problem):
        reference.read(written(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ReferenceError, match="no reference entries"):
        reference.read(tmp_path / "none.csv")


def test_the_table_names_every_cell_and_the_overall_median(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "signoff" / "made_up" / "models"
    folder.mkdir(parents=True)
    shutil.copy(CASE, folder / "reference.ss.csv")
    monkeypatch.chdir(tmp_path)
    assert reference.main(["--configuration", "made_up", "--corner", "ss"]) == 0
    printed = capsys.readouterr().out
    assert "over 5 entries: 20.00" in printed and "sky130_fd_sc_hd__nand3_1" in printed
    assert reference.main(["--configuration", "made_up", "--corner", "ff"]) == 1
