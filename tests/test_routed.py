"""The routed design in the form a router's extractor writes: every net through arwire reduce and arwire views,
and every view read by OpenSTA into the design's own netlist."""

import functools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arwire import cli, kit
from arwire.nets import cases, netlist, spef
from arwire.reduction import proof, reduce, rom
from arwire.timing import sdf, sta

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases" / "nets" / cases.DESIGN
SPEF = FOLDER / f"{cases.DESIGN}.spef"
NETLIST = FOLDER / f"{cases.DESIGN}.v"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
CORNERS = ((1.4, 2.0), (0.7, 0.0))
NETS = list(spef.read(SPEF).nets)


def sta_name(node):
    """Our pin name (inst:pin, or a port) as OpenSTA names it."""
    instance, colon, pin = node.rpartition(":")
    return f"{instance}/{pin}" if colon else node


# the file

def test_file_in_the_extractors_form():
    text = SPEF.read_text()
    assert "*NAME_MAP" in text and "*PORTS" in text
    assert re.search(r"^\*\d+ u_core/_1\d\d_$", text, re.M)
    conn = re.findall(r"^\*I (\S+) ([IO]) (.*)$", text, re.M)
    assert conn and all(re.fullmatch(r"\*\d+:\w+", node) for node, _, _ in conn)
    assert all(re.fullmatch(r"\*D sky130_fd_sc_hd__\w+", rest) for _, _, rest in conn)
    read = spef.read(SPEF)
    assert len(read.nets) >= 5 and read.ports == cases.PORTS


@pytest.fixture(scope="module")
def generated():
    technology = cases.read_technology(kit.technology_lef())
    routed = cases.routed_nets(technology, np.random.default_rng([cases.SEED, 1]))
    return routed, {name: cases.routed_net(item) for name, item in routed.items()}


def test_file_reads_as_generated(generated):
    # the file gives six digits, as an extractor does
    _, nets = generated
    read = spef.read(SPEF).nets
    assert list(read) == list(nets)
    for name, net in nets.items():
        back = read[name]
        assert back.pins == net.pins
        for part, nodes in (("resistors", lambda item: (item.a, item.b)), ("capacitors", lambda item: (item.node,)),
                            ("couplings", lambda item: (item.node, item.other, item.net))):
            ours, theirs = getattr(back, part), getattr(net, part)
            assert [nodes(item) for item in ours] == [nodes(item) for item in theirs]
            assert [item.value for item in ours] == pytest.approx([item.value for item in theirs], rel=5e-6)


def test_capacitance_by_hand(generated):
    # facing pieces move one edge's fringe from ground to coupling, so each net keeps its area and two edges
    routed, nets = generated
    for name, item in routed.items():
        expected = sum(length * (layer.area_ff + 2 * layer.edge_ff) for length, layer in item.lengths.values())
        assert nets[name].total_capacitance == pytest.approx(expected, rel=1e-12), name
        assert min(capacitor.value for capacitor in nets[name].capacitors) > 0, name
    # the piece of net12 down to _104_'s B1 faces one piece of the long net
    length, met1 = routed["net12"].lengths["d", "u_core/_104_:B1"]
    other = routed["u_core/_0007_"].lengths["b3_4", "u_core/_104_:A1"][0]
    coupling = next(item for item in nets["net12"].couplings if item.node == "u_core/_104_:B1")
    assert coupling.other == "u_core/_104_:A1"
    assert coupling.value == pytest.approx(0.5 * min(length, other) * met1.edge_ff, rel=1e-12)


def test_netlist_read_by_yosys():
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {NETLIST}; "
                             f"hierarchy -check -top {cases.DESIGN}; stat"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Warning" not in result.stdout + result.stderr
    assert re.search(r"\b2\s+sky130_fd_sc_hd__nand2_1\b", result.stdout)


def test_far_ends_of_every_kind():
    nets = spef.read(SPEF).nets
    owners = {pin.node: net.name for net in nets.values() for pin in net.pins}
    kinds = set()
    for net in nets.values():
        for coupling in net.couplings:
            assert coupling.net != net.name and coupling.net in nets
            if coupling.other in cases.PORTS:
                kinds.add("port")
            elif coupling.other in owners:
                # an instance pin on another net's *CONN, which the text before the colon does not name
                assert owners[coupling.other] == coupling.net != coupling.other.rpartition(":")[0]
                kinds.add("instance pin")
            else:
                assert coupling.other.rpartition(":")[0] == coupling.net
                kinds.add("numbered node")
            back = next(item for item in nets[coupling.net].couplings
                        if (item.node, item.other) == (coupling.other, coupling.node))
            assert back.value == coupling.value
    assert kinds == {"port", "instance pin", "numbered node"}


def test_a_long_net_is_reduced():
    nets = spef.read(SPEF).nets
    long = [net for net in nets.values() if len(net.resistors) >= 40]
    assert long
    for net in long:
        assert not reduce.build(net, 2)[0].unreduced


@functools.lru_cache(maxsize=None)
def built(name, method):
    return reduce.build(spef.read(SPEF).nets[name], method)


