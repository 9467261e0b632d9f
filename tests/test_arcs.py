# Arc enumeration from function strings

import itertools

import pytest

from eclink.char.arcs import Function, FunctionError, combinational_arcs

FUNCTIONS = {
    "clkinv_4": ("(!A)", lambda v: not v["A"]),
    "buf_8": ("(A)", lambda v: v["A"]),
    "nand3_2": ("(!A) | (!B) | (!C)", lambda v: not (v["A"] and v["B"] and v["C"])),
    "a22oi_1": (
        "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)",
        lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"])),
    ),
    "mux2_4": ("(A0&!S) | (A1&S)", lambda v: v["A1"] if v["S"] else v["A0"]),
    "ebufn_2": ("(A)", lambda v: v["A"]),
}


@pytest.mark.parametrize("cell", sorted(FUNCTIONS))
def test_function_matches_truth_table(cell):
    text, truth = FUNCTIONS[cell]
    function = Function(text)
    print(f"arcs: {cell} over {len(function.inputs)} inputs")
    for levels in itertools.product((False, True), repeat=len(function.inputs)):
        values = dict(zip(function.inputs, levels))
        assert function.evaluate(values) == truth(values)


def test_side_states_and_senses():
    arcs = {arc.key: arc for arc in combinational_arcs(FUNCTIONS["nand3_2"][0], "Y")}
    assert set(arcs) == {"A:Y", "B:Y", "C:Y"}
    assert arcs["A:Y"].timing_sense == "negative_unate"
    assert [state.values for state in arcs["A:Y"].states] == [{"B": True, "C": True}]

    arcs = {arc.key: arc for arc in combinational_arcs(FUNCTIONS["a22oi_1"][0], "Y")}
    assert all(len(arc.states) == 3 for arc in arcs.values())

    arcs = {arc.key: arc for arc in combinational_arcs(FUNCTIONS["mux2_4"][0], "X")}
    assert arcs["S:X"].timing_sense == "non_unate"
    assert len(arcs["S:X"].states) == 2
    assert arcs["A0:X"].timing_sense == "positive_unate"


def test_every_state_sensitises():
    for text, truth in FUNCTIONS.values():
        for arc in combinational_arcs(text, "Y"):
            for state in arc.states:
                low = truth({**state.values, arc.related_pin: False})
                high = truth({**state.values, arc.related_pin: True})
                assert low != high
                assert high == state.positive


@pytest.mark.parametrize("text", ["(A &", "A B )", "(A) | ", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        combinational_arcs(text, "Y")


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(FunctionError, match="not an input"):
        combinational_arcs("(A&D)", "Y", inputs=["A", "B"])
