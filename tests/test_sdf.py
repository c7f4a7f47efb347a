"""The SDF writer, and our reader and OpenSTA reading what it writes."""

import re
from pathlib import Path

import pytest

from arwire import __version__
from arwire.errors import ArwireError
from arwire.timing import sdf, sta
from arwire.timing.sdf import Interconnect, SdfError

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
NETLIST = ROOT / "tests" / "cases" / "sta_nets.v"
SETTINGS = {"library_corner": "tt_025C_1v80", "corner": (1.2, 0.5), "driver": "sky130_fd_sc_hd__inv_1",
            "slew": 40.0, "command": "pytest tests/test_sdf.py"}

# rise above fall and fall above rise, so a swapped pair shows
ENTRIES = [
    Interconnect("ladder_200_drv:Y", "ladder_200_ld1:A", 61.25, 57.5),
    Interconnect("tree_05_drv:Y", "tree_05_ld1:A", 0.0, 1e-5),
    Interconnect("tree_05_drv:Y", "tree_05_ld2:A", 1 / 3, 2 / 3),
    Interconnect("tree_05_drv:Y", "tree_05_ld3:A", 123456.789, 98765.4321),
    Interconnect("mesh_300_drv:Y", "mesh_300_ld6:A", 12.3456789012, 12.3456789013),
]

def dumps(entries=ENTRIES, design="sta_nets", **changes):
    return sdf.dumps(design, entries, **{**SETTINGS, **changes})


def same(value):
    return pytest.approx(value, rel=1e-12, abs=0)


# writing and reading back

def test_round_trip():
    found = sdf.read(dumps())
    assert [(entry.source, entry.load) for entry in found.entries] == \
        [(entry.source, entry.load) for entry in ENTRIES]
    for back, entry in zip(found.entries, ENTRIES):
        assert back.rise == same(entry.rise) and back.fall == same(entry.fall)


def test_header():
    found = sdf.read(dumps())
    assert found.header == {"SDFVERSION": "3.0", "DESIGN": "sta_nets", "VENDOR": "arwire", "PROGRAM": "arwire",
                            "VERSION": __version__, "DIVIDER": "/", "PROCESS": "tt_025C_1v80", "TIMESCALE": "1ps"}
    assert found.cell == "sta_nets" and found.instance == ""


def test_header_names_driver_slew_and_corner():
    found = sdf.read(dumps(corner=(0.85, 2.0), slew=300.0))
    assert found.comments[0] == "written by pytest tests/test_sdf.py"
    named = re.fullmatch(r"driver (\S+), input slew (\S+) ps, rho (\S+), kappa (\S+), library corner (\S+)",
                         found.comments[1])
    assert named, found.comments[1]
    assert named.group(1) == "sky130_fd_sc_hd__inv_1"
    assert [float(named.group(k)) for k in (2, 3, 4)] == [300.0, 0.85, 2.0]
    assert named.group(5) == "tt_025C_1v80"


def test_path_file_names_each_stage():
    stages = [("tree_05", "sky130_fd_sc_hd__inv_1", 40.0, 40.0), ("ladder_200", "sky130_fd_sc_hd__nor2_1", 242.5, 451.25)]
    found = sdf.read(dumps(driver=None, slew=None, stages=stages))
    assert found.comments[1] == "a path at rho 1.2, kappa 0.5, library corner tt_025C_1v80"
    assert found.comments[3] == ("net ladder_200: driver sky130_fd_sc_hd__nor2_1, rise values at an input slew of "
                                 "242.5 ps, fall values at 451.25 ps")
    assert len(found.entries) == len(ENTRIES)


