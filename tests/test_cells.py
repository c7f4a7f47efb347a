"""Cell functions, sensitising states and instance lines."""

import pytest

from arwire.cells.cells import Arc, Cell, CellError, cell, instance


def test_inv_1_arc():
    assert cell("inv_1").arcs() == [Arc("A", "Y", "negative_unate", ((),))]


def test_nand2_1_arcs():
    first, second = cell("sky130_fd_sc_hd__nand2_1").arcs()
    assert first == Arc("A", "Y", "negative_unate", ((("B", 1),),))
    assert second == Arc("B", "Y", "negative_unate", ((("A", 1),),))


def test_three_input_states():
    made_up = Cell("made_up__aoi_1", ("A", "B", "C"), "Y", "(!((A&B)|C))", "~((A & B) | C)",
                   lambda A, B, C: not ((A and B) or C))
    arcs = {arc.related: arc for arc in made_up.arcs()}
    assert arcs["A"].states == ((("B", 1), ("C", 0)),)
    assert arcs["B"].states == ((("A", 1), ("C", 0)),)
    assert arcs["C"].states == ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)))
    assert {arc.sense for arc in arcs.values()} == {"negative_unate"}


def test_non_unate_and_unused_inputs():
    made_up = Cell("made_up__xor_1", ("A", "B", "D"), "X", "(A^B)", "A ^ B", lambda A, B, D: A != B)
    arcs = made_up.arcs()
    assert [arc.related for arc in arcs] == ["A", "B"]
    assert {arc.sense for arc in arcs} == {"non_unate"}


def test_instance_port_order():
    # netlist ports: A VGND VNB VPB VPWR Y, then A B VGND VNB VPB VPWR Y
    assert instance(cell("inv_1"), {"A": "in", "Y": "out"}) == "xdut in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1"
    assert (instance(cell("nand2_1"), {"A": "in", "B": "side_b", "Y": "out"}, "xload")
            == "xload in side_b 0 0 vdd vdd out sky130_fd_sc_hd__nand2_1")


def test_instance_unconnected_pin_fails():
    with pytest.raises(CellError):
        instance(cell("nand2_1"), {"A": "in", "Y": "out"})


@pytest.mark.parametrize("name", ["frobnicate_1", "sky130_fd_sc_hd__frobnicate_1", ""])
def test_unknown_cell_fails(name):
    with pytest.raises(CellError):
        cell(name)
