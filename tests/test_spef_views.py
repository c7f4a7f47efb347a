"""SPEF views of a net at a corner."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from arwire.cells import liberty
from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.nets.spef import SpefError, Units
from arwire.reduction import corner, reduce
from arwire.timing import sta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
NETS = ("ladder_200", "ladder_near", "ladder_folded", "tree_05", "mesh_300")
CELL = "sky130_fd_sc_hd__inv_1"
LOADS = {"l1:A": 2.0}  # l2:A keeps its own 2.5 fF


def small():
    """Seven unknowns, a floating capacitor, couplings to another net and pin loads; c_near above c_far."""
    pins = (Pin("d:Y", "O"), Pin("l1:A", "I", load=1.5), Pin("l2:A", "I", load=2.5))
    resistors = (Resistor("1", "d:Y", "n:1", 0.05), Resistor("2", "n:1", "n:2", 0.08),
                 Resistor("3", "n:2", "l1:A", 0.03), Resistor("4", "n:1", "n:3", 0.12),
                 Resistor("5", "n:3", "l2:A", 0.02))
    capacitors = (Capacitor("1", "d:Y", 40.0), Capacitor("2", "n:1", 3.0), Capacitor("3", "n:2", 2.0),
                  Capacitor("4", "n:3", 4.0))
    couplings = (Coupling("6", "n:2", "n:3", "n", 0.7), Coupling("7", "n:1", "agg:1", "agg", 1.1),
                 Coupling("8", "l2:A", "agg:2", "agg", 0.4))
    return Net("n", pins, resistors, capacitors, couplings).check()


def case(name):
    return spef.read(CASES / "nets" / f"{name}.spef").nets[name]


@pytest.fixture(scope="module")
def small_rom():
    rom, _ = reduce.build(small(), 2, loads=LOADS)
    assert rom.unreduced
    return rom


@pytest.fixture(scope="module")
def tree():
    net = case("tree_05")
    rom, _ = reduce.build(net, 2)
    assert not rom.unreduced
    return net, rom


def same(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def moments(net):
    """Sink moments m0..m3 (sinks in the net's order) and y1..y3 of the net as it stands."""
    system = mna.assemble(net)
    found = mna.moments(system.S + system.Gw, system.Cg + system.Cc, system.b, corner.MOMENTS)
    sinks = [system.nodes.index(pin.node) for pin in net.sinks]
    return found[:, sinks], -found[1:corner.MOMENTS, -1]


def close(found, expected, share=1e-9):
    """Each row within `share` of its largest entry."""
    found, expected = np.atleast_2d(found), np.atleast_2d(expected)
    scale = np.max(np.abs(expected), axis=1, keepdims=True)
    assert np.all(np.abs(found - expected) <= share * scale), (found, expected)


# the full net at a corner

def test_corner_net_scales_resistors_and_couplings():
    net = small()
    scaled = spef.corner_net(net, 1.2, 0.5, loads=LOADS)
    assert [r.value for r in scaled.resistors] == [same(r.value * 1.2) for r in net.resistors]
    # the floating one stays floating and unscaled
    assert [(c.name, c.node, c.other, c.value) for c in scaled.couplings] == [("6", "n:2", "n:3", 0.7)]
    grounded = [(c.node, c.value) for c in scaled.capacitors if c.name.endswith(" to agg")]
    assert grounded == [("n:1", same(1.1 * 0.5)), ("l2:A", same(0.4 * 0.5))]


@pytest.mark.parametrize("kappa", [0.0, 0.5, 2.0])
def test_corner_net_keeps_the_total_capacitance(kappa):
    net = small()
    scaled = spef.corner_net(net, 1.0, kappa, loads={"l1:A": 0.0, "l2:A": 0.0})
    floating = sum(c.value for c in net.floating)
    others = sum(c.value for c in net.couplings) - floating
    ground = sum(c.value for c in net.capacitors)
    assert scaled.total_capacitance == same(ground + floating + kappa * others)
    assert not scaled.aggressors


def test_corner_net_of_another_nets_pin_reads_back_alone():
    # the far end is a pin on another net's *CONN, which a file of this net alone cannot place
    net = small()
    couplings = (*net.couplings[:2], Coupling("8", "l2:A", "u7/u9:B", "net9", 0.4))
    net = dataclasses.replace(net, couplings=couplings).check()
    with pytest.raises(SpefError, match="coupling 8 to u7/u9:B would read back as one to net u7/u9, not net9"):
        spef.dumps([net], "n")
    scaled = spef.corner_net(net, 1.0, 2.0)
    text = spef.dumps([scaled], "n", pin_caps=True)
    assert "u7/u9:B" not in text
    spef.read_back(text, [scaled], "n.spef")


def test_corner_net_puts_pin_loads_into_capacitors():
    scaled = spef.corner_net(small(), 1.0, 1.0, loads=LOADS)
    assert [pin.load for pin in scaled.pins] == [0.0, 0.0, 0.0]
    added = {c.node: c.value for c in scaled.capacitors if c.name.endswith(" load")}
    assert added == {"l1:A": 2.0, "l2:A": 2.5}
    back = spef.reads(spef.dumps([scaled], "n")).nets["n"]
    assert all(pin.load == 0.0 for pin in back.pins)


@pytest.mark.parametrize("rho, kappa", [(1.2, 0.5), (0.7, 2.0), (1.4, 0.0)])
def test_corner_net_moments_as_unreduced_model(small_rom, rho, kappa):
    model = corner.of_rom(small_rom, rho, kappa, exact=True)
    sinks, admittance = moments(spef.corner_net(small(), rho, kappa, loads=LOADS))
    close(sinks, model.moments)
    close(admittance[:, None], model.admittance[:, None])


def test_corner_net_moments_as_reduced_model(tree):
    # at the expansion point the reduced model keeps its first s moments exactly
    net, rom = tree
    model = corner.of_rom(rom, 1.0, 1.0, exact=True)
    sinks, admittance = moments(spef.corner_net(net, 1.0, 1.0))
    close(sinks, model.moments)
    close(admittance[:, None], model.admittance[:, None])


def corner_refused(match, *arguments, **keywords):
    with pytest.raises(SpefError, match=match) as caught:
        spef.corner_net(small(), *arguments, **keywords)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("rho, kappa, match", [
    (0.0, 1.0, "rho is 0.0, it must be positive"),
    (-1.0, 1.0, "rho is -1.0"),
    (float("nan"), 1.0, "rho is nan"),
    (1.0, -5e-324, "kappa is -5e-324"),
    (1.0, float("inf"), "kappa is inf"),
    ("1", 1.0, "rho is '1'"),
])
def test_corner_net_bad_corner_refused(rho, kappa, match):
    corner_refused(match, rho, kappa)


def test_corner_net_limits_taken():
    scaled = spef.corner_net(small(), 1e-300, 0.0)
    assert [c.value for c in scaled.capacitors if c.name.endswith(" to agg")] == [0.0, 0.0]
    assert all(r.value > 0 for r in scaled.resistors)


@pytest.mark.parametrize("loads, match", [
    ({"d:Y": 1.0}, "d:Y is not a sink"),
    ({"n:1": 1.0}, "n:1 is not a sink"),
    ({"l1:A": -5e-324}, "must not be negative"),
    ({"l1:A": float("nan")}, "not a finite number"),
    ({"l1:A": float("inf")}, "not a finite number"),
    ([("l1:A", 1.0)], "loads must map sink pins to fF"),
])
def test_corner_net_bad_load_refused(loads, match):
    corner_refused(match, 1.0, 1.0, loads=loads)


def test_corner_net_zero_load_taken():
    scaled = spef.corner_net(small(), 1.0, 1.0, loads={"l1:A": 0.0})
    assert [c.node for c in scaled.capacitors if c.name.endswith(" load")] == ["l2:A"]


# the reduced *D_NET

def reduced_back(model, net):
    text = spef.dumps([spef.reduced_net(model, net)], net.name)
    return spef.reads(text).nets[net.name]


@pytest.mark.parametrize("rho, kappa", [(1.2, 0.5), (0.7, 2.0)])
def test_reduced_net_admittance_as_pi_model(tree, rho, kappa):
    net, rom = tree
    model = corner.of_rom(rom, rho, kappa)
    _, admittance = moments(reduced_back(model, net))
    pi = model.pi
    expected = [pi.c_near + pi.c_far, -pi.r * pi.c_far ** 2, pi.r ** 2 * pi.c_far ** 3]
    assert admittance == pytest.approx(expected, rel=1e-9)
    assert admittance == pytest.approx(model.admittance, rel=1e-9)


def test_reduced_net_of_small_net(small_rom):
    model = corner.of_rom(small_rom, 1.2, 0.5)
    back = reduced_back(model, small())
    assert model.pi.c_near > model.pi.c_far
    assert moments(back)[1] == pytest.approx(model.admittance, rel=1e-9)
    assert all(pin.load == 0.0 for pin in back.pins)
    assert back.total_capacitance == pytest.approx(model.admittance[0], rel=1e-12)


def test_reduced_net_layout(tree):
    net, rom = tree
    model = corner.of_rom(rom, 1.2, 0.5)
    reduced = spef.reduced_net(model, net)
    pi = model.pi
    assert {(c.node, c.value) for c in reduced.capacitors} == {("tree_05_drv:Y", pi.c_near), ("tree_05:1", pi.c_far)}
    assert reduced.resistors[0].value == pi.r
    assert {r.b for r in reduced.resistors[1:]} == {pin.node for pin in net.sinks}
    assert all(r.a == "tree_05:1" and r.value == spef.SINK_LINK for r in reduced.resistors[1:])


def with_admittance(model, share):
    """The model with y1 moved so that c_near is `share` of y1."""
    y1, y2, y3 = model.admittance
    c_far = y2 ** 2 / y3
    return dataclasses.replace(model, admittance=np.array([c_far / (1 - share), y2, y3]))


@pytest.mark.parametrize("share", [0.99e-9, -0.99e-9])
def test_reduced_net_drops_noise_c_near(tree, share):
    net, rom = tree
    model = with_admittance(corner.of_rom(rom, 1.2, 0.5), share)
    reduced = spef.reduced_net(model, net)
    assert [c.node for c in reduced.capacitors] == ["tree_05:1"]


def test_reduced_net_negative_c_near_refused(tree):
    net, rom = tree
    model = with_admittance(corner.of_rom(rom, 1.2, 0.5), -1.01e-9)
    with pytest.raises(SpefError, match="c_near is .* below zero"):
        spef.reduced_net(model, net)


def test_reduced_net_of_a_non_rc_admittance_refused(tree):
    net, rom = tree
    model = corner.of_rom(rom, 1.2, 0.5)
    y1, y2, y3 = model.admittance
    with pytest.raises(SpefError, match="not those of an RC net"):
        spef.reduced_net(dataclasses.replace(model, admittance=np.array([y1, -y2, y3])), net)


def renamed(net, old, new):
    pins = tuple(dataclasses.replace(pin, node=new) if pin.node == old else pin for pin in net.pins)
    resistors = tuple(dataclasses.replace(r, a=new if r.a == old else r.a, b=new if r.b == old else r.b)
                      for r in net.resistors)
    capacitors = tuple(dataclasses.replace(c, node=new) if c.node == old else c for c in net.capacitors)
    couplings = tuple(dataclasses.replace(c, node=new) if c.node == old else c for c in net.couplings)
    return Net(net.name, pins, resistors, capacitors, couplings).check()


@pytest.mark.parametrize("change, match", [
    (lambda net: dataclasses.replace(net, name="other"), "the model of net tree_05 is given for net other"),
    (lambda net: renamed(net, "tree_05_drv:Y", "tree_05_buf:Y"), "driven at tree_05_drv:Y"),
    (lambda net: renamed(net, "tree_05_ld5:A", "tree_05_ld6:A"), "sinks"),
    (lambda net: dataclasses.replace(net, pins=net.pins[:-1]), "sinks"),
])
def test_reduced_net_of_another_net_refused(tree, change, match):
    net, rom = tree
    model = corner.of_rom(rom, 1.2, 0.5)
    with pytest.raises(SpefError, match=match):
        spef.reduced_net(model, change(net))


def test_reduced_net_name_clash_refused():
    net = Net("n", (Pin("d:Y", "O"), Pin("n:1", "I")), (Resistor("1", "d:Y", "n:1", 0.1),),
              (Capacitor("1", "n:1", 1.0),)).check()
    rom, _ = reduce.build(net, 2)
    with pytest.raises(SpefError, match="a pin is named n:1"):
        spef.reduced_net(corner.of_rom(rom, 1.0, 1.0), net)


# the *R_NET

def entries_of(tree, small_rom):
    net, rom = tree
    return [(net, corner.of_rom(rom, 1.2, 0.5), CELL), (small(), corner.of_rom(small_rom, 0.85, 1.5), "cell_x")]


@pytest.mark.parametrize("units", [Units(), Units("NS", "PF", "OHM")])
def test_rnet_round_trip(tree, small_rom, units):
    entries = entries_of(tree, small_rom)
    found = spef.rnet_reads(spef.rnet_dumps(entries, "views", units))
    assert list(found) == ["tree_05", "n"]
    for net, model, cell in entries:
        back = found[net.name]
        assert (back.driver, back.cell) == (net.driver.node, cell)
        assert back.total == same(model.admittance[0])
        assert list(back.loads) == [pin.node for pin in net.sinks]
        for pin in net.sinks:
            index = model.sinks.index(pin.node)
            load = back.loads[pin.node]
            assert load.elmore == pytest.approx(model.elmore[index], rel=1e-12, abs=1e-300)
            assert load.poles == pytest.approx(model.poles, rel=1e-12)
            assert load.residues == pytest.approx(model.residues[index], rel=1e-12, abs=1e-300)


@pytest.mark.parametrize("which", [0, 1])
def test_rnet_pi_model_driver_side_first(tree, small_rom, which):
    # tree_05 has c_near below c_far and the small net above it, so a swapped order fails either way
    net, model, cell = entries_of(tree, small_rom)[which]
    pi = model.pi
    assert abs(pi.c_near - pi.c_far) > 0.5 * max(pi.c_near, pi.c_far)
    text = spef.rnet_dumps([(net, model, cell)], "views")
    line = next(line for line in text.splitlines() if line.startswith("*C2_R1_C1"))
    assert [float(word) for word in line.split()[1:]] == [same(pi.c_near), same(pi.r), same(pi.c_far)]
    assert spef.rnet_reads(text)[net.name].pi == (same(pi.c_near), same(pi.r), same(pi.c_far))


def test_rnet_layout(tree, small_rom):
    net, model, _ = entries_of(tree, small_rom)[0]
    text = spef.rnet_dumps([(net, model, CELL)], "views", comment="from a test")
    lines = text.splitlines()
    assert lines[:3] == ["// from a test", "// poles and residues in 1/ps, Elmore delays in ps",
                         "// load pin capacitances are inside the pi models, for read_spef -pin_cap_included"]
    header = spef.dumps([net], "views", pin_caps=True).split("\n\n")[0].splitlines()
    assert text.split("\n\n")[0].splitlines()[3:] == header
    body = lines[lines.index("*LOADS") + 1:-1]
    count = len(model.poles)
    for k in range(0, len(body), 3):
        assert body[k].startswith("*RC ")
        assert body[k + 1].split()[:2] == ["*Q", str(count)] and len(body[k + 1].split()) == count + 2
        assert body[k + 2].split()[:2] == ["*K", str(count)] and len(body[k + 2].split()) == count + 2
    assert len(body) == 3 * len(net.sinks)


def test_rnet_written_to_a_file(tmp_path, tree, small_rom):
    entries = entries_of(tree, small_rom)
    path = spef.rnet_write(tmp_path / "views.spef", entries, "views")
    assert path.read_text() == spef.rnet_dumps(entries, "views")


def rnet_refused(match, entries, **keywords):
    with pytest.raises(SpefError, match=match) as caught:
        spef.rnet_dumps(entries, "views", **keywords)
    assert "\n" not in str(caught.value)


def test_rnet_refusals(tree, small_rom):
    (net, model, cell), (other, other_model, _) = entries_of(tree, small_rom)
    rnet_refused("no nets", [])
    rnet_refused("given twice", [(net, model, cell), (net, model, cell)])
    rnet_refused("is given for net n", [(other, model, cell)])
    rnet_refused("not \\(net, model, driver cell\\)", [(net, model)])
    rnet_refused("cell 'inv 1' cannot be written", [(net, model, "inv 1")])
    rnet_refused("units must be spef.Units", [(net, model, cell)], units="PS")
    rnet_refused("c_near is .* below zero", [(net, with_admittance(model, -1.01e-9), cell)])


def test_rnet_noise_c_near_written_as_zero(tree):
    net, rom = tree
    model = with_admittance(corner.of_rom(rom, 1.2, 0.5), -0.99e-9)
    assert spef.rnet_reads(spef.rnet_dumps([(net, model, CELL)], "views"))["tree_05"].pi[0] == 0.0


# our *R_NET reader refuses what is not ours

@pytest.fixture(scope="module")
def good(tree, small_rom):
    return spef.rnet_dumps(entries_of(tree, small_rom)[:1], "views")


def first_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def fewer(line):
    count = int(line.split()[1])
    return line.replace(f"*Q {count} ", f"*Q {count - 1} ", 1)


@pytest.mark.parametrize("edit, match", [
    (lambda text: "", "no \\*R_NET"),
    (lambda text: text.replace("*T_UNIT 1 PS\n", ""), "no \\*T_UNIT"),
    (lambda text: text.replace("*END\n", ""), "has no \\*END"),
    (lambda text: text.replace("*LOADS\n", ""), "\\*RC before \\*LOADS"),
    (lambda text: text.replace("*CELL", "*CELLS"), "\\*CELLS inside"),
    (lambda text: text.replace(first_line(text, "*DRIVER") + "\n", ""), "where \\*DRIVER must stand"),
    (lambda text: text.replace(first_line(text, "*Q"), fewer(first_line(text, "*Q"))), "says \\d+ values and gives"),
    (lambda text: text.replace(first_line(text, "*Q") + "\n", "", 1), "\\*K out of place"),
    (lambda text: text.replace(first_line(text, "*K") + "\n", "", 1), "has \\*Q but no \\*K"),
    (lambda text: text.replace("*R_NET tree_05 ", "*D_NET tree_05 "), "only \\*R_NET"),
    (lambda text: text.replace(first_line(text, "*C2_R1_C1"), "*C2_R1_C1 1 2 x"), "not a number"),
    (lambda text: text.replace("tree_05_ld2:A", "tree_05_ld1:A"), "given twice"),
])
def test_reader_refuses_garbled(good, edit, match):
    text = edit(good)
    assert text != good
    with pytest.raises(SpefError, match=match):
        spef.rnet_reads(text)


# OpenSTA

@pytest.fixture(scope="module")
def models():
    load = liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A")
    found = {}
    for name in NETS:
        net = case(name)
        rom, _ = reduce.build(net, 2, loads={pin.node: load for pin in net.sinks})
        found[name] = (net, corner.of_rom(rom, 1.2, 0.5))
    return found


def sta_pi_models(folder, text):
    """The pi model OpenSTA gives each net's driver for each output edge; None where it reports none."""
    written = folder / "views.spef"
    written.write_text(text)
    # our Liberty's time unit is 1ns
    log = sta.run("dcalc.tcl", folder, liberty=LIBERTY, netlist=CASES / "sta_nets.v", top="sta_nets", spef=written,
                  slew=0.04, drivers=[f"{name}_drv" for name in NETS])
    found = {(instance.removesuffix("_drv"), edge): result.pi
             for (instance, edge), result in sta.driver_delays(log).items()}
    assert set(found) == {(name, edge) for name in NETS for edge in ("rise", "fall")}
    return found


def check_pi(found, model):
    assert found is not None
    pi = model.pi
    # OpenSTA keeps floats
    assert (found.c_near, found.r, found.c_far) == pytest.approx((pi.c_near, pi.r, pi.c_far), rel=1e-6)


@pytest.fixture(scope="module")
def sta_reduced(models, tmp_path_factory):
    nets = [spef.reduced_net(model, net) for net, model in models.values()]
    return sta_pi_models(tmp_path_factory.mktemp("reduced"), spef.dumps(nets, "sta_nets"))


@pytest.fixture(scope="module")
def sta_rnet(models, tmp_path_factory):
    text = spef.rnet_dumps([(net, model, CELL) for net, model in models.values()], "sta_nets",
                           Units("NS", "PF", "KOHM"))
    return sta_pi_models(tmp_path_factory.mktemp("rnet"), text)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", NETS)
def test_opensta_reduces_our_reduced_net_to_our_pi_model(models, sta_reduced, name, edge):
    check_pi(sta_reduced[(name, edge)], models[name][1])


@pytest.mark.parametrize("name", NETS)
def test_opensta_reads_our_rnet_pi_model_rising(models, sta_rnet, name):
    check_pi(sta_rnet[(name, "rise")], models[name][1])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "tool: OpenSTA 3.1.0 keeps an *R_NET's pi model under the rise transition only, so a falling output sees the "
    "pin capacitances alone; listed as project:opensta-rnet-fall"))
