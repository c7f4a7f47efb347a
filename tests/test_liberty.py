"""The committed Liberty and Verilog, read back with liberty-parser, and the writer's units."""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from arwire import kit
from arwire.cells import cells, characterize, liberty

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
LIBS = {path.stem.removeprefix("arwire_sky130_"): path for path in (ROOT / "lib").glob("arwire_sky130_*.lib")}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def text(value):
    return str(value).strip('"')


def vector(group, name):
    return group.get_array(name).ravel()


@pytest.fixture(scope="module", params=sorted(LIBS), ids=sorted(LIBS))
def library(request):
    return parse_liberty(LIBS[request.param].read_text())


@pytest.fixture(scope="module")
def typical():
    return parse_liberty(LIB.read_text())


def arcs(library):
    """(cell, output pin, timing group) for every timing arc."""
    for cell in library.get_groups("cell"):
        yield from arcs_of(cell)


def arcs_of(cell):
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            yield cell, pin, timing


def timing_type(timing):
    return text(timing["timing_type"]) if "timing_type" in timing else "combinational"


def find(groups, name):
    return next(group for group in groups if text(group.args[0]) == name)


# committed Liberty

def test_every_cell_at_every_corner(library):
    assert sorted(text(cell.args[0]) for cell in library.get_groups("cell")) == sorted(
        cell.name for cell in cells.CELLS.values())


def test_tables_fit_their_indices(library):
    for cell, pin, timing in arcs(library):
        for kind in TABLES:
            table = timing.get_group(kind)
            slews = vector(table, "index_1")
            assert np.all(np.diff(slews) > 0)
            assert (slews[0], slews[-1]) == (0.01, 1.5)
            if timing_type(timing) == "three_state_disable":
                assert "index_2" not in table
                assert table.get_array("values").size == len(slews), (text(cell.args[0]), kind)
                continue
            loads = vector(table, "index_2")
            assert table.get_array("values").shape == (len(slews), len(loads)), (text(cell.args[0]), kind)
            assert np.all(np.diff(loads) > 0)
            # a three-state output's index counts its own capacitance, so it starts that much above 0.5 fF
            first = 0.0005 + (float(pin["capacitance"]) if "three_state" in pin else 0.0)
            assert loads[0] == pytest.approx(first, rel=1e-5), (text(cell.args[0]), kind)
            assert loads[-1] == float(pin["max_capacitance"])


def test_transitions_positive(library):
    for _, _, timing in arcs(library):
        for kind in ("rise_transition", "fall_transition"):
            assert np.all(timing.get_group(kind).get_array("values") > 0)


def test_negative_delays_only_under_slow_inputs(library):
    # The output can pass 50% before a slow input does (inv_1's cell_fall at 1.5 ns and 0.5 fF), but
    # only where the input's transition is slower than the output's own.
    for _, _, timing in arcs(library):
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            table = timing.get_group(delay)
            values = table.get_array("values")
            slews = vector(table, "index_1")
            outputs = timing.get_group(transition).get_array("values")
            if values.ndim == 1 or values.shape[0] == 1:
                values, outputs = values.reshape(-1, 1), outputs.reshape(-1, 1)
            for i, j in zip(*np.nonzero(values <= 0)):
                assert slews[i] > outputs[i, j], (delay, slews[i], outputs[i, j])


def test_arcs_as_the_cells_give_them(library):
    for cell in library.get_groups("cell"):
        built = cells.cell(text(cell.args[0]))
        written = sorted((text(timing["related_pin"]), timing_type(timing), text(timing["timing_sense"]))
                         for _, _, timing in arcs_of(cell))
        assert written == sorted((arc.related, arc.timing_type, arc.sense) for arc in built.arcs())


def test_three_state_output(library):
    cell = find(library.get_groups("cell"), "sky130_fd_sc_hd__ebufn_1")
    pin = find(cell.get_groups("pin"), "Z")
    assert text(pin["three_state"]) == "TE_B"
    assert text(pin["function"]) == "(A)"
    assert float(pin["capacitance"]) > 0


def test_area_from_lef(library):
    for cell in library.get_groups("cell"):
        assert float(cell["area"]) == pytest.approx(kit.cell_area(text(cell.args[0])), abs=1e-6)


def test_input_capacitances(library):
    for cell in library.get_groups("cell"):
        inputs = [pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "input"]
        assert inputs
        for pin in inputs:
            assert float(pin["rise_capacitance"]) > 0
            assert float(pin["fall_capacitance"]) > 0


