"""Netlists of our cells around case nets, read by OpenSTA and Yosys."""

import re
import subprocess
from pathlib import Path

import pytest

from arwire.nets import netlist, spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.timing import sta

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"


def case(name):
    return spef.read(NETS / f"{name}.spef").nets[name]


def small(name="n", driver="d:Y", sinks=("l:A",), couplings=()):
    pins = (Pin(driver, "O"), *(Pin(sink, "I") for sink in sinks))
    resistors = tuple(Resistor(str(k), driver, sink, 0.1) for k, sink in enumerate(sinks, 1))
    capacitors = tuple(Capacitor(str(k), sink, 1.0) for k, sink in enumerate(sinks, 1))
    return Net(name, pins, resistors, capacitors, tuple(couplings))


def test_ladder_stage():
    text = netlist.stage("top", case("ladder_200"), "inv_1", "nand2_1")
    assert text.splitlines()[0] == "module top (in, ladder_200_agg1, ladder_200_agg2, ladder_200_ld1_Y);"
    assert "  sky130_fd_sc_hd__inv_1 ladder_200_drv (.A(in), .Y(ladder_200));" in text
    assert "  sky130_fd_sc_hd__nand2_1 ladder_200_ld1 (.A(ladder_200), .B(1'b1), .Y(ladder_200_ld1_Y));" in text


def test_side_inputs_sensitise():
    text = netlist.stage("top", small(sinks=("l:B",)), "a21oi_1", "nor2_1", "B")
    assert "sky130_fd_sc_hd__a21oi_1 d (.A1(in), .A2(1'b1), .B1(1'b0), .Y(n));" in text
    assert "sky130_fd_sc_hd__nor2_1 l (.B(n), .A(1'b0), .Y(l_Y));" in text


def test_aggressors_are_inputs_once():
    first = small("n1", "d1:Y", ("l1:A",), [Coupling("1", "l1:A", "x:1", "x", 0.1),
                                             Coupling("2", "l1:A", "n2:1", "n2", 0.1)])
    second = small("n2", "d2:Y", ("l2:A",), [Coupling("1", "l2:A", "x:2", "x", 0.1),
                                              Coupling("2", "l2:A", "n1:1", "n1", 0.1)])
    text = netlist.stages("top", [(first, "inv_1", "nand2_1", "A"), (second, "inv_4", "nand2_1", "A")])
    assert text.splitlines()[0] == "module top (in, x, l1_Y, l2_Y);"
    assert "  wire n1;\n  wire n2;\n" in text


def test_stage_read_by_opensta(tmp_path):
    # the case SPEF couples to ladder_200_agg1 and agg2, which must be ports for no warning
    path = tmp_path / "top.v"
    path.write_text(netlist.stage("top", case("ladder_200"), "inv_1", "nand2_1"))
    log = sta.run("read_spef.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top",
                  spef=NETS / "ladder_200.spef", nets="ladder_200")
    assert "ladder_200_drv/Y" not in sta.annotation(log).unannotated


def test_stages_read_by_yosys_and_opensta(tmp_path):
    nets = [case("ladder_200"), case("tree_05"), case("mesh_300")]
    path = tmp_path / "top.v"
    path.write_text(netlist.stages("top", [(nets[0], "nand2_1", "nand2_1", "A"), (nets[1], "a21oi_1", "nand2_1", "A"),
                                           (nets[2], "inv_4", "nand2_1", "A")]))
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {path}; "
                             "hierarchy -check -top top; stat"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Warning" not in result.stdout + result.stderr
    assert re.search(r"\b13\s+sky130_fd_sc_hd__nand2_1\b", result.stdout)

    written = spef.write(tmp_path / "top.spef", nets, "top")
    log = sta.run("read_spef.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top", spef=written,
                  nets=[net.name for net in nets])
    assert not {f"{net.name}_drv/Y" for net in nets} & set(sta.annotation(log).unannotated)


# refusals

def test_port_sink_refused():
    net = Net("n", (Pin("d:Y", "O"), Pin("out", "O", port=True)), (Resistor("1", "d:Y", "out", 0.1),),
              (Capacitor("1", "out", 1.0),))
    with pytest.raises(netlist.NetlistError, match="sink out is a port"):
        netlist.stage("top", net, "inv_1", "nand2_1")


def test_port_driver_refused():
    net = Net("n", (Pin("pi", "I", port=True), Pin("l:A", "I")), (Resistor("1", "pi", "l:A", 0.1),),
              (Capacitor("1", "l:A", 1.0),))
    with pytest.raises(netlist.NetlistError, match="driven by port pi"):
        netlist.stage("top", net, "inv_1", "nand2_1")


def test_sink_pin_not_load_pin_refused():
    with pytest.raises(netlist.NetlistError, match="sink l:A is pin A, but the load is sky130_fd_sc_hd__nand2_1's B"):
        netlist.stage("top", small(), "inv_1", "nand2_1", "B")


def test_load_pin_not_an_input_refused():
    with pytest.raises(netlist.NetlistError, match="has no input Y"):
        netlist.stage("top", small(sinks=("l:Y",)), "inv_1", "nand2_1", "Y")


def test_driver_pin_not_output_refused():
    with pytest.raises(netlist.NetlistError, match="driver pin d:Z is not"):
        netlist.stage("top", small(driver="d:Z"), "inv_1", "nand2_1")


@pytest.mark.parametrize("driver, load", [("nokit", "nand2_1"), ("inv_1", "nokit")])
def test_unknown_cell_refused(driver, load):
    with pytest.raises(netlist.NetlistError, match="unknown cell 'nokit'"):
        netlist.stage("top", small(), driver, load)