@pytest.mark.parametrize("name", NETS)
def test_opensta_reads_our_rnet_pi_model_falling(models, sta_rnet, name):
    check_pi(sta_rnet[(name, "fall")], models[name][1])


def test_design_flow_says_whether_pin_caps_are_included(tree):
    net, _ = tree
    assert '*DESIGN_FLOW "PIN_CAP NONE"' in spef.dumps([net], "views")
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in spef.dumps([net], "views", pin_caps=True)
    assert spef.reads(spef.dumps([net], "views", pin_caps=True)).header["*DESIGN_FLOW"] == ("PIN_CAP INPUT_ONLY",)


# reading back what was written

def back_refused(text, nets, match):
    with pytest.raises(SpefError, match=match) as caught:
        spef.read_back(text, nets, "v.spef")
    assert "\n" not in str(caught.value)


def test_read_back_takes_what_was_written():
    net = spef.corner_net(small(), 1.2, 0.5, loads=LOADS)
    for units in (Units(), Units("NS", "PF", "OHM")):
        found = spef.read_back(spef.dumps([net], "n", units), [net], "v.spef")
        assert list(found) == ["n"]


@pytest.mark.parametrize("share, taken", [(0.5e-12, True), (2e-12, False)])
def test_read_back_just_inside_and_past_its_rounding(share, taken):
    net = spef.corner_net(small(), 1.0, 1.0)
    moved = dataclasses.replace(net, resistors=(dataclasses.replace(net.resistors[0],
                                                                    value=net.resistors[0].value * (1 + share)),
                                                *net.resistors[1:]))
    text = spef.dumps([moved], "n")
    if taken:
        spef.read_back(text, [net], "v.spef")
    else:
        back_refused(text, [net], "v.spef: net n reads back with resistor on d:Y, n:1 of 0.0500000000001 where "
                                  "0.05 was written")