@pytest.mark.parametrize("method", (2, 3))
@pytest.mark.parametrize("name", NETS)
def test_kept_moments(name, method):
    model, system = built(name, method)
    if model.unreduced:
        assert len(spef.read(SPEF).nets[name].resistors) < 40
        return
    result = proof.prove(model, system)
    assert result.passed and result.worst.ratio < 1


def test_design_read_whole_by_opensta(tmp_path):
    log = sta.run("read_spef.tcl", tmp_path, liberty=LIBERTY, netlist=NETLIST, top=cases.DESIGN, spef=SPEF,
                  nets=NETS)
    annotation = sta.annotation(log)
    assert annotation.unannotated == () and annotation.partial == ()
    assert set(sta.wire_capacitance(log)) == set(NETS)


# arwire reduce and arwire views on every net, as a user runs them

@pytest.fixture(scope="module")
def viewed(tmp_path_factory):
    """For each net: its ROM, with each sink loaded by its own cell's pin, and for each corner the files that
    arwire views wrote."""
    folder = tmp_path_factory.mktemp("routed")
    found = {}
    for index, name in enumerate(NETS):
        path = folder / f"net{index}.npz"
        method = "3" if index % 2 else "2"
        assert cli.main(["reduce", str(SPEF), "--net", name, "--method", method, "--load", "pins",
                         "-o", str(path)]) == 0
        corners = ",".join(f"{rho:g}:{kappa:g}" for rho, kappa in CORNERS)
        out = folder / f"views{index}"
        assert cli.main(["views", str(path), "--corners", corners, "--driver", "inv_1", "--slew", "40",
                         "-o", str(out)]) == 0
        files = {}
        for rho, kappa in CORNERS:
            stem = out / f"{re.sub('/', '%2F', name)}_rho{rho:g}_kappa{kappa:g}"
            files[rho, kappa] = {kind: Path(f"{stem}.{kind}") for kind in ("sdf", "full.spef", "reduced.spef",
                                                                            "rnet.spef")}
        found[name] = (rom.load(path), files)
    return found, folder


@pytest.mark.parametrize("name", NETS)
def test_every_net_gets_its_views(viewed, name):
    model, files = viewed[0][name]
    assert model.net == name
    for corner in CORNERS:
        assert all(path.is_file() for path in files[corner].values()), files[corner]
        entries = sdf.read(files[corner]["sdf"].read_text()).entries
        assert {entry.load for entry in entries} == {pin.node for pin in model.source_net().sinks}
        # the full view keeps each pin's cell (*D)
        full = spef.read(files[corner]["full.spef"]).nets[name]
        assert [pin.cell for pin in full.pins] == [pin.cell for pin in model.source_net().pins]
        assert any(pin.cell for pin in full.pins)


@pytest.mark.parametrize("kind", ["full.spef", "reduced.spef", "rnet.spef"])
@pytest.mark.parametrize("name", NETS)
def test_views_read_by_opensta_into_the_design(viewed, name, kind):
    found, folder = viewed
    model, files = found[name]
    net = model.source_net()
    for corner in CORNERS:
        written = files[corner]
        entries = sdf.read(written["sdf"].read_text()).entries
        wires = [word for entry in entries for word in (name, sta_name(entry.source), sta_name(entry.load))]
        extra = {} if kind == "full.spef" else {"sdf": written["sdf"]}
        run = folder / "sta" / f"{NETS.index(name)}-{kind}-{corner[0]:g}-{corner[1]:g}"
        # sta.run refuses a log with any warning or error
        log = sta.run("views.tcl", run, liberty=LIBERTY, netlist=NETLIST, top=cases.DESIGN,
                      spef=written[kind], wires=wires, **extra)
        read = {(wire.driver, wire.load): wire for wire in sta.wires(log)}
        assert set(read) == {(sta_name(entry.source), sta_name(entry.load)) for entry in entries}
        assert len(entries) == len(net.sinks)
        if extra:
            scale = sta.time_unit(log)
            # OpenSTA keeps a delay as a 32-bit float
            for entry in entries:
                wire = read[sta_name(entry.source), sta_name(entry.load)]
                assert wire.rise * scale == pytest.approx(entry.rise, abs=2e-6, rel=1e-6)
                assert wire.fall * scale == pytest.approx(entry.fall, abs=2e-6, rel=1e-6)


def test_views_tcl_refuses_an_arc_that_is_not_there(tmp_path):
    with pytest.raises(sta.StaError, match="Error: no pin or port u_core/_101_/Z"):
        sta.run("views.tcl", tmp_path, liberty=LIBERTY, netlist=NETLIST, top=cases.DESIGN, spef=SPEF,
                wires=["u_core/_0007_", "u_core/_101_/Y", "u_core/_101_/Z"])
    with pytest.raises(sta.StaError, match="Error: 0 wire arcs from in1 to u_core/_102_/A"):
        sta.run("views.tcl", tmp_path, liberty=LIBERTY, netlist=NETLIST, top=cases.DESIGN, spef=SPEF,
                wires=["in1", "in1", "u_core/_102_/A"])
    with pytest.raises(sta.StaError, match="ARWIRE_WIRES is not set"):
        sta.run("views.tcl", tmp_path, liberty=LIBERTY, netlist=NETLIST, top=cases.DESIGN, spef=SPEF)


