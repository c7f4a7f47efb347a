"""The rebuilt Liberty against the one written with a fixed 1 ps step, entry by entry."""

from pathlib import Path

import numpy as np
import pytest

from arwire.cells import liberty
from arwire.cells.liberty import LibertyError, compare

ROOT = Path(__file__).resolve().parent.parent
TODAY = ROOT / "tests" / "cases" / "liberty" / "arwire_sky130_tt_025C_1v80.fixed_step.lib"
REBUILT = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
PCT, FLOOR_PS = 0.5, 0.2


def on_grid(entry, tables):
    """Whether an entry's point is one of the older file's own index points, where its table is read exactly."""
    if entry["slew_ps"] is None:
        return True
    slews, loads, _ = tables[tuple(entry["where"].split("/"))]
    at = np.isclose(slews, entry["slew_ps"], rtol=1e-6).any()
    return bool(at and (loads is None or np.isclose(loads, entry["load_ff"], rtol=1e-6).any()))


def test_rebuilt_tt_against_fixed_step():
    # The fixed-step file was written before ebufn_1 was built, so only that cell is not in both. The
    # refinement has since added grid points that it lacks; between its own points its table is an
    # interpolation, with up to 5% or 2 ps of error of its own, so the step control is judged at its points.
    entries, unmatched = compare(TODAY, REBUILT, PCT, FLOOR_PS)
    assert unmatched and all(line.startswith("sky130_fd_sc_hd__ebufn_1/") for line in unmatched)
    tables, _ = liberty.read_figures(TODAY)
    shared = [entry for entry in entries if on_grid(entry, tables)]
    worst = max(shared, key=lambda entry: entry["ratio"])
    print(f"{len(shared)} of {len(entries)} entries at the fixed-step file's points, worst {worst['where']} "
          f"{worst['today']:.4f} -> {worst['rebuilt']:.4f} at {worst['slew_ps']}, {worst['load_ff']} "
          f"({worst['ratio']:.3f} of the bound)")
    assert len(shared) > 3000
    assert worst["ratio"] <= 1


# small made-up libraries, in ns and pF

def library(tables, capacitance=0.002, slews=(0.01, 0.1), loads=(0.001, 0.01), kinds=liberty.TABLE_KINDS):
    def rows(values):
        return ", \\\n".join(f'"{", ".join(f"{value:.9g}" for value in row)}"' for row in values)

    groups = "\n".join(f"""
            {kind} ("t") {{
                index_1 ("{", ".join(f"{slew:g}" for slew in slews)}");
                index_2 ("{", ".join(f"{load:g}" for load in loads)}");
                values ( {rows(tables[kind])} );
            }}""" for kind in kinds)
    return f"""library ("made_up") {{
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("c") {{
        pin ("A") {{
            direction : "input";
            capacitance : {capacitance:.9g};
        }}
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";{groups}
            }}
        }}
    }}
}}
"""


# every corner differs
BASE = {kind: [[0.010 + k * 0.001, 0.050 + k * 0.001], [0.030 + k * 0.001, 0.200 + k * 0.001]]
        for k, kind in enumerate(liberty.TABLE_KINDS)}


def with_entry(i, j, value, kind="cell_fall"):
    tables = {name: [list(row) for row in values] for name, values in BASE.items()}
    tables[kind][i][j] = value
    return tables


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def worst(tmp_path, rebuilt_text, today_text=None):
    today = write(tmp_path, "today.lib", today_text or library(BASE))
    entries, unmatched = compare(today, write(tmp_path, "rebuilt.lib", rebuilt_text), PCT, FLOOR_PS)
    assert unmatched == []
    return max(entry["ratio"] for entry in entries)


def test_same_file_is_zero(tmp_path):
    assert worst(tmp_path, library(BASE)) == 0


# cell_fall [1][1] is 0.201 ns, so 0.5% is 1.005 ps; [0][0] is 11 ps, under the 0.2 ps floor's reach
@pytest.mark.parametrize("i, j, value, passes", [
    (1, 1, 0.201 + 0.000995, True),
    (1, 1, 0.201 + 0.001015, False),
    (1, 1, 0.201 - 0.001015, False),
    (0, 0, 0.011 + 0.000199, True),
    (0, 0, 0.011 + 0.000201, False),
], ids=["within_pct", "past_pct", "past_pct_below", "within_floor", "past_floor"])
def test_limit(tmp_path, i, j, value, passes):
    assert (worst(tmp_path, library(with_entry(i, j, value))) <= 1) == passes


def test_capacitance_past_limit(tmp_path):
    assert worst(tmp_path, library(BASE, capacitance=0.002 * 1.0051)) > 1
    assert worst(tmp_path, library(BASE, capacitance=0.002 * 1.0049)) <= 1


def test_worst_in_both_orders(tmp_path):
    one = with_entry(0, 1, 0.050 + 0.0004, "cell_rise")
    one["fall_transition"][1][0] = 0.033 + 0.0008
    two = with_entry(0, 1, 0.050 + 0.0008, "cell_rise")
    two["fall_transition"][1][0] = 0.033 + 0.0004
    for tables, where in ((one, "c/Y/A/combinational/fall_transition"), (two, "c/Y/A/combinational/cell_rise")):
        today = write(tmp_path, "today.lib", library(BASE))
        entries, _ = compare(today, write(tmp_path, "rebuilt.lib", library(tables)), PCT, FLOOR_PS)
        assert max(entries, key=lambda entry: entry["ratio"])["where"] == where