def test_read_back_refuses_another_net():
    net = spef.corner_net(small(), 1.0, 1.0)
    text = spef.dumps([net], "n")
    back_refused(text, [net, dataclasses.replace(net, name="m")], "reads back as nets n, not n, m")
    back_refused(text.replace("n:3", "n:4"), [net], "resistor on n:1, n:4 where one on n:1, n:3 was written")
    back_refused(text.replace("*I l2:A I", "*I l2:A B"), [net], "other pins")
    fewer = "\n".join(line for line in text.splitlines() if not line.startswith("4 n:3 ")) + "\n"
    back_refused(fewer, [net], "7 capacitors where 8 were written")
    back_refused(text.replace("n:2 n:3 0.7", "n:2 n:3 0.8"), [net], "coupling on n:2, n:3, n of 0.8 where 0.7")
    back_refused("", [net], "v.spef:1: file ends before any")


def test_read_back_refuses_another_far_net():
    # the far end of the written coupling reads back as net agg, where the net says other
    net = small()
    wrong = dataclasses.replace(net, couplings=(*net.couplings[:2], Coupling("8", "l2:A", "agg:2", "other", 0.4)))
    right = dataclasses.replace(net, couplings=(*net.couplings[:2], Coupling("8", "l2:A", "agg:2", "agg", 0.4)))
    back_refused(spef.dumps([right], "n"), [wrong], "coupling on l2:A, agg:2, agg where one on l2:A, agg:2, other")