def test_reduce_through_the_installed_script(tmp_path):
    script = Path(sys.executable).parent / "arwire"
    done = subprocess.run([str(script), "reduce", str(SPEF), "--net", "u_core/_0007_", "--method", "3",
                           "-o", str(tmp_path / "long.npz")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("net u_core/_0007_: ")
    bad = subprocess.run([str(script), "reduce", str(SPEF), "--net", "u_core/_0008_", "--method", "3",
                          "-o", str(tmp_path / "none.npz")], capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == ""
    assert bad.stderr.startswith(f"arwire: {SPEF} holds no net u_core/_0008_; its nets are u_core/_0007_, in1, ")
    assert bad.stderr.count("\n") == 1


def test_facing_pieces_on_two_layers_refused(monkeypatch):
    technology = cases.read_technology(kit.technology_lef())
    monkeypatch.setattr(cases, "BESIDE", ((("out1", "a", "b"), ("net12", "d", "u_core/_104_:B1")),))
    with pytest.raises(cases.CaseError, match="out1 a-b is on met2 and faces net12 d-u_core/_104_:B1 on met1"):
        cases.routed_nets(technology, np.random.default_rng(1))


# the views of a hierarchical net against netlist.stage, which writes such names as escaped identifiers

STAGED = {"u_core/_0009_": "a21oi_1", "_0031_": "nand2_1"}


def staged(viewed, name, tmp_path, kind, sdf_path=None, log=False):
    model, files = viewed[0][name]
    net = model.source_net()
    path = tmp_path / "stage.v"
    path.write_text(netlist.stage("top", net, "inv_1", STAGED[name], None))
    written = files[CORNERS[0]]
    extra = {"sdf": sdf_path} if sdf_path else {}
    driver = net.driver.node.rpartition(":")[0]
    text = sta.run("dcalc.tcl", tmp_path / kind, liberty=LIBERTY, netlist=path, top="top", spef=written[kind],
                   slew=0.04, drivers=[driver], **extra)
    return text if log else (sta.driver_delays(text), driver)


@pytest.mark.parametrize("name", STAGED)
def test_stage_netlist_takes_the_spef_views(viewed, name, tmp_path):
    found = {kind: staged(viewed, name, tmp_path, kind) for kind in ("full.spef", "reduced.spef")}
    (full, driver), (reduced, _) = found["full.spef"], found["reduced.spef"]
    for edge in ("rise", "fall"):
        assert reduced[driver, edge].delay == pytest.approx(full[driver, edge].delay, rel=0.01)


def flat_views(viewed, name, folder):
    """`arwire views --flat` of the net at the first corner, whose SDF names u_core/_103_ as one instance."""
    index = NETS.index(name)
    rho, kappa = CORNERS[0]
    assert cli.main(["views", str(viewed[1] / f"net{index}.npz"), "--rho", f"{rho:g}", "--kappa", f"{kappa:g}",
                     "--driver", "inv_1", "--slew", "40", "--flat", "-o", str(folder)]) == 0
    return folder / f"{re.sub('/', '%2F', name)}_rho{rho:g}_kappa{kappa:g}.sdf"


def test_flat_sdf_escapes_the_divider(viewed, tmp_path):
    # netlist.stage writes u_core/_103_ as one escaped name, as a flattened netlist does, where the SDF of the
    # design's own netlist keeps the hierarchy
    name = "u_core/_0009_"
    flat = flat_views(viewed, name, tmp_path / "flat").read_text()
    hierarchical = viewed[0][name][1][CORNERS[0]]["sdf"].read_text()
    assert "(INTERCONNECT u_core\\/_103_/Y u_core\\/_104_/A2 " in flat
    assert "(INTERCONNECT u_core/_103_/Y u_core/_104_/A2 " in hierarchical
    assert "// each instance path is one escaped name, for a flat netlist" in flat
    assert "escaped name" not in hierarchical


@pytest.mark.parametrize("name", ["u_core/_0009_", "_0031_"])
def test_stage_netlist_takes_the_sdf(viewed, name, tmp_path):
    # sta.run refuses a log with any warning, such as a pin of the SDF not found in the netlist
    sdf_path = flat_views(viewed, name, tmp_path / "flat")
    log = staged(viewed, name, tmp_path, "reduced.spef", sdf_path=sdf_path, log=True)
    entries = sdf.read(sdf_path.read_text()).entries
    read = {(wire.driver, wire.load): wire for wire in sta.wires(log)}
    assert len(read) == len(entries) == len(viewed[0][name][0].source_net().sinks)
    scale = sta.time_unit(log)
    for entry in entries:
        # the flat SDF reads back with the divider escaped inside the instance name
        wire = read[tuple(sta_name(pin.replace("\\/", "/")) for pin in (entry.source, entry.load))]
        assert wire.rise * scale == pytest.approx(entry.rise, abs=2e-6, rel=1e-6)
        assert wire.fall * scale == pytest.approx(entry.fall, abs=2e-6, rel=1e-6)
