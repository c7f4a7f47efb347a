"""Side-state picking, bilinear look-up and the probes between grid points."""

import numpy as np
import pytest

from arwire.cells import cells, characterize
from arwire.cells.characterize import (QUANTITIES, CharacterizeError, bilinear, limit_crossing, linear, probe_misses,
                                       probe_misses_linear, probe_points, probe_points_linear, slowest)


# slowest side state

def quantities(cell_rise, rise_transition, cell_fall, fall_transition):
    return {"cell_rise": cell_rise, "rise_transition": rise_transition,
            "cell_fall": cell_fall, "fall_transition": fall_transition}


# X is slower at the first load and Y at the second, and each transition is largest in the other
# state, so a picker that let the transition follow the delay's state would give other numbers
BY_STATE = {
    "X": {(10, 1): quantities(50, 30, 25, 9), (10, 2): quantities(60, 31, 35, 8)},
    "Y": {(10, 1): quantities(40, 90, 20, 19), (10, 2): quantities(70, 21, 45, 2)},
}


def test_slowest_table():
    picked = slowest(BY_STATE, [10], [1, 2])
    assert picked == {"cell_rise": [[50, 70]], "rise_transition": [[90, 31]],
                      "cell_fall": [[25, 45]], "fall_transition": [[19, 8]]}


def test_slowest_points():
    picked = slowest(BY_STATE, None, None, [(10, 2), (10, 1)])
    assert picked == {"cell_rise": [70, 50], "rise_transition": [31, 90],
                      "cell_fall": [45, 25], "fall_transition": [8, 19]}


def test_slowest_needs_a_state():
    with pytest.raises(CharacterizeError):
        slowest({}, [10], [1])


# each state of a three-state arc gives one output edge
HALVES = {
    "A0": {(10, 1): {"cell_fall": 30, "fall_transition": 12}, (10, 2): {"cell_fall": 31, "fall_transition": 14}},
    "A1": {(10, 1): {"cell_rise": 44, "rise_transition": 9}, (10, 2): {"cell_rise": 41, "rise_transition": 11}},
}


def test_slowest_of_partial_states():
    assert slowest(HALVES, [10], [1, 2]) == {"cell_rise": [[44, 41]], "rise_transition": [[9, 11]],
                                             "cell_fall": [[30, 31]], "fall_transition": [[12, 14]]}


def test_slowest_without_a_quantity_fails():
    with pytest.raises(CharacterizeError, match="no side state gives cell_rise"):
        slowest({"A0": HALVES["A0"]}, [10], [1, 2])


# bilinear

XS = [0.0, 1.0, 3.0]
YS = [0.0, 2.0, 5.0]


def bilinear_part(x, y):
    return 3 * x + 5 * y + 7 * x * y


def chord(x):
    """Linear interpolation of x squared on the grid interval holding x, extended past the ends."""
    return x if x < 1 else 4 * x - 3


# The x squared term makes the first and last intervals differ, so extrapolation from the wrong
# interval shows; every corner value differs.
TABLE = [[bilinear_part(x, y) + x * x for y in YS] for x in XS]


@pytest.mark.parametrize("x, y", [
    (0.5, 1.0), (2.0, 3.5), (0.25, 4.0), (1.0, 2.0),
    (4.0, 2.0), (-1.0, 2.0), (1.0, 6.0), (4.0, 6.0), (2.0, -1.0),
], ids=["first_cell", "last_cell", "mixed_cell", "on_grid",
        "past_x", "before_x", "past_y", "past_both", "before_y"])
def test_bilinear(x, y):
    assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(bilinear_part(x, y) + chord(x), abs=1e-12)


def test_bilinear_extrapolation_by_hand():
    # last x interval at y = 2 runs from 28 to 70, so slope 21 and 91 at x = 4
    assert bilinear(XS, YS, TABLE, 4.0, 2.0) == pytest.approx(91.0)


@pytest.mark.parametrize("xs, ys, table", [
    (XS[:2], YS, TABLE),
    (XS, YS, np.transpose(TABLE)[:2]),
    ([0.0], [0.0], [[1.0]]),
    (XS, YS, [1.0, 2.0, 3.0]),
], ids=["short_x", "transposed", "single", "flat"])
def test_bilinear_shape_mismatch_fails(xs, ys, table):
    with pytest.raises(CharacterizeError):
        bilinear(xs, ys, table, 0.5, 0.5)


