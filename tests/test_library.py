import subprocess

import numpy as np
import pytest

from icon_drift import cli, kitlib, library, liberty, spice, surrogate, units
from icon_drift.cli import SURROGATE
from icon_drift.libfile import LibertyFile

SHIFT = "dvthp=45mV,dvthn=-35mV,dl=7nm"
NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a Liberty from the committed surrogate must not start ngspice")
    monkeypatch.setattr(spice.Session, "__init__", refuse)


def test_liberty_from_the_committed_surrogate_starts_no_session(tmp_path, no_simulation):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    text = target.read_text()
    assert 'library ("icon_drift_tt_025C_1v80_p045_nm035_l007")' in text
    tables = liberty.read_tables(target, "sky130_fd_sc_hd__nand3_1")
    assert set(tables) == {"A/negative_unate", "B/negative_unate", "C/negative_unate"}


def test_the_default_is_the_drift_a_corner(tmp_path, no_simulation):
    target = tmp_path / "default.lib"
    assert cli.main(["liberty", "-o", str(target)]) == 0
    assert "p045_nm035_l007" in target.read_text().splitlines()[0]


@pytest.mark.parametrize("shift", ["dvthp=66mV,dvthn=0mV,dl=0nm", "dvthp=45,dvthn=-35mV,dl=7nm",
                                   "dvthp=45mV;dvthn=-35mV", "dl=13nm,dvthp=0mV,dvthn=0mV"])
def test_bad_requests_write_nothing(tmp_path, shift, capsys):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", shift, "-o", str(target)]) == 2
    assert not target.exists()
    assert "icon-drift:" in capsys.readouterr().err


def test_a_bad_request_leaves_an_existing_file_alone(tmp_path):
    target = tmp_path / "die.lib"
    target.write_text("kept")
    assert cli.main(["liberty", "--shift", "dvthp=99mV,dvthn=0mV,dl=0nm", "-o", str(target)]) == 2
    assert target.read_text() == "kept"


def test_a_missing_surrogate_fails_clearly(tmp_path, capsys):
    assert cli.main(["liberty", "--surrogate", str(tmp_path / "none.npz"), "-o", str(tmp_path / "x.lib")]) == 2
    assert "base tt has no surrogate" in capsys.readouterr().err
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("arguments, problem", [
    (["--base", "ss", "--surrogate", "{tmp}/none.npz"], "base ss has no surrogate"),
    (["--base", "sf"], "no base corner 'sf'"),
    (["--base", "ss", "--surrogate", str(SURROGATE)], "was built at base tt, not ss"),
    (["--base", "ff", "--shift", "dvthp=0mV,dvthn=0mV,dl=13nm", "--surrogate", str(SURROGATE)], "dl"),
])
def test_a_request_for_a_base_without_its_surrogate_is_refused(tmp_path, capsys, arguments, problem):
    target = tmp_path / "x.lib"
    arguments = [argument.replace("{tmp}", str(tmp_path)) for argument in arguments]
    assert cli.main(["liberty", *arguments, "-o", str(target)]) == 2
    assert problem in capsys.readouterr().err
    assert not target.exists()


def test_a_surrogate_of_the_ss_base_writes_the_kits_ss_header(tmp_path, no_simulation):
    # the committed tt fields stand in for an ss build, since only the header and name are judged here
    store = surrogate.Store.load(SURROGATE)
    store.meta["base"] = "ss"
    source = tmp_path / "ss.npz"
    store.save(source)
    target = tmp_path / "ss_drift.lib"
    assert cli.main(["liberty", "--base", "ss", "--surrogate", str(source), "-o", str(target)]) == 0
    header = LibertyFile(target).header()
    assert header.name == "icon_drift_ss_100C_1v60_p040_nm025_l007d5"
    assert header.value("default_operating_conditions") == "ss_100C_1v60"
    assert header.number("nom_voltage") == 1.6 and header.number("nom_temperature") == 100.0
    assert "from the devices of the kit's ss section at 100 C and 1.6 V" in target.read_text()


