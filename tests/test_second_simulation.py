"""Our delays and pin capacitances against second, independent simulations."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from arwire import cells
from arwire.cells import Cell, instance
from arwire.characterize import Characterizer, farads, nodes, seconds, side_sources, timing
from arwire.run import Run, execute, render

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
INVERTER = cells.cell("inv_1")

AC_FREQUENCY = 1e3
AC_AMPLITUDE = 1.0
BIAS_POINTS = 91


def measured_ps(folder, name):
    text = (folder / "run.log").read_text() + (folder / "stdout.txt").read_text()
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{name} printed as {found}"
    return float(found[0]) * 1e12


def test_delay_by_meas(tmp_path):
    characterizer = Characterizer(CORNER, tmp_path / "build")
    header, vdd = characterizer.header, characterizer.corner.vdd
    slew, load = 100.0, 10.0
    times = timing(header, slew, load)

    # The step is a quarter of ours, so the time points are not the ones our table run measures.
    step = seconds(times.maximum_step / 4)
    deck = render(CASES / "point_meas.sp", {
        "cell": INVERTER.name, "related": "A", "output": "Y", "state": "none", "corner": CORNER,
        "models": characterizer.models, "netlist": INVERTER.netlist, "vdd": f"{vdd:g}",
        "start": seconds(times.start), "rise_ramp": seconds(times.rise_ramp),
        "fall_ramp": seconds(times.fall_ramp), "width": seconds(times.width), "period": seconds(2 * times.stop),
        "side": "", "instance": instance(INVERTER, nodes("A", "Y", ())), "load": farads(load),
        "step": step, "stop": seconds(times.stop), "maximum_step": step,
        "in_rise": header.input_rise * vdd, "out_first": header.delay_fall * vdd, "first_edge": "fall",
        "in_fall": header.input_fall * vdd, "out_second": header.delay_rise * vdd, "second_edge": "rise",
    })
    folder = execute(Run(tmp_path / "meas", deck, []))

    ours = characterizer.simulate(INVERTER, INVERTER.arcs()[0], [(slew, load)], "meas")[()][(slew, load)]
    assert ours["cell_fall"] == pytest.approx(measured_ps(folder, "first_delay"), abs=1.0)
    assert ours["cell_rise"] == pytest.approx(measured_ps(folder, "second_delay"), abs=1.0)


def quasi_static_capacitance(characterizer, folder):
    """Pin capacitance in fF from AC points over the input's DC bias, integrated over the swing."""
    vdd = characterizer.corner.vdd
    bias = np.linspace(0.0, vdd, BIAS_POINTS)
    points = []
    for volts in bias:
        points += [f"alter vin dc = {volts:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                   "wrdata ac.txt i(vin)"]
    deck = render(CASES / "pincap_ac.sp", {
        "cell": INVERTER.name, "related": "A", "state": "none", "corner": CORNER,
        "models": characterizer.models, "netlist": INVERTER.netlist, "vdd": f"{vdd:g}",
        "amplitude": f"{AC_AMPLITUDE:g}", "side": side_sources((), vdd),
        "instance": instance(INVERTER, nodes("A", "Y", ())), "load": farads(5.0), "points": "\n".join(points),
    })
    execute(Run(folder, deck, ["ac.txt"]))

    # Columns are frequency, real and imaginary current. i(vin) flows into the source, so the pin takes its negative.
    data = np.loadtxt(folder / "ac.txt", ndmin=2)
    assert data.shape == (BIAS_POINTS, 3)
    capacitance = -data[:, 2] / (2 * math.pi * AC_FREQUENCY * AC_AMPLITUDE) * 1e15
    return float(np.trapezoid(capacitance, bias)) / vdd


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