def test_rnet_read_back(tree, small_rom):
    entries = entries_of(tree, small_rom)
    text = spef.rnet_dumps(entries, "views", Units("NS", "PF", "OHM"))
    assert list(spef.rnet_read_back(text, entries, "r.spef")) == ["tree_05", "n"]


def rnet_back_refused(text, entries, match):
    with pytest.raises(SpefError, match=match):
        spef.rnet_read_back(text, entries, "r.spef")


def test_rnet_read_back_refuses_what_changed(tree, small_rom):
    entries = entries_of(tree, small_rom)
    net, model, cell = entries[0]
    text = spef.rnet_dumps(entries[:1], "views")
    rnet_back_refused(text, entries, "reads back as \\*R_NETs tree_05, not tree_05, n")
    rnet_back_refused(text, [(net, model, "other_cell")], "driver tree_05_drv:Y of cell sky130_fd_sc_hd__inv_1, not "
                                                          "tree_05_drv:Y of other_cell")
    line = first_line(text, "*C2_R1_C1")
    near, r, far = line.split()[1:]
    rnet_back_refused(text.replace(line, f"*C2_R1_C1 {far} {r} {near}"), entries[:1], "pi model")
    line = first_line(text, "*RC tree_05_ld2:A")
    doubled = f"*RC tree_05_ld2:A {2 * float(line.split()[2])!r}"
    rnet_back_refused(text.replace(line, doubled), entries[:1], "another Elmore delay.* at tree_05_ld2:A")
    line = first_line(text, "*K")
    words = line.split()
    rnet_back_refused(text.replace(line, " ".join(words[:-1] + ["0"])), entries[:1], "other residues at tree_05_ld1:A")
    rnet_back_refused(text.replace("*R_NET tree_05 ", "*R_NET tree_05 1"), entries[:1], "total capacitance")


