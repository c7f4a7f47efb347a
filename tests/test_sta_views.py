"""OpenSTA's report_dcalc driver delays with the full, reduced and *R_NET views that `arwire views` writes for
three case nets, and the SDF wire delays it reads back."""

import dataclasses
import functools
import re
from pathlib import Path

import pytest

from arwire.cells import liberty
from arwire.nets import mna, netlist, spef
from arwire.nets.net import Capacitor, Net
from arwire.reduction import corner, reduce, rom
from arwire.reduction.corner import PiModel
from arwire.timing import sdf, sta, views as arwire_views

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
DRIVER = "sky130_fd_sc_hd__inv_1"
LOAD = "sky130_fd_sc_hd__nand2_1"
SLEW = 40.0  # ps
CORNERS = ((1.0, 1.0), (1.4, 2.0))
CASES = [(name, at) for name in ("ladder_200", "tree_05", "mesh_300") for at in CORNERS]
TOLERANCE = 0.01


def label(name, at):
    return f"{name}-{at[0]:g}-{at[1]:g}"


@functools.lru_cache(maxsize=None)
def case(name):
    net = spef.read(NETS / f"{name}.spef").nets[name]
    load = liberty.pin_capacitance(LIBERTY, LOAD, "A")
    loads = {pin.node: load for pin in net.sinks}
    rom, _ = reduce.build(net, 2, loads=loads)
    return net, loads, rom


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """For (net, corner): the SDF entries `arwire views` wrote and, per view, OpenSTA's driver delays and log."""
    found = {}

    def run(name, at):
        if (name, at) in found:
            return found[name, at]
        folder = tmp_path_factory.mktemp(name)
        net, loads, rom = case(name)
        results, _ = arwire_views.write(rom, CORNERS, DRIVER, SLEW, LIBERTY, folder / "views",
                                        "tests/test_sta_views.py")
        path = folder / "stage.v"
        path.write_text(netlist.stage(name, net, DRIVER, LOAD))
        for result in results:
            written, full, reduced, rnet = result.files
            entries = sdf.read(written.read_text()).entries
            files = {"full": (full, None), "reduced": (reduced, written), "rnet": (rnet, written)}
            record = {"sdf": entries, "driver": net.driver.node.split(":")[0],
                      "files": {"full": full, "reduced": reduced}}
            for kind, (parasitics, delays) in files.items():
                extra = {"sdf": delays} if delays else {}
                # our Liberty's time unit is 1ns
                log = sta.run("dcalc.tcl", folder / f"{label(name, result.corner)}-{kind}", liberty=LIBERTY,
                              netlist=path, top=name, spef=parasitics, slew=SLEW / 1000,
                              drivers=[record["driver"]], **extra)
                record[kind] = (sta.driver_delays(log), log)
            found[name, result.corner] = record
        return found[name, at]

    return run


def delay(views, name, at, kind, edge):
    result = views(name, at)
    return result[kind][0][result["driver"], edge].delay


# figures measured here with sta/dcalc.tcl, inv_1 at a 40 ps input slew: OpenSTA's driver delay in ps with
# the full *D_NET, then with our reduced *D_NET, or with our *R_NET on a falling output
LOOPS = {
    (1.0, 1.0): "at (1, 1) its pi model of the full net is C2 147.2 fF, Rpi 2.573 kOhm, C1 784.9 fF against "
                "18.81 fF, 0.0344 kOhm, 913.3 fF from a dense solve of the same net, and inv_1's driver delay "
                "is 1496.0 ps falling and 3790.3 ps rising against 2987.2 ps and 5131.2 ps with our reduced *D_NET",
    (1.4, 2.0): "at (1.4, 2) its pi model of the full net is C2 161.6 fF, Rpi 3.589 kOhm, C1 796.5 fF against "
                "21.24 fF, 0.0479 kOhm, 936.8 fF from a dense solve of the same net, and inv_1's driver delay "
                "is 1210.0 ps falling and 3397.3 ps rising against 3059.2 ps and 5264.4 ps with our reduced *D_NET",
}
RNET_FALL = {
    ("ladder_200", (1.0, 1.0)): (276.9, 25.3),
    ("ladder_200", (1.4, 2.0)): (369.8, 25.3),
    ("tree_05", (1.0, 1.0)): (362.5, 55.3),
    ("tree_05", (1.4, 2.0)): (414.8, 55.3),
    ("mesh_300", (1.0, 1.0)): (1496.0, 62.2),
    ("mesh_300", (1.4, 2.0)): (1210.0, 62.2),
}


