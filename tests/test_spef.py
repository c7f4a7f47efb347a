"""SPEF reader and writer: units, name map, triples, couplings, refusals and the round trip."""

import itertools
import re
from pathlib import Path

import pytest

from arwire.nets import spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.nets.spef import SpefError, Unit, Units

CASES = Path(__file__).resolve().parent / "cases" / "spef"
LADDER = (CASES / "ladder.spef").read_text()
SOURCE = "case.spef"


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def line_of(text, fragment):
    found = [k for k, line in enumerate(text.splitlines(), 1) if line.startswith(fragment)]
    assert len(found) == 1, fragment
    return found[0]


def edited(*edits, text=LADDER):
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def refused(text, line, net=None):
    with pytest.raises(SpefError) as caught:
        spef.reads(text, SOURCE)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{SOURCE}:{line}: " + (f"net {net}: " if net else "")), message
    return message


def values(elements):
    return [element.value for element in elements]


# reading

def test_ladder_as_written():
    read = spef.read(CASES / "ladder.spef")
    assert (read.design, read.divider, read.delimiter, read.bus_delimiter) == ("ladder", "/", ":", "[]")
    assert read.time == Unit(1.0, "PS", 1.0)
    assert read.resistance == Unit(1.0, "OHM", 1e-3)
    assert read.inductance == Unit(1.0, "HENRY", 1.0)
    assert read.ports == {"out": "O"}
    assert list(read.nets) == ["n1", "n2"]

    net = read.nets["n1"]
    assert net.pins == (Pin("u1:Y", "O", cell="sky130_fd_sc_hd__inv_1"),
                        Pin("u2:A", "I", load=2.1, cell="sky130_fd_sc_hd__nand2_1"), Pin("out", "O", port=True, load=1.5))
    assert net.driver.node == "u1:Y"
    assert [(r.a, r.b) for r in net.resistors] == [("u1:Y", "n1:1"), ("n1:1", "n1:2"), ("n1:2", "u2:A"),
                                                   ("n1:2", "out")]
    assert values(net.resistors) == approx([0.1, 0.15, 0.12, 0.08])
    assert values(net.capacitors) == approx([0.5, 1.25, 1.5, 0.75])
    assert values(net.couplings) == approx([0.4, 0.3, 0.2, 0.1])
    assert net.total_capacitance == approx(5.0)


def test_coupling_far_nets():
    nets = spef.read(CASES / "ladder.spef").nets
    assert [(c.node, c.other, c.net) for c in nets["n1"].couplings] == [
        ("n1:1", "agg:3", "agg"),  # no *D_NET of agg in the file
        ("n1:2", "u5:Y", "n2"),  # a pin in the *CONN of n2, written far end first
        ("n1:1", "n1:2", "n1"),  # floating within the net
        ("n1:2", "n2:1", "n2"),  # a node of n2, whose *D_NET comes later
    ]
    assert [(c.node, c.other, c.net) for c in nets["n2"].couplings] == [
        ("u5:Y", "n1:2", "n1"), ("n2:1", "n1:2", "n1")]
    assert nets["n1"].floating == (nets["n1"].couplings[2],)
    assert nets["n1"].aggressors == ("agg", "n2")


def test_port_load_from_ports_section():
    text = LADDER.replace("out O *C 10 20\n", "out O *L 9\n")
    assert load_of(spef.reads(text), "out") == approx(1.5)
    assert load_of(spef.reads(text.replace(" *L 1.5", "")), "out") == approx(9.0)


def load_of(read, node):
    return next(pin.load for pin in read.nets["n1"].pins if pin.node == node)