def test_an_arc_that_several_side_states_sensitise_writes_a_group_per_state(tmp_path, no_simulation):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    tables = liberty.read_tables(target, "sky130_fd_sc_hd__a21oi_2")
    assert set(tables) == {"A1/negative_unate", "A2/negative_unate", "B1/negative_unate/!A1&!A2",
                           "B1/negative_unate/!A1&A2", "B1/negative_unate/A1&!A2"}
    text = target.read_text()
    assert "sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";" in text
    # ABC skips a group whose grid differs from the first group's of its pin
    for cell in ("sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__o22ai_1", "sky130_fd_sc_hd__mux2i_1"):
        found = liberty.read_tables(target, cell)
        assert len({table.grid for entry in found.values() for table in entry.values()}) == 1


def test_each_group_holds_its_own_state(no_simulation):
    store = surrogate.Store.load(SURROGATE)
    cell = "sky130_fd_sc_hd__a21oi_2"
    predicted = library.predict_cell(store, cell, units.Shift())
    found = {group.key: group for group in predicted["arcs"]}
    group = found["B1/negative_unate/A1&!A2"]
    assert group.sdf_cond == "A1 == 1'b1 && A2 == 1'b0"
    own = store.arrays["/".join([cell, "B1", "negative_unate", "2", "cell_fall"])][0]
    assert np.array_equal(group.tables["cell_fall"], own)
    assert not np.array_equal(found["B1/negative_unate/!A1&!A2"].tables["cell_fall"], own)


def test_written_library_is_read_by_opensta_without_warning(tmp_path):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {target}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_prediction_at_the_reference_die_is_its_own_run():
    store = surrogate.Store.load(SURROGATE)
    predicted = library.predict_cell(store, NAND3, units.Shift())
    group = predicted["arcs"][0]
    reference = store.arrays["/".join([NAND3, group.pin, group.sense, "0", "cell_fall"])][0]
    assert group.when is None
    assert np.array_equal(group.tables["cell_fall"], reference)


def test_a_cell_whose_check_missed_is_left_out_and_named(tmp_path):
    store = surrogate.Store.load(SURROGATE)
    store.meta["cells"][NAND3]["misses"] = [{"family": f"{NAND3} A negative_unate state 0", "table": "cell_fall",
                                             "shift": [48.75, -48.75, 9.0], "ratio": 1.2}]
    lines = []
    path = library.write_library(store, units.parse_shift(SHIFT), tmp_path / "die.lib", log=lines.append)
    assert "cell (\"sky130_fd_sc_hd__inv_1\")" in path.read_text()
    assert f"cell (\"{NAND3}\")" not in path.read_text()
    assert any(NAND3 in line and "1.2 of the bound" in line for line in lines)


def test_a_library_whose_every_cell_missed_is_not_written(tmp_path):
    store = surrogate.Store.load(SURROGATE)
    for meta in store.meta["cells"].values():
        meta["misses"] = [{"family": "x", "table": "cell_fall", "shift": [0, 0, 9.0], "ratio": 1.5}]
    with pytest.raises(library.PredictionError):
        library.write_library(store, units.parse_shift(SHIFT), tmp_path / "die.lib", log=lambda line: None)
    assert not (tmp_path / "die.lib").exists()


def part(cells, generator="icon-drift library", design=None):
    meta = {"generator": generator, "vdd": 1.8, "terms": ["1", "dVthp"], "fit_source": None,
            "design_mv_mv_um": design or [[65.0, 0.0, 0.0]], "total_runs": 10 * len(cells), "seconds": 1.0,
            "runs": {f"{cell} A": {"runs": 10} for cell in cells},
            "cells": {cell: {"families": {}} for cell in cells}}
    return surrogate.Store(meta, {f"{cell}/x": np.arange(3.0) for cell in cells})


