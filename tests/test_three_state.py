"""ebufn_1's three-state arcs: the enable deck's hold, the reason for the disable definition, and the written comment."""

import re
from pathlib import Path

import pytest

from arwire import kit
from arwire.cells import characterize, liberty
from arwire.cells.cells import cell, instance
from arwire.cells.characterize import CharacterizeError, enable_timing, hold_pulse, timing
from arwire.cells.run import Run, execute

ROOT = Path(__file__).resolve().parent.parent
BUFFER = cell("ebufn_1")


def pulse_times(text):
    """Start of the rise, end of the fall and the level of a pulse's values, in ps and siemens."""
    low, high, delay, rise, fall, width, _ = (float(word) for word in text.split())
    return delay * 1e12, (delay + rise + width + fall) * 1e12, high


@pytest.mark.parametrize("slew, load", [(10.0, 0.5), (1500.0, 0.5), (122.5, 85.0)])
def test_hold_ends_as_the_enabling_edge_starts(slew, load):
    header = kit.read_header("tt_025C_1v80")
    times = enable_timing(header, slew, load)
    on, off, level = pulse_times(hold_pulse(times))
    # the deck writes times to seven digits
    assert off == pytest.approx(times.second_edge, abs=1e-3)
    assert off - on == pytest.approx(characterize.HOLD_PS + 2 * characterize.HOLD_EDGE_PS, abs=1e-3)
    assert on >= times.start + times.rise_ramp + characterize.SETTLE_FLOOR_PS
    assert level == characterize.HOLD_SIEMENS


# Between the end of the disabling ramp and the enabling edge the hold needs the settle floor, its own
# time and its two edges, 1602 ps of the pulse's width.
@pytest.mark.parametrize("width, room", [(1601.0, False), (1603.0, True)])
def test_hold_needs_room(width, room):
    times = timing(kit.read_header("tt_025C_1v80"), 10.0, 0.5)
    times = characterize.replace(times, width=width)
    if room:
        hold_pulse(times)
    else:
        with pytest.raises(CharacterizeError, match="no room to hold the output"):
            hold_pulse(times)


def test_arcs_of_the_buffer():
    combinational, enable, disable = BUFFER.arcs()
    assert (combinational.related, combinational.sense, combinational.states) == ("A", "positive_unate", ((("TE_B", 0),),))
    assert (enable.timing_type, enable.sense) == ("three_state_enable", "negative_unate")
    assert (disable.timing_type, disable.sense) == ("three_state_disable", "positive_unate")
    assert enable.states == disable.states == ((("A", 0),), (("A", 1),))


# With a static 10 kOhm pull to the other rail and the driver on, the output sits far more than 10% of
# the swing off its rail, so a disable delay to a 10% move toward the pull has no crossing.
@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_static_pull_holds_the_output_off_its_rail(tmp_path, corner):
    vdd = kit.corner(corner).vdd
    models = kit.write_model_header(corner, tmp_path / "models")
    lines = [f"* ebufn_1 against a static 10 kOhm pull, corner {corner}", f'.include "{models}"',
             f'.include "{BUFFER.netlist}"', f"vvdd vdd 0 {vdd:g}", "vte side_te_b 0 0"]
    for level in (0, 1):
        lines += [f"va{level} side_a{level} 0 {vdd * level:g}",
                  instance(BUFFER, {"A": f"side_a{level}", "TE_B": "side_te_b", "Z": f"z{level}"}, f"xdut{level}"),
                  f"rpull{level} z{level} rail{level} 10k", f"vrail{level} rail{level} 0 {vdd * (1 - level):g}"]
    lines += [".control", "op", "print v(z0) v(z1)", "quit", ".endc", ".end"]
    folder = execute(Run(tmp_path / "run", "\n".join(lines) + "\n", []))
    printed = (folder / "stdout.txt").read_text() + (folder / "run.log").read_text()
    low = float(re.search(r"v\(z0\)\s*=\s*(\S+)", printed).group(1))
    high = float(re.search(r"v\(z1\)\s*=\s*(\S+)", printed).group(1))
    assert low / vdd > 0.15
    assert (vdd - high) / vdd > 0.15