# the driving pin's own capacitance (a three-state output's), which OpenSTA does not add under -pin_cap_included

def test_corner_net_puts_the_driver_load_at_the_driver(small_rom):
    scaled = spef.corner_net(small(), 1.2, 0.5, loads=LOADS, driver_load=1.6)
    assert [(c.node, c.value) for c in scaled.capacitors if c.name.endswith(" own")] == [("d:Y", 1.6)]
    plain = spef.corner_net(small(), 1.2, 0.5, loads=LOADS)
    assert scaled.total_capacitance == same(plain.total_capacitance + 1.6)
    assert moments(scaled)[1][0] == pytest.approx(corner.of_rom(small_rom, 1.2, 0.5, exact=True).admittance[0] + 1.6,
                                                  rel=1e-9)
    text = spef.dumps([scaled], "n", pin_caps=True, output_caps=True)
    assert '*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"' in text
    spef.read_back(text, [scaled], "n.spef")


@pytest.mark.parametrize("load, match", [
    (-5e-324, "the driver's own capacitance is -5e-324 fF, it must not be negative"),
    (float("nan"), "the driver's own capacitance is nan, not a finite number"),
    ("1.6", "the driver's own capacitance is '1.6'"),
])
def test_bad_driver_load_refused(tree, load, match):
    corner_refused(match, 1.0, 1.0, driver_load=load)
    net, rom = tree
    with pytest.raises(SpefError, match=match):
        spef.reduced_net(corner.of_rom(rom, 1.2, 0.5), net, driver_load=load)
    with pytest.raises(SpefError, match=match):
        spef.rnet_dumps([(net, corner.of_rom(rom, 1.2, 0.5), CELL, load)], "views")


