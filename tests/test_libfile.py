import pytest

from icon_drift.libfile import LibertyError, LibertyFile, parse

SAMPLE = """library ("sample") {
    define(def_sim_opt, library, string);
    /* a comment
       over two lines */
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    cell ("one") {
        area : 3.75;
        pin ("Y") {
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, \\
0.02");
                    index_2("0.5, 1.5");
                    values("1, 2", \\
                        "3, 4");
                }
            }
        }
    }
    cell ("two") {
        area : 5;
    }
}
"""


def sample_file(tmp_path, text=SAMPLE):
    path = tmp_path / "sample.lib"
    path.write_text(text)
    return LibertyFile(path)


def test_whole_group_tree():
    library = parse(SAMPLE)
    assert (library.kind, library.args) == ("library", ["sample"])
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["default_wire_load_mode"] == "top"
    assert library.single("capacitive_load_unit") == ["1.0000000000", "pf"]
    assert library.arguments("voltage_map") == [["VPWR", "1.8"], ["VGND", "0.0"]]
    assert library.single("define") == ["def_sim_opt", "library", "string"]
    assert [cell.name for cell in library.all("cell")] == ["one", "two"]

    table = library.get("cell", "one").get("pin", "Y").get("timing").get("cell_rise")
    assert table.args == ["del_1_2_2"]
    assert table.single("index_1") == ["0.01, 0.02"]
    assert table.single("values") == ["1, 2", "3, 4"]
    assert table.line == 16


def test_cell_and_header_are_read_alone(tmp_path):
    liberty = sample_file(tmp_path)
    header = liberty.header()
    assert header.attributes["time_unit"] == "1ns"
    assert header.groups == []
    two = liberty.cell("two")
    assert (two.name, two.number("area"), two.line) == ("two", 5.0, 26)
    assert liberty.cell_names() == ["one", "two"]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="no cell three"):
        sample_file(tmp_path).cell("three")


def test_missing_attribute_names_it(tmp_path):
    with pytest.raises(LibertyError, match="no attribute leakage"):
        sample_file(tmp_path).cell("two").value("leakage")


def test_unclosed_brace_gives_its_line(tmp_path):
    text = SAMPLE.replace("            timing () {\n", "            timing () {\n            internal_power () {\n")
    liberty = sample_file(tmp_path, text)
    with pytest.raises(LibertyError, match=r"line 10: cell one is not closed before the cell at line 27"):
        liberty.cell("one")


def test_unclosed_header_group_gives_its_line(tmp_path):
    text = SAMPLE.replace('    time_unit : "1ns";\n', '    operating_conditions ("tt") {\n    time_unit : "1ns";\n')
    with pytest.raises(LibertyError, match=r"line 5: group is not closed before the cell at line 11"):
        sample_file(tmp_path, text).header()


def test_unmatched_closing_brace_fails():
    with pytest.raises(LibertyError, match=r"line 5: text after the end of group library"):
        parse('library ("x") {\n  time_unit : "1ns";\n}\n\n}\n')


def test_last_cell_without_its_brace_fails(tmp_path):
    text = SAMPLE.replace("        area : 5;\n    }\n", "        area : 5;\n")
    with pytest.raises(LibertyError, match=r"line 26: cell two is not closed"):
        sample_file(tmp_path, text).cell("two")


def test_unterminated_string_gives_its_line(tmp_path):
    text = SAMPLE.replace('area : 5;', 'cell_footprint : "two;')
    liberty = sample_file(tmp_path, text)
    with pytest.raises(LibertyError, match=r"line 27: unterminated string"):
        liberty.cell("two")
    with pytest.raises(LibertyError, match=r"line 3: unterminated string"):
        parse('library ("x") {\n  time_unit : "1ns";\n  voltage_unit : "1V;\n}\n')


def test_unterminated_comment_fails():
    with pytest.raises(LibertyError, match=r"line 2: unterminated comment"):
        parse('library ("x") {\n  /* open\n  time_unit : "1ns";\n}\n')


def test_attribute_without_value_fails():
    with pytest.raises(LibertyError, match=r"line 2: attribute time_unit has no value"):
        parse('library ("x") {\n  time_unit : ;\n}\n')


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        LibertyFile(tmp_path / "absent.lib")
