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