def test_no_driver_load_adds_nothing(tree):
    net, rom = tree
    model = corner.of_rom(rom, 1.2, 0.5)
    assert spef.corner_net(net, 1.2, 0.5, driver_load=0.0) == spef.corner_net(net, 1.2, 0.5)
    assert spef.reduced_net(model, net, driver_load=0.0) == spef.reduced_net(model, net)
    assert spef.rnet_dumps([(net, model, CELL, 0.0)], "views") == spef.rnet_dumps([(net, model, CELL)], "views")


def test_reduced_net_carries_the_driver_load(tree):
    net, rom = tree
    model = corner.of_rom(rom, 1.2, 0.5)
    pi = model.pi
    reduced = spef.reduced_net(model, net, driver_load=1.6)
    assert sorted((c.node, c.value) for c in reduced.capacitors) == sorted(
        [("tree_05_drv:Y", pi.c_near), ("tree_05_drv:Y", 1.6), ("tree_05:1", pi.c_far)])
    back = spef.reads(spef.dumps([reduced], net.name)).nets[net.name]
    assert moments(back)[1] == pytest.approx([model.admittance[0] + 1.6, *model.admittance[1:]], rel=1e-9)


def test_rnet_carries_the_driver_load(tree, small_rom):
    (net, model, cell), (other, other_model, other_cell) = entries_of(tree, small_rom)
    text = spef.rnet_dumps([(net, model, cell, 1.6), (other, other_model, other_cell)], "views")
    found = spef.rnet_reads(text)
    pi = model.pi
    assert found[net.name].total == same(model.admittance[0] + 1.6)
    assert found[net.name].pi == (same(pi.c_near + 1.6), same(pi.r), same(pi.c_far))
    assert found[other.name].total == same(other_model.admittance[0])
    assert '*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"' in text
    assert "and the driving pin capacitance where it has one" in text
    spef.rnet_read_back(text, [(net, model, cell, 1.6), (other, other_model, other_cell)], "r.spef")
    with pytest.raises(SpefError, match="total capacitance"):
        spef.rnet_read_back(text, [(net, model, cell, 1.5), (other, other_model, other_cell)], "r.spef")
    rnet_refused("or \\(net, model, driver cell, own fF\\)", [(net, model, cell, 1.6, 0.0)])