def test_parts_merge_into_one_surrogate_in_either_order():
    for order in ((part(["a"]), part(["b", "c"])), (part(["b", "c"]), part(["a"]))):
        merged = library.merge(list(order), ["one", "two"], "icon-drift merge one two")
        assert sorted(merged.meta["cells"]) == ["a", "b", "c"]
        assert sorted(merged.arrays) == ["a/x", "b/x", "c/x"]
        assert merged.meta["total_runs"] == 30 and len(merged.meta["parts"]) == 2


def test_parts_of_a_base_merge_into_a_surrogate_of_that_base():
    merged = library.merge([at_base(part(["a"]), "ss", 100.0, 1.6), at_base(part(["b"]), "ss", 100.0, 1.6)],
                           ["one", "two"], "icon-drift merge one two")
    assert (merged.meta["base"], merged.meta["temperature"], merged.meta["vdd"]) == ("ss", 100.0, 1.6)
    assert library.base_of(merged).name == "ss"
    with pytest.raises(library.PredictionError, match="base"):
        library.merge([at_base(part(["c"]), "ss", 100.0, 1.6), part(["d"])], ["three", "four"], "icon-drift merge")


def test_a_merged_file_keeps_the_domain_its_parts_were_built_on():
    cut = [surrogate.Store({**part([cell]).meta, "length_domain_nm": [-6.0, 12.0]}, {}) for cell in ("a", "b")]
    assert library.merge(cut, ["one", "two"], "icon-drift merge").meta["length_domain_nm"] == [-6.0, 12.0]
    assert library.merge([part(["c"])], ["three"], "icon-drift merge").meta["length_domain_nm"] == [-12.0, 12.0]


def test_a_merged_file_brings_its_parts():
    first = library.merge([part(["a"]), part(["b"])], ["one", "two"], "icon-drift merge one two")
    merged = library.merge([first, part(["c"])], ["merged", "three"], "icon-drift merge merged three")
    assert [entry["cells"] for entry in merged.meta["parts"]] == [["a"], ["b"], ["c"]]
    assert merged.meta["total_runs"] == 30


def at_base(store, name, temperature, vdd):
    store.meta.update({"base": name, "temperature": temperature, "vdd": vdd})
    return store


@pytest.mark.parametrize("second, message", [
    (part(["a"]), "holds a again"),
    (part(["b"], design=[[0.0, 65.0, 0.0]]), "design_mv_mv_um"),
    (at_base(part(["b"]), "tt", 100.0, 1.8), "temperature"),
    (at_base(part(["b"]), "ss", 25.0, 1.8), "base"),
    (surrogate.Store({**part(["b"]).meta, "length_domain_nm": [-6.0, 12.0]}, {}), "length_domain_nm"),
])
def test_parts_that_do_not_fit_together_fail(second, message):
    with pytest.raises(library.PredictionError, match=message):
        library.merge([part(["a"]), second], ["one", "two"], "icon-drift merge")


def test_a_rebuilt_part_replaces_its_cells_in_the_library():
    library_file = library.merge([part(["a", "b"]), part(["c"])], ["ab", "c"], "icon-drift merge ab c")
    rebuilt = part(["a", "b"], generator="icon-drift library --cells a b")
    rebuilt.arrays = {name: array + 1 for name, array in rebuilt.arrays.items()}
    merged = library.merge([rebuilt, library_file], ["new", "old"], "icon-drift merge --replace", replace=True)
    assert sorted(merged.meta["cells"]) == ["a", "b", "c"]
    assert merged.arrays["a/x"].tolist() == [1.0, 2.0, 3.0] and merged.arrays["c/x"].tolist() == [0.0, 1.0, 2.0]
    assert [entry["generator"] for entry in merged.meta["parts"]] == ["icon-drift library --cells a b",
                                                                       "icon-drift library"]
    assert [entry["cells"] for entry in merged.meta["parts"]] == [["a", "b"], ["c"]]
    assert merged.meta["total_runs"] == 30 and sorted(merged.meta["runs"]) == ["a A", "b A", "c A"]