def test_max_capacitance_meets_max_transition(library):
    # At the largest load every transition, at any slew, stays under the limit. At the slowest slew the
    # largest transition of a cell, carried on to max_capacitance + 5 fF along its last interval,
    # reaches the limit, since the rule rounds the load down to 5 fF. The last interval can be 40 fF
    # long and its chord is that much less steep, so 1% is allowed (inv_1 at ss reaches 1.498 ns).
    limit = float(library["default_max_transition"])
    step = characterize.MAX_CAPACITANCE_STEP_FF / 1000
    reached = {}
    for cell, pin, timing in arcs(library):
        if timing_type(timing) == "three_state_disable":
            continue
        name = text(cell.args[0])
        for kind in ("rise_transition", "fall_transition"):
            table = timing.get_group(kind)
            values, loads = table.get_array("values"), vector(table, "index_2")
            assert values[:, -1].max() <= limit, (name, text(timing["related_pin"]), kind, values[:, -1].max())
            slope = (values[-1, -1] - values[-1, -2]) / (loads[-1] - loads[-2])
            reached[name] = max(reached.get(name, 0.0), values[-1, -1] + slope * step)
    for name, value in reached.items():
        assert value >= 0.99 * limit, (name, value)


# committed Verilog against the committed Liberty

COMMENT = re.compile(r"// (?:(\w+) )?cell_rise and cell_fall at slew ([\d.]+) ps \(index_1 entry (\d+)\)"
                     r"(?: and load ([\d.]+) fF \(index_2 entry (\d+)\))?")
DELAY = re.compile(r"\((\w+) => (\w+)\) = \(([\d., ]+)\);")


def specify_entries(path):
    """Each commented table entry of a specify block, with the delays of the path that follows the comments."""
    pending = []
    for line in (line.strip() for line in path.read_text().splitlines()):
        if COMMENT.fullmatch(line):
            pending.append(COMMENT.fullmatch(line).groups())
        elif DELAY.fullmatch(line):
            related, output, delays = DELAY.fullmatch(line).groups()
            yield pending, (related, output, [float(value) for value in delays.split(",")])
            pending = []


def entry(timing, kind, i, j):
    values = timing.get_group(kind).get_array("values")
    return values.ravel()[i] if j is None else values[i, j]


@pytest.mark.parametrize("path", sorted((ROOT / "verilog").glob("*.v")), ids=lambda path: path.stem)
def test_verilog_delays_match_liberty(typical, path):
    cell = find(typical.get_groups("cell"), path.stem)
    count = 0
    for comments, (related, output, delays) in specify_entries(path):
        pin = find(cell.get_groups("pin"), output)
        figures = {}
        for kind, slew, i, load, j in comments:
            kind = kind or "combinational"
            timing = next(timing for timing in pin.get_groups("timing")
                          if text(timing["related_pin"]) == related and timing_type(timing) == kind)
            i, j = int(i) - 1, None if j is None else int(j) - 1
            rise_table = timing.get_group("cell_rise")
            assert float(slew) == pytest.approx(vector(rise_table, "index_1")[i] * 1000, rel=1e-3)
            if j is not None:
                assert float(load) == pytest.approx(vector(rise_table, "index_2")[j] * 1000, rel=1e-3)
            figures[kind] = (entry(timing, "cell_rise", i, j), entry(timing, "cell_fall", i, j))
            count += 1
        if "combinational" in figures:
            assert delays == pytest.approx(list(figures["combinational"]), abs=1e-4)
        else:
            # 0-1, 1-0, 0-Z, Z-1, 1-Z, Z-0
            (enable_rise, enable_fall), (disable_rise, disable_fall) = (figures["three_state_enable"],
                                                                        figures["three_state_disable"])
            assert delays == pytest.approx([enable_rise, enable_fall, disable_rise, enable_rise, disable_fall,
                                            enable_fall], abs=1e-4)
    assert count == sum(len(pin.get_groups("timing")) for pin in cell.get_groups("pin"))


# writer units

SLEWS_PS = [10.0, 100.0]
LOADS_FF = [0.5, 5.0, 50.0]


def hand_table(base):
    return [[base + 10 * i + j for j in range(len(LOADS_FF))] for i in range(len(SLEWS_PS))]


HAND_TABLES = {kind: hand_table(100 * (k + 1) + 0.25) for k, kind in enumerate(TABLES)}

HAND_RESULT = {
    "cell": "sky130_fd_sc_hd__inv_1", "corner": "tt_025C_1v80", "area": 3.7536, "max_capacitance_ff": 50.0,
    "arcs": [{"related": "A", "output": "Y", "sense": "negative_unate", "states": ["none"],
              "slews_ps": SLEWS_PS, "loads_ff": LOADS_FF, "tables": HAND_TABLES}],
    "pins": {"A": {"rise": 2.5, "fall": 1.75}},
}


