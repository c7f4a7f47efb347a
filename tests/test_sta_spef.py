"""OpenSTA reads a SPEF that our writer wrote: no warning, every case net annotated, and its capacitance and
wire delays where ours are."""

from pathlib import Path

import pytest

from arwire.cells import liberty
from arwire.nets import mna, spef
from arwire.timing import sta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
NETS = ("ladder_200", "ladder_near", "ladder_folded", "tree_05", "mesh_300")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    nets = {name: spef.read(CASES / "nets" / f"{name}.spef").nets[name] for name in NETS}
    # written in units none of the five case files uses, so OpenSTA sees our conversion
    written = spef.write(folder / "sta_nets.spef", list(nets.values()), "sta_nets", spef.Units("NS", "PF", "KOHM"),
                         comment="written by tests/test_sta_spef.py from five generated cases")
    log = sta.run("read_spef.tcl", folder, liberty=LIBERTY, netlist=CASES / "sta_nets.v", top="sta_nets",
                  spef=written, nets=list(NETS))
    return nets, log


def test_every_case_net_annotated(report):
    nets, log = report
    annotation = sta.annotation(log)
    assert annotation.partial == ()
    drivers = {f"{name}_drv/Y" for name in nets}
    assert not drivers & set(annotation.unannotated)
    # the rest are ports and the loads' outputs, which no SPEF here describes
    assert all(not name.endswith("_drv/Y") for name in annotation.unannotated)


@pytest.mark.parametrize("name", [name for name in NETS if name != "ladder_folded"])
def test_wire_capacitance_as_ours(report, name):
    nets, log = report
    capacitance = sta.wire_capacitance(log)
    assert set(capacitance) == set(nets)
    total = nets[name].total_capacitance
    assert capacitance[name] * 1e3 == pytest.approx(total, abs=0.05 + 5e-4 * total)


FOLDED = ("tool: OpenSTA 3.1.0 grounds a capacitor between two nodes of one net at both ends, so on ladder_folded "
          "it counts 28.1 fF of our 88.3 fF twice and its wire delay is 1.85 times our Elmore delay, which leaves "
          "floating capacitors out; no ngspice run has said which of the two delays is nearer; listed as "
          "project:opensta-floating")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FOLDED)
def test_folded_wire_capacitance_as_ours(report):
    nets, log = report
    total = nets["ladder_folded"].total_capacitance
    assert sta.wire_capacitance(log)["ladder_folded"] * 1e3 == pytest.approx(total, abs=0.05 + 5e-4 * total)


def elmore(net, load):
    system = mna.assemble(net, loads={sink.node: load for sink in net.sinks})
    first = mna.moments(system.S + system.Gw, system.Cg + system.Cc, system.b, 2)[1]
    return {sink.node.replace(":", "/"): -first[system.nodes.index(sink.node)] for sink in net.sinks}


# OpenSTA's default delay calculator gives a load's wire delay from the Elmore delay with the driver's ramp
# folded in, so it is within a few percent of Elmore on a tree; a resistance unit read wrongly would put
# it out by a factor of a thousand.
@pytest.mark.parametrize("name", ["ladder_200", "ladder_near", "tree_05"])
def test_tree_wire_delays_near_elmore(report, name):
    nets, log = report
    ours = elmore(nets[name], liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A"))
    found = [wire for wire in sta.wires(log) if wire.net == name]
    assert {wire.load for wire in found} == set(ours)
    for wire in found:
        expected = ours[wire.load]
        for value in (wire.rise, wire.fall):
            assert value * 1e3 == pytest.approx(expected, rel=0.05, abs=0.05), wire


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FOLDED)
def test_folded_wire_delay_near_elmore(report):
    nets, log = report
    ours = elmore(nets["ladder_folded"], liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A"))
    for wire in (wire for wire in sta.wires(log) if wire.net == "ladder_folded"):
        assert wire.rise * 1e3 == pytest.approx(ours[wire.load], rel=0.05, abs=0.05), wire


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "tool: OpenSTA 3.1.0 overstates the wire delays of a net with resistor loops (mesh_300 up to 2.48 ns against "
    "our Elmore delays under 50 ps), with no warning; listed as project:opensta-loops"))
def test_mesh_wire_delays_near_elmore(report):
    nets, log = report
    ours = elmore(nets["mesh_300"], liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A"))
    for wire in (wire for wire in sta.wires(log) if wire.net == "mesh_300"):
        assert wire.rise * 1e3 == pytest.approx(ours[wire.load], rel=0.05, abs=0.05), wire


# refusals

def test_script_without_inputs_refused(tmp_path):
    with pytest.raises(sta.StaError, match="ARWIRE_NETLIST is not set"):
        sta.run("read_spef.tcl", tmp_path, liberty=LIBERTY)


def test_warning_refused(tmp_path):
    # a netlist without the aggressor nets makes OpenSTA warn that they are not found
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (in, tie, y);\n  input in, tie;\n  output y;\n  wire ladder_200;\n"
                       "  sky130_fd_sc_hd__inv_1 ladder_200_drv (.A(in), .Y(ladder_200));\n"
                       "  sky130_fd_sc_hd__nand2_1 ladder_200_ld1 (.A(ladder_200), .B(tie), .Y(y));\nendmodule\n")
    with pytest.raises(sta.StaError, match="OpenSTA says: Warning"):
        sta.run("read_spef.tcl", tmp_path, liberty=LIBERTY, netlist=netlist, top="one",
                spef=CASES / "nets" / "ladder_200.spef", nets="ladder_200")


def test_missing_script_refused(tmp_path):
    with pytest.raises(sta.StaError, match="no OpenSTA script"):
        sta.run("nokit.tcl", tmp_path)


def test_sta_not_on_path_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run("read_spef.tcl", tmp_path)


ANNOTATION = """Found 2 unannotated drivers.
 in
 tie
Found 0 partially unannotated drivers.
"""


def test_annotation_report_parsed():
    assert sta.annotation(ANNOTATION) == sta.Annotation(("in", "tie"), ())


@pytest.mark.parametrize("text", [
    ANNOTATION.replace(" tie\n", ""),
    ANNOTATION.replace("Found 0 partially unannotated drivers.\n", ""),
    "",
])
def test_garbled_annotation_refused(text):
    with pytest.raises(sta.StaError):
        sta.annotation(text)


def test_garbled_wire_line_refused():
    with pytest.raises(sta.StaError, match="garbled wire line"):
        sta.wires("wire n d/Y l/A 0.1\n")
    with pytest.raises(sta.StaError, match="garbled wire line"):
        sta.wires("wire n d/Y l/A x 0.1\n")


def test_garbled_capacitance_refused():
    with pytest.raises(sta.StaError, match="not a number"):
        sta.wire_capacitance("Net n\n Wire capacitance: lots\n")


@pytest.mark.parametrize("text", ["Net a\n Pin capacitance: 0.1\nNet b\n Wire capacitance: 0.2\n",
                                  "Net b\n Wire capacitance: 0.2\nNet a\n Pin capacitance: 0.1\n"])
def test_net_without_capacitance_refused(text):
    with pytest.raises(sta.StaError, match="net a: report_net gives no wire capacitance"):
        sta.wire_capacitance(text)


def test_missing_sections_refused():
    with pytest.raises(sta.StaError, match="no report_net section"):
        sta.wire_capacitance("Found 0 unannotated drivers.\n")
    with pytest.raises(sta.StaError, match="no wire lines"):
        sta.wires("Net n\n")
