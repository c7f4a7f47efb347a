"""The corner model: moments, Elmore, the pi model, the Foster form and the closed-form responses."""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from arwire.errors import ArwireError
from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Net, Pin, Resistor
from arwire.reduction import corner, reduce, rom
from arwire.reduction.corner import CornerError

NETS = Path(__file__).resolve().parent / "cases" / "nets"
CASES = sorted(path.stem for path in NETS.glob("*.spef"))
METHODS = (2, 3)


@functools.lru_cache(maxsize=None)
def case(name, method):
    net = next(iter(spef.read(NETS / f"{name}.spef").nets.values()))
    return reduce.build(net, method)


def chain(resistors, capacitors, driver=0.0, name="chain"):
    """A ladder from pin drv through the given kOhm to pin snk, with the given fF at the nodes after each."""
    nodes = ["drv"] + [f"n{index}" for index in range(1, len(resistors))] + ["snk"]
    parts = tuple(Resistor(str(index), a, b, value)
                  for index, (a, b, value) in enumerate(zip(nodes, nodes[1:], resistors), 1))
    caps = [Capacitor(str(index), node, value) for index, (node, value) in enumerate(zip(nodes[1:], capacitors), 1)]
    if driver:
        caps.append(Capacitor("d", "drv", driver))
    return Net(name, (Pin("drv", "O"), Pin("snk", "I")), parts, tuple(caps))


def model_of(net, rho=1.0, kappa=1.0, method=2):
    built, _ = reduce.build(net, method)
    return corner.of_rom(built, rho, kappa)


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


# Hand calculations

def test_three_segment_ladder_by_hand():
    # R 0.1, 0.2, 0.3 kOhm and C 10, 15, 20 fF after each. The Elmore delays of the three nodes are
    # T1 = 0.1 * 45 = 4.5, T2 = T1 + 0.2 * 35 = 11.5, T3 = T2 + 0.3 * 20 = 17.5 ps, and
    # m2 at the sink is the sum of shared resistance x C x T: 0.1*10*4.5 + 0.3*15*11.5 + 0.6*20*17.5.
    model = model_of(chain((0.1, 0.2, 0.3), (10.0, 15.0, 20.0)))
    assert model.unreduced and model.size == 5
    assert model.elmore == pytest.approx([17.5], rel=1e-12)
    assert model.moments[1] == pytest.approx([-17.5], rel=1e-12)
    assert model.moments[2] == pytest.approx([4.5 + 51.75 + 210.0], rel=1e-12)
    assert model.moments[0] == pytest.approx([1.0], rel=1e-14)
    # y1 is the total capacitance and y2 minus the sum of C x T
    assert model.admittance[:2] == pytest.approx([45.0, -(10 * 4.5 + 15 * 11.5 + 20 * 17.5)], rel=1e-12)


@pytest.mark.parametrize("rho, kappa", [(1.0, 1.0), (0.7, 2.0)])
def test_pi_model_of_a_single_rc(rho, kappa):
    # Y = sC / (1 + sRC): c_near 0, r R, c_far C; rho scales R
    model = model_of(chain((0.3,), (7.0,)), rho, kappa)
    pi = model.pi
    assert pi.r == pytest.approx(0.3 * rho, rel=1e-12)
    assert pi.c_far == pytest.approx(7.0, rel=1e-12)
    assert abs(pi.c_near) <= 1e-12 * 7.0


def test_pi_model_of_a_two_segment_ladder_by_hand():
    # R1 0.2, R2 0.5 kOhm, C1 4 and C2 6 fF. T1 = 2, T2 = 5 ps; m2 at n1 is 0.2 * (4*2 + 6*5) = 7.6 and
    # at the sink 0.2*4*2 + 0.7*6*5 = 22.6. So y1 = 10, y2 = -(4*2 + 6*5) = -38, y3 = 4*7.6 + 6*22.6 = 166,
    # c_far = 38^2/166, r = 166^2/38^3 and c_near = 10 - c_far.
    model = model_of(chain((0.2, 0.5), (4.0, 6.0)))
    assert model.admittance == pytest.approx([10.0, -38.0, 166.0], rel=1e-12)
    pi = model.pi
    assert pi.c_far == pytest.approx(1444 / 166, rel=1e-12)
    assert pi.r == pytest.approx(27556 / 54872, rel=1e-12)
    assert pi.c_near == pytest.approx(10 - 1444 / 166, rel=1e-12)


def test_pi_model_with_capacitance_at_the_driver():
    pi = model_of(chain((0.3,), (7.0,), driver=2.5)).pi
    assert (pi.c_near, pi.r, pi.c_far) == pytest.approx((2.5, 0.3, 7.0), rel=1e-12)