# probes at the centre and the quarters' centres of grid cells

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 9.0]
SHARES = characterize.CENTRE_SHARES + characterize.QUARTER_SHARES


def test_probe_points_by_hand():
    probes = probe_points(SLEWS, LOADS, SHARES)
    assert len(probes) == 4 * 5
    assert [where for where, _ in probes[:5]] == [(0, 0)] * 5
    # grid cell (1, 0) runs from 20 to 40 ps and from 1 to 3 fF
    cell = dict((shares, point) for (where, point), shares in zip(probes, SHARES * 4) if where == (1, 0))
    assert cell[(0.5, 0.5)] == pytest.approx((30.0, 2.0))
    assert cell[(0.25, 0.75)] == pytest.approx((25.0, 2.5))
    assert cell[(0.75, 0.25)] == pytest.approx((35.0, 1.5))


def test_probe_points_of_some_cells():
    probes = probe_points(SLEWS, LOADS, characterize.QUARTER_SHARES, [(0, 1)])
    assert [where for where, _ in probes] == [(0, 1)] * 4
    assert [point for _, point in probes] == [pytest.approx(point) for point in
                                              [(12.5, 4.5), (12.5, 7.5), (17.5, 4.5), (17.5, 7.5)]]


def probe_case(function, moved, value_at):
    """Exact tables and probes of a bilinear function, with the fall_transition of one probe moved."""
    tables = {quantity: [[function(s, c) for c in LOADS] for s in SLEWS] for quantity in QUANTITIES}
    probes = probe_points(SLEWS, LOADS, SHARES)
    probed = {quantity: [function(s, c) for _, (s, c) in probes] for quantity in QUANTITIES}
    for k, change in moved.items():
        probed["fall_transition"][k] = value_at(probed["fall_transition"][k], change)
    misses, worst, _ = probe_misses(tables, SLEWS, LOADS, probes, probed)
    return (misses, worst), probes


def small(s, c):
    return 0.01 * s + 0.1 * c + 0.001 * s * c


def large(s, c):
    return 3 * s + 5 * c + 7 * s * c


def shifted(value, offset):
    return value + offset


def scaled(value, share):
    # the simulated value sits `share` of itself above the table, and the bound is 5% of the simulated value
    return value / (1 - share)


def test_probe_exact_has_no_miss():
    (misses, worst), _ = probe_case(large, {}, shifted)
    assert misses == []
    assert worst["ratio"] == pytest.approx(0.0, abs=1e-12)