def test_name_map_triples_and_comments():
    read = spef.read(CASES / "mapped.spef")
    assert read.design == 'mapped "top"'
    assert read.header["*VENDOR"] == "hand // written"
    assert read.header["*DESIGN_FLOW"] == ("PIN_CAP NONE", "NAME_SCOPE LOCAL")
    assert (read.power_nets, read.ground_nets) == (("VPWR",), ("VGND",))
    assert (read.time.factor, read.capacitance.factor, read.inductance.factor) == (1e3, 1e3, 1e-6)
    assert read.ports == {"in": "I"}
    assert read.port_loads == {"in": approx(2.0)}

    net = read.nets["bus[0]"]
    assert net.pins == (Pin("drv:Y", "O"), Pin("load:A", "I", load=net.pins[1].load))
    assert net.pins[1].load == approx(2.2)
    assert [(r.a, r.b) for r in net.resistors] == [("drv:Y", "bus[0]:1"), ("bus[0]:1", "bus[0]:2"),
                                                   ("bus[0]:2", "load:A")]
    # the middle of each triple by place: rising, falling, and one whose middle is its least
    assert values(net.resistors) == approx([0.2, 0.1, 0.05])
    assert values(net.capacitors) == approx([1.2, 2.0])
    assert [(c.node, c.other, c.net) for c in net.couplings] == [
        ("bus[0]:1", "far:7", "far"), ("bus[0]:1", "bus[0]:2", "bus[0]")]
    assert values(net.couplings) == approx([0.4, 0.2])


def test_name_map_index_not_mapped():
    text = edited(("3 *1:2 *3:A 0.05", "3 *1:2 *9:A 0.05"), text=(CASES / "mapped.spef").read_text())
    message = refused(text, line_of(text, "3 *1:2 *9:A"), "bus[0]")
    assert "*9 is not in the *NAME_MAP" in message


def test_comment_at_line_end_and_inline_block():
    text = edited(("2 n1:1 n1:2 150", "2 n1:1 /* inline */ n1:2 150// to the end"))
    assert values(spef.reads(text).nets["n1"].resistors) == approx([0.1, 0.15, 0.12, 0.08])


# units

