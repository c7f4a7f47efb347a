"""Our delays and pin capacitances against second, independent simulations."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from arwire.cells import cells, liberty
from arwire.cells.cells import Cell, instance
from arwire.cells.characterize import QUANTITIES, Characterizer, farads, nodes, seconds, side_sources, timing
from arwire.cells.run import Run, execute, render

CASES = Path(__file__).resolve().parent / "cases"
LIB = Path(__file__).resolve().parent.parent / "lib" / "arwire_sky130_tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
INVERTER = cells.cell("inv_1")
BUFFER = cells.cell("ebufn_1")

AC_FREQUENCY = 1e3
AC_AMPLITUDE = 1.0
BIAS_POINTS = 91

OFF_SHARE = 0.1
DISABLE_START_PS = 20.0
DISABLE_SETTLE_PS = 500.0


def measured_ps(folder, name):
    text = (folder / "run.log").read_text() + (folder / "stdout.txt").read_text()
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{name} printed as {found}"
    return float(found[0]) * 1e12


def meas_deck(characterizer, slew, load, step):
    """The .meas deck of one inv_1 point; the input rises first, so the first output edge falls."""
    header, vdd = characterizer.header, characterizer.corner.vdd
    times = timing(header, slew, load)
    return render(CASES / "point_meas.sp", {
        "cell": INVERTER.name, "related": "A", "output": "Y", "state": "none", "corner": CORNER,
        "models": characterizer.models, "netlist": INVERTER.netlist, "vdd": f"{vdd:g}",
        "start": seconds(times.start), "rise_ramp": seconds(times.rise_ramp),
        "fall_ramp": seconds(times.fall_ramp), "width": seconds(times.width), "period": seconds(2 * times.stop),
        "side": "", "instance": instance(INVERTER, nodes("A", "Y", ())), "load": farads(load),
        "step": seconds(step), "stop": seconds(times.stop), "maximum_step": seconds(step),
        "in_rise": header.input_rise * vdd, "out_first": header.delay_fall * vdd, "first_edge": "fall",
        "in_fall": header.input_fall * vdd, "out_second": header.delay_rise * vdd, "second_edge": "rise",
        "first_from": header.slew_upper_fall * vdd, "first_to": header.slew_lower_fall * vdd,
        "second_from": header.slew_lower_rise * vdd, "second_to": header.slew_upper_rise * vdd,
    })


def test_delay_by_meas(tmp_path):
    characterizer = Characterizer(CORNER, tmp_path / "build")
    slew, load = 100.0, 10.0

    # A fixed step of 0.25 ps puts the time points where our own run, stepped by ngspice's error control, has none.
    folder = execute(Run(tmp_path / "meas", meas_deck(characterizer, slew, load, 0.25), []))

    ours = characterizer.simulate(INVERTER, INVERTER.arcs()[0], [(slew, load)], "meas")[()][(slew, load)]
    assert ours["cell_fall"] == pytest.approx(measured_ps(folder, "first_delay"), abs=1.0)
    assert ours["cell_rise"] == pytest.approx(measured_ps(folder, "second_delay"), abs=1.0)


def library_entry(slew_ps, load_ff):
    """inv_1's point nearest the given one on a log scale, and its falling figures, from the committed Liberty."""
    tables, _ = liberty.read_figures(LIB)
    slews, loads, delays = tables[(INVERTER.name, "Y", "A", "combinational", "cell_fall")]
    i = int(np.argmin(abs(np.log(slews / slew_ps))))
    j = int(np.argmin(abs(np.log(loads / load_ff))))
    transitions = tables[(INVERTER.name, "Y", "A", "combinational", "fall_transition")][2]
    return slews[i], loads[j], delays[i, j], transitions[i, j]