def test_a_part_of_one_build_cannot_replace_the_rest_of_it():
    library_file = library.merge([part(["a", "b"]), part(["c"])], ["ab", "c"], "icon-drift merge ab c")
    with pytest.raises(library.PredictionError, match="only part of the build"):
        library.merge([part(["a"]), library_file], ["new", "old"], "icon-drift merge --replace", replace=True)


def test_a_sample_retrained_without_checks_is_no_part():
    sample = part(["b"])
    sample.meta["fit_source"] = "icon-drift library"
    with pytest.raises(library.PredictionError, match="without checks"):
        library.merge([part(["a"]), sample], ["one", "two"], "icon-drift merge")


def test_corner_libraries_of_named_cells_only(tmp_path, no_simulation):
    assert cli.main(["corners", "--cells", "inv_1", "-o", str(tmp_path)]) == 0
    text = (tmp_path / "drift_b.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and f'cell ("{NAND3}")' not in text


def test_corner_libraries_of_a_cell_the_surrogate_lacks_fail(tmp_path, capsys):
    assert cli.main(["corners", "--cells", "nokit_1", "-o", str(tmp_path)]) == 2
    assert "holds no cell sky130_fd_sc_hd__nokit_1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_the_committed_ss_surrogate_writes_an_ss_die_without_the_cells_that_missed_a_probe_die(tmp_path, capsys,
                                                                                                no_simulation):
    target = tmp_path / "ss_drift.lib"
    assert cli.main(["liberty", "--base", "ss", "-o", str(target)]) == 0
    header = LibertyFile(target).header()
    assert header.name == "icon_drift_ss_100C_1v60_p040_nm025_l007d5"
    meta = surrogate.Store.load(cli.ROOT / "models" / "surrogate_ss.npz").meta
    missed = sorted(cell for cell, value in meta["cells"].items() if value.get("probe_misses"))
    assert "sky130_fd_sc_hd__a21oi_2" in missed
    text = target.read_text()
    assert sum(line.lstrip().startswith("cell (") for line in text.splitlines()) == 7 - len(missed)
    assert not any(f'cell ("{cell}")' in text for cell in missed)
    assert "left out: sky130_fd_sc_hd__a21oi_2" in capsys.readouterr().out


def test_the_ff_base_writes_its_drift_corner_from_its_own_surrogate(tmp_path, no_simulation):
    target = tmp_path / "ff_drift.lib"
    assert cli.main(["liberty", "--base", "ff", "-o", str(target)]) == 0
    text = target.read_text()
    assert 'library ("icon_drift_ff_n40C_1v95_pm022_n042_lm005")' in text
    assert "from models/surrogate_ff.npz" in text.split("*/", 1)[0]
    assert sum(line.lstrip().startswith("cell (") for line in text.splitlines()) == 7


def test_a_liberty_from_the_committed_surrogate_names_it_from_the_project_root(tmp_path, no_simulation):
    target = tmp_path / "ss_drift.lib"
    assert cli.main(["liberty", "--base", "ss", "-o", str(target)]) == 0
    comment = target.read_text().split("*/", 1)[0]
    assert "from models/surrogate_ss.npz" in comment
    assert str(cli.ROOT) not in comment


def test_a_cell_that_missed_a_probe_die_is_left_out_and_named(tmp_path, no_simulation):
    store = surrogate.Store.load(SURROGATE)
    store.meta["cells"][NAND3]["probe_misses"] = [{"die": [65.0, -65.0, -10.5], "group": "A/negative_unate",
                                                   "table": "cell_fall", "ratio": 1.2}]
    lines = []
    path = library.write_library(store, units.parse_shift(SHIFT), tmp_path / "die.lib", log=lines.append)
    text = path.read_text()
    assert f'cell ("{NAND3}")' not in text and 'cell ("sky130_fd_sc_hd__inv_1")' in text
    assert lines == [f"left out: {NAND3}, A/negative_unate cell_fall missed the probe die [65.0, -65.0, -10.5] "
                     "by 1.2 of the bound"]
