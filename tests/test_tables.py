"""Side-state picking, bilinear look-up and the centre probe."""

import numpy as np
import pytest

from arwire.cells import characterize
from arwire.cells.characterize import (QUANTITIES, CharacterizeError, bilinear, limit_crossing, linear, probe_misses,
                                       probe_misses_linear, slowest)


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


# centre probe

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 9.0]
CENTRES = [((SLEWS[i] + SLEWS[i + 1]) / 2, (LOADS[j] + LOADS[j + 1]) / 2) for i in range(2) for j in range(2)]


def probe_case(function, moved, value_at):
    """Exact tables and probes of a bilinear function, with one fall_transition centre moved."""
    tables = {quantity: [[function(s, c) for c in LOADS] for s in SLEWS] for quantity in QUANTITIES}
    probed = {quantity: [function(s, c) for s, c in CENTRES] for quantity in QUANTITIES}
    probed["fall_transition"][moved] = value_at(probed["fall_transition"][moved])
    return probe_misses(tables, SLEWS, LOADS, probed)


def small(s, c):
    return 0.01 * s + 0.1 * c + 0.001 * s * c


def large(s, c):
    return 3 * s + 5 * c + 7 * s * c


def test_probe_exact_has_no_miss():
    misses, worst = probe_case(large, 0, lambda value: value)
    assert misses == []
    assert worst["ratio"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offset, missed", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_probe_floor(offset, missed):
    # values near 1 ps, so the 2 ps floor is the bound
    misses, worst = probe_case(small, 2, lambda value: value + offset)
    assert misses == ([(1, 0)] if missed else [])
    assert worst["quantity"] == "fall_transition"
    assert worst["ratio"] == pytest.approx(abs(offset) / characterize.ERROR_PS)


@pytest.mark.parametrize("share, missed", [(0.0505, True), (0.0495, False)])
def test_probe_percent(share, missed):
    # values of hundreds of ps; the simulated value sits `share` of itself above the table, and the
    # bound is 5% of the simulated value
    misses, worst = probe_case(large, 3, lambda value: value / (1 - share))
    assert misses == ([(1, 1)] if missed else [])
    assert worst["ratio"] == pytest.approx(share / 0.05)
    assert (worst["slew_ps"], worst["load_ff"]) == CENTRES[3]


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


def line_case(moved, value_at):
    """Exact linear tables and centre probes, with one cell_fall centre moved."""
    slews = [10.0, 20.0, 40.0, 80.0]
    tables = {quantity: [100.0 + 2 * s for s in slews] for quantity in QUANTITIES}
    centres = [(slews[i] + slews[i + 1]) / 2 for i in range(3)]
    probed = {quantity: [100.0 + 2 * c for c in centres] for quantity in QUANTITIES}
    probed["cell_fall"][moved] = value_at(probed["cell_fall"][moved])
    return probe_misses_linear(tables, slews, probed)


@pytest.mark.parametrize("share, missed", [(0.0505, True), (0.0495, False)])
def test_probe_linear_percent(share, missed):
    # the last interval's centre is 220 ps, so 5% of it is over the 2 ps floor
    misses, worst = line_case(2, lambda value: value / (1 - share))
    assert misses == ([2] if missed else [])
    assert worst["quantity"] == "cell_fall"
    assert worst["ratio"] == pytest.approx(share / 0.05)
    assert worst["slew_ps"] == 60.0


def test_probe_linear_exact_has_no_miss():
    misses, worst = line_case(0, lambda value: value)
    assert misses == [] and worst["ratio"] == pytest.approx(0.0, abs=1e-12)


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