def loop_miss(at):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "tool: OpenSTA 3.1.0 leaves out each resistor that closes a loop when it reduces a *D_NET to a pi model, "
        "so on mesh_300 " + LOOPS[at] + "; listed as project:opensta-loops"))


def rnet_miss(name, at):
    full, found = RNET_FALL[name, at]
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "tool: OpenSTA 3.1.0 stores an *R_NET's pi model under the rise transition only, so a falling output "
        f"sees the pin capacitance alone: on {name} at ({at[0]:g}, {at[1]:g}) inv_1's falling driver delay is "
        f"{found:.1f} ps with the *R_NET against {full:.1f} ps with the full *D_NET "
        f"({(found - full) / full:+.1%}), with no warning; listed as project:opensta-rnet-fall"))


def params(edges=(None,), fall_miss=False):
    result = []
    for name, at in CASES:
        for edge in edges:
            marks = [loop_miss(at)] if name == "mesh_300" else []
            if fall_miss:
                marks = [rnet_miss(name, at)]
            values = (name, at) if edge is None else (name, at, edge)
            result.append(pytest.param(*values, marks=marks, id=label(name, at) + (f"-{edge}" if edge else "")))
    return result


@pytest.mark.parametrize("name, at, edge", params(("rise", "fall")))
def test_reduced_as_full(views, name, at, edge):
    full = delay(views, name, at, "full", edge)
    reduced = delay(views, name, at, "reduced", edge)
    share = abs(reduced - full) / (TOLERANCE * abs(full))
    assert share <= 1, (f"MISS report_dcalc driver delay: {name} at ({at[0]:g}, {at[1]:g}), {edge}: {reduced:.3f} ps "
                        f"with the reduced *D_NET against {full:.3f} ps with the full *D_NET, {share:.3g} of the "
                        f"{TOLERANCE:.0%} bound")


@pytest.mark.parametrize("name, at", params())
def test_rnet_rise_as_full(views, name, at):
    full = delay(views, name, at, "full", "rise")
    assert delay(views, name, at, "rnet", "rise") == pytest.approx(full, rel=TOLERANCE)


@pytest.mark.parametrize("name, at", params(fall_miss=True))
def test_rnet_fall_as_full(views, name, at):
    full = delay(views, name, at, "full", "fall")
    assert delay(views, name, at, "rnet", "fall") == pytest.approx(full, rel=TOLERANCE)


@pytest.mark.parametrize("kind", ["reduced", "rnet"])
@pytest.mark.parametrize("name, at", [pytest.param(name, at, id=label(name, at)) for name, at in CASES])
def test_sdf_read_back(views, name, at, kind):
    result = views(name, at)
    log = result[kind][1]
    scale = sta.time_unit(log)
    found = {wire.load: wire for wire in sta.wires(log)}
    written = {entry.load.replace(":", "/"): entry for entry in result["sdf"]}
    assert set(found) == set(written)
    # OpenSTA keeps a delay as a 32-bit float
    for load, entry in written.items():
        assert found[load].rise * scale == pytest.approx(entry.rise, abs=2e-6, rel=1e-6)
        assert found[load].fall * scale == pytest.approx(entry.fall, abs=2e-6, rel=1e-6)


def test_slew_given_in_liberty_unit(views):
    # a slew given in the wrong unit would show here as the input port's transition
    result = views("ladder_200", CORNERS[0])
    assert sta.time_unit(result["full"][1]) == 1000.0
    transitions = [float(value) for value in re.findall(r"input_net_transition = (\S+)", result["full"][1])]
    assert transitions and transitions == [pytest.approx(0.04, rel=1e-6)] * len(transitions)