# probe 13 is a quarter's centre of grid cell (1, 0), off the cell's centre; values near 1 ps, so the
# 2 ps floor is the bound
@pytest.mark.parametrize("offset, missed", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_probe_floor(offset, missed):
    (misses, worst), probes = probe_case(small, {13: offset}, shifted)
    assert probes[13] == ((1, 0), pytest.approx((35.0, 1.5)))
    assert misses == ([(1, 0)] if missed else [])
    assert worst["quantity"] == "fall_transition"
    assert worst["ratio"] == pytest.approx(abs(offset) / characterize.ERROR_PS)


# probe 19 is the last quarter of grid cell (1, 1), the last interval of both axes
@pytest.mark.parametrize("share, missed", [(0.0505, True), (0.0495, False)])
def test_probe_percent(share, missed):
    (misses, worst), probes = probe_case(large, {19: share}, scaled)
    assert misses == ([(1, 1)] if missed else [])
    assert worst["ratio"] == pytest.approx(share / 0.05)
    assert (worst["slew_ps"], worst["load_ff"]) == pytest.approx((35.0, 7.5)) == probes[19][1]


# the largest ratio of each cell, here with the two probes of cell (1, 0) at 0.3 and 0.7 of the bound in both
# orders
@pytest.mark.parametrize("offsets", [{10: 0.6, 13: 1.4}, {10: 1.4, 13: 0.6}], ids=["centre_less", "centre_more"])
def test_probe_ratios_per_cell(offsets):
    tables = {quantity: [[small(s, c) for c in LOADS] for s in SLEWS] for quantity in QUANTITIES}
    probes = probe_points(SLEWS, LOADS, SHARES)
    probed = {quantity: [small(s, c) for _, (s, c) in probes] for quantity in QUANTITIES}
    for k, offset in offsets.items():
        probed["cell_rise"][k] += offset
    misses, _, ratios = probe_misses(tables, SLEWS, LOADS, probes, probed)
    assert misses == []
    assert ratios[(1, 0)] == pytest.approx(0.7)
    assert ratios[(0, 0)] == pytest.approx(0.0, abs=1e-12)


# two misses of unequal size, in both orders: the worst is the larger, and both cells miss
@pytest.mark.parametrize("moved", [{1: 0.08, 16: 0.06}, {1: 0.06, 16: 0.08}], ids=["first_larger", "last_larger"])
def test_probe_worst_of_two(moved):
    (misses, worst), probes = probe_case(large, moved, scaled)
    larger = max(moved, key=moved.get)
    assert misses == [(0, 0), (1, 1)]
    assert worst["ratio"] == pytest.approx(moved[larger] / 0.05)
    assert (worst["slew_ps"], worst["load_ff"]) == pytest.approx(probes[larger][1])


@pytest.mark.parametrize("garble", ["short", "no_quantity"])
def test_probe_garbled_fails(garble):
    tables = {quantity: [[large(s, c) for c in LOADS] for s in SLEWS] for quantity in QUANTITIES}
    probes = probe_points(SLEWS, LOADS, SHARES)
    probed = {quantity: [large(s, c) for _, (s, c) in probes] for quantity in QUANTITIES}
    if garble == "short":
        probed["cell_rise"] = probed["cell_rise"][:-1]
    else:
        del probed["rise_transition"]
    with pytest.raises(CharacterizeError, match="probe"):
        probe_misses(tables, SLEWS, LOADS, probes, probed)


# linear look-up of a table over the slew alone; every entry differs and the intervals have other slopes

LINE_XS = [10.0, 20.0, 50.0]
LINE = [3.0, 7.0, 22.0]


@pytest.mark.parametrize("x, expected", [
    (15.0, 5.0), (35.0, 14.5), (20.0, 7.0), (60.0, 27.0), (5.0, 1.0),
], ids=["first_interval", "last_interval", "on_grid", "past_end", "before_start"])
def test_linear(x, expected):
    assert linear(LINE_XS, LINE, x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("xs, values", [
    (LINE_XS[:2], LINE), ([10.0], [3.0]), ([10.0, 10.0, 50.0], LINE), (LINE_XS, [LINE]),
], ids=["short", "single", "flat_index", "two_axes"])
def test_linear_garbled_fails(xs, values):
    with pytest.raises(CharacterizeError):
        linear(xs, values, 15.0)


def test_probe_points_linear_by_hand():
    probes = probe_points_linear([10.0, 20.0, 60.0])
    assert len(probes) == 2 * len(characterize.PROBE_SHARES_LINEAR)
    assert [i for i, _ in probes] == [0] * 7 + [1] * 7
    assert [x for _, x in probes] == pytest.approx([11.25, 12.5, 13.75, 15.0, 16.25, 17.5, 18.75,
                                                    25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0])


def line_case(moved, value_at):
    """Exact linear tables and probes, with the cell_fall of some probes moved."""
    slews = [10.0, 20.0, 40.0, 80.0]
    tables = {quantity: [100.0 + 2 * s for s in slews] for quantity in QUANTITIES}
    probes = probe_points_linear(slews)
    probed = {quantity: [100.0 + 2 * x for _, x in probes] for quantity in QUANTITIES}
    for k, change in moved.items():
        probed["cell_fall"][k] = value_at(probed["cell_fall"][k], change)
    misses, worst, _ = probe_misses_linear(tables, slews, probes, probed)
    return (misses, worst), probes


# probe 14 is the first eighth of the last interval, at 45 ps: 190 ps there, so 5% of it is over the floor
@pytest.mark.parametrize("share, missed", [(0.0505, True), (0.0495, False)])
def test_probe_linear_percent(share, missed):
    (misses, worst), probes = line_case({14: share}, scaled)
    assert probes[14] == (2, 45.0)
    assert misses == ([2] if missed else [])
    assert worst["quantity"] == "cell_fall"
    assert worst["ratio"] == pytest.approx(share / 0.05)
    assert worst["slew_ps"] == 45.0


@pytest.mark.parametrize("moved", [{2: 0.08, 20: 0.06}, {2: 0.06, 20: 0.08}], ids=["first_larger", "last_larger"])
def test_probe_linear_worst_of_two(moved):
    (misses, worst), probes = line_case(moved, scaled)
    larger = max(moved, key=moved.get)
    assert misses == [0, 2]
    assert worst["ratio"] == pytest.approx(moved[larger] / 0.05)
    assert worst["slew_ps"] == probes[larger][1]


def test_probe_linear_exact_has_no_miss():
    (misses, worst), _ = line_case({}, scaled)
    assert misses == [] and worst["ratio"] == pytest.approx(0.0, abs=1e-12)


def test_probe_linear_garbled_fails():
    slews = [10.0, 20.0, 40.0]
    tables = {quantity: [1.0, 2.0, 3.0] for quantity in QUANTITIES}
    probes = probe_points_linear(slews)
    probed = {quantity: [2.0] * (len(probes) - 1) for quantity in QUANTITIES}
    with pytest.raises(CharacterizeError, match="probe"):
        probe_misses_linear(tables, slews, probes, probed)


# the load at which the transition reaches its limit

COARSE = [10.0, 20.0, 40.0, 80.0]


def fine_line(low, high):
    loads = list(np.linspace(low, high, 5))
    return loads, [5.0 * load for load in loads]


def test_limit_crossing_by_hand():
    # 5 ps per fF reaches 150 ps at 30 fF, between the fine points 25 and 30 of the bracket 20 to 40
    assert limit_crossing(COARSE, [50.0, 100.0, 200.0, 400.0], 150.0, "line", fine_line) == pytest.approx(30.0)


def test_limit_crossing_takes_the_first_bracket():
    # the curve dips back under the limit past 40 fF; the first crossing counts
    values = [50.0, 100.0, 200.0, 140.0]
    assert limit_crossing(COARSE, values, 150.0, "dip", fine_line) == pytest.approx(30.0)


@pytest.mark.parametrize("values, message", [
    ([50.0, 100.0, 120.0, 149.9], "stays under"),
    ([150.0, 200.0, 300.0, 400.0], "already over"),
    ([50.0, 100.0, 200.0], "3 values for 4 loads"),
], ids=["never_reached", "reached_at_first", "garbled"])
def test_limit_crossing_refused(values, message):
    with pytest.raises(CharacterizeError, match=message):
        limit_crossing(COARSE, values, 150.0, "line", fine_line)


def test_limit_crossing_fine_sweep_must_bracket():
    def off(low, high):
        loads = list(np.linspace(low, high, 5))
        return loads, [1.0 for _ in loads]

    with pytest.raises(CharacterizeError, match="does not bracket"):
        limit_crossing(COARSE, [50.0, 100.0, 200.0, 400.0], 150.0, "line", off)


# the refinement on a table with a bend at a quarter of a grid cell's slew interval, off its centre; the
# centre alone would pass the cell

FIRST_SLEWS = np.geomspace(*characterize.SLEW_RANGE_PS, characterize.START_POINTS)
BEND_PS = FIRST_SLEWS[2] + 0.25 * (FIRST_SLEWS[3] - FIRST_SLEWS[2])
# the bend's slope, so that a chord over the whole interval misses by 2.49 ps at the bend and by 1.66 ps
# at the centre, against the 2 ps floor
BEND_SLOPE = 13.3 / (FIRST_SLEWS[3] - FIRST_SLEWS[2])


def bent(slew, load):
    value = 5.0 + 0.01 * slew + 0.1 * load + BEND_SLOPE * max(0.0, slew - BEND_PS)
    return {quantity: value for quantity in QUANTITIES}


def fake_simulate(self, cell, arc, points, tag):
    return {state: {point: bent(*point) for point in points} for state in arc.states}


def inverter_worker(tmp_path):
    inverter = cells.cell("inv_1")
    worker = characterize.Characterizer("tt_025C_1v80", tmp_path)
    worker.max_capacitance[inverter.name] = 100.0
    return worker, inverter


def refined(monkeypatch, tmp_path, simulate, disable=False):
    """What the refinement makes of inv_1's arc, or of ebufn_1's disable arc, on a fake simulation."""
    monkeypatch.setattr(characterize.Characterizer, "simulate", simulate)
    if disable:
        buffer = cells.cell("ebufn_1")
        arc = next(arc for arc in buffer.arcs() if arc.timing_type == "three_state_disable")
        return characterize.Characterizer("tt_025C_1v80", tmp_path).arc_tables(buffer, arc)
    worker, inverter = inverter_worker(tmp_path)
    return worker.arc_tables(inverter, inverter.arcs()[0])


def test_refinement_finds_a_bend_off_the_centre(monkeypatch, tmp_path):
    result = refined(monkeypatch, tmp_path, fake_simulate)
    first, second = result["probe"]
    assert first["misses"] == characterize.START_POINTS - 1
    assert first["worst"]["ratio"] == pytest.approx(2.49 / 2, abs=0.01)
    assert first["worst"]["slew_ps"] == pytest.approx(BEND_PS)
    assert result["passed"] and second["misses"] == 0
    assert result["slews_ps"][3] == pytest.approx((FIRST_SLEWS[2] + FIRST_SLEWS[3]) / 2)
    assert second["worst"]["ratio"] == pytest.approx(1.66 / 2, abs=0.01)


def test_disable_refinement_finds_a_bend_off_the_centre(monkeypatch, tmp_path):
    result = refined(monkeypatch, tmp_path, fake_simulate, disable=True)
    first, second = result["probe"]
    assert first["misses"] == 1 and first["worst"]["slew_ps"] == pytest.approx(BEND_PS)
    assert first["worst"]["ratio"] == pytest.approx(2.49 / 2, abs=0.01)
    assert result["passed"] and second["misses"] == 0
    assert result["slews_ps"][3] == pytest.approx((FIRST_SLEWS[2] + FIRST_SLEWS[3]) / 2)
    assert len(result["slews_ps"]) == characterize.START_POINTS + 1


# a step in the table that no grid can follow: the refinement stops at its limits and reports the arc missed

def stepped(self, cell, arc, points, tag):
    def values(slew, load):
        return {quantity: 10.0 + (30.0 if slew > BEND_PS else 0.0) for quantity in QUANTITIES}
    return {state: {point: values(*point) for point in points} for state in arc.states}


def test_refinement_reports_a_miss_at_its_limits(monkeypatch, tmp_path):
    result = refined(monkeypatch, tmp_path, stepped)
    assert not result["passed"]
    assert len(result["probe"]) <= characterize.ROUNDS
    assert len(result["slews_ps"]) <= characterize.MAX_POINTS and len(result["loads_ff"]) <= characterize.MAX_POINTS
    assert result["probe"][-1]["misses"] > 0 and result["probe"][-1]["worst"]["ratio"] > 1
    # the grid given is the one of the tables and of the last round's probes
    for quantity in QUANTITIES:
        assert np.shape(result["tables"][quantity]) == (len(result["slews_ps"]), len(result["loads_ff"]))
    assert (result["probe"][-1]["slews"], result["probe"][-1]["loads"]) == (len(result["slews_ps"]),
                                                                           len(result["loads_ff"]))


def test_disable_refinement_reports_a_miss_at_its_limits(monkeypatch, tmp_path):
    result = refined(monkeypatch, tmp_path, stepped, disable=True)
    assert not result["passed"] and len(result["probe"]) == characterize.ROUNDS
    assert result["probe"][-1]["slews"] == len(result["slews_ps"]) == len(result["tables"]["cell_fall"])


# a cell's quarters are probed when its centre comes within QUARTERS_FROM of the bound, and not below it

def test_quarters_probed_from_half_the_bound(monkeypatch, tmp_path):
    worker, inverter = inverter_worker(tmp_path)
    slews = list(FIRST_SLEWS)
    loads = list(np.geomspace(worker.first_load(inverter), 100.0, characterize.START_POINTS))
    # the centres of grid cells (1, 1) and (4, 2) sit 1.02 ps and 0.98 ps off an exact plane, against the
    # 2 ps floor
    offsets = {centre: offset for (_, centre), offset in
               zip(probe_points(slews, loads, characterize.CENTRE_SHARES, [(1, 1), (4, 2)]), (1.02, 0.98))}
    asked = []

    def simulate(self, cell, arc, points, tag):
        asked.extend(points)
        return {state: {point: {quantity: 5.0 + 0.01 * point[0] + 0.1 * point[1] + offsets.get(point, 0.0)
                                for quantity in QUANTITIES} for point in points} for state in arc.states}

    monkeypatch.setattr(characterize.Characterizer, "simulate", simulate)
    result = worker.arc_tables(inverter, inverter.arcs()[0])
    assert result["passed"] and result["probe"][0]["worst"]["ratio"] == pytest.approx(0.51)
    quarters = set(asked) - {(s, c) for s in slews for c in loads} - set(
        point for _, point in probe_points(slews, loads, characterize.CENTRE_SHARES))
    assert quarters == {point for _, point in probe_points(slews, loads, characterize.QUARTER_SHARES, [(1, 1)])}


# a cell is split where a probe comes within SPLIT_FROM of the bound; the arc passes unless a probe of its last
# round misses the bound

def centre_bump(tmp_path, offset_ps):
    """A fake simulation of an exact plane, but for `offset_ps` at the centre of grid cell (1, 1) of inv_1's
    first grid."""
    worker, cell = inverter_worker(tmp_path)
    loads = np.geomspace(worker.first_load(cell), worker.max_capacitance[cell.name], characterize.START_POINTS)
    [(_, centre)] = probe_points(list(FIRST_SLEWS), list(loads), characterize.CENTRE_SHARES, [(1, 1)])

    def simulate(self, cell, arc, points, tag):
        return {state: {point: {quantity: 5.0 + 0.01 * point[0] + 0.1 * point[1]
                                + (offset_ps if point == centre else 0.0) for quantity in QUANTITIES}
                        for point in points} for state in arc.states}
    return simulate, centre


@pytest.mark.parametrize("offset, split", [(1.82, True), (1.78, False)])
def test_split_from_under_the_bound(monkeypatch, tmp_path, offset, split):
    simulate, centre = centre_bump(tmp_path, offset)
    result = refined(monkeypatch, tmp_path, simulate)
    assert result["passed"] and result["probe"][0]["misses"] == 0
    assert result["probe"][0]["worst"]["ratio"] == pytest.approx(offset / 2)
    assert len(result["probe"]) == (2 if split else 1)
    assert (centre[0] in result["slews_ps"] and centre[1] in result["loads_ff"]) == split


@pytest.mark.parametrize("offset, passed", [(1.98, True), (2.02, False)])
def test_last_round_passes_within_the_bound(monkeypatch, tmp_path, offset, passed):
    monkeypatch.setattr(characterize, "ROUNDS", 1)
    simulate, _ = centre_bump(tmp_path, offset)
    result = refined(monkeypatch, tmp_path, simulate)
    assert result["passed"] == passed and len(result["probe"]) == 1
    assert len(result["slews_ps"]) == len(result["loads_ff"]) == characterize.START_POINTS


@pytest.mark.parametrize("offset, split", [(1.82, True), (1.78, False)])
def test_disable_split_from_under_the_bound(monkeypatch, tmp_path, offset, split):
    [(_, bumped)] = [probe for probe in probe_points_linear(list(FIRST_SLEWS)) if probe[0] == 2][3:4]

    def simulate(self, cell, arc, points, tag):
        return {state: {point: {quantity: 5.0 + 0.01 * point[0] + (offset if point[0] == bumped else 0.0)
                                for quantity in QUANTITIES} for point in points} for state in arc.states}

    result = refined(monkeypatch, tmp_path, simulate, disable=True)
    assert result["passed"] and result["probe"][0]["worst"]["ratio"] == pytest.approx(offset / 2)
    assert len(result["slews_ps"]) == characterize.START_POINTS + (1 if split else 0)