def test_kohm_is_a_thousand_ohm():
    ohm = spef.reads(LADDER).nets["n1"]
    kohm = spef.reads(edited(("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))).nets["n1"]
    assert values(kohm.resistors) == approx([1000 * value for value in values(ohm.resistors)])
    assert values(kohm.capacitors) == approx(values(ohm.capacitors))


def test_pf_is_a_thousand_ff():
    ff = spef.reads(LADDER).nets["n1"]
    pf = spef.reads(edited(("*C_UNIT 1 FF", "*C_UNIT 1 PF"))).nets["n1"]
    for kind in ("capacitors", "couplings"):
        assert values(getattr(pf, kind)) == approx([1000 * value for value in values(getattr(ff, kind))])
    assert [pin.load for pin in pf.pins] == approx([1000 * pin.load for pin in ff.pins])
    assert values(pf.resistors) == approx(values(ff.resistors))


def test_unit_number_is_applied():
    one = spef.reads(LADDER).nets["n1"]
    ten = spef.reads(edited(("*R_UNIT 1 OHM", "*R_UNIT 10 OHM"), ("*C_UNIT 1 FF", "*C_UNIT 0.5 FF"))).nets["n1"]
    assert values(ten.resistors) == approx([10 * value for value in values(one.resistors)])
    assert values(ten.capacitors) == approx([0.5 * value for value in values(one.capacitors)])


def test_time_and_inductance_units():
    read = spef.reads(edited(("*T_UNIT 1 PS", "*T_UNIT 1 NS"), ("*L_UNIT 1 HENRY", "*L_UNIT 1 MH")))
    assert read.time == Unit(1.0, "NS", 1e3)
    assert read.inductance == Unit(1.0, "MH", 1e-3)


@pytest.mark.parametrize("number", ["0", "-1", "x", "1:2:3"])
def test_unit_number_must_be_positive(number):
    text = edited(("*R_UNIT 1 OHM", f"*R_UNIT {number} OHM"))
    assert "positive number" in refused(text, line_of(text, "*R_UNIT"))


def test_small_unit_number_accepted():
    net = spef.reads(edited(("*R_UNIT 1 OHM", "*R_UNIT 0.001 OHM"))).nets["n1"]
    assert net.resistors[0].value == approx(1e-4)


@pytest.mark.parametrize("line", ["*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM"])
def test_missing_unit_line(line):
    text = edited((line, ""))
    message = refused(text, line_of(text, "*D_NET n1"), "n1")
    assert f"no {line.split()[0]} line" in message


def test_missing_capacitance_unit_at_first_use():
    text = edited(("*C_UNIT 1 FF", ""), ("\nout O *C 10 20", "\nout O *C 10 20 *L 1"))
    assert "no *C_UNIT line" in refused(text, line_of(text, "out O *C 10 20 *L 1"))


@pytest.mark.parametrize("old, new", [
    ("*T_UNIT 1 PS", "*T_UNIT 1 US"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 ohm"),
    ("*L_UNIT 1 HENRY", "*L_UNIT 1 NH"),
])
def test_unknown_unit_word(old, new):
    text = edited((old, new))
    assert "is not one of" in refused(text, line_of(text, new))


# refusals, each at its line and with its net

REFUSALS = {
    # keywords we do not read
    "r_net": ([("4 u6:A 0.4\n*RES\n1 u5:Y n2:1 50\n2 n2:1 u6:A 60\n*END\n",
                "4 u6:A 0.4\n*RES\n1 u5:Y n2:1 50\n2 n2:1 u6:A 60\n*END\n*R_NET n3 1.0\n*END\n")],
              "*R_NET", None, r"unknown or unsupported keyword \*R_NET"),
    "d_pnet": ([("*D_NET n2 1.4", "*D_PNET n2 1.4")], "*D_PNET", None, r"keyword \*D_PNET"),
    "induc": ([("4 n1:2 out 80", "4 n1:2 out 80\n*INDUC")], "*INDUC", "n1", r"keyword \*INDUC"),
    "routing confidence": ([("*D_NET n1 5.0", "*D_NET n1 5.0 *V 90")], "*D_NET n1", "n1", r"keyword \*V"),
    "header": ([('*VERSION "0.1.0"', '*REVISION "0.1.0"')], "*REVISION", None, r"keyword \*REVISION"),
    "define": ([("*D_NET n1 5.0", "*DEFINE u1 \"inv\"\n*D_NET n1 5.0")], "*DEFINE", None, r"keyword \*DEFINE"),
    "attribute": ([("*I u2:A I *L 2.1", "*I u2:A I *X 2.1")], "*I u2:A I *X", "n1", "not an attribute"),
    # values that are not numbers
    "resistance": ([("2 n1:1 n1:2 150", "2 n1:1 n1:2 15O")], "2 n1:1 n1:2", "n1", "'15O' is not a number"),
    "capacitance": ([("2 n1:1 1.25", "2 n1:1 abc")], "2 n1:1 abc", "n1", "not a number"),
    "triple": ([("2 n1:1 1.25", "2 n1:1 1:x:3")], "2 n1:1 1:x", "n1", "not a number"),
    "pair": ([("2 n1:1 1.25", "2 n1:1 1:2")], "2 n1:1 1:2", "n1", "not a number"),
    "quad": ([("2 n1:1 1.25", "2 n1:1 1:2:3:4")], "2 n1:1 1:2:3:4", "n1", "not a number"),
    "nan": ([("2 n1:1 1.25", "2 n1:1 nan")], "2 n1:1 nan", "n1", "not a number"),
    "inf": ([("2 n1:1 1.25", "2 n1:1 inf")], "2 n1:1 inf", "n1", "not a number"),
    "underscore": ([("2 n1:1 1.25", "2 n1:1 1_000")], "2 n1:1 1_000", "n1", "not a number"),
    "total": ([("*D_NET n1 5.0", "*D_NET n1 five")], "*D_NET n1", "n1", "total capacitance 'five'"),
    "load": ([("*L 2.1", "*L 2.1fF")], "*I u2:A I *L 2.1fF", "n1", "load '2.1fF'"),
    "coordinate": ([("*N n1:1 *C 1.5 2.5", "*N n1:1 *C 1.5 east")], "*N n1:1", "n1", "coordinate 'east'"),
    "id": ([("4 u2:A 0.75", "four u2:A 0.75")], "four u2:A", "n1", "not a positive integer"),
    "zero id": ([("4 u2:A 0.75", "0 u2:A 0.75")], "0 u2:A", "n1", "not a positive integer"),
    # nodes that are not nodes of the net
    "resistor to a pin": ([("3 n1:2 u2:A 120", "3 n1:2 u7:A 120")], "3 n1:2 u7:A", "n1",
                          "joins u7:A, which is not a node of this net"),
    "resistor into another net": ([("3 n1:2 u2:A 120", "3 n1:2 n2:1 120")], "3 n1:2 n2:1 120", "n1",
                                  "not a node of this net"),
    "resistor to a named node": ([("1 u1:Y n1:1 100", "1 u1:Y n1:x 100")], "1 u1:Y n1:x", "n1",
                                 "not a node of this net"),
    "grounded capacitor": ([("4 u2:A 0.75", "4 u7:A 0.75")], "4 u7:A", "n1", "capacitor 4 is on u7:A"),
    "placed node": ([("*N n1:1 *C", "*N n9:1 *C")], "*N n9:1", "n1", "not a node of this net"),
    "coupling off the net": ([("5 n1:1 agg:3 0.4", "5 n2:1 agg:3 0.4")], "5 n2:1 agg:3", "n1",
                             r"neither end \(n2:1, agg:3\)"),
    "resistor to itself": ([("2 n1:1 n1:2 150", "2 n1:1 n1:1 150")], "2 n1:1 n1:1", "n1", "to itself"),
    # drivers
    "no driver": ([("*I u1:Y O", "*I u1:Y I")], "*D_NET n1", "n1", "no driver"),
    "two drivers": ([("*I u2:A I *L", "*I u2:A O *L")], "*I u2:A O", "n1", "2 drivers, u1:Y and u2:A"),
    "input port drives": ([("*P out O", "*P out I")], "*P out I", "n1", "2 drivers, u1:Y and out"),
    # connection and value
    "unjoined pin": ([("4 n1:2 out 80", "")], "*P out O", "n1", "node out is not joined"),
    "unjoined capacitor": ([("3 n1:2 1.5", "3 n1:9 1.5")], "3 n1:9", "n1", "node n1:9 is not joined"),
    "unjoined floating end": ([("7 n1:1 n1:2 0.2", "7 n1:1 n1:9 0.2")], "7 n1:1 n1:9", "n1",
                              "node n1:9 is not joined"),
    "zero resistor": ([("2 n1:1 n1:2 150", "2 n1:1 n1:2 0")], "2 n1:1 n1:2", "n1", "resistor 2 is 0 kOhm"),
    "negative resistor": ([("2 n1:1 n1:2 150", "2 n1:1 n1:2 -150")], "2 n1:1 n1:2", "n1", "must be positive"),
    "negative in n2": ([("2 n2:1 u6:A 60", "2 n2:1 u6:A -60")], "2 n2:1 u6:A", "n2", "must be positive"),
    # layout of the file
    "no delimiter": ([("*DELIMITER :", "")], "*D_NET n1", "n1", r"no \*DELIMITER line"),
    "bad delimiter": ([("*DELIMITER :", "*DELIMITER #")], "*DELIMITER #", None, "not a SPEF delimiter"),
    "second unit line": ([("*L_UNIT 1 HENRY", "*L_UNIT 1 HENRY\n*R_UNIT 1 KOHM")], "*R_UNIT 1 KOHM", None,
                         r"second \*R_UNIT line, the first is line 14"),
    "header after nets": ([("2 n2:1 u6:A 60\n*END\n", "2 n2:1 u6:A 60\n*END\n*R_UNIT 1 KOHM\n")],
                          "*R_UNIT 1 KOHM", None, r"\*R_UNIT after the first \*D_NET"),
    "quoted design": ([('*DESIGN "ladder"', "*DESIGN ladder")], "*DESIGN ladder", None, "one quoted string"),
    "stray line": ([("*PORTS\n", "")], "out O *C", None, "outside any section"),
    "conn line": ([("*N n1:1 *C 1.5 2.5", "n1:1 *C 1.5 2.5")], "n1:1 *C 1.5", "n1", r"starts with \*P, \*I or \*N"),
    "placement outside conn": ([("*N n1:1 *C 1.5 2.5", "*CAP\n*N n1:1 *C 1.5 2.5")], "*N n1:1", "n1",
                               r"\*N outside \*CONN"),
    "direction": ([("*I u6:A I", "*I u6:A X")], "*I u6:A X", "n2", "direction 'X'"),
    "attribute fields": ([("*P out O *C 10 20", "*P out O *C 10")], "*P out O", "n1", r"\*C takes 2 fields, not 1"),
    "cap fields": ([("4 u2:A 0.75", "4 u2:A n1:1 n1:2 0.75")], "4 u2:A n1:1", "n1", "one or two nodes"),
    "cap short": ([("4 u2:A 0.75", "4 u2:A")], "4 u2:A", "n1", "one or two nodes"),
    "res long": ([("3 n1:2 u2:A 120", "3 n1:2 u2:A 120 5")], "3 n1:2 u2:A", "n1", "two nodes and a value"),
    "slew fields": ([("*I u2:A I *L 2.1", "*I u2:A I *S 1 2 3 *L 2.1")], "*I u2:A I *S", "n1",
                    r"\*S takes 2 or 4 fields, not 3"),
    "res fields": ([("3 n1:2 u2:A 120", "3 n1:2 u2:A")], "3 n1:2 u2:A", "n1", "two nodes and a value"),
    "pin twice": ([("*P out O *C 10 20 *L 1.5", "*P out O *C 10 20 *L 1.5\n*I u2:A B")], "*I u2:A B", "n1",
                  "pin u2:A is listed twice"),
    "pin on two nets": ([("*I u6:A I", "*I u6:A I\n*I u2:A B")], "*I u2:A B", "n2", "also on net n1"),
    "net twice": ([("*D_NET n2 1.4", "*D_NET n1 1.4")], "*D_NET n1 1.4", "n1",
                  r"second \*D_NET of this net, the first is line 20"),
    "name map twice": ([("*PORTS", "*NAME_MAP\n*1 a\n*1 b\n*PORTS")], "*1 b", None, r"\*1 is mapped twice"),
}


@pytest.mark.parametrize("edits, fragment, net, pattern", REFUSALS.values(), ids=REFUSALS.keys())
def test_refused(edits, fragment, net, pattern):
    text = edited(*edits)
    message = refused(text, line_of(text, fragment), net)
    assert re.search(pattern, message), message


def test_smallest_positive_resistor_accepted():
    net = spef.reads(edited(("2 n1:1 n1:2 150", "2 n1:1 n1:2 1e-9"))).nets["n1"]
    assert net.resistors[1].value == approx(1e-12)


def test_net_without_end():
    text = edited(("4 n1:2 out 80\n*END\n", "4 n1:2 out 80\n"))
    message = refused(text, line_of(text, "*D_NET n1"), "n1")
    assert f"*D_NET has no *END before *D_NET on line {line_of(text, '*D_NET n2')}" in message


def test_file_ends_inside_a_net():
    text = LADDER[:LADDER.rindex("*END")]
    message = refused(text, line_of(text, "*D_NET n2"), "n2")
    assert f"file ends at line {len(text.splitlines())} before the *END" in message


def test_file_ends_before_any_net():
    text = LADDER[:LADDER.index("*D_NET n1")]
    assert "file ends before any *D_NET" in refused(text, len(text.splitlines()))


def test_file_ends_inside_a_block_comment():
    text = edited(("*PORTS", "/* ports\n*PORTS"))
    assert "ends inside a /* comment" in refused(text, line_of(text, "/* ports"))


def test_quote_not_closed():
    text = edited(('*DESIGN "ladder"', '*DESIGN "ladder'))
    assert "no closing quote" in refused(text, line_of(text, '*DESIGN "ladder'))


# writer

def aggressed_nets():
    """Two nets coupled to each other and to agg, which has no *D_NET, with values of many digits."""
    victim = Net(
        "v1",
        (Pin("u1:Y", "O"), Pin("u2:A", "I", load=2.1371234567890123), Pin("out", "O", port=True, load=1 / 3),
         Pin("u3:B", "I")),
        (Resistor("1", "u1:Y", "v1:1", 0.1234567890123456), Resistor("2", "v1:1", "v1:2", 1 / 7),
         Resistor("3", "v1:2", "u2:A", 12.345678901234567), Resistor("4", "v1:2", "out", 3e-5),
         Resistor("5", "v1:1", "u3:B", 2 / 3)),
        (Capacitor("1", "u1:Y", 0.7071067811865476), Capacitor("2", "v1:1", 1e-7),
         Capacitor("3", "v1:2", 123456.789012345)),
        (Coupling("4", "v1:1", "agg:4", "agg", 0.31830988618379067),
         Coupling("5", "v1:2", "u9:A", "v2", 0.2718281828459045),
         Coupling("6", "v1:2", "v2:1", "v2", 1 / 9),
         Coupling("7", "v1:1", "v1:2", "v1", 0.05772156649015329)),
    )
    neighbour = Net(
        "v2",
        (Pin("in", "I", port=True), Pin("u9:A", "I", load=1.75)),
        (Resistor("1", "in", "v2:1", 0.0625), Resistor("2", "v2:1", "u9:A", 0.3)),
        (Capacitor("1", "v2:1", 0.9),),
        (Coupling("2", "u9:A", "v1:2", "v1", 0.2718281828459045), Coupling("3", "v2:1", "v1:2", "v1", 1 / 9)),
    )
    return [victim.check(), neighbour.check()]


def assert_same(read, net):
    assert read.name == net.name
    assert [(p.node, p.direction, p.port) for p in read.pins] == [(p.node, p.direction, p.port) for p in net.pins]
    assert [p.load for p in read.pins] == approx([p.load for p in net.pins])
    assert [(r.a, r.b) for r in read.resistors] == [(r.a, r.b) for r in net.resistors]
    assert values(read.resistors) == approx(values(net.resistors))
    assert [c.node for c in read.capacitors] == [c.node for c in net.capacitors]
    assert values(read.capacitors) == approx(values(net.capacitors))
    assert [(c.node, c.other, c.net) for c in read.couplings] == [(c.node, c.other, c.net) for c in net.couplings]
    assert values(read.couplings) == approx(values(net.couplings))


@pytest.mark.parametrize("time, capacitance, resistance",
                         list(itertools.product(("PS", "NS"), ("FF", "PF"), ("OHM", "KOHM"))))
def test_round_trip(tmp_path, time, capacitance, resistance):
    nets = aggressed_nets()
    path = spef.write(tmp_path / "round.spef", nets, "round", Units(time, capacitance, resistance),
                      comment="written by test_round_trip")
    read = spef.read(path)
    assert (read.time.word, read.capacitance.word, read.resistance.word) == (time, capacitance, resistance)
    assert read.ports == {"out": "O", "in": "I"}
    assert list(read.nets) == ["v1", "v2"]
    for net in nets:
        assert_same(read.nets[net.name], net)


def test_written_header_and_totals():
    nets = aggressed_nets()
    text = spef.dumps(nets, "round", Units("NS", "PF", "OHM"), comment=["written by a test", "second line"])
    lines = text.splitlines()
    assert lines[:4] == ["// written by a test", "// second line", '*SPEF "IEEE 1481-1998"', '*DESIGN "round"']
    for line in ('*DATE "none"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DELIMITER :", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
                 "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"):
        assert line in lines
    assert text == spef.dumps(aggressed_nets(), "round", Units("NS", "PF", "OHM"),
                              comment=["written by a test", "second line"])

    # total capacitance without the pin loads, in pF
    totals = [float(line.split()[2]) for line in lines if line.startswith("*D_NET")]
    assert totals == approx([net.total_capacitance / 1000 for net in nets])
    assert "*I u3:B I" in lines and "*I u2:A I *L 0.0021371234567890123" in lines


def test_single_pin_net_has_no_empty_sections():
    net = Net("lone", (Pin("u1:Y", "O"),), (), ())
    text = spef.dumps([net], "lone")
    assert "*CAP" not in text and "*RES" not in text
    assert spef.reads(text).nets["lone"] == net


def test_design_name_quoted():
    text = spef.dumps(aggressed_nets(), 'a "b"')
    assert spef.reads(text).design == 'a "b"'


@pytest.mark.parametrize("words", [
    {"time": "US"}, {"time": "ps"}, {"capacitance": "NF"}, {"resistance": "MOHM"}, {"resistance": "Ohm"}])
def test_writer_refuses_unknown_unit(words):
    with pytest.raises(SpefError, match="is not one of"):
        Units(**words)


def test_writer_refuses_what_cannot_be_read():
    net = aggressed_nets()[0]
    with pytest.raises(SpefError, match="finite"):
        spef.dumps([Net("v1", net.pins, (Resistor("1", "u1:Y", "u2:A", float("nan")),), ())], "bad")
    with pytest.raises(SpefError, match="cannot be written"):
        spef.dumps([Net("v 1", (Pin("d:Y", "O"), Pin("s:A", "I")), (Resistor("1", "d:Y", "s:A", 1.0),), ())], "bad")
    with pytest.raises(SpefError, match="pin out is on nets v1 and v3"):
        spef.dumps([net, Net("v3", (Pin("out", "O", port=True),), (), ())], "bad")
    with pytest.raises(SpefError, match="net v1 is given twice"):
        spef.dumps([net, net], "bad")


def test_writer_refuses_nodes_that_read_back_otherwise():
    victim, neighbour = aggressed_nets()
    renamed = Net("v1", victim.pins, victim.resistors + (Resistor("6", "v1:2", "x:3", 1.0),), ())
    with pytest.raises(SpefError, match="node x:3 is neither a pin of the net nor v1:k"):
        spef.dumps([renamed], "bad")
    # without v2 in the file, u9:A reads back as net u9
    with pytest.raises(SpefError, match="coupling 5 to u9:A would read back as one to net u9, not v2"):
        spef.dumps([victim], "bad")
    wrong = Net("v2", neighbour.pins, neighbour.resistors, neighbour.capacitors,
                (Coupling("2", "u9:A", "v1:2", "agg", 0.1),))
    with pytest.raises(SpefError, match="as one to net v1, not agg"):
        spef.dumps([victim, wrong], "bad")


def test_file_that_is_not_text(tmp_path):
    binary = tmp_path / "binary.spef"
    binary.write_bytes(b"\xff\xfe\x00\x01garbled")
    with pytest.raises(SpefError, match="not a text file"):
        spef.read(binary)


def test_pin_cell_written_and_read_back():
    net = Net("n", (Pin("u1:Y", "O", cell="sky130_fd_sc_hd__inv_4"), Pin("u2:A", "I", load=2.0, cell="cell_x"),
                    Pin("out", "O", port=True)), (Resistor("1", "u1:Y", "u2:A", 0.1), Resistor("2", "u2:A", "out", 0.1)),
              (Capacitor("1", "u2:A", 1.0),)).check()
    text = spef.dumps([net], "n")
    assert "*I u1:Y O *D sky130_fd_sc_hd__inv_4" in text and "*I u2:A I *L 2.0 *D cell_x" in text
    assert "*P out O\n" in text
    assert spef.reads(text).nets["n"].pins == net.pins
