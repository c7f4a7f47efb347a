"""The realised corner model: its text, and ngspice's AC and transient answers against the model's own."""

import functools
import math
from pathlib import Path

import numpy as np
import pytest

from arwire.cells.run import Run, execute, read_columns
from arwire.nets import spef
from arwire.reduction import corner, realize, reduce
from arwire.reduction.corner import CornerError

NETS = Path(__file__).resolve().parent / "cases" / "nets"


@functools.lru_cache(maxsize=None)
def rom_of(name, method):
    net = next(iter(spef.read(NETS / f"{name}.spef").nets.values()))
    return reduce.build(net, method)[0]


def model_of(name, method, rho, kappa):
    return corner.of_rom(rom_of(name, method), rho, kappa)


def instance(model):
    ports = " ".join(f"ld{index}" for index in range(1, len(model.sinks) + 1))
    return f"x1 drv {ports} {realize.subckt_name(model.net)}"


def ac(tmp_path, model, frequencies):
    """Driver-pin current and sink voltages for a unit AC source at the driver, one row per frequency."""
    sinks = [f"ld{index}" for index in range(1, len(model.sinks) + 1)]
    probes = ["i(vd)"] + [f"v({sink})" for sink in sinks]
    lines = [f"* AC of the realised {model.net}", realize.subckt(model), "vd drv 0 dc 0 ac 1", instance(model),
             ".control", "set wr_singlescale"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.12g} {frequency:.12g}",
                  f"wrdata ac{index}.txt " + " ".join(f"real({p}) imag({p})" for p in probes)]
    lines += [".endc", ".end"]
    outputs = [f"ac{index}.txt" for index in range(len(frequencies))]
    folder = execute(Run(tmp_path / "ac", "\n".join(lines) + "\n", outputs))
    rows = []
    for name in outputs:
        _, *parts = (column[0] for column in read_columns(folder / name, 2 * len(probes)))
        rows.append(np.array(parts[0::2]) + 1j * np.array(parts[1::2]))
    return np.array(rows)


@pytest.mark.parametrize("name, method, rho, kappa", [
    ("tree_05", 3, 1.2, 0.5),
    ("mesh_300", 2, 0.7, 2.0),
    ("short_2", 2, 1.4, 0.0),
])
def test_ac_response_against_the_corner_model(tmp_path, name, method, rho, kappa):
    model = model_of(name, method, rho, kappa)
    # five frequencies from the slowest pole to the fastest, in rad/ps
    omegas = np.geomspace(np.min(np.abs(model.poles)), np.max(np.abs(model.poles)), 5)
    rows = ac(tmp_path, model, omegas / (2 * math.pi) * 1e12)
    worst = 0.0
    for omega, row in zip(omegas, rows):
        s = 1j * omega
        admittance = -row[0] * 1e3  # A/V into the net, in fF/ps
        expected = model.admittance_at(s)
        assert abs(admittance - expected) <= 1e-6 * abs(expected), (omega, admittance, expected)
        transfer = model.transfer_at(s)
        assert np.all(np.abs(row[1:] - transfer) <= 1e-6 * np.maximum(np.abs(transfer), 1e-3)), omega
        worst = max(worst, abs(admittance / expected - 1), *np.abs(row[1:] - transfer))
    print(f"{name}: largest relative admittance or absolute transfer difference {worst:.2g}")


def transient(tmp_path, model, rise, stop, step):
    sinks = [f"ld{index}" for index in range(1, len(model.sinks) + 1)]
    lines = [f"* ramp into the realised {model.net}", realize.subckt(model),
             f"vd drv 0 pwl(0 0 {rise}p 1 {stop}p 1)", instance(model),
             ".options reltol=1e-7 abstol=1e-15 vntol=1e-9 method=gear",
             ".control", "set wr_singlescale", f"tran {step}p {stop}p 0 {step}p",
             "wrdata tran.txt " + " ".join(f"v({sink})" for sink in sinks), ".endc", ".end"]
    folder = execute(Run(tmp_path / "tran", "\n".join(lines) + "\n", ["tran.txt"]))
    time, *waves = read_columns(folder / "tran.txt", len(sinks))
    return time * 1e12, np.array(waves)


