import itertools

import pytest

from icon_drift import kitlib
from icon_drift.arcs import Arc, Function, FunctionError, cell_arcs, condition, leakage_states, sdf_condition
from icon_drift.kitlib import KitCell, OutputPin

# sensitising side states per arc key, from the plan's arcs table
EXPECTED = {
    "inv_1": {"A/negative_unate": 1},
    "nand3_1": {"A/negative_unate": 1, "B/negative_unate": 1, "C/negative_unate": 1},
    "nor2_4": {"A/negative_unate": 1, "B/negative_unate": 1},
    "a21oi_2": {"A1/negative_unate": 1, "A2/negative_unate": 1, "B1/negative_unate": 3},
    "o22ai_1": {f"{pin}/negative_unate": 3 for pin in ("A1", "A2", "B1", "B2")},
    "mux2i_1": {"A0/negative_unate": 2, "A1/negative_unate": 2, "S/positive_unate": 1, "S/negative_unate": 1},
    "xor2_1": {"A/positive_unate": 1, "A/negative_unate": 1, "B/positive_unate": 1, "B/negative_unate": 1},
}


def truth(function, names, reference):
    for values in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, values))
        assert function.evaluate(assignment) == reference(*values), (function.text, assignment)


@pytest.mark.parametrize(
    "text, reference",
    [
        ("!A", lambda a, b, c: 1 - a),
        ("A'", lambda a, b, c: 1 - a),
        ("A & B", lambda a, b, c: a & b),
        ("A * B", lambda a, b, c: a & b),
        ("A B", lambda a, b, c: a & b),
        ("A | B", lambda a, b, c: a | b),
        ("A + B", lambda a, b, c: a | b),
        ("A ^ B", lambda a, b, c: a ^ b),
        ("A | B & C", lambda a, b, c: a | (b & c)),
        ("A & B | C", lambda a, b, c: (a & b) | c),
        ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
        ("(A | B) & C", lambda a, b, c: (a | b) & c),
        ("!(A | B) C'", lambda a, b, c: (1 - (a | b)) & (1 - c)),
        ("(A B)' + !C", lambda a, b, c: (1 - (a & b)) | (1 - c)),
        ("A & 1 | 0", lambda a, b, c: a),
        ("!A&!B | C&0", lambda a, b, c: (1 - a) & (1 - b)),
    ],
)
def test_function_truth_tables(text, reference):
    truth(Function(text), ("A", "B", "C"), reference)


def test_function_variables_in_order():
    assert Function("(!A1&!B1) | (!A2&!B1)").variables == ("A1", "B1", "A2")


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | B)", "A $ B", "!", "A | | B"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_evaluate_needs_every_variable():
    with pytest.raises(FunctionError, match="no value for B"):
        Function("A & B").evaluate({"A": 1})
    with pytest.raises(FunctionError, match="not 0 or 1"):
        Function("A").evaluate({"A": 2})


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_arcs_of_the_plan(name):
    cell = kitlib.read_cell(name)
    arcs = cell_arcs(cell)
    assert {arc.key: len(arc.states) for arc in arcs} == EXPECTED[name]
    assert len(arcs) == len(EXPECTED[name])
    function = Function(cell.outputs[0].function)
    for arc in arcs:
        assert arc.cell == cell.name and arc.output == cell.outputs[0].name
        for state in arc.states:
            assert [pin for pin, _ in state] == [pin for pin in cell.inputs if pin != arc.pin]
            low = function.evaluate({**dict(state), arc.pin: 0})
            high = function.evaluate({**dict(state), arc.pin: 1})
            assert (high - low) == (1 if arc.sense == "positive_unate" else -1)


def test_side_states_spelled_out():
    nand3 = {arc.key: arc for arc in cell_arcs(kitlib.read_cell("nand3_1"))}
    assert nand3["A/negative_unate"].states == ((("B", 1), ("C", 1)),)
    a21oi = {arc.key: arc for arc in cell_arcs(kitlib.read_cell("a21oi_2"))}
    assert a21oi["B1/negative_unate"].states == (
        (("A1", 0), ("A2", 0)),
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
    )
    xor2 = {arc.key: arc for arc in cell_arcs(kitlib.read_cell("xor2_1"))}
    assert xor2["A/positive_unate"].states == ((("B", 0),),)
    assert xor2["A/negative_unate"].states == ((("B", 1),),)


def test_arc_is_frozen():
    arc = Arc("cell", "A", "Y", "negative_unate", ((),))
    assert arc.key == "A/negative_unate"
    with pytest.raises(AttributeError):
        arc.pin = "B"


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_leakage_states_match_the_kit(name):
    cell = kitlib.read_cell(name)
    states = leakage_states(cell)
    assert len(states) == 2 ** len(cell.inputs)
    assert sorted(when for when, _ in states) == sorted(cell.leakage_whens)
    for when, assignment in states:
        assert [pin for pin, _ in assignment] == list(cell.inputs)
        assert when == "&".join(pin if value else f"!{pin}" for pin, value in assignment)


def test_leakage_state_order():
    states = leakage_states(kitlib.read_cell("nand3_1"))
    assert states[1] == ("!A&!B&C", (("A", 0), ("B", 0), ("C", 1)))
    assert states[6] == ("A&B&!C", (("A", 1), ("B", 1), ("C", 0)))


def test_function_naming_no_input_fails():
    cell = KitCell("made_up", 1.0, "made_up", ("A",), (OutputPin("Y", "!(A & B)"),), (), (), (), None, ())
    with pytest.raises(FunctionError, match="names \\['B'\\]"):
        cell_arcs(cell)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_one_timing_group_per_sensitising_state(name):
    kit_cell = kitlib.read_cell(name)
    for arc in cell_arcs(kit_cell):
        groups = arc.groups()
        if len(arc.states) == 1:
            assert groups == [(arc.key, None, 0)]
            continue
        assert [index for _, _, index in groups] == list(range(len(arc.states)))
        sides = [pin for pin in kit_cell.inputs if pin != arc.pin]
        for key, when, index in groups:
            condition = Function(when)
            assert key == f"{arc.key}/{when}" and list(condition.variables) == sides
            # each condition holds in its own state and in no other sensitising state
            held = [condition.evaluate(dict(state)) for state in arc.states]
            assert held == [int(k == index) for k in range(len(arc.states))], (key, held)


def test_conditions_of_a_side_state():
    state = (("A1", 0), ("A2", 1))
    assert condition(state) == "!A1&A2"
    assert sdf_condition(state) == "A1 == 1'b0 && A2 == 1'b1"
    with pytest.raises(FunctionError):
        condition(())
    with pytest.raises(FunctionError):
        sdf_condition(())