# One delay and one slew of the written table against ngspice's own .meas at a fixed 0.1 ps step. The
# table's runs are stepped by truncation-error control, so this shows that control is fine enough.
def test_liberty_entries_by_meas(tmp_path):
    characterizer = Characterizer(CORNER, tmp_path / "build")
    slew, load, delay, transition = library_entry(100.0, 10.0)

    folder = execute(Run(tmp_path / "meas", meas_deck(characterizer, slew, load, 0.1), []))
    measured = measured_ps(folder, "first_delay"), measured_ps(folder, "first_slew") / characterizer.header.slew_derate
    print(f"inv_1 at {slew:.2f} ps, {load:.3f} fF: cell_fall {delay:.3f} ps against {measured[0]:.3f} ps, "
          f"fall_transition {transition:.3f} ps against {measured[1]:.3f} ps")
    assert delay == pytest.approx(measured[0], rel=0.002)
    assert transition == pytest.approx(measured[1], rel=0.002)


def disable_deck(characterizer, slew, a):
    """The meas deck of ebufn_1 turning off with A at `a`, Z held at the other rail and TE_B rising once."""
    header, vdd = characterizer.header, characterizer.corner.vdd
    edge = "fall" if a else "rise"
    lower, upper = getattr(header, f"slew_lower_{edge}"), getattr(header, f"slew_upper_{edge}")
    ramp = slew * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise)
    return render(CASES / "disable_meas.sp", {
        "corner": CORNER, "models": characterizer.models, "netlist": BUFFER.netlist, "vdd": f"{vdd:g}",
        "a": f"{vdd * a:g}", "rail": f"{vdd * (1 - a):g}", "start": seconds(DISABLE_START_PS),
        "end": seconds(DISABLE_START_PS + ramp), "stop": seconds(DISABLE_START_PS + ramp + DISABLE_SETTLE_PS),
        "step": seconds(0.1), "in_rise": f"{header.input_rise * vdd:g}", "off": f"{OFF_SHARE:g}",
        "upper": f"{upper:g}", "lower": f"{lower:g}",
    })


# The disable table's delay and transition at one slew against ngspice's meas at a fixed 0.1 ps step,
# within 2% or 0.2 ps, whichever is larger. With A low the stage drove Z low and turns off from 0 to Z,
# which the Liberty files under rise. With A high it is 1 to Z, filed under fall.
@pytest.mark.parametrize("a, edge", [(0, "rise"), (1, "fall")])
def test_disable_delay_by_meas(tmp_path, a, edge):
    characterizer = Characterizer(CORNER, tmp_path / "build")
    tables, _ = liberty.read_figures(LIB)
    where = (BUFFER.name, "Z", "TE_B", "three_state_disable")
    slews, loads, delays = tables[(*where, f"cell_{edge}")]
    assert loads is None
    i = int(np.argmin(abs(np.log(slews / 100.0))))
    delay, transition = delays[i], tables[(*where, f"{edge}_transition")][2][i]

    folder = execute(Run(tmp_path / "meas", disable_deck(characterizer, slews[i], a), []))
    measured = measured_ps(folder, "delay"), measured_ps(folder, "slew") / characterizer.header.slew_derate
    print(f"ebufn_1 A={a} at {slews[i]:.2f} ps: cell_{edge} {delay:.3f} ps against {measured[0]:.3f} ps, "
          f"{edge}_transition {transition:.3f} ps against {measured[1]:.3f} ps")
    assert delay == pytest.approx(measured[0], rel=0.02, abs=0.2)
    assert transition == pytest.approx(measured[1], rel=0.02, abs=0.2)