@pytest.mark.parametrize("moments", [(0.0, -1.0, 1.0), (1.0, 1.0, 1.0), (1.0, -1.0, -1.0), (1.0, -1.0, math.nan)],
                         ids=["no y1", "positive y2", "negative y3", "NaN"])
def test_pi_model_of_no_rc_admittance_is_refused(moments):
    with pytest.raises(CornerError) as error:
        corner.pi_model(*moments, "net x")
    assert "give no pi model" in one_line(error) and one_line(error).startswith("net x")


def test_single_rc_step_and_ramp_by_hand():
    # tau = RC = 2.1 ps: the step crosses 50% at tau ln 2 with a 20% to 80% slew of tau ln 4, and a ramp of
    # length T gives (t - tau (1 - exp(-t/tau))) / T while it rises
    model = model_of(chain((0.3,), (7.0,)))
    tau = 0.3 * 7.0
    [step] = model.timing()
    assert step.delay == pytest.approx(tau * math.log(2), rel=1e-9)
    assert step.slew == pytest.approx(tau * math.log(4), rel=1e-9)
    rise = 10.0
    for t in (1.0, 6.0):
        assert model.ramp(t, rise)[0, 0] == pytest.approx((t - tau * (1 - math.exp(-t / tau))) / rise, rel=1e-12)
    after = 13.0
    expected = (rise - tau * (math.exp(-(after - rise) / tau) - math.exp(-after / tau))) / rise
    assert model.ramp(after, rise)[0, 0] == pytest.approx(expected, rel=1e-12)

    # a ramp of 20% to 80% slew S rises over S / 0.6, and the delay counts from its 50% point
    [ramped] = model.timing(6.0)
    waves = model.ramp(np.array([ramped.delay + 5.0]), 10.0)
    assert waves[0, 0] == pytest.approx(0.5, abs=1e-9)


def test_responses_are_zero_before_the_input():
    model = model_of(chain((0.3,), (7.0,)))
    assert model.step(-1.0)[0, 0] == 0.0 and model.ramp(np.array([-1.0, 0.0]), 5.0)[0].tolist() == [0.0, 0.0]


@pytest.mark.parametrize("slew", [-1.0, math.nan, math.inf])
def test_bad_input_slew_is_refused(slew):
    with pytest.raises(CornerError):
        model_of(chain((0.3,), (7.0,))).timing(slew)


def test_case_net_moments_against_a_dense_solve():
    # tree_05's Method 3 ROM and its full net at (1.2, 0.5), exact 1/rho on both
    built, system = case("tree_05", 3)
    model = corner.of_rom(built, 1.2, 0.5, exact=True)
    full = rom.full_corner(system, 1.2, 0.5, exact=True, net="tree_05")
    x = np.linalg.solve(full.G, full.b)
    dense = [x]
    for _ in range(3):
        dense.append(-np.linalg.solve(full.G, full.C @ dense[-1]))
    dense = np.array(dense) @ full.L
    sinks = mna.sink_outputs(full.outputs)
    for k in range(3):
        assert np.allclose(model.moments[k], dense[k, sinks], rtol=1e-9, atol=1e-9 * np.max(np.abs(dense[k, sinks])))
    # m3 is matched only at the expansion point; 3.4e-7 at this corner
    assert np.allclose(model.moments[3], dense[3, sinks], rtol=1e-6, atol=1e-9 * np.max(np.abs(dense[3, sinks])))
    assert model.elmore == pytest.approx(-dense[1, sinks], rel=1e-9)
    assert model.admittance == pytest.approx(-dense[1:, -1], rel=1e-9)


# Every case net

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name", CASES)
def test_every_corner_of_every_case_net(name, method):
    built, _ = case(name, method)
    for rho, kappa in built.corners():
        for exact in (False, True):
            model = corner.of_rom(built, rho, kappa, exact)
            assert np.all(model.poles < 0) and np.all(np.isfinite(model.poles))
            assert np.allclose(model.dc(), 1.0, rtol=0, atol=rom.SETTLE_LIMIT)
            # the Elmore delay from the poles, as the corner document quotes it
            from_poles = model.residues @ (1.0 / model.poles ** 2)
            assert np.all(np.abs(from_poles - model.elmore) <= 2e-13 * np.abs(model.elmore) + 1e-13)
            foster = model.foster()
            assert all(branch.r > 0 and branch.c > 0 for branch in foster.branches)
            assert foster.direct >= 0
            assert len(foster.branches) == len(model.poles)
            # the Foster form gives back y1 and the pole set
            total = foster.direct + sum(branch.c for branch in foster.branches)
            assert total == pytest.approx(model.admittance[0], rel=1e-9)


