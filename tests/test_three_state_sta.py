"""ebufn_1 as OpenSTA times it from our Liberty, against ngspice on our netlist with a linear capacitor on Z.

OpenSTA adds the capacitance of every pin on a net to the net's load, the driving Z among them, and looks
the tables up at that total. Each arc is checked at one point, and a two-stage path through the buffer
with no wire, so that the tables are judged at the load OpenSTA gives them.
"""

import re
from pathlib import Path

import pytest

from arwire import kit
from arwire.cells import characterize
from arwire.cells import liberty as cell_liberty
from arwire.cells.cells import cell, instance
from arwire.cells.characterize import allowed_error, seconds
from arwire.cells.run import Run, execute
from arwire.nets import netlist
from arwire.nets.net import Capacitor, Net, Pin, Resistor
from arwire.reduction import reduce
from arwire.timing import delaycalc, paths, sta, views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUFFER, INVERTER = cell("ebufn_1"), cell("inv_1")
CORNERS = ("tt_025C_1v80", "ff_n40C_1v95")

SLEW_PS = 100.0
LOAD_FF = 2.0
START_PS = 20.0
SETTLE_PS = 1500.0  # after each edge, many times the stage's time constant at 2 fF
STEP_PS = 0.1

ARC_LINE = re.compile(r"(\S+) ([\^v]) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)")
OUTPUT_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall"}  # the disable arcs' 0Z and 1Z are not read


def liberty(corner):
    return ROOT / "lib" / f"arwire_sky130_{corner}.lib"


def ramp_ps(header):
    return SLEW_PS * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise)


# OpenSTA

def opensta(folder, corner, top, load_ff, arcs, path=False):
    variables = {"liberty": liberty(corner), "netlist": CASES / "three_state.v", "top": top,
                 "slew": SLEW_PS / 1000, "load": load_ff / 1000, "arcs": arcs}
    if path:
        variables["path"] = 1
    return sta.run(CASES / "three_state.tcl", folder, **variables)


def dcalc(log, start, end):
    """{output edge: (delay, slew)} in ps of the report_dcalc section of one arc."""
    scale = sta.time_unit(log)
    lines = log.splitlines()
    body = lines[lines.index(f"dcalc {start} {end}") + 1:lines.index(f"end dcalc {start} {end}")]
    heads = [k for k, line in enumerate(body) if ARC_LINE.fullmatch(line.strip())]
    assert heads, f"no arc in the report_dcalc of {start} to {end}"
    found = {}
    for k, head in enumerate(heads):
        to = ARC_LINE.fullmatch(body[head].strip()).group(4)
        if to not in OUTPUT_EDGES:
            continue
        edge = OUTPUT_EDGES[to]
        assert edge not in found, f"two {edge} arcs in the report_dcalc of {start} to {end}"
        stop = heads[k + 1] if k + 1 < len(heads) else len(body)
        delay, slew, _ = sta.dcalc_arc(body[head + 1:stop], f"{start} to {end} {edge}")
        found[edge] = (delay * scale, slew * scale)
    return found


# ngspice, with ngspice's own meas

