# ----------------------------------------------------------------------
# test_characterise_cells.py  Cell descriptions, functions and arcs
# ----------------------------------------------------------------------

import pytest

from sorrel import kit
from sorrel.characterise import cells, lef
from sorrel.characterise.cells import Cell, CellError, Pin
from sorrel.characterise.header import HeaderError, cell_ff, cell_functions

PORTS    = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def made_up(function):
    pins = {"A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output", function)}
    cell = Cell("gate_1", "sky130_fd_sc_hd__gate_1", PORTS, pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell


# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, levels, expected", [
    ("!A", {"A": 1}, 0),
    ("(!A)", {"A": 0}, 1),
    ("A'", {"A": 0}, 1),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A*B+C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!A^B", {"A": 0, "B": 1}, 0),
    ("(A1&A2)|(B1&B2)", {"A1": 1, "A2": 1, "B1": 0, "B2": 1}, 1),
])
def test_functions(text, levels, expected):
    assert cells.evaluate(text, levels) == expected


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(CellError):
        cells.evaluate(text, {"A": 1, "B": 0})


def test_function_reading_an_unknown_pin_fails():
    with pytest.raises(CellError, match="reads C"):
        cells.evaluate("A & C", {"A": 1})


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------

def test_inverter_and_buffer_senses():
    inverter = cells.cell("inv_1")
    buffer = cells.cell("buf_8")
    assert [(arc.input, arc.output, arc.sense) for arc in inverter.arcs] == [("A", "Y", "negative_unate")]
    assert [(arc.input, arc.output, arc.sense) for arc in buffer.arcs] == [("A", "X", "positive_unate")]


def test_side_states_of_a_nand():
    cell = made_up("!(A&B)")
    arcs = {arc.input: arc for arc in cell.arcs}
    assert arcs["A"].sense == "negative_unate" and arcs["A"].states == [{"B": 1}]
    assert arcs["B"].sense == "negative_unate" and arcs["B"].states == [{"A": 1}]


def test_side_states_of_an_or_are_the_other_level():
    cell = made_up("A|B")
    assert [arc.states for arc in cell.arcs] == [[{"B": 0}], [{"A": 0}]]


def test_exclusive_or_gives_an_arc_of_each_sense():
    cell = made_up("A^B")
    arcs = {arc.name: arc for arc in cell.arcs if arc.input == "A"}
    assert arcs["A->Y.pos"].sense == "positive_unate" and arcs["A->Y.pos"].states == [{"B": 0}]
    assert arcs["A->Y.neg"].sense == "negative_unate" and arcs["A->Y.neg"].states == [{"B": 1}]


def test_input_that_never_matters_has_no_arc():
    cell = made_up("A")
    assert [arc.input for arc in cell.arcs] == ["A"]


def test_side_states_of_a222oi_against_its_truth_table():
    cell = cells.cell("a222oi_1")
    arc = next(arc for arc in cell.arcs if arc.name == "A1->Y")
    assert arc.sense == "negative_unate"
    # A1 toggles Y when A2 = 1 and neither B1&B2 nor C1&C2 holds: 1 x 3 x 3 states
    expected = [{"A2": 1, "B1": b1, "B2": b2, "C1": c1, "C2": c2}
                for b1 in (0, 1) for b2 in (0, 1) for c1 in (0, 1) for c2 in (0, 1)
                if not (b1 and b2) and not (c1 and c2)]
    assert arc.states == expected and len(expected) == 9
    assert len(cell.arcs) == 6


def test_side_states_of_mux4_against_its_truth_table():
    cell = cells.cell("mux4_2")
    arcs = {arc.name: arc for arc in cell.arcs}
    # a data pin passes when the selects pick it, whatever the other data pins
    assert arcs["A2->X"].sense == "positive_unate"
    assert all(state["S0"] == 0 and state["S1"] == 1 for state in arcs["A2->X"].states)
    assert len(arcs["A2->X"].states) == 8
    # a select toggles X when the two data pins it chooses between differ
    rise = arcs["S0->X.pos"].states
    assert all(state["A0"] == 0 and state["A1"] == 1 for state in rise if state["S1"] == 0)
    assert all(state["A2"] == 0 and state["A3"] == 1 for state in rise if state["S1"] == 1)
    assert len(rise) == 8 and len(arcs["S0->X.neg"].states) == 8
    assert sorted(arcs) == ["A0->X", "A1->X", "A2->X", "A3->X", "S0->X.neg", "S0->X.pos",
                            "S1->X.neg", "S1->X.pos"]