def quasi_static(folder, template, values, source, vdd):
    """Capacitance in fF at the node of `source`, from AC points over its DC bias, integrated over the swing."""
    bias = np.linspace(0.0, vdd, BIAS_POINTS)
    points = []
    for volts in bias:
        points += [f"alter {source} dc = {volts:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                   f"wrdata ac.txt i({source})"]
    deck = render(template, {**values, "amplitude": f"{AC_AMPLITUDE:g}", "points": "\n".join(points)})
    execute(Run(folder, deck, ["ac.txt"]))

    # Columns are frequency, real and imaginary current. It flows into the source, so the pin takes its negative.
    data = np.loadtxt(folder / "ac.txt", ndmin=2)
    assert data.shape == (BIAS_POINTS, 3)
    capacitance = -data[:, 2] / (2 * math.pi * AC_FREQUENCY * AC_AMPLITUDE) * 1e15
    return float(np.trapezoid(capacitance, bias)) / vdd


def quasi_static_capacitance(characterizer, folder):
    """inv_1's input capacitance in fF by AC, with its output loaded."""
    vdd = characterizer.corner.vdd
    return quasi_static(folder, CASES / "pincap_ac.sp", {
        "cell": INVERTER.name, "related": "A", "state": "none", "corner": CORNER,
        "models": characterizer.models, "netlist": INVERTER.netlist, "vdd": f"{vdd:g}",
        "side": side_sources((), vdd), "instance": instance(INVERTER, nodes("A", "Y", ())), "load": farads(5.0),
    }, "vin", vdd)


@pytest.fixture(scope="module")
def pin_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pincap")
    characterizer = Characterizer(CORNER, folder / "build")
    ramp = characterizer.pin_capacitance(INVERTER, "A", INVERTER.arcs())
    return ramp, quasi_static_capacitance(characterizer, folder / "ac")


# The quasi-static charge is the whole charge from one settled state to the other, which is what our
# window takes since it runs until the output has settled.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_by_ac(pin_figures, edge):
    ramp, quasi_static = pin_figures
    assert ramp[edge] == pytest.approx(quasi_static, rel=0.05)


# Z with TE_B high, for A low and high, against the committed Liberty's capacitance, which keeps the
# larger state.
def test_three_state_output_capacitance_by_ac(tmp_path):
    characterizer = Characterizer(CORNER, tmp_path / "build")
    vdd = characterizer.corner.vdd
    by_state = [quasi_static(tmp_path / f"ac_a{a}", CASES / "zcap_ac.sp", {
        "corner": CORNER, "models": characterizer.models, "netlist": BUFFER.netlist, "vdd": f"{vdd:g}",
        "a": f"{vdd * a:g}"}, "vz", vdd) for a in (0, 1)]
    written = liberty.read_figures(LIB)[1][(BUFFER.name, "Z", "capacitance")]
    print(f"ebufn_1 Z: Liberty {written:.4f} fF against AC {by_state[0]:.4f} fF (A=0), {by_state[1]:.4f} fF (A=1)")
    assert written == pytest.approx(max(by_state), rel=0.05)


def test_linear_capacitor_charge(tmp_path, monkeypatch):
    name = "arwire_fixture__cap"
    netlist = tmp_path / "cells" / f"{name}.spice"
    netlist.parent.mkdir()
    netlist.write_text(f"* 3 fF on the pin alone\n.subckt {name} A VGND VNB VPB VPWR Y\n"
                       "c1 A VGND 3f\nr1 Y VGND 1k\n.ends\n")
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    fixture = Cell(name, ("A",), "Y", "0", "1'b0", lambda A: False)

    result = Characterizer(CORNER, tmp_path / "build").pin_capacitance(fixture, "A", fixture.arcs())
    assert result["rise"] == pytest.approx(3.0, rel=0.01)
    assert result["fall"] == pytest.approx(3.0, rel=0.01)


# inv_4 into 0.5 fF at the fastest and slowest slew, against the Liberty written with a fixed 1 ps
# step; at 1.5 ns ngspice's default tolerances put cell_fall 19.6 ps off
@pytest.mark.parametrize("slew", [10.0, 1500.0])
def test_error_control_against_fixed_step(tmp_path, slew):
    tables, _ = liberty.read_figures(CASES / "liberty" / "arwire_sky130_tt_025C_1v80.fixed_step.lib")
    cell = cells.cell("inv_4")
    ours = Characterizer(CORNER, tmp_path / "build").simulate(cell, cell.arcs()[0], [(slew, 0.5)], "step")
    ours = ours[()][(slew, 0.5)]
    for quantity in QUANTITIES:
        slews, loads, values = tables[(cell.name, "Y", "A", "combinational", quantity)]
        assert (slews[0], slews[-1], loads[0]) == (10.0, 1500.0, 0.5)
        fixed = values[0 if slew == 10.0 else -1, 0]
        assert ours[quantity] == pytest.approx(fixed, abs=max(0.005 * abs(fixed), 0.2)), quantity