def test_missing_table(tmp_path):
    today = write(tmp_path, "today.lib", library(BASE))
    rebuilt = write(tmp_path, "rebuilt.lib", library(BASE, kinds=liberty.TABLE_KINDS[:3]))
    _, unmatched = compare(today, rebuilt, PCT, FLOOR_PS)
    assert unmatched == [f"c/Y/A/combinational/fall_transition only in {today}"]


def test_other_grid_interpolates_today(tmp_path):
    # Rebuilt points lie off today's grid in both axes, in its last interval and past its end, and carry
    # today's bilinear values; the last point is shifted by just over 0.5% of its value.
    slews, loads = (0.01, 0.04, 0.1, 0.13), (0.001, 0.007, 0.01)

    def bilinear(table, slew, load):
        u, v = (slew - 0.01) / 0.09, (load - 0.001) / 0.009
        return ((1 - u) * (1 - v) * table[0][0] + u * (1 - v) * table[1][0]
                + (1 - u) * v * table[0][1] + u * v * table[1][1])

    tables = {kind: [[bilinear(values, slew, load) for load in loads] for slew in slews]
              for kind, values in BASE.items()}
    assert worst(tmp_path, library(tables, slews=slews, loads=loads)) < 1e-6

    last = tables["cell_rise"][3][2]
    tables["cell_rise"][3][2] = last * 1.00502
    assert worst(tmp_path, library(tables, slews=slews, loads=loads)) > 1


@pytest.mark.parametrize("text", ["library (x) { cell (", "", "library (x) { }"],
                         ids=["garbled", "empty", "no_units"])
def test_unreadable_file(tmp_path, text):
    with pytest.raises(LibertyError):
        compare(write(tmp_path, "today.lib", library(BASE)), write(tmp_path, "rebuilt.lib", text), PCT, FLOOR_PS)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError):
        compare(write(tmp_path, "today.lib", library(BASE)), tmp_path / "none.lib", PCT, FLOOR_PS)


@pytest.mark.parametrize("old, new", [
    ("capacitance : 0.002;", "capacitance : lots;"),
    ('related_pin : "A";', ""),
], ids=["capacitance_not_a_number", "no_related_pin"])
def test_garbled_figure(tmp_path, old, new):
    text = library(BASE)
    assert old in text
    with pytest.raises(LibertyError):
        compare(write(tmp_path, "today.lib", library(BASE)), write(tmp_path, "rebuilt.lib", text.replace(old, new)),
                PCT, FLOOR_PS)


# tables over the slew alone, as a three-state disable arc has them

def slew_library(values, slews=(0.01, 0.04, 0.1)):
    groups = "\n".join(f"""
            {kind} ("s") {{
                index_1 ("{", ".join(f"{slew:g}" for slew in slews)}");
                values ("{", ".join(f"{value:.9g}" for value in values[kind])}");
            }}""" for kind in liberty.TABLE_KINDS)
    return f"""library ("made_up") {{
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("c") {{
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "E";
                timing_type : "three_state_disable";{groups}
            }}
        }}
    }}
}}
"""


# every entry differs, and the last interval is steeper than the first
LINE = {kind: [0.020 + k * 0.001, 0.026 + k * 0.001, 0.050 + k * 0.001] for k, kind in enumerate(liberty.TABLE_KINDS)}


def test_slew_table_read(tmp_path):
    tables, _ = liberty.read_figures(write(tmp_path, "line.lib", slew_library(LINE)))
    slews, loads, values = tables[("c", "Y", "E", "three_state_disable", "cell_fall")]
    assert loads is None
    assert list(slews) == pytest.approx([10.0, 40.0, 100.0])
    assert list(values) == pytest.approx([21.0, 27.0, 51.0])


@pytest.mark.parametrize("value, passes", [(0.051 * 1.00499, True), (0.051 * 1.00501, False)],
                         ids=["within_pct", "past_pct"])
def test_slew_table_limit(tmp_path, value, passes):
    line = {kind: list(values) for kind, values in LINE.items()}
    line["cell_fall"][2] = value
    assert (worst(tmp_path, slew_library(line), slew_library(LINE)) <= 1) == passes


def test_slew_table_other_grid(tmp_path):
    # rebuilt at 25 ps (first interval), 70 ps (last interval) and 130 ps (past the end), on today's lines
    def line_at(values, slew):
        if slew <= 40:
            return values[0] + (values[1] - values[0]) * (slew - 10) / 30
        return values[1] + (values[2] - values[1]) * (slew - 40) / 60

    slews = (0.025, 0.07, 0.13)
    rebuilt = {kind: [line_at(values, slew * 1000) for slew in slews] for kind, values in LINE.items()}
    assert worst(tmp_path, slew_library(rebuilt, slews), slew_library(LINE)) < 1e-6
    rebuilt["rise_transition"][2] *= 1.0051
    assert worst(tmp_path, slew_library(rebuilt, slews), slew_library(LINE)) > 1


def test_slew_table_against_a_two_axis_one_refused(tmp_path):
    today = library(BASE).replace('related_pin : "A";', 'related_pin : "E";\n                timing_type : "three_state_disable";')
    with pytest.raises(LibertyError, match="slew alone in one file"):
        compare(write(tmp_path, "today.lib", today), write(tmp_path, "rebuilt.lib", slew_library(LINE)), PCT, FLOOR_PS)


def test_slew_table_of_wrong_length_refused(tmp_path):
    text = slew_library(LINE).replace('values ("0.02, 0.026, 0.05")', 'values ("0.02, 0.026")')
    assert text != slew_library(LINE)
    with pytest.raises(LibertyError, match="values for 3 indices"):
        liberty.read_figures(write(tmp_path, "short.lib", text))