def test_three_state_output_counts_only_driven_states():
    cell = cells.cell("ebufn_2")
    assert [(arc.name, arc.sense, arc.states) for arc in cell.arcs] == [
        ("A->Z", "positive_unate", [{"TE_B": 0}])]
    assert cell.pins["Z"].three_state == "TE_B"


def test_full_adder_sum_has_both_senses_and_carry_one():
    cell = cells.cell("fa_1")
    names = sorted(arc.name for arc in cell.arcs)
    assert names == ["A->COUT", "A->SUM.neg", "A->SUM.pos", "B->COUT", "B->SUM.neg", "B->SUM.pos",
                     "CIN->COUT", "CIN->SUM.neg", "CIN->SUM.pos"]
    arcs = {arc.name: arc for arc in cell.arcs}
    assert arcs["A->SUM.pos"].states == [{"B": 0, "CIN": 0}, {"B": 1, "CIN": 1}]


def test_when_text():
    assert cells.when({"A": 1, "B": 0}) == "A & !B"


# ----------------------------------------------------------------------
# Descriptions against the kit
# ----------------------------------------------------------------------

def test_descriptions_agree_with_the_kit_functions():
    data = cells.load()
    liberty = kit.liberty_file("tt")
    for name in data["cell"]:
        cell = cells.cell(name)
        kit_functions = cell_functions(liberty, cell.full)
        assert set(kit_functions) == {pin.name for pin in cell.outputs}, name
        inputs = [pin.name for pin in cell.inputs]
        kit_ff = cell_ff(liberty, cell.full)
        assert (kit_ff is None) == (cell.ff is None), name
        if cell.ff:
            assert kit_ff["state"] == cell.ff["state"], name
            assert kit_ff["clocked_on"] == cell.clock, name
            assert cells.same_function(cell.ff["next_state"], kit_ff["next_state"], inputs), name
            # outputs of a flip-flop read its stored state
            inputs += cell.ff["state"]
        for pin in cell.outputs:
            assert cells.same_function(pin.function, kit_functions[pin.name], inputs), (name, pin.name)
        kit_states = cell_functions(liberty, cell.full, "three_state")
        assert set(kit_states) == {pin.name for pin in cell.outputs if pin.three_state}, name
        for pin, condition in kit_states.items():
            assert cells.same_function(cell.pins[pin].three_state, condition, inputs), (name, pin)


def test_a_wrong_function_is_seen():
    assert not cells.same_function("A", "(!A)", ["A"])
    assert cells.same_function("!(A&B)", "(!A) | (!B)", ["A", "B"])


def test_unknown_library_fails():
    with pytest.raises(CellError, match="nokit__inv_1"):
        cells.cell("nokit__inv_1")


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="nokit_1"):
        cells.cell("nokit_1")


def test_missing_cell_in_the_kit_liberty_fails():
    with pytest.raises(HeaderError, match="no cell nokit__inv_1"):
        cell_functions(kit.liberty_file("tt"), "nokit__inv_1")


def test_garbled_description_file_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[supply]\nVPWR = \"primary_power\"\n[cell.inv_1\n")
    with pytest.raises(CellError, match="cells.toml"):
        cells.cell("inv_1", path=path)


def test_description_with_an_output_lacking_a_function_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[supply]\nVPWR = "primary_power"\nVGND = "primary_ground"\n'
                    'VPB = "nwell"\nVNB = "pwell"\n'
                    '[cell.inv_1]\npin.A = { direction = "input" }\npin.Y = { direction = "output" }\n')
    with pytest.raises(CellError, match="Y has no function"):
        cells.cell("inv_1", path=path)


# ----------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------

def test_area_from_the_kit_lef():
    assert lef.area("inv_1") == pytest.approx(1.38 * 2.72)
    assert lef.area("sky130_fd_sc_hd__buf_8") == pytest.approx(5.52 * 2.72)


def test_area_of_an_unknown_cell_fails():
    with pytest.raises(lef.LefError, match="nokit"):
        lef.area("nokit_1")


def test_area_from_a_garbled_lef_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.380 BY ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(lef.LefError, match="garbled SIZE"):
        lef.area("inv_1", path=path)