def test_disable_definition_written_once(tmp_path):
    text = (ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib").read_text()
    assert text.count(liberty.DISABLE_DEFINITION[0]) == 1
    assert text.index(liberty.DISABLE_DEFINITION[0]) < text.index("library (")


def test_output_capacitance_needs_a_three_state_pin(tmp_path):
    inverter = cell("inv_1")
    with pytest.raises(CharacterizeError, match="output Y has no three-state pin"):
        characterize.Characterizer("tt_025C_1v80", tmp_path).pin_capacitance(inverter, "Y", inverter.arcs())


# The load index of a three-state output is the net's whole load as OpenSTA counts it, the output's own
# capacitance included, so each run's capacitor is the index less the own capacitance of its edge.

def with_own(tmp_path, rise, fall):
    worker = characterize.Characterizer("tt_025C_1v80", tmp_path / "build")
    worker.own_capacitance[BUFFER.name] = {"rise": rise, "fall": fall}
    return worker


@pytest.mark.parametrize("rise, fall", [(1.6, 0.4), (0.4, 1.6)], ids=["rise_larger", "fall_larger"])
def test_first_load_above_the_larger_own_capacitance(tmp_path, rise, fall):
    assert with_own(tmp_path, rise, fall).first_load(BUFFER) == pytest.approx(characterize.LOAD_MIN_FF + 1.6)


def test_plain_output_has_no_own_capacitance(tmp_path):
    worker = characterize.Characterizer("tt_025C_1v80", tmp_path / "build")
    inverter = cell("inv_1")
    assert worker.first_load(inverter) == characterize.LOAD_MIN_FF
    assert worker.passes(inverter, inverter.arcs()[0], ()) == [(("rise", "fall"), 0.0)]


def test_own_capacitance_needed_first(tmp_path):
    with pytest.raises(CharacterizeError, match="the capacitance of Z is needed before its tables"):
        characterize.Characterizer("tt_025C_1v80", tmp_path / "build").first_load(BUFFER)


def test_one_deck_an_edge_where_the_capacitances_differ(tmp_path):
    combinational, enable, disable = BUFFER.arcs()
    low, high = enable.states
    worker = with_own(tmp_path, 1.6, 0.4)
    assert worker.passes(BUFFER, combinational, combinational.states[0]) == [(("rise",), 1.6), (("fall",), 0.4)]
    assert worker.passes(BUFFER, enable, high) == [(("rise",), 1.6)]
    assert worker.passes(BUFFER, enable, low) == [(("fall",), 0.4)]
    assert worker.passes(BUFFER, disable, high) == [(("rise", "fall"), 0.0)]
    assert with_own(tmp_path, 1.2, 1.2).passes(BUFFER, combinational, combinational.states[0]) == [
        (("rise", "fall"), 1.2)]


@pytest.mark.parametrize("load, refused", [(1.6, False), (1.5999, True)], ids=["equal", "just_under"])
def test_capacitor_is_the_index_less_the_own_capacitance(tmp_path, load, refused):
    worker = with_own(tmp_path, 1.6, 0.4)
    arc = BUFFER.arcs()[0]
    points = [(100.0, load), (100.0, 5.0)]
    if refused:
        with pytest.raises(CharacterizeError, match="a load of 1.5999 fF is less than Z's own 1.6 fF"):
            worker.table_run(BUFFER, arc, arc.states[0], points, "grid", 1.6)
        return
    deck = worker.table_run(BUFFER, arc, arc.states[0], points, "grid", 1.6).deck
    assert "alter cload = 0.000000e+00" in deck and "alter cload = 3.400000e-15" in deck


# A second simulation of the same deck at the capacitors themselves. The two own capacitances differ by
# 1.2 fF, which moves each delay by several picoseconds, so an edge given the other edge's capacitor shows.
@pytest.mark.parametrize("kind", ["combinational", "three_state_enable"])
def test_each_edge_runs_at_its_own_capacitor(tmp_path, kind):
    arc = next(arc for arc in BUFFER.arcs() if arc.timing_type == kind)
    slew, index = 100.0, 3.0
    offset = with_own(tmp_path / "offset", 1.6, 0.4).simulate(BUFFER, arc, [(slew, index)], "offset")
    plain = with_own(tmp_path / "plain", 0.0, 0.0)
    by_edge = {edge: plain.simulate(BUFFER, arc, [(slew, index - own)], edge)
               for edge, own in (("rise", 1.6), ("fall", 0.4))}
    for state in arc.states:
        for quantity, value in offset[state][(slew, index)].items():
            edge = characterize.EDGE_OF[quantity]
            same = by_edge[edge][state][(slew, index - (1.6 if edge == "rise" else 0.4))][quantity]
            other = by_edge["fall" if edge == "rise" else "rise"][state]
            swapped = next(iter(other.values()))[quantity]
            assert value == pytest.approx(same, abs=0.05), (state, quantity)
            assert abs(swapped - same) > 1.0, (state, quantity)


def fake_tables(self, cell, arc):
    worst = {"ratio": 0.5, "quantity": "cell_rise", "slew_ps": 100.0, "load_ff": 10.0, "simulated_ps": 50.0,
             "error_ps": 1.0}
    if arc.timing_type == "three_state_disable":
        loads, tables = None, {quantity: [20.0, 40.0] for quantity in characterize.QUANTITIES}
    else:
        loads = [self.first_load(cell), self.max_capacitance[cell.name]]
        tables = {quantity: [[20.0, 60.0], [40.0, 90.0]] for quantity in characterize.QUANTITIES}
    return {"slews_ps": [10.0, 1500.0], "loads_ff": loads, "tables": tables,
            "probe": [{"round": 1, "slews": 2, "loads": 2, "misses": 0, "worst": worst}], "passed": True}


def test_output_capacitance_found_before_any_table(monkeypatch, tmp_path):
    seen = []

    def pin_capacitance(self, cell, pin, arcs):
        seen.append(f"pin {pin}")
        return {"rise": 1.6, "fall": 0.4} if pin == cell.output else {"rise": 2.0, "fall": 2.0}

    def limit(self, cell, arc):
        seen.append(f"search {arc.timing_type}")
        assert self.own(cell) == {"rise": 1.6, "fall": 0.4}
        return 50.0

    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", pin_capacitance)
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", limit)
    monkeypatch.setattr(characterize.Characterizer, "arc_tables", fake_tables)
    [result] = characterize.characterize("tt_025C_1v80", [BUFFER], tmp_path, jobs=2)
    assert seen[0] == "pin Z" and seen.count("pin Z") == 1
    assert result["pins"]["Z"] == {"rise": 1.6, "fall": 0.4}
    assert result["arcs"][0]["loads_ff"] == [pytest.approx(2.1), 50.0]


# max_capacitance must lie above the smallest load index, which the own capacitance raises
@pytest.mark.parametrize("own, refused", [(4.4, False), (4.6, True)])
def test_max_capacitance_above_the_first_load(monkeypatch, tmp_path, own, refused):
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance",
                        lambda self, cell, pin, arcs: {"rise": own, "fall": 0.4} if pin == cell.output
                        else {"rise": 2.0, "fall": 2.0})
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", lambda self, cell, arc: 7.0)
    monkeypatch.setattr(characterize.Characterizer, "arc_tables", fake_tables)
    if refused:
        with pytest.raises(CharacterizeError, match="max_capacitance of 5 fF is no larger than the smallest load "
                                                    "of 5.1 fF"):
            characterize.characterize("tt_025C_1v80", [BUFFER], tmp_path, jobs=1)
    else:
        [result] = characterize.characterize("tt_025C_1v80", [BUFFER], tmp_path, jobs=1)
        assert result["max_capacitance_ff"] == 5.0


def test_own_load_definition_written_once():
    text = (ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib").read_text()
    assert text.count(liberty.OWN_LOAD_DEFINITION[0]) == 1