# The full *D_NET wrote each coupling to another net as a coupling to the aggressor's node until couplings to
# other nets' instance pins came up, and it grounds them now. OpenSTA grounds them as well when it reduces the
# net, so its driver delays must not move.

def coupled_corner_net(net, rho, kappa, loads):
    """The net at (rho, kappa) in the earlier form, with couplings to other nets kept and times kappa."""
    pins = tuple(pin if pin.drives else dataclasses.replace(pin, load=0.0) for pin in net.pins)
    resistors = tuple(dataclasses.replace(resistor, value=resistor.value * rho) for resistor in net.resistors)
    pin_loads = tuple(Capacitor(f"{node} load", node, value) for node, value in loads.items())
    couplings = tuple(coupling if coupling.net == net.name else
                      dataclasses.replace(coupling, value=coupling.value * kappa) for coupling in net.couplings)
    return Net(net.name, pins, resistors, net.capacitors + pin_loads, couplings).check()


@pytest.mark.parametrize("name, at", [pytest.param(name, at, id=label(name, at))
                                      for name in ("ladder_near", "tree_05") for at in CORNERS])
def test_grounded_couplings_leave_driver_delays(name, at, tmp_path):
    net, loads, _ = case(name)
    path = tmp_path / "stage.v"
    path.write_text(netlist.stage(name, net, DRIVER, LOAD))
    found = {}
    for form, written in (("grounded", spef.corner_net(net, *at, loads)), ("coupled", coupled_corner_net(net, *at, loads))):
        assert form == "coupled" or not written.aggressors
        parasitics = spef.write(tmp_path / f"{form}.spef", [written], name, pin_caps=True)
        log = sta.run("dcalc.tcl", tmp_path / form, liberty=LIBERTY, netlist=path, top=name, spef=parasitics,
                      slew=SLEW / 1000, drivers=[net.driver.node.split(":")[0]])
        found[form] = sta.driver_delays(log)
    assert set(found["grounded"]) == set(found["coupled"]) and len(found["coupled"]) == 2
    for key, coupled in found["coupled"].items():
        assert found["grounded"][key].delay == pytest.approx(coupled.delay, rel=1e-6, abs=0)
        assert found["grounded"][key].slew == pytest.approx(coupled.slew, rel=1e-6, abs=0)


# the dcalc.tcl script

def test_dcalc_without_inputs_refused(tmp_path):
    with pytest.raises(sta.StaError, match="ARWIRE_NETLIST is not set"):
        sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY)
    with pytest.raises(sta.StaError, match="ARWIRE_SLEW is not set"):
        sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist="top.v", top="top", spef="top.spef", drivers="d")


def test_dcalc_drivers_with_side_inputs(tmp_path):
    items = [(case(name)[0], driver, LOAD, "A") for name, driver in (("ladder_200", "nand2_1"), ("tree_05", "a21oi_1"))]
    path = tmp_path / "top.v"
    path.write_text(netlist.stages("top", items))
    nets = [spef.corner_net(net, 1.0, 1.0, case(net.name)[1]) for net, *_ in items]
    log = sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top",
                  spef=spef.write(tmp_path / "top.spef", nets, "top"), slew=SLEW / 1000,
                  drivers=["ladder_200_drv", "tree_05_drv"])
    found = sta.driver_delays(log)
    assert set(found) == {(driver, edge) for driver in ("ladder_200_drv", "tree_05_drv") for edge in ("rise", "fall")}
    assert "A1 ^ -> Y v" in log


def test_dcalc_driver_not_on_input_refused(tmp_path):
    net = case("ladder_200")[0]
    path = tmp_path / "top.v"
    path.write_text(netlist.stage("top", net, DRIVER, LOAD))
    with pytest.raises(sta.StaError, match="Error: driver ladder_200_ld1 needs one input on port in"):
        sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist=path, top="top", spef=NETS / "ladder_200.spef",
                slew=0.04, drivers="ladder_200_ld1")


# the report_dcalc parser

UNITS = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"
PI = "Pi model C2=0.01 Rpi=0.4 C1=0.07, Ceff=0.08"