def test_foster_form_gives_back_the_admittance():
    model = corner.of_rom(case("tree_05", 3)[0], 1.2, 0.5)
    foster = model.foster()
    for s in (1e-3j, 0.1j, 1.0j, 30.0j):
        branches = sum(s * b.c / (1 + s * b.r * b.c) for b in foster.branches)
        assert s * foster.direct + branches == pytest.approx(model.admittance_at(s), rel=1e-9)


# Limits

def test_unreduced_model_takes_exact_one_over_rho():
    built, system = reduce.build(chain((0.2, 0.5), (4.0, 6.0)), 2)
    assert built.unreduced
    model = corner.of_rom(built, 1.4, 0.0)
    full = corner.build(rom.full_corner(system, 1.4, 0.0, exact=True))
    assert model.exact and model.moments == pytest.approx(full.moments, rel=1e-13)
    # 1/rho at 1.4 differs from the five-term series by 0.4^6 / 1.4, so a truncated model would show it
    truncated = corner.build(rom.full_corner(system, 1.4, 0.0))
    assert abs(truncated.elmore[0] / model.elmore[0] - 1) > 1e-3


@pytest.mark.parametrize("pole", [-1e-30, -1e30])
def test_extreme_negative_poles_are_kept(pole):
    # one R and C: R C = 1e30 ps or 1e-30 ps, each still a real negative pole with a step delay of RC ln 2
    value = math.sqrt(-1 / pole)
    model = corner.build(rom.full_corner(mna.expand(mna.assemble(chain((value,), (value,)))), 1.0, 1.0, exact=True,
                                         net="rc"))
    assert model.poles == pytest.approx([pole], rel=1e-12)
    [timing] = model.timing()
    assert timing.delay == pytest.approx(-math.log(2) / pole, rel=1e-9)
    [branch] = model.foster().branches
    assert (branch.r, branch.c) == pytest.approx((value, value), rel=1e-12)


def test_pole_lost_beside_a_far_slower_one_is_refused():
    # sink a has R C = 1 ps and sink b 1e30 ps; the eigen-solve takes a's mode, under 1e-12 of b's, for a pole
    # at infinity, and the Elmore check catches what is lost
    net = Net("star", (Pin("drv", "O"), Pin("a", "I"), Pin("b", "I")),
              (Resistor("1", "drv", "a", 1.0), Resistor("2", "drv", "b", 1e15)),
              (Capacitor("1", "a", 1.0), Capacitor("2", "b", 1e15)))
    system = rom.full_corner(mna.expand(mna.assemble(net)), 1.0, 1.0, exact=True, net="star")
    with pytest.raises(CornerError) as error:
        corner.build(system)
    # The lost delay is an exact zero, and whether it prints as -0 or 0 depends on how the BLAS kernel
    # adds signed zeros, so either sign is taken.
    assert re.search(r"net star at rho 1, kappa 1: the poles give a an Elmore delay of -?0 ps where its moment "
                     r"gives 1 ps", one_line(error))


MOMENT = np.array([10.0, 2e-15])
LIMIT = corner.ELMORE_MATCH * MOMENT + corner.ELMORE_FLOOR


@pytest.mark.parametrize("share", [0.99, -0.99])
def test_elmore_check_just_inside(share):
    for sink in (0, 1):
        off = MOMENT.copy()
        off[sink] += share * LIMIT[sink]
        corner.check_elmore(off, MOMENT, ["a", "b"], "net x")


@pytest.mark.parametrize("sink, share", [(0, 1.01), (0, -1.01), (1, 1.01), (1, -1.01)])
def test_elmore_check_just_past(sink, share):
    off = MOMENT.copy()
    off[sink] += share * LIMIT[sink]
    with pytest.raises(CornerError) as error:
        corner.check_elmore(off, MOMENT, ["a", "b"], "net x")
    assert one_line(error).startswith(f"net x: the poles give {'ab'[sink]} ")


def test_elmore_check_names_the_worst_sink_in_either_order():
    for shares, worst in (((1.5, 3.0), "b"), ((3.0, 1.5), "a")):
        off = MOMENT + np.array(shares) * LIMIT
        with pytest.raises(CornerError) as error:
            corner.check_elmore(off, MOMENT, ["a", "b"], "net x")
        assert f"give {worst} an Elmore" in one_line(error)
    with pytest.raises(CornerError) as error:
        corner.check_elmore(np.array([10.0, math.nan]), MOMENT, ["a", "b"], "net x")
    assert "give b an Elmore delay of nan" in one_line(error)