@pytest.mark.parametrize("net", [small(driver="l:Y"), small(sinks=("l:A", "m:A", "l:B"))])
def test_duplicate_instance_refused(net):
    with pytest.raises(netlist.NetlistError, match="instance l is also instance l"):
        netlist.stage("top", net, "inv_1", "nand2_1")


def test_duplicate_instance_across_nets_refused():
    items = [(small("n1", "d1:Y", ("l:A",)), "inv_1", "nand2_1", "A"),
             (small("n2", "d2:Y", ("l:A",)), "inv_1", "nand2_1", "A")]
    with pytest.raises(netlist.NetlistError, match="instance l is also instance l"):
        netlist.stages("top", items)


def test_same_net_twice_refused():
    item = (small(), "inv_1", "nand2_1", "A")
    with pytest.raises(netlist.NetlistError, match="net n is also net n"):
        netlist.stages("top", [item, item])


def test_name_clash_refused():
    # the output port of load l is l_Y, which is also the net's name
    with pytest.raises(netlist.NetlistError, match="output port l_Y is also net l_Y"):
        netlist.stage("top", small(name="l_Y"), "inv_1", "nand2_1")
    with pytest.raises(netlist.NetlistError, match="net in is also the input port"):
        netlist.stage("top", small(name="in"), "inv_1", "nand2_1")


@pytest.mark.parametrize("design", ["top 1", "module", "u/top"])
def test_design_name_not_plain_refused(design):
    with pytest.raises(netlist.NetlistError, match="is not a plain Verilog name"):
        netlist.stage(design, small(), "inv_1", "nand2_1")


def test_names_not_plain_escaped():
    net = small(name="u1/n[1]", driver="u1/_119_:Y", sinks=("wire:A",),
                couplings=[Coupling("1", "wire:A", "u2/x:3", "u2/x", 0.1)])
    text = netlist.stage("top", net, "inv_1", "nand2_1")
    assert text.splitlines()[0] == "module top (in, \\u2/x , wire_Y);"
    assert "  input \\u2/x ;\n  output wire_Y;\n  wire \\u1/n[1] ;\n" in text
    assert "  sky130_fd_sc_hd__inv_1 \\u1/_119_  (.A(in), .Y(\\u1/n[1] ));" in text
    assert "  sky130_fd_sc_hd__nand2_1 \\wire  (.A(\\u1/n[1] ), .B(1'b1), .Y(wire_Y));" in text


@pytest.mark.parametrize("net, named", [
    (small(name="n 1"), "net 'n 1' cannot be written as a Verilog name"),
    (small(driver="d\u00e9:Y"), "driver instance 'd\u00e9' cannot be written"),
    (small(sinks=("l\t:A",)), "sink instance 'l.t' cannot be written"),
    (small(driver=":Y"), "driver :Y is not an instance pin"),
])
def test_names_that_cannot_be_written_refused(net, named):
    with pytest.raises(netlist.NetlistError, match=named):
        netlist.stage("top", net, "inv_1", "nand2_1")


def test_escaped_names_read_by_yosys_and_opensta(tmp_path):
    net = small(name="u1/n[1]", driver="u1/_119_:Y", sinks=("u1/u2/l:A", "m:B"))
    path = tmp_path / "top.v"
    path.write_text(netlist.stage("top", net, "inv_1", "nand2_1", None))
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {path}; "
                             "hierarchy -check -top top; stat"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Warning" not in result.stdout + result.stderr
    log = sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top", slew=0.04, drivers="u1/_119_")
    assert set(sta.driver_delays(log)) == {("u1/_119_", "rise"), ("u1/_119_", "fall")}


def test_each_sink_on_its_own_pin():
    text = netlist.stage("top", small(sinks=("l:A", "m:B")), "inv_1", "nand2_1", None)
    assert "  sky130_fd_sc_hd__nand2_1 l (.A(n), .B(1'b1), .Y(l_Y));" in text
    assert "  sky130_fd_sc_hd__nand2_1 m (.B(n), .A(1'b1), .Y(m_Y));" in text
    with pytest.raises(netlist.NetlistError, match="sink m:A1 is pin A1, which is no input of "
                                                   "sky130_fd_sc_hd__nand2_1; its inputs are A, B"):
        netlist.stage("top", small(sinks=("l:A", "m:A1")), "inv_1", "nand2_1", None)


def test_empty_or_garbled_items_refused():
    with pytest.raises(netlist.NetlistError, match="no nets"):
        netlist.stages("top", [])
    with pytest.raises(netlist.NetlistError, match="is not \\(net, driver cell, load cell, load pin\\)"):
        netlist.stages("top", [(small(), "inv_1")])


def test_spef_escapes_taken_off_and_read_by_opensta(tmp_path):
    # SPEF's d\[3\] is a net named d[3], which Verilog escapes as a whole
    net = small(name="d\\[3\\]", driver="x\\/u\\[1\\]:Y", sinks=("l:A",))
    net = Net(net.name, net.pins, (Resistor("1", "x\\/u\\[1\\]:Y", "d\\[3\\]:1", 0.1),
                                   Resistor("2", "d\\[3\\]:1", "l:A", 0.1)), (Capacitor("1", "d\\[3\\]:1", 5.0),))
    path = tmp_path / "top.v"
    path.write_text(netlist.stage("top", net, "inv_1", "nand2_1"))
    assert "  sky130_fd_sc_hd__inv_1 \\x/u[1]  (.A(in), .Y(\\d[3] ));" in path.read_text()
    written = spef.write(tmp_path / "top.spef", [spef.corner_net(net, 1.0, 1.0)], "top", pin_caps=True)
    log = sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top", spef=written, slew=0.04,
                  drivers="x/u[1]")
    assert set(sta.driver_delays(log)) == {("x/u[1]", "rise"), ("x/u[1]", "fall")}
