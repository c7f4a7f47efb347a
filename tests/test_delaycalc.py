"""The table-based stage estimate: driver tables, effective capacitance and the sinks' ramp response."""

import dataclasses
import functools
import math
from pathlib import Path

import numpy as np
import pytest

from arwire.errors import ArwireError
from arwire.nets import spef
from arwire.nets.net import Capacitor, Net, Pin, Resistor
from arwire.reduction import corner, reduce
from arwire.reduction.corner import PiModel
from arwire.timing.delaycalc import Arc, DelayCalcError, Table, effective_capacitance, estimate, tables

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
TREE = Path(__file__).resolve().parent / "cases" / "nets" / "tree_05.spef"


# tables from our Liberty

def test_inv_1_from_liberty():
    arc = tables(LIB, "inv_1")
    assert (arc.cell, arc.related, arc.output, arc.sense) == ("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate")
    # 0.01 ns, 0.0005 pF and 0.0131683 ns in the file
    assert arc.cell_rise.slews[0] == pytest.approx(10.0)
    assert arc.cell_rise.loads[0] == pytest.approx(0.5)
    assert arc.cell_rise.values[0][0] == pytest.approx(13.1683)
    assert (arc.slew_lower, arc.slew_upper, arc.slew_derate) == ((0.2, 0.2), (0.8, 0.8), 1.0)
    assert tables(LIB, "sky130_fd_sc_hd__inv_1") == arc


def test_inv_4_from_liberty():
    arc = tables(LIB, "sky130_fd_sc_hd__inv_4", "A", "Y")
    table = arc.fall_transition
    # second slew 0.0230506 ns, third load 0.00364053 pF, value 0.00816304 ns
    assert (table.slews[1], table.loads[2]) == (pytest.approx(23.0506), pytest.approx(3.64053))
    assert table.values[1][2] == pytest.approx(8.16304)
    assert table.at(23.0506, 3.64053) == pytest.approx(8.16304)


# a small Liberty of our own

def small_table(kind, slews, loads, values, indices=True):
    lines = [f'{kind} ("two") {{']
    if indices:
        lines += [f'index_1 ("{", ".join(map(str, slews))}");', f'index_2 ("{", ".join(map(str, loads))}");']
    rows = ", ".join(f'"{", ".join(map(str, row))}"' for row in values)
    return "\n".join(lines + [f"values ({rows});", "}"])


NS_TABLES = {
    "cell_rise": [[0.02, 0.09], [0.045, 0.13]],
    "cell_fall": [[0.015, 0.07], [0.03, 0.1]],
    "rise_transition": [[0.012, 0.15], [0.04, 0.17]],
    "fall_transition": [[0.008, 0.1], [0.025, 0.12]],
}
NS_SLEWS, PF_LOADS = (0.01, 0.1), (0.005, 0.06)


def small_liberty(time_unit="1ns", load_unit='1, "pf"', scale_time=1.0, scale_load=1.0, transposed=False,
                  indices=True, drop=None, values=None):
    variables = ["input_net_transition", "total_output_net_capacitance"]
    if transposed:
        variables.reverse()
    slews = [value * scale_time for value in NS_SLEWS]
    loads = [value * scale_load for value in PF_LOADS]
    parts = []
    for kind, table in NS_TABLES.items():
        if kind == drop:
            continue
        table = [[value * scale_time for value in row] for row in (values or table)]
        if transposed:
            parts.append(small_table(kind, loads, slews, [list(row) for row in zip(*table)], indices))
        else:
            parts.append(small_table(kind, slews, loads, table, indices))
    first, second = (loads, slews) if transposed else (slews, loads)
    return f"""library ("small") {{
    time_unit : "{time_unit}";
    capacitive_load_unit ({load_unit});
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {{
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }}
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("two") {{
        variable_1 : "{variables[0]}";
        variable_2 : "{variables[1]}";
        index_1 ("{", ".join(map(str, first))}");
        index_2 ("{", ".join(map(str, second))}");
    }}
    cell ("sky130_fd_sc_hd__inv_1") {{
        pin ("A") {{
            direction : "input";
        }}
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
{chr(10).join(parts)}
            }}
        }}
    }}
}}
"""