@pytest.mark.parametrize("changes, says", [
    ({"stages": [("n", "sky130_fd_sc_hd__inv_1", 40.0, 40.0)]}, "not both or neither"),
    ({"driver": None, "slew": None}, "not both or neither"),
    ({"driver": None, "slew": None, "stages": [("n", "sky130_fd_sc_hd__inv_1", 40.0)]}, "is not (net, driver cell"),
    ({"driver": None, "slew": None, "stages": [("n", "inv 1", 40.0, 40.0)]}, "is not a cell name"),
    ({"driver": None, "slew": None, "stages": [("n", "sky130_fd_sc_hd__inv_1", 40.0, -1.0)]}, "must be zero or more"),
])
def test_path_stages_garbled_refused(changes, says):
    with pytest.raises(SdfError, match=re.escape(says)):
        dumps(**changes)


def test_values_keep_their_digits():
    text = dumps([Interconnect("a:Y", "b:A", 1 / 3, 12.3456789012)])
    assert f"({1 / 3!r}:{1 / 3!r}:{1 / 3!r})" in text
    assert "(12.3456789012:12.3456789012:12.3456789012)" in text


@pytest.mark.parametrize("value, written", [(1e-5, "1.0e-05"), (1.5e-5, "1.5e-05"), (1e16, "1.0e+16"),
                                            (0.0, "0.0"), (12.0, "12.0")])
def test_exponent_has_a_fraction(value, written):
    text = dumps([Interconnect("a:Y", "b:A", value, value)])
    assert f"({written}:{written}:{written})" in text
    assert sdf.read(text).entries[0].rise == value


def test_written_to_a_file(tmp_path):
    path = sdf.write(tmp_path / "one.sdf", "sta_nets", ENTRIES, **SETTINGS)
    assert path.read_text() == dumps()


@pytest.mark.parametrize("ours, written", [
    ("ladder_200_drv:Y", "ladder_200_drv/Y"),
    ("in", "in"),
    ("1drv:Y", r"\1drv/Y"),
    ("ld.a$1:A", r"ld\.a\$1/A"),
    ("ld[2]:A", r"ld\[2\]/A"),
    ("y[1]", "y[1]"),
    ("reg:D[0]", "reg/D[0]"),
    ("top/sub/u1:A", "top/sub/u1/A"),
    ("a/b", r"a\/b"),
    ("a:b:A", r"a\:b/A"),
    ("u_core/x\\/y:Y", r"u_core/x\/y/Y"),
])
def test_pin_paths(ours, written):
    assert sdf.pin_path(ours) == written
    back = sdf.read(dumps([Interconnect(ours, "x:A", 1.0, 2.0)])).entries[0]
    assert back.source == ours


@pytest.mark.parametrize("ours, written", [("d\\[3\\]:A", r"d\[3\]/A"), ("req\\[3\\]", "req[3]")])
def test_spef_escapes_taken_off(ours, written):
    # An instance's bracket is escaped in SDF whether SPEF escaped it or not, and a port's last bracket pair is
    # written as a bus bit, so these read back without SPEF's escapes
    assert sdf.pin_path(ours) == written
    back = sdf.read(dumps([Interconnect(ours, "x:A", 1.0, 2.0)])).entries[0]
    assert back.source == ours.replace("\\", "")


@pytest.mark.parametrize("ours, written", [
    ("top/sub/u1:A", r"top\/sub\/u1/A"),
    ("u_core/x\\/y:Y", r"u_core\/x\/y/Y"),
    ("ld[2]:A", r"ld\[2\]/A"),
    ("plain:Y", "plain/Y"),
    ("in", "in"),
])
def test_flat_pin_paths(ours, written):
    # a flattened netlist names u_core/_103_ as one instance, so every divider of the instance is escaped
    assert sdf.pin_path(ours, flat=True) == written


def test_flat_file_says_so():
    flat, plain = dumps(flat=True), dumps()
    assert "// each instance path is one escaped name, for a flat netlist" in flat.splitlines()
    assert "escaped name" not in plain
    assert flat.replace("// each instance path is one escaped name, for a flat netlist\n", "") == plain