def section(instance, *arcs):
    """Arcs as (edge, delay, slew) or (edge, delay, slew, Pi model line or None)."""
    lines = [f"dcalc {instance} {instance}/A {instance}/Y", "Library: lib", "Cell: inv", "Arc sense: negative_unate"]
    for edge, delay, slew, *pi in arcs:
        pi = pi[0] if pi else PI
        lines += [f"A {'v' if edge == 'rise' else '^'} -> Y {'^' if edge == 'rise' else 'v'}"]
        lines += [pi] if pi else []
        lines += ["------- input_net_transition = 0.04", "Table value = 0.2", "PVT scale factor = 1.0",
                  f"Delay = {delay}", "", f"Slew = {slew}", f"Driver waveform slew = {slew}", "", "........"]
    return "\n".join(lines + [f"end dcalc {instance}"]) + "\n"


# d2 has its near capacitance above its far one, so a swapped pair shows
D2_PI = "Pi model C2=0.09 Rpi=1.5 C1=0.02, Ceff=0.1"
LOG = UNITS + section("d1", ("fall", "0.276852", "0.381907"), ("rise", "0.483332", "0.708661")) + \
    section("d2", ("rise", "0.1", "0.2", D2_PI), ("fall", "0.3", "0.4", D2_PI))


def pi_model(c_near, r, c_far):
    return PiModel(pytest.approx(c_near), pytest.approx(r), pytest.approx(c_far))


def test_driver_delays_parsed():
    found = sta.driver_delays(LOG)
    assert set(found) == {("d1", "rise"), ("d1", "fall"), ("d2", "rise"), ("d2", "fall")}
    assert found["d1", "fall"].delay == pytest.approx(276.852)
    assert found["d1", "rise"].slew == pytest.approx(708.661)
    assert found["d1", "rise"].pi == pi_model(10.0, 0.4, 70.0)
    assert found["d2", "fall"] == sta.DriverDelay(pytest.approx(300.0), pytest.approx(400.0), pi_model(90.0, 1.5, 20.0))


def test_driver_delays_in_ps_unit():
    found = sta.driver_delays(LOG.replace("time 1ns", "time 1ps"))
    assert found["d1", "fall"].delay == pytest.approx(0.276852)


@pytest.mark.parametrize("units, pi", [
    ("capacitance 1fF", (0.01, 0.4, 0.07)),
    ("capacitance 1pF", (10.0, 0.4, 70.0)),
    ("capacitance 10fF", (0.1, 0.4, 0.7)),
    ("resistance 1ohm", (10.0, 0.4e-3, 70.0)),
])
def test_pi_model_in_the_log_units(units, pi):
    quantity = units.split()[0]
    text = re.sub(rf"(?m)^ {quantity} \S+$", f" {units}", LOG)
    assert units in text
    assert sta.driver_delays(text)["d1", "rise"].pi == pi_model(*pi)


def test_arc_without_pi_model():
    # what OpenSTA prints for an *R_NET's falling output
    text = UNITS + section("d", ("rise", "0.1", "0.2"), ("fall", "0.3", "0.4", None))
    found = sta.driver_delays(text)
    assert found["d", "fall"].pi is None
    assert found["d", "fall"].delay == pytest.approx(300.0)
    assert found["d", "rise"].pi == pi_model(10.0, 0.4, 70.0)


@pytest.mark.parametrize("value, scale", [("1e-3ns", 1.0), ("0.5ns", 500.0), ("10ps", 10.0), ("1s", 1e12)])
def test_time_unit_scaled(value, scale):
    assert sta.time_unit(f" time {value}\n") == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("first, second", [("0.1", "0.2"), ("0.2", "0.1")])
def test_two_arcs_to_one_edge_refused(first, second):
    text = UNITS + section("d", ("rise", first, "0.1"), ("fall", "0.3", "0.4"), ("rise", second, "0.1"))
    with pytest.raises(sta.StaError, match="driver d rise: report_dcalc gives two arcs to this edge"):
        sta.driver_delays(text)