def write(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


@pytest.fixture
def small_arc(tmp_path):
    return tables(write(tmp_path, small_liberty()), "inv_1")


def test_small_liberty_in_ps(small_arc):
    assert small_arc.cell_fall.slews == pytest.approx((10.0, 100.0))
    assert small_arc.cell_fall.loads == pytest.approx((5.0, 60.0))
    assert small_arc.cell_fall.values[1] == pytest.approx((30.0, 100.0))


@pytest.mark.parametrize("form", [
    dict(time_unit="1ps", load_unit='1, "ff"', scale_time=1e3, scale_load=1e3),
    dict(time_unit="100ps", load_unit='1, "ff"', scale_time=10.0, scale_load=1e3),
    dict(transposed=True),
    dict(indices=False),
], ids=["ps_ff", "100ps", "transposed_template", "template_indices"])
def test_small_liberty_forms_agree(tmp_path, small_arc, form):
    arc = tables(write(tmp_path, small_liberty(**form)), "inv_1")
    for kind in NS_TABLES:
        ours, theirs = getattr(arc, kind), getattr(small_arc, kind)
        assert ours.slews == pytest.approx(theirs.slews) and ours.loads == pytest.approx(theirs.loads)
        assert [list(row) for row in ours.values] == [pytest.approx(row) for row in theirs.values]


@pytest.mark.parametrize("text, words", [
    (small_liberty(time_unit="1fs"), "time_unit"),
    (small_liberty(load_unit='1, "nf"'), "capacitive_load_unit"),
    (small_liberty(drop="fall_transition"), "0 fall_transition tables"),
    (small_liberty(values=[[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]), "do not fit"),
    (small_liberty(values=[[0.1, 0.2, 0.3, 0.4]]), "do not fit"),
    (small_liberty().replace('related_pin : "A"', 'related_pin : "B"'), "0 combinational timing"),
    (small_liberty().replace("total_output_net_capacitance", "output_net_length"), "variables"),
    (small_liberty()[:-40], "does not parse"),
    (small_liberty().replace('default_operating_conditions : "tt_025C_1v80";', ""),
     "default_operating_conditions '' is not a corner"),
    (small_liberty().replace('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "nokit"'),
     "default_operating_conditions 'nokit' is not a corner"),
], ids=["time_unit", "load_unit", "missing_table", "shape", "one_row", "no_arc", "template_variable", "garbled",
        "no_corner", "unknown_corner"])
def test_liberty_refused(tmp_path, text, words):
    with pytest.raises(DelayCalcError, match=words):
        tables(write(tmp_path, text), "inv_1")


def test_missing_liberty(tmp_path):
    with pytest.raises(DelayCalcError, match="not found"):
        tables(tmp_path / "none.lib", "inv_1")


def test_unknown_cell():
    with pytest.raises(DelayCalcError, match="no cell sky130_fd_sc_hd__nocell_1; cells: .*inv_4"):
        tables(LIB, "nocell_1")


def test_arc_not_in_liberty():
    with pytest.raises(DelayCalcError, match="0 combinational timing"):
        tables(LIB, "inv_1", related="B")


def test_table_shape_refused():
    with pytest.raises(DelayCalcError):
        Table((1.0, 2.0), (1.0, 2.0, 3.0), ((1.0, 2.0), (3.0, 4.0)))
    assert issubclass(DelayCalcError, ArwireError)


# effective capacitance on made-up tables

SLEWS, LOADS = (10.0, 100.0), (5.0, 60.0)


def made_up(cell_rise, rise_transition, cell_fall, fall_transition, lower=(0.1, 0.3), upper=(0.9, 0.7),
            derate=0.5):
    def table(values):
        return Table(SLEWS, LOADS, tuple(map(tuple, values)))

    return Arc("made_up", "A", "Y", "negative_unate", table(cell_rise), table(cell_fall), table(rise_transition),
               table(fall_transition), lower, upper, derate)


DELAY_A, TRANSITION_A = [[20.0, 90.0], [45.0, 130.0]], [[12.0, 150.0], [40.0, 170.0]]
DELAY_B, TRANSITION_B = [[15.0, 70.0], [30.0, 100.0]], [[8.0, 100.0], [25.0, 120.0]]
ARC = made_up(DELAY_A, TRANSITION_A, DELAY_B, TRANSITION_B)
PI = PiModel(c_near=10.0, r=2.0, c_far=30.0)
SLEW = 40.0


def by_hand(c_near, r, c_far, tau_scale=1.0, ramp_scale=1.0):
    """The rise iteration of ARC at SLEW, with the 2x2 look-up and the closed form written out."""
    u = (SLEW - 10.0) / (100.0 - 10.0)

    def look_up(table, load):
        v = (load - 5.0) / (60.0 - 5.0)
        return ((1 - u) * (1 - v) * table[0][0] + u * (1 - v) * table[1][0]
                + (1 - u) * v * table[0][1] + u * v * table[1][1])

    ceff, steps = c_near + c_far, 0
    while True:
        steps += 1
        ramp = ramp_scale * look_up(TRANSITION_A, ceff) * 0.5 / (0.9 - 0.1)
        t = ramp / 2
        tau = tau_scale * r * c_far
        following = c_near + c_far * (1 - (tau / t) * (1 - math.exp(-t / tau)))
        done = abs(following - ceff) <= 1e-6 * following
        ceff = following
        if done:
            break
    transition = look_up(TRANSITION_A, ceff)
    return ceff, look_up(DELAY_A, ceff), transition, transition * 0.5 / 0.8, steps


def test_effective_capacitance_by_hand():
    result = effective_capacitance(PI, ARC, SLEW, "rise")
    ceff, delay, transition, ramp, steps = by_hand(PI.c_near, PI.r, PI.c_far)
    assert 5.0 < ceff < 40.0 and steps > 2
    assert result.ceff == pytest.approx(ceff, rel=1e-9, abs=0)
    assert (result.delay, result.transition, result.ramp) == pytest.approx((delay, transition, ramp), rel=1e-9)
    assert result.iterations == steps

    # each of these slips moves Ceff far past the tolerance
    slips = [by_hand(PI.c_near, PI.r, PI.c_far, tau_scale=2.0)[0],
             by_hand(PI.c_near, PI.r, PI.c_far, ramp_scale=2.0)[0],
             effective_capacitance(PiModel(PI.c_far, PI.r, PI.c_near), ARC, SLEW, "rise").ceff]
    for slip in slips:
        assert abs(slip - ceff) > 1e-3 * ceff


# limits

def test_no_resistance_sees_all():
    pi = PiModel(10.0, 1e-9, 30.0)
    assert effective_capacitance(pi, ARC, SLEW, "rise").ceff == pytest.approx(40.0, rel=1e-8)


def test_huge_resistance_sees_the_near_part():
    pi = PiModel(10.0, 1e9, 30.0)
    assert effective_capacitance(pi, ARC, SLEW, "fall").ceff == pytest.approx(10.0, rel=1e-6)


def test_iteration_limit():
    steps = effective_capacitance(PI, ARC, SLEW, "rise").iterations
    assert effective_capacitance(PI, ARC, SLEW, "rise", limit=steps).iterations == steps
    with pytest.raises(DelayCalcError, match=f"within {steps - 1} iterations for c_near 10 fF, r 2 kOhm, c_far 30"):
        effective_capacitance(PI, ARC, SLEW, "rise", limit=steps - 1)


# edges

def test_edges_use_their_own_tables():
    same = dict(lower=(0.2, 0.2), upper=(0.8, 0.8), derate=1.0)
    forward = made_up(DELAY_A, TRANSITION_A, DELAY_B, TRANSITION_B, **same)
    backward = made_up(DELAY_B, TRANSITION_B, DELAY_A, TRANSITION_A, **same)
    rise, fall = (effective_capacitance(PI, forward, SLEW, edge) for edge in ("rise", "fall"))
    assert effective_capacitance(PI, backward, SLEW, "fall") == rise
    assert effective_capacitance(PI, backward, SLEW, "rise") == fall
    assert abs(rise.ceff - fall.ceff) > 1e-3
    assert rise.delay == pytest.approx(forward.cell_rise.at(SLEW, rise.ceff), rel=1e-12)
    assert fall.transition == pytest.approx(forward.fall_transition.at(SLEW, fall.ceff), rel=1e-12)


# refusals

@pytest.mark.parametrize("slew", [0.0, -5.0, math.nan, math.inf, None])
def test_slew_refused(slew):
    with pytest.raises(DelayCalcError, match="input slew"):
        effective_capacitance(PI, ARC, slew, "rise")


@pytest.mark.parametrize("pi", [PiModel(-1.0, 2.0, 30.0), PiModel(10.0, -2.0, 30.0), PiModel(10.0, 2.0, math.nan),
                                PiModel(10.0, math.inf, 30.0)], ids=["c_near", "r", "c_far_nan", "r_inf"])
def test_pi_refused(pi):
    with pytest.raises(DelayCalcError, match="pi model"):
        effective_capacitance(pi, ARC, SLEW, "rise")


def test_edge_refused():
    with pytest.raises(DelayCalcError, match="output edge"):
        effective_capacitance(PI, ARC, SLEW, "up")


# estimate on a case net

@functools.lru_cache(maxsize=None)
def tree_model():
    net = spef.read(TREE).nets["tree_05"]
    rom, _ = reduce.build(net, 2)
    return corner.of_rom(rom, 1.0, 1.0)


@pytest.mark.parametrize("derate", [1.0, 2.0])
def test_estimate_on_tree(derate):
    model = tree_model()
    arc = dataclasses.replace(tables(LIB, "inv_4"), slew_derate=derate)
    result = estimate(model, arc, 40.0)
    assert result.rise.edge == "rise" and result.fall.edge == "fall"
    for edge in (result.rise, result.fall):
        assert edge.effective == effective_capacitance(model.pi, arc, 40.0, edge.edge)
        assert edge.slew == pytest.approx(edge.effective.ramp * 0.6 / derate, rel=1e-12)
        for sink, elmore in zip(edge.sinks, model.elmore):
            assert sink.wire_delay <= elmore + 1e-6 * abs(elmore) + 1e-9
            assert sink.wire_delay > 0 if elmore > 1.0 else abs(sink.wire_delay) < 1e-9
            assert sink.slew >= edge.slew * (1 - 1e-9)
            assert sink.stage_delay == pytest.approx(edge.delay + sink.wire_delay, rel=1e-12)
        # ld1 sits on the driver pin through a via with nothing past it, so it sees the ramp itself
        assert edge.sinks[0].name == "tree_05_ld1:A"
        assert edge.sinks[0].slew == pytest.approx(edge.slew, rel=1e-6)


def test_estimate_needs_our_thresholds():
    arc = dataclasses.replace(tables(LIB, "inv_4"), slew_lower=(0.1, 0.1), slew_upper=(0.9, 0.9))
    with pytest.raises(DelayCalcError, match="slew_lower"):
        estimate(tree_model(), arc, 40.0)


def test_single_resistor_net_with_rounding_about_zero():
    # One R and C with nothing at the driver: c_near is zero, and comes out as -8.9e-16 fF at (1, 1) here. Its
    # sign is the solve's rounding and can differ by host, so it is held to 64 units of rounding of y1.
    net = Net("rc", (Pin("drv", "O"), Pin("snk", "I")), (Resistor("1", "drv", "snk", 0.3),),
              (Capacitor("1", "snk", 7.0),))
    rom, _ = reduce.build(net, 2)
    model = corner.of_rom(rom, 1.0, 1.0)
    y1, y2, y3 = model.admittance
    assert abs(y1 - y2 ** 2 / y3) <= 64 * np.finfo(float).eps * y1 and model.pi.c_near == 0
    found = estimate(model, tables(LIB, "inv_1"), 40.0)
    assert 0 < found.rise.effective.ceff <= 7.0 and found.rise.sinks[0].wire_delay > 0


# a three-state driver's own capacitance: read from its output pin, and counted at the driver pin

def with_output_capacitance(lines):
    return small_liberty().replace('direction : "output";', 'direction : "output";\n' + "\n".join(lines))


@pytest.mark.parametrize("lines, own", [
    ([], (0.0, 0.0)),
    (["capacitance : 0.002;"], (2.0, 2.0)),
    (["capacitance : 0.002;", "rise_capacitance : 0.0016;", "fall_capacitance : 0.0004;"], (1.6, 0.4)),
    (["capacitance : 0.002;", "rise_capacitance : 0.0004;", "fall_capacitance : 0.0016;"], (0.4, 1.6)),
    (["capacitance : 0.002;", "fall_capacitance : 0.0004;"], (2.0, 0.4)),
], ids=["none", "capacitance", "rise_larger", "fall_larger", "fall_only"])
def test_own_capacitance_read(tmp_path, lines, own):
    assert tables(write(tmp_path, with_output_capacitance(lines)), "inv_1").own_capacitance == pytest.approx(own)


@pytest.mark.parametrize("line, words", [
    ("rise_capacitance : lots;", "rise_capacitance lots is not a number"),
    ("capacitance : -0.001;", "capacitance -0.001 is not a number of zero or more"),
])
def test_garbled_own_capacitance_refused(tmp_path, line, words):
    with pytest.raises(DelayCalcError, match=words):
        tables(write(tmp_path, with_output_capacitance([line])), "inv_1")


def test_buffer_own_capacitance_from_liberty():
    # rise_capacitance 0.00164545 pF and fall_capacitance 0.00157027 pF in the file
    assert tables(LIB, "ebufn_1").own_capacitance == pytest.approx((1.64545, 1.57027))


# With almost nothing past the resistor the effective capacitance is the near part, 7 fF, so the table is read
# at 7 fF plus the own capacitance of each edge, within the 0.01 fF far part. The two edges' own capacitances
# differ, in both orders, so a swap shows.
@pytest.mark.parametrize("own", [(1.6, 0.4), (0.4, 1.6)], ids=["rise_larger", "fall_larger"])
def test_estimate_counts_the_own_capacitance_at_the_driver(own):
    net = Net("rc", (Pin("drv", "O"), Pin("snk", "I")), (Resistor("1", "drv", "snk", 0.1),),
              (Capacitor("1", "drv", 7.0), Capacitor("2", "snk", 0.01)))
    rom, _ = reduce.build(net, 2)
    model = corner.of_rom(rom, 1.0, 1.0)
    arc = dataclasses.replace(tables(LIB, "ebufn_1"), own_capacitance=own)
    found = estimate(model, arc, 40.0)
    for edge, extra in zip((found.rise, found.fall), own):
        assert 7.0 + extra <= edge.effective.ceff <= 7.01 + extra
        assert edge.delay == pytest.approx(arc.delay_table(edge.edge).at(40.0, edge.effective.ceff), rel=1e-12)
    assert abs(found.rise.effective.ceff - found.fall.effective.ceff) > 1.0