def test_the_spefs_driver_cell_named_beside_ours():
    found = sdf.read(dumps(named="sky130_fd_sc_hd__buf_6"))
    assert found.comments[2] == ("the SPEF's *D names sky130_fd_sc_hd__buf_6 at the driver pin, and these delays are "
                                 "timed with sky130_fd_sc_hd__inv_1")
    with pytest.raises(SdfError, match="not a cell name"):
        dumps(named="buf 6")
    with pytest.raises(SdfError, match="goes with one driver"):
        dumps(driver=None, slew=None, stages=[("n", "sky130_fd_sc_hd__inv_1", 40.0, 40.0)], named="x")


# refusals

def refused(match, **changes):
    with pytest.raises(SdfError, match=match) as caught:
        dumps(**changes)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("value", [-5e-324, -1.0, float("nan"), float("inf"), "1.0", True])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bad_delay_refused(value, edge):
    entry = Interconnect("a:Y", "b:A", **{"rise": 1.0, "fall": 1.0, edge: value})
    refused(f"{edge} is", entries=[entry])


def test_zero_delay_taken():
    assert sdf.read(dumps([Interconnect("a:Y", "b:A", 0.0, 0.0)])).entries[0].rise == 0.0


def test_empty_list_refused():
    refused("no INTERCONNECT entries", entries=[])


def test_pair_given_twice_refused():
    twice = [Interconnect("a:Y", "b:A", 1.0, 2.0), Interconnect("a:Y", "b:A", 3.0, 4.0)]
    refused("given twice", entries=twice)


def test_pairs_sharing_a_pin_taken():
    entries = [Interconnect("a:Y", "b:A", 1.0, 2.0), Interconnect("a:Y", "c:A", 3.0, 4.0),
               Interconnect("b:A", "a:Y", 5.0, 6.0)]
    assert len(sdf.read(dumps(entries)).entries) == 3


def test_source_as_load_refused():
    refused("both the source and the load", entries=[Interconnect("a:Y", "a:Y", 1.0, 2.0)])


@pytest.mark.parametrize("name", ["a b:Y", "a:Y\t", "a:Y\n", "\u00e4:Y", "a:\x7f", "", ":Y", "a:", "a//b:Y", None])
def test_bad_name_refused(name):
    refused("name", entries=[Interconnect(name, "b:A", 1.0, 2.0)])


def test_entry_of_another_kind_refused():
    refused("not an sdf.Interconnect", entries=[("a:Y", "b:A", 1.0, 2.0)])


@pytest.mark.parametrize("changes, match", [
    ({"corner": (0.0, 0.5)}, "rho is 0.0, it must be positive"),
    ({"corner": (-1.0, 0.5)}, "rho is -1.0"),
    ({"corner": (1.0, -5e-324)}, "kappa is"),
    ({"corner": (1.0, float("nan"))}, "kappa is"),
    ({"corner": 1.0}, "not a pair"),
    ({"slew": -5e-324}, "input slew"),
    ({"slew": float("inf")}, "input slew"),
    ({"driver": "inv 1"}, "driver cell"),
    ({"driver": ""}, "driver cell"),
    ({"library_corner": "tt\n025C"}, "library corner"),
    ({"command": "arwire\nsdf"}, "command"),
    ({"design": ""}, "design"),
])
def test_bad_setting_refused(changes, match):
    refused(match, **changes)


def test_settings_at_their_limits_taken():
    found = sdf.read(dumps(corner=(5e-324, 0.0), slew=0.0))
    assert "rho 5.0e-324, kappa 0.0" in found.comments[1]


def test_refusal_is_an_arwire_error():
    assert issubclass(SdfError, ArwireError)


# our reader refuses what is not ours

GOOD = dumps()