def crossing(time, wave, level):
    index = int(np.nonzero(wave >= level)[0][0])
    return float(np.interp(level, wave[index - 1:index + 1], time[index - 1:index + 1]))


def test_ramp_response_at_one_sink_against_the_corner_model(tmp_path):
    # tree_05's second sink, a 5 ps ramp at the driver pin
    model = model_of("tree_05", 3, 1.2, 0.5)
    rise = 5.0
    time, waves = transient(tmp_path, model, rise, 200.0, 0.02)
    expected = model.ramp(time, rise)
    assert np.max(np.abs(waves[1] - expected[1])) < 1e-4
    simulated = [crossing(time, waves[1], level) for level in (0.2, 0.5, 0.8)]
    timing = model.timing(rise * 0.6)[1]
    print(f"ld2: ngspice delay {simulated[1] - rise / 2:.4f} ps and slew {simulated[2] - simulated[0]:.4f} ps, "
          f"corner model {timing.delay:.4f} ps and {timing.slew:.4f} ps")
    assert simulated[1] - rise / 2 == pytest.approx(timing.delay, abs=2e-3)
    assert simulated[2] - simulated[0] == pytest.approx(timing.slew, abs=2e-3)


@pytest.mark.parametrize("name, method, rho, kappa, sink", [
    ("tree_05", 3, 1.0, 1.0, 0),
    ("ladder_folded", 2, 0.7, 0.0, 0),
])
def test_sink_source_carries_the_direct_term(tmp_path, name, method, rho, kappa, sink):
    # a 1 fs ramp: by its end only the jump d0 has reached the sink, since every pole's share grows with t
    model = model_of(name, method, rho, kappa)
    assert abs(model.d0[sink]) > 0.5
    rise = 1e-3
    time, waves = transient(tmp_path, model, rise, 0.01, 1e-4)
    at_end = float(np.interp(rise, time, waves[sink]))
    print(f"{name}: sink at {at_end:.4f} after the ramp, d0 {model.d0[sink]:.4f}")
    assert at_end == pytest.approx(float(model.ramp(rise, rise)[sink, 0]), abs=1e-4)
    assert at_end == pytest.approx(model.d0[sink], abs=0.02)


def test_subckt_text():
    model = model_of("short_2", 2, 1.0, 1.0)
    text = realize.subckt(model, "arwire corner r.npz --rho 1 --kappa 1")
    lines = text.splitlines()
    assert lines[0].startswith("* corner model of net short_2 at rho 1, kappa 1 (full net of 4 unknowns")
    assert "* written by arwire corner r.npz --rho 1 --kappa 1" in lines
    assert ".subckt short_2_corner drv ld1" in lines and lines[-1] == ".ends short_2_corner"
    # short_2 has no capacitance at its driver node, so its direct capacitance is noise and left out
    foster = model.foster()
    assert foster.direct == 0.0 and abs(foster.computed) <= corner.DIRECT_NOISE * model.admittance[0]
    assert not [line for line in lines if line.startswith("Cd ")]
    assert len([line for line in lines if line.startswith("Rf")]) == len(model.poles) == 2


def test_direct_capacitance_is_written_when_kept():
    model = model_of("tree_05", 3, 1.2, 0.5)
    [line] = [line for line in realize.subckt(model).splitlines() if line.startswith("Cd ")]
    assert float(line.split()[3]) == pytest.approx(model.foster().direct * 1e-15, rel=1e-11)


@pytest.mark.parametrize("value", [0.0, -1.0, math.inf, math.nan])
def test_element_that_is_not_positive_and_finite_is_refused(value):
    with pytest.raises(CornerError):
        realize.element(value, "R1")