def test_written_units(tmp_path):
    header = kit.read_header("tt_025C_1v80")
    path = liberty.write([HAND_RESULT], header, tmp_path / "hand.lib", "test", lambda name, output: "(!A)")
    written = parse_liberty(path.read_text())

    cell = find(written.get_groups("cell"), "sky130_fd_sc_hd__inv_1")
    assert float(cell["area"]) == 3.7536
    pin = find(cell.get_groups("pin"), "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0025)
    assert float(pin["fall_capacitance"]) == pytest.approx(0.00175)
    assert float(pin["capacitance"]) == pytest.approx(0.0025)
    output = find(cell.get_groups("pin"), "Y")
    assert float(output["max_capacitance"]) == pytest.approx(0.05)

    timing = output.get_groups("timing")[0]
    assert text(timing["related_pin"]) == "A"
    for kind in TABLES:
        table = timing.get_group(kind)
        assert vector(table, "index_1") == pytest.approx(np.array(SLEWS_PS) / 1000)
        assert vector(table, "index_2") == pytest.approx(np.array(LOADS_FF) / 1000)
        assert table.get_array("values") == pytest.approx(np.array(HAND_TABLES[kind]) / 1000)

    assert kit.read_header("tt_025C_1v80", path) == header


def test_written_load_unit_round_trips(tmp_path):
    header = replace(kit.read_header("tt_025C_1v80"), cap_unit=(10.0, "ff"))
    path = liberty.write([HAND_RESULT], header, tmp_path / "hand.lib", "test", lambda name, output: "(!A)")
    assert kit.read_header("tt_025C_1v80", path).cap_unit_pf == 0.01


# pin capacitance read back

SMALL = """library (small) {
    capacitive_load_unit (1, "ff");
    cell ("one") {
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("B") {
            direction : "input";
        }
    }
}
"""


def test_pin_capacitance_in_pf():
    # the committed file gives nand2_1's A pin 0.00214248 pF
    assert liberty.pin_capacitance(LIB, "sky130_fd_sc_hd__nand2_1", "A") == pytest.approx(2.14248, abs=1e-12)


def test_pin_capacitance_in_ff(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    assert liberty.pin_capacitance(path, "one", "A") == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("text, cell, pin, named", [
    (SMALL, "one", "B", "pin one/B has no capacitance"),
    (SMALL, "one", "Q", "cell one has no pin Q"),
    (SMALL, "nokit", "A", "no cell nokit; it holds one"),
    (SMALL.replace('"ff"', '"nf"'), "one", "A", "no capacitive_load_unit"),
    (SMALL.replace("1.5", "-1.5"), "one", "A", "capacitance of -1.5"),
    (SMALL[:40], "one", "A", "Liberty does not parse"),
])
def test_pin_capacitance_refused(tmp_path, text, cell, pin, named):
    path = tmp_path / "small.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=re.escape(named)):
        liberty.pin_capacitance(path, cell, pin)


@pytest.mark.parametrize("count, named", [
    (10, "no cell nokit; it holds c1, c2, c3, c4, c5, c6, c7, c8, c9, c10\n"),
    (11, "no cell nokit; it holds c1, c2, c3, c4, c5, c6, c7, c8, c9, c10 and 1 more\n"),
])
def test_missing_cell_lists_ten_cells_at_most(tmp_path, count, named):
    # a kit's Liberty holds hundreds of cells, which one line cannot list
    cells = "".join(f'    cell ("c{k}") {{ }}\n' for k in range(1, count + 1))
    path = tmp_path / "many.lib"
    path.write_text('library (many) {\n    capacitive_load_unit (1, "ff");\n' + cells + "}\n")
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.pin_capacitance(path, "nokit", "A")
    assert str(caught.value).endswith(named.rstrip("\n")) and "\n" not in str(caught.value)


def test_pin_capacitance_file_missing(tmp_path):
    with pytest.raises(liberty.LibertyError, match="Liberty file not found"):
        liberty.pin_capacitance(tmp_path / "absent.lib", "one", "A")


def test_pin_capacitances_in_one_read():
    pairs = [("sky130_fd_sc_hd__nor2_1", "B"), ("sky130_fd_sc_hd__a21oi_1", "A1")]
    found = liberty.pin_capacitances(LIB, pairs)
    assert found == {pair: liberty.pin_capacitance(LIB, *pair) for pair in pairs}
    assert liberty.pin_capacitances(LIB, reversed(pairs)) == found
    assert found[pairs[0]] != found[pairs[1]]
    with pytest.raises(liberty.LibertyError, match="cell sky130_fd_sc_hd__nor2_1 has no pin A1"):
        liberty.pin_capacitances(LIB, [*pairs, ("sky130_fd_sc_hd__nor2_1", "A1")])