@pytest.mark.parametrize("text, match", [
    ("", "not one \\(DELAYFILE"),
    (GOOD.rstrip().removesuffix(")"), "not closed"),
    (GOOD + ")", "closes nothing"),
    (GOOD.replace("(61.25:61.25:61.25)", "(61.25:61.25:61.5)"), "unequal min, typ and max"),
    (GOOD.replace("(61.25:61.25:61.25)", "(61.25:x:61.25)"), "not a number"),
    (GOOD.replace("(61.25:61.25:61.25) ", ""), "INTERCONNECT with 3 fields"),
    (GOOD.replace(" (DIVIDER /)\n", ""), "no DIVIDER"),
    (GOOD.replace("(TIMESCALE 1ps)", "(TIMESCALE 3ps)"), "TIMESCALE"),
    (GOOD.replace("ladder_200_ld1/A", "ladder_200_ld1$/A"), "not escaped"),
    (GOOD.replace("(ABSOLUTE", "(INCREMENT"), "where ABSOLUTE must stand"),
    (GOOD.replace("(PROCESS", "(NOISE"), "unknown header entry NOISE"),
    (GOOD.replace("tree_05_ld2/A", "tree_05_ld1/A"), "given twice"),
])
def test_reader_refuses_garbled(text, match):
    with pytest.raises(SdfError, match=match):
        sdf.read(text)


def test_reader_converts_the_timescale():
    text = GOOD.replace("(TIMESCALE 1ps)", "(TIMESCALE 1ns)")
    assert sdf.read(text).entries[0].rise == same(61250.0)


# OpenSTA

def wire_delays(tmp_path, netlist, top, text, entries):
    """{(driver pin, load pin): (rise, fall)} in ps, as OpenSTA reads them, for the nets that `entries` drive."""
    written = tmp_path / f"{top}.sdf"
    written.write_text(text)
    drivers = list(dict.fromkeys(entry.source.rpartition(":")[0] for entry in entries))
    # our Liberty's time unit is 1ns
    log = sta.run("dcalc.tcl", tmp_path, liberty=LIBERTY, netlist=netlist, top=top, sdf=written, slew=0.04,
                  drivers=drivers)
    scale = sta.time_unit(log)
    return {(wire.driver, wire.load): (wire.rise * scale, wire.fall * scale) for wire in sta.wires(log)}


def as_sta(name):
    instance, delimiter, pin = name.rpartition(":")
    return f"{instance}/{pin}" if delimiter else name


def check_read(found, entries):
    for entry in entries:
        pair = (as_sta(entry.source), as_sta(entry.load))
        assert pair in found, entry
        rise, fall = found[pair]
        # OpenSTA keeps a delay as a 32-bit float
        assert rise == pytest.approx(entry.rise, rel=1e-6, abs=2e-6), entry
        assert fall == pytest.approx(entry.fall, rel=1e-6, abs=2e-6), entry


def test_opensta_reads_ours(tmp_path):
    entries = [entry for entry in ENTRIES if entry.rise < 1e5]
    check_read(wire_delays(tmp_path, NETLIST, "sta_nets", dumps(entries), entries), entries)


ESCAPED = """\
module escaped (in, tie, y);
  input in, tie;
  output [1:0] y;
  wire n1;
  sky130_fd_sc_hd__inv_1 \\1drv (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 \\ld.a$1 (.A(n1), .B(tie), .Y(y[1]));
  sky130_fd_sc_hd__nand2_1 \\ld[2] (.A(n1), .B(in), .Y(y[0]));
endmodule
"""


def test_opensta_reads_escaped_names(tmp_path):
    netlist = tmp_path / "escaped.v"
    netlist.write_text(ESCAPED)
    entries = [Interconnect("1drv:Y", "ld.a$1:A", 12.5, 17.25), Interconnect("1drv:Y", "ld[2]:A", 3.5, 1.25),
               Interconnect("ld[2]:Y", "y[0]", 0.5, 0.75)]
    check_read(wire_delays(tmp_path, netlist, "escaped", dumps(entries, design="escaped"), entries), entries)