def test_positive_pole_is_refused_naming_net_and_corner():
    system = rom.full_corner(mna.expand(mna.assemble(chain((1e15,), (1e15,)))), 0.7, 2.0, net="rc")
    system.C[1, 1] = -system.C[1, 1]
    with pytest.raises(ArwireError) as error:
        corner.build(system)
    message = one_line(error)
    assert "net rc at rho 0.7, kappa 2" in message and "not negative" in message


def test_sink_that_does_not_settle_is_refused_naming_net_and_corner():
    system = rom.full_corner(mna.expand(mna.assemble(chain((0.3,), (7.0,)))), 1.2, 0.5, net="rc")
    system.L[1, 0] = 1.0 + 1e-6  # the sink output now reads 1.000001 times its node
    with pytest.raises(ArwireError) as error:
        corner.build(system)
    assert "net rc at rho 1.2, kappa 0.5" in one_line(error) and "not 1" in one_line(error)


Y1 = 40.0


@pytest.mark.parametrize("share, kept", [(0.99e-9, 0.0), (-0.99e-9, 0.0), (1.01e-9, 1.01e-9 * Y1)])
def test_direct_capacitance_inside_and_just_outside_the_noise(share, kept):
    foster = corner.foster(np.array([-1.0]), np.array([-2.0]), share * Y1, Y1)
    assert foster.direct == kept and foster.computed == share * Y1


def test_negative_direct_capacitance_just_outside_the_noise_is_refused():
    with pytest.raises(CornerError) as error:
        corner.foster(np.array([-1.0]), np.array([-2.0]), -1.01e-9 * Y1, Y1, "net x at rho 1, kappa 1")
    assert "direct capacitance" in one_line(error) and one_line(error).startswith("net x at rho 1")


@pytest.mark.parametrize("residues, pole", [((-2.0, 3.0), "-3/ps"), ((3.0, -2.0), "-1/ps"), ((-2.0, 0.0), "-3/ps")],
                         ids=["second", "first", "zero"])
def test_foster_branch_of_the_wrong_sign_is_refused(residues, pole):
    with pytest.raises(CornerError) as error:
        corner.foster(np.array([-1.0, -3.0]), np.array(residues), 0.0, Y1)
    assert f"pole {pole}" in one_line(error)


def test_crossing_takes_the_first_of_several():
    times = np.linspace(0.0, 4.0, 5)
    values = np.array([0.0, 0.6, 0.4, 0.7, 1.0])

    def wave(t):
        return float(np.interp(t, times, values))

    assert corner.crossing(wave, times, values, 0.5, "w") == pytest.approx(5 / 6, rel=1e-9)
    assert corner.crossing(wave, times, values[::-1] * 0 + 0.5, 0.5, "w") == 0.0
    with pytest.raises(CornerError) as error:
        corner.crossing(wave, times, values * 0.4, 0.5, "the response at snk")
    assert "never reaches 50%" in one_line(error)


def test_sinks_keep_their_order_and_direct_terms():
    # tree_05's first sink sits one via from the driver: d0 1 and no delay, the others jump little
    model = corner.of_rom(case("tree_05", 3)[0], 1.0, 1.0)
    assert model.sinks[0].startswith("tree_05_ld1") and model.d0[0] == pytest.approx(1.0, abs=1e-9)
    timing = model.timing()
    assert timing[0].delay == 0.0 and all(item.delay > 1.0 for item in timing[1:])


def test_source_current_must_be_last():
    system = rom.full_corner(mna.expand(mna.assemble(chain((0.3,), (7.0,)))), 1.0, 1.0, net="rc")
    swapped = dataclasses.replace(system, outputs=("I(drv)", "snk"))
    with pytest.raises(ArwireError):
        corner.build(swapped)


@pytest.mark.parametrize("share, kept", [(0.99e-9, 0.0), (-0.99e-9, 0.0), (1.01e-9, 1.01e-9)])
def test_pi_model_c_near_within_the_noise_is_zero(share, kept):
    y2, y3 = -38.0, 166.0
    c_far = y2 ** 2 / y3
    y1 = c_far / (1 - share)
    assert corner.pi_model(y1, y2, y3).c_near == pytest.approx(kept * y1, rel=1e-6, abs=1e-300)


def test_pi_model_c_near_below_the_noise_refused():
    y2, y3 = -38.0, 166.0
    with pytest.raises(corner.CornerError, match="c_near is .* below zero"):
        corner.pi_model((y2 ** 2 / y3) / (1 + 1.01e-9), y2, y3)