@pytest.mark.parametrize("text, message", [
    (LOG.replace(UNITS, ""), "no time unit"),
    (LOG.replace("time 1ns", "time 1 ns"), "no time unit"),
    (LOG.replace("time 1ns", "time 1hs"), "time unit '1hs'"),
    (LOG.replace("time 1ns", "time 0ns"), "time unit '0ns'"),
    (LOG.replace(" capacitance 1pF\n", ""), "no capacitance unit"),
    (LOG.replace("capacitance 1pF", "capacitance 1pf"), "capacitance unit '1pf'"),
    (LOG.replace("capacitance 1pF", "capacitance 1ps"), "capacitance unit '1ps'"),
    (LOG.replace(" resistance 1kohm\n", ""), "no resistance unit"),
    (LOG.replace("resistance 1kohm", "resistance 1kOhm"), "resistance unit '1kOhm'"),
    (UNITS, "no dcalc section"),
    (LOG.replace("end dcalc d1\n", ""), "driver d1: report_dcalc section does not end"),
    (LOG.replace("end dcalc d2\n", ""), "driver d2: report_dcalc section does not end"),
    (LOG.replace("Delay = 0.3\n", ""), "driver d2 fall: no Delay line"),
    (LOG.replace("Driver waveform slew = 0.2\n", ""), "driver d2 rise: no Driver waveform slew line"),
    (LOG.replace("Delay = 0.276852", "Delay = lots"), "driver d1 fall: garbled Delay line"),
    (LOG.replace("Driver waveform slew = 0.4", "Driver waveform slew = nan"), "driver d2 fall: garbled Driver"),
    (LOG.replace("Delay = 0.1\n", "Delay = 0.1\nDelay = 0.1\n"), "driver d2 rise: two Delay lines"),
    (UNITS + section("d", ("rise", "0.1", "0.2")), "driver d: report_dcalc gives no fall arc"),
    (UNITS + section("d"), "driver d: report_dcalc gives no arc"),
    (LOG.replace("dcalc d2 d2/A d2/Y", "dcalc d2"), "garbled dcalc line"),
])
def test_garbled_dcalc_refused(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.driver_delays(text)


@pytest.mark.parametrize("line", [
    "Pi model C2=0.09 Rpi=x C1=0.02, Ceff=0.1",
    "Pi model C2=0.09 Rpi=1.5 C1=inf, Ceff=0.1",
    "Pi model C2=0.09 Rpi=1.5 C1=0.02, Ceff=nan",
    "Pi model C2=0.09 C1=0.02, Ceff=0.1",
    "Pi model C2=0.09 Rpi=1.5 C1=0.02",
    "Pi model C1=0.02 Rpi=1.5 C2=0.09, Ceff=0.1",
    "Pi model",
])
def test_garbled_pi_model_refused(line):
    text = UNITS + section("d", ("rise", "0.1", "0.2"), ("fall", "0.3", "0.4", line))
    with pytest.raises(sta.StaError, match="driver d fall: garbled Pi model line"):
        sta.driver_delays(text)


def test_two_pi_models_refused():
    text = UNITS + section("d", ("rise", "0.1", "0.2"), ("fall", "0.3", "0.4", PI + "\n" + D2_PI))
    with pytest.raises(sta.StaError, match="driver d fall: two Pi model lines"):
        sta.driver_delays(text)


# Where OpenSTA's own reduction of the full *D_NET fails (the mesh), this stands in for it: the full
# *D_NET that arwire views wrote, stamped by us, must have the pi model of the reduced one within the
# same 1%. tests/test_spef_views.py checks that OpenSTA reads the reduced one's pi model as written.
@pytest.mark.parametrize("name, at", [pytest.param(name, at, id=label(name, at)) for name, at in CASES])
def test_reduced_pi_as_full_net_stamped(views, name, at):
    record = views(name, at)
    full = spef.read(record["files"]["full"]).nets[name]
    system = mna.expand(mna.assemble(full))
    ours = corner.build(rom.full_corner(system, 1.0, 1.0, exact=True, net=name)).pi
    reduced = spef.read(record["files"]["reduced"]).nets[name]
    theirs = corner.build(rom.full_corner(mna.expand(mna.assemble(reduced)), 1.0, 1.0, exact=True, net=name)).pi
    assert (theirs.c_near, theirs.r, theirs.c_far) == pytest.approx((ours.c_near, ours.r, ours.c_far), rel=TOLERANCE)