def deck(corner, models, title, sources, elements, stop_ps, meas):
    vdd = kit.corner(corner).vdd
    lines = [f"* {title}, corner {corner}", f'.include "{models}"', f'.include "{BUFFER.netlist}"',
             f'.include "{INVERTER.netlist}"', f"vvdd vdd 0 {vdd:g}", *sources, *elements,
             f".tran {seconds(STEP_PS)} {seconds(stop_ps)} 0 {seconds(STEP_PS)}",
             ".control", "set num_threads=1", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_meas(name, header, vdd, node, edge, after_ps, input_node, input_edge):
    """meas lines of one output edge after `after_ps`: its delay from the input's threshold and its slew."""
    output_level = getattr(header, f"delay_{edge}") * vdd
    input_level = getattr(header, f"input_{input_edge}") * vdd
    lower, upper = getattr(header, f"slew_lower_{edge}") * vdd, getattr(header, f"slew_upper_{edge}") * vdd
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    after = f"td={seconds(after_ps)}"
    return [f"meas tran {name}_in when v({input_node})={input_level:g} {input_edge}=1 {after}",
            f"meas tran {name}_out when v({node})={output_level:g} {edge}=1 {after}",
            f"meas tran {name}_first when v({node})={first:g} {edge}=1 {after}",
            f"meas tran {name}_last when v({node})={last:g} {edge}=1 {after}",
            f"let {name}_delay = {name}_out - {name}_in",
            f"let {name}_slew = ({name}_last - {name}_first) / {header.slew_derate:g}",
            f"print {name}_delay {name}_slew"]


def measured(folder, name):
    text = (folder / "run.log").read_text() + (folder / "stdout.txt").read_text()
    values = []
    for quantity in ("delay", "slew"):
        found = re.findall(rf"^\s*{name}_{quantity}\s*=\s*(\S+)", text, re.M)
        assert len(found) == 1, f"{name}_{quantity} printed as {found} in {folder}"
        values.append(float(found[0]) * 1e12)
    return tuple(values)


def pulse(vdd, ramp, width):
    return (f"pulse(0 {vdd:g} {seconds(START_PS)} {seconds(ramp)} {seconds(ramp)} {seconds(width)} "
            f"{seconds(10 * (START_PS + 2 * ramp + 2 * width))})")


def buffer_line(a, te_b, z):
    return instance(BUFFER, {"A": a, "TE_B": te_b, "Z": z}, "xbuf")


def simulate_a_to_z(folder, corner, models):
    """Both edges of A to Z with TE_B low and LOAD_FF on Z."""
    header, vdd = kit.read_header(corner), kit.corner(corner).vdd
    ramp = ramp_ps(header)
    width = ramp + SETTLE_PS
    second = START_PS + ramp + width
    meas = (edge_meas("rise", header, vdd, "z", "rise", 0.0, "a", "rise")
            + edge_meas("fall", header, vdd, "z", "fall", second, "a", "fall"))
    sources = [f"va a 0 {pulse(vdd, ramp, width)}", "vte te_b 0 0"]
    text = deck(corner, models, "ebufn_1 A to Z with a linear load", sources,
                [buffer_line("a", "te_b", "z"), f"cz z 0 {LOAD_FF:g}f"], second + ramp + SETTLE_PS, meas)
    folder = execute(Run(folder, text, []))
    return {edge: measured(folder, edge) for edge in ("rise", "fall")}


def simulate_enable(folder, corner, models, a):
    """The enabling edge of TE_B with A at `a`, after Z was held at the other rail as the documents define it.

    TE_B rises and turns the stage off, a conductance then holds Z at the other rail for the documents'
    hold, and it lets go as TE_B's falling edge starts.
    """
    header, vdd = kit.read_header(corner), kit.corner(corner).vdd
    ramp = ramp_ps(header)
    hold = characterize.HOLD_PS + 2 * characterize.HOLD_EDGE_PS
    width = ramp + SETTLE_PS + hold
    second = START_PS + ramp + width
    on = second - hold
    edge = "rise" if a else "fall"
    other = 0.0 if a else vdd
    holding = (f"vhold hold 0 pulse(0 {characterize.HOLD_SIEMENS:g} {seconds(on)} "
               f"{seconds(characterize.HOLD_EDGE_PS)} {seconds(characterize.HOLD_EDGE_PS)} "
               f"{seconds(characterize.HOLD_PS)} {seconds(10 * second)})")
    text = deck(corner, models, f"ebufn_1 enabled with A at {a}", [f"vte te_b 0 {pulse(vdd, ramp, width)}",
                                                                   f"va a 0 {vdd * a:g}", holding],
                [buffer_line("a", "te_b", "z"), f"cz z 0 {LOAD_FF:g}f", f"bhold z 0 i=v(hold)*(v(z)-{other:g})"],
                second + ramp + SETTLE_PS, edge_meas(edge, header, vdd, "z", edge, second, "te_b", "fall"))
    return {edge: measured(execute(Run(folder, text, [])), edge)}


def simulate_chain(folder, corner, models):
    """The delay from in to the last inv_1's input for both edges at in, as `chain` in three_state.v."""
    header, vdd = kit.read_header(corner), kit.corner(corner).vdd
    ramp = ramp_ps(header)
    width = ramp + SETTLE_PS
    second = START_PS + ramp + width
    elements = [instance(INVERTER, {"A": "in", "Y": "n1"}, "xu1"), buffer_line("n1", "0", "z"),
                instance(INVERTER, {"A": "z", "Y": "out"}, "xu3")]
    meas = (edge_meas("rise", header, vdd, "z", "fall", 0.0, "in", "rise")
            + edge_meas("fall", header, vdd, "z", "rise", second, "in", "fall"))
    text = deck(corner, models, "inv_1, ebufn_1 and inv_1 with no wires", [f"vin in 0 {pulse(vdd, ramp, width)}"],
                elements, second + ramp + SETTLE_PS, meas)
    folder = execute(Run(folder, text, []))
    return {edge: measured(folder, edge)[0] for edge in ("rise", "fall")}


def misses(opensta_figures, ngspice_figures, what):
    lines = []
    for edge, (delay, slew) in ngspice_figures.items():
        for quantity, table, simulated in (("delay", opensta_figures[edge][0], delay),
                                           ("slew", opensta_figures[edge][1], slew)):
            ratio = abs(table - simulated) / allowed_error(simulated)
            print(f"{what} {edge} {quantity}: OpenSTA {table:.2f} ps, ngspice {simulated:.2f} ps, "
                  f"{100 * (table / simulated - 1):+.1f}%, {ratio:.2f} of the bound")
            if ratio > 1:
                lines.append(f"{what} {edge} {quantity} {table:.2f} ps against {simulated:.2f} ps")
    return lines


@pytest.fixture(scope="module", params=CORNERS)
def corner(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return request.param, folder, kit.write_model_header(request.param, folder / "models")


def test_a_to_z_at_two_femtofarads(corner):
    name, folder, models = corner
    log = opensta(folder / "sta", name, "buffer", LOAD_FF, ["u1/A", "u1/Z"])
    found = misses(dcalc(log, "u1/A", "u1/Z"), simulate_a_to_z(folder / "a_to_z", name, models), f"{name} A to Z")
    assert not found, "; ".join(found)


@pytest.mark.parametrize("a", [1, 0], ids=["z_to_1", "z_to_0"])
def test_enable_at_two_femtofarads(corner, a):
    name, folder, models = corner
    log = opensta(folder / f"sta_enable{a}", name, "buffer", LOAD_FF, ["u1/TE_B", "u1/Z"])
    simulated = simulate_enable(folder / f"enable{a}", name, models, a)
    edge = next(iter(simulated))
    found = misses({edge: dcalc(log, "u1/TE_B", "u1/Z")[edge]}, simulated, f"{name} enable")
    assert not found, "; ".join(found)


def test_path_through_the_buffer(corner):
    name, folder, models = corner
    log = opensta(folder / "sta_chain", name, "chain", 0.0, ["u2/A", "u2/Z"], path=True)
    simulated = simulate_chain(folder / "chain", name, models)
    found = []
    for edge, wanted in (("rise", "fall"), ("fall", "rise")):
        lines = paths.path_lines(log, edge)
        delay = paths.at_pin(lines, "u3/A", edge, wanted).time - lines["in"].time
        error = 100 * (delay / simulated[edge] - 1)
        print(f"{name} path, {edge} at in: OpenSTA {delay:.2f} ps, ngspice {simulated[edge]:.2f} ps, {error:+.1f}%")
        if abs(error) > paths.PATH_PCT:
            found.append(f"{edge} at in {delay:.2f} ps against {simulated[edge]:.2f} ps ({error:+.1f}%)")
    assert not found, "; ".join(found)


# The views of a net that ebufn_1 drives carry Z's own capacitance at the driver pin, since OpenSTA adds no pin
# capacitance to a SPEF read with -pin_cap_included. OpenSTA then looks the tables up at the load they count,
# and its driver delay with the reduced *D_NET agrees with the views' own ngspice run of the buffer.

LOAD_CELL = "sky130_fd_sc_hd__nand2_1"


def driven_net():
    """Three 100 Ohm segments with 0.5 fF at each inner node, from ebufn_1's Z to one nand2_1 A pin."""
    pins = (Pin("u1:Z", "O"), Pin("ld1:A", "I"))
    resistors = (Resistor("1", "u1:Z", "w:1", 0.1), Resistor("2", "w:1", "w:2", 0.1),
                 Resistor("3", "w:2", "ld1:A", 0.1))
    capacitors = (Capacitor("1", "w:1", 0.5), Capacitor("2", "w:2", 0.5))
    return Net("w", pins, resistors, capacitors).check()


def test_views_of_a_net_the_buffer_drives(tmp_path):
    lib = liberty("tt_025C_1v80")
    net = driven_net()
    rom, _ = reduce.build(net, 2, loads={"ld1:A": cell_liberty.pin_capacitance(lib, LOAD_CELL, "A")})
    [result], _ = views.write(rom, [(1.0, 1.0)], "ebufn_1", SLEW_PS, lib, tmp_path / "views",
                              "tests/test_three_state_sta.py")
    own = max(delaycalc.tables(lib, "ebufn_1").own_capacitance)
    design = tmp_path / "stage.v"
    design.write_text(netlist.stage("w", net, BUFFER.name, LOAD_CELL))
    _, _, reduced, _ = result.files
    log = sta.run("dcalc.tcl", tmp_path / "sta", liberty=lib, netlist=design, top="w", spef=reduced,
                  slew=SLEW_PS / 1000, drivers=["u1"])
    found = sta.driver_delays(log)
    lines = []
    for edge in ("rise", "fall"):
        simulated = result.simulated[edge].driver_delay
        for what, value in (("OpenSTA", found["u1", edge].delay), ("estimate", getattr(result.estimated, edge).delay)):
            ratio = abs(value - simulated) / allowed_error(simulated)
            print(f"views of w, {edge}: {what} driver delay {value:.2f} ps, ngspice {simulated:.2f} ps, "
                  f"{ratio:.2f} of the bound")
            if ratio > 1:
                lines.append(f"{what} {edge} {value:.2f} ps against {simulated:.2f} ps")
        pi = found["u1", edge].pi
        if pi is None or abs(pi.c_near - (result.model.pi.c_near + own)) > 1e-4 * own:
            lines.append(f"OpenSTA's pi model {pi} on the {edge} edge, where c_near and Z make "
                         f"{result.model.pi.c_near + own:.6g} fF")
    assert not lines, "; ".join(lines)
