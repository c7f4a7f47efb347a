"""The rebuilt Liberty against the one written with a fixed 1 ps step, entry by entry."""

from pathlib import Path

import pytest

from arwire import liberty
from arwire.liberty import LibertyError, compare

ROOT = Path(__file__).resolve().parent.parent
TODAY = ROOT / "tests" / "cases" / "liberty" / "arwire_sky130_tt_025C_1v80.fixed_step.lib"
REBUILT = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
PCT, FLOOR_PS = 0.5, 0.2


def test_rebuilt_tt_against_fixed_step():
    entries, unmatched = compare(TODAY, REBUILT, PCT, FLOOR_PS)
    assert unmatched == []
    worst = max(entries, key=lambda entry: entry["ratio"])
    print(f"{len(entries)} entries, worst {worst['where']} {worst['today']:.4f} -> {worst['rebuilt']:.4f} "
          f"at {worst['slew_ps']}, {worst['load_ff']} ({worst['ratio']:.3f} of the bound)")
    assert len(entries) > 3000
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
    for tables, where in ((one, "c/Y/A/fall_transition"), (two, "c/Y/A/cell_rise")):
        today = write(tmp_path, "today.lib", library(BASE))
        entries, _ = compare(today, write(tmp_path, "rebuilt.lib", library(tables)), PCT, FLOOR_PS)
        assert max(entries, key=lambda entry: entry["ratio"])["where"] == where


def test_missing_table(tmp_path):
    today = write(tmp_path, "today.lib", library(BASE))
    rebuilt = write(tmp_path, "rebuilt.lib", library(BASE, kinds=liberty.TABLE_KINDS[:3]))
    _, unmatched = compare(today, rebuilt, PCT, FLOOR_PS)
    assert unmatched == [f"c/Y/A/fall_transition only in {today}"]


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
