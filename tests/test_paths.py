"""The whole-path check: its reading of path designs, the run copy of OpenSTA's deck, its bounds and reports, and
its figures against a second simulation."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arwire import kit
from arwire.cells import liberty
from arwire.cells.cells import cell
from arwire.errors import ArwireError
from arwire.timing import paths, sta
from arwire.timing.paths import Figure, PathError
from test_cli import refused

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "tests" / "cases" / "paths"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"


def copy_design(tmp_path, name="path_three"):
    shutil.copytree(DESIGNS / name, tmp_path / name)
    return tmp_path / name


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# reading a path design

def test_path_three_as_written():
    design = paths.read_path(DESIGNS, "path_three", LIBERTY)
    assert [(item.instance, item.cell.short, item.net.name, item.sink) for item in design.stages] == [
        ("u1", "inv_1", "tree_03", "u2:A"), ("u2", "nor2_1", "short_3", "u3:A1"), ("u3", "a21oi_1", "ladder_050", "u4:A")]
    assert design.end == "u4:A" and design.units == "OHM FF"
    assert design.loads["tree_03"] == pytest.approx({"load1_1:A": 2.14248, "load1_2:A": 2.14248, "u2:A": 2.12001})


def test_every_committed_path_reads():
    names = paths.path_names(DESIGNS)
    assert names == ["path_folded", "path_four", "path_overload", "path_three", "path_wires"]
    assert [len(paths.read_path(DESIGNS, name, LIBERTY).stages) for name in names] == [2, 4, 4, 3, 2]


@pytest.mark.parametrize("old, new, says", [
    (".B(1'b0), .Y(short_3)", ".B(1'b1), .Y(short_3)", "u2/B is on 1'b1, and the stage run ties it to 0"),
    ("load1_1 (.A(tree_03), .B(1'b1)", "load1_1 (.A(tree_03), .B(1'b0)", "load1_1/B is on 1'b0"),
    ("  wire short_3;\n", "", "u2/Y is on short_3, which is not declared"),
    ("module path_three (in, out);", "module path_3 (in, out);", "module path_3, not path_three"),
    ("sky130_fd_sc_hd__nor2_1 u2", "sky130_fd_sc_hd__nor3_1 u2", "nor3_1"),
    (".A1(short_3), .A2(1'b1)", ".A1(short_3), .A1(1'b1)", "garbled or repeated connection"),
    ("endmodule", "", "no endmodule"),
    ("load2_1 (.A(short_3), .B(1'b1), .Y());", "load2_1 (.A(short_3), .B(1'b1), .Y(tree_03));",
     "must go on through one first input"),
    ("  sky130_fd_sc_hd__nand2_1 load2_1 (.A(short_3), .B(1'b1), .Y());\n", "",
     "net short_3 joins u2:Y to u3:A1 in the netlist"),
])
def test_garbled_netlist_refused(tmp_path, old, new, says):
    folder = copy_design(tmp_path)
    edit(folder / "path_three.v", old, new)
    with pytest.raises(PathError, match=re.escape(says)):
        paths.read_path(tmp_path, "path_three", LIBERTY)


def test_missing_files_refused(tmp_path):
    with pytest.raises(PathError, match="no path design path_three in .*its paths are none"):
        paths.read_path(tmp_path, "path_three", LIBERTY)
    folder = copy_design(tmp_path)
    (folder / "short_3.sp").unlink()
    with pytest.raises(PathError, match="reference not found"):
        paths.read_path(tmp_path, "path_three", LIBERTY)
    (folder / "path_three.spef").unlink()
    with pytest.raises(PathError, match="path_three.spef"):
        paths.read_path(tmp_path, "path_three", LIBERTY)


def test_reference_of_other_pins_refused(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "short_3.sp", "ld1 (u3:A1)", "ld1 (u3:A2)")
    with pytest.raises(PathError, match="its ports are on u2:Y, u3:A2"):
        paths.read_path(tmp_path, "path_three", LIBERTY)


def test_net_off_the_path_refused(tmp_path):
    folder = copy_design(tmp_path)
    text = (DESIGNS / "path_folded" / "path_folded.spef").read_text()
    extra = text[text.index("*D_NET tree_05"):]
    extra = re.sub(r"\b(u2|u3|load2_\d)(?=:)", lambda found: "other_" + found.group(1), extra)
    (folder / "path_three.spef").write_text((folder / "path_three.spef").read_text() + "\n" + extra)
    with pytest.raises(PathError, match="nets tree_05 are not on the path"):
        paths.read_path(tmp_path, "path_three", LIBERTY)


# the drivers' limits

def test_max_capacitance_just_met_and_just_past():
    design = paths.read_path(DESIGNS, "path_three", LIBERTY)
    a21oi = design.stages[2]
    load = paths.stage_load(a21oi, design.loads["ladder_050"], (1.4, 2.0))
    limits = {item.cell.name: 1e6 for item in design.stages}
    limits[a21oi.cell.name] = load
    paths.check_limits(design, [(1.4, 2.0)], limits)
    limits[a21oi.cell.name] = np.nextafter(load, 0.0)
    with pytest.raises(PathError, match="stage 3 u3 a21oi_1 on ladder_050 loads its driver with"):
        paths.check_limits(design, [(1.4, 2.0)], limits)


def test_stage_load_by_hand():
    design = paths.read_path(DESIGNS, "path_three", LIBERTY)
    short = design.stages[1]
    ground = sum(capacitor.value for capacitor in short.net.capacitors)
    pins = liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__a21oi_1", "A1") + 2.14248
    # short_3 couples to nothing, so kappa leaves it alone; its pins are a21oi_1 A1 and nand2_1 A
    assert paths.stage_load(short, design.loads["short_3"], (0.7, 2.0)) == pytest.approx(ground + pins)
    assert math.isclose(paths.stage_load(short, design.loads["short_3"], (0.7, 0.0)), ground + pins)
    # tree_03 couples to its aggressors, which kappa scales
    tree = design.stages[0]
    coupled = sum(coupling.value for coupling in tree.net.couplings)
    assert coupled > 1.0
    assert paths.stage_load(tree, design.loads["tree_03"], (1.0, 2.0)) - \
        paths.stage_load(tree, design.loads["tree_03"], (1.0, 0.5)) == pytest.approx(1.5 * coupled)


def test_committed_limits_read():
    found = paths.max_capacitances(LIBERTY, [cell("nor2_1"), cell("inv_4")])
    assert found == {"sky130_fd_sc_hd__nor2_1": pytest.approx(85.0), "sky130_fd_sc_hd__inv_4": pytest.approx(705.0)}


def test_overloaded_path_refused_before_any_run(tmp_path):
    sample = paths.Sample(("path_overload",), ((0.7, 0.0),))
    with pytest.raises(PathError, match="inv_4 on mesh_300 loads its driver with .* past inv_4's max_capacitance"):
        paths.run(sample, DESIGNS, LIBERTY, tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


# the cell netlists for write_path_spice

def test_wrapped_cells_keep_every_device(tmp_path):
    cells = [cell("a21oi_1"), cell("inv_1")]
    text = paths.wrapped_cells(cells, tmp_path / "cells.spice").read_text()
    body = text[text.index(".subckt sky130_fd_sc_hd__a21oi_1"):]
    original = (ROOT / "cells" / "sky130_fd_sc_hd__a21oi_1.spice").read_text()
    for line in original.splitlines():
        if line.startswith("X"):
            words = line.split()
            wrapper = f"{words[5].split('__')[1]}_{'_'.join(w.replace('=', '').replace('.', 'p') for w in words[6:])}"
            assert " ".join(words[:5] + [wrapper]) in body
            assert f"X0 d g s b {' '.join(words[5:])}" in text
    # every X line is followed by a line whose last word names a subcircuit of the file
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.startswith("X"):
            assert lines[index + 1].split()[-1] in defined | {".ends"} or lines[index + 1].startswith("X")
    assert "* sky130_fd_sc_hd__inv_1\n.ends" in text


def test_wrapped_cells_refuse_a_garbled_device(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB\n.ends\n")

    class Odd:
        name = "sky130_fd_sc_hd__inv_1"

    Odd.netlist = netlist
    with pytest.raises(PathError, match="not four nodes, a model and sizes"):
        paths.wrapped_cells([Odd], tmp_path / "cells.spice")


# the bounds

def path_figure(reference, timed, kind="path delay"):
    return Figure("p", (1.0, 1.0), "rise", kind, "in to u3/A", reference, timed)


def test_path_delay_at_ten_percent_passes_and_just_past_misses():
    assert path_figure(1000.0, 1100.0).passed and path_figure(1000.0, 900.0).passed
    assert not path_figure(1000.0, np.nextafter(1100.0, math.inf)).passed
    assert not path_figure(1000.0, np.nextafter(900.0, -math.inf)).passed
    # 10% of the deck's, not of OpenSTA's
    assert not path_figure(1000.0, 1100.5).passed and path_figure(1100.5, 1000.0).passed


@pytest.mark.parametrize("reference", [100.0, 10.0])  # where 5% counts, and where 2 ps does
def test_wire_delay_at_the_bound_passes_and_just_past_misses(reference):
    allowed = max(0.05 * reference, 2.0)
    assert path_figure(reference, reference + allowed, "wire delay").passed
    assert not path_figure(reference, np.nextafter(reference + allowed, math.inf), "wire delay").passed
    assert not path_figure(reference, np.nextafter(reference - allowed, -math.inf), "wire delay").passed


def test_a_figure_that_is_not_a_number_misses():
    assert not path_figure(100.0, math.nan).passed and path_figure(100.0, math.inf).ratio == math.inf


def test_worst_in_both_orders():
    small, large = path_figure(100.0, 101.0), path_figure(100.0, 109.0)
    assert paths.worst([small, large]) is large and paths.worst([large, small]) is large
    with pytest.raises(ArwireError, match="no figure"):
        paths.worst([])


def test_output_edges_alternate():
    design = paths.read_path(DESIGNS, "path_four", LIBERTY)
    assert paths.output_edges(design, "rise") == ["fall", "rise", "fall", "rise"]
    assert paths.output_edges(design, "fall") == ["rise", "fall", "rise", "fall"]


# the deck's measurement against a hand calculation

def ramp(t, start, length, rising, vdd=1.8):
    share = np.clip((t - start) / length, 0.0, 1.0)
    return vdd * (share if rising else 1.0 - share)


def test_measured_crossings_by_hand(tmp_path):
    # in rises over 100 ps from 0; u1 falls from 200 ps over 300 ps; u2/A falls from 210 ps over 400 ps; u2/Y
    # rises from 500 ps over 200 ps and u3/A from 520 ps over 200 ps
    design = paths.read_path(DESIGNS, "path_folded", LIBERTY)
    t = np.arange(0.0, 2001.0, 1.0)
    waves = [ramp(t, 0, 100, True), ramp(t, 0, 100, True), ramp(t, 200, 300, False), ramp(t, 210, 400, False),
             ramp(t, 500, 200, True), ramp(t, 520, 200, True)]
    np.savetxt(tmp_path / "path.txt", np.column_stack([t * 1e-12] + waves))
    header = kit.read_header(CORNER)
    found = paths.measure_deck(tmp_path / "path.txt", design, "rise", 1.8, header)
    # 50% crossings: in 50, u1/A 50, u1/Y 350, u2/A 410, u2/Y 600, u3/A 620
    assert found.path == pytest.approx(570.0)
    assert found.cells == pytest.approx((300.0, 190.0))
    assert found.wires == pytest.approx((60.0, 20.0))
    # 20-80% of a 100 ps ramp is 60 ps, and of a 400 ps ramp 240 ps
    assert found.slews == pytest.approx((60.0, 240.0))
    with pytest.raises(Exception, match="no rising crossing|no falling crossing"):
        paths.measure_deck(tmp_path / "path.txt", design, "fall", 1.8, header)


def test_garbled_waveform_refused(tmp_path):
    design = paths.read_path(DESIGNS, "path_folded", LIBERTY)
    (tmp_path / "path.txt").write_text("0 0 0\n1e-12 1 x\n")
    with pytest.raises(Exception, match="unreadable waveform|columns"):
        paths.measure_deck(tmp_path / "path.txt", design, "rise", 1.8, kit.read_header(CORNER))


# OpenSTA's reports

REPORT = """ time 1ns
path rise
       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 ^ input external delay
   0.040000    0.000000    0.000000 ^ in (in)
   0.040000    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_1)
   0.242014    0.193380    0.193380 v u1/Y (sky130_fd_sc_hd__inv_1)
   0.242346    0.006000    0.199380 v u2/A (sky130_fd_sc_hd__nand2_1)
   0.077631    0.055550    0.254930 ^ u2/Y (sky130_fd_sc_hd__nand2_1)
   0.077631    0.000000    0.254930 ^ out (out)
                           0.254930   data arrival time
end path rise
annotation
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
internal net arcs                     6           5           1
----------------------------------------------------------------
                                      6           5           1

Unannotated Arcs
 internal net       u2/Y -> u3/A1 
end annotation
"""


def test_path_lines_in_ps():
    lines = paths.path_lines(REPORT, "rise")
    assert lines["u2/A"].delay == pytest.approx(6.0) and lines["u2/A"].slew == pytest.approx(242.346)
    assert lines["u1/Y"].edge == "fall" and lines["u2/Y"].time == pytest.approx(254.93)


def test_pin_on_the_path_with_its_edge():
    lines = paths.path_lines(REPORT, "rise")
    assert paths.at_pin(lines, "u1/Y", "rise", "fall").delay == pytest.approx(193.38)
    with pytest.raises(PathError, match="is fall at u1/Y, where the deck is rise"):
        paths.at_pin(lines, "u1/Y", "rise", "rise")
    with pytest.raises(PathError, match="does not pass u3/A"):
        paths.at_pin(lines, "u3/A", "rise", "fall")


@pytest.mark.parametrize("old, new, says", [
    ("path rise\n", "", "no report_checks section for the rise edge"),
    ("       Slew       Delay", "No paths found.\n       Slew       Delay", "finds no path for the rise edge"),
    ("   0.077631    0.000000    0.254930 ^ out (out)\n", "", "does not run from in to out"),
    ("0.242346    0.006000", "0.242346    0.0x6000", "garbled report_checks line"),
    (" time 1ns\n", "", "no time unit"),
])
def test_garbled_path_report_refused(old, new, says):
    with pytest.raises((PathError, sta.StaError), match=says):
        paths.path_lines(REPORT.replace(old, new), "rise")


def test_annotation_counts_and_lists():
    found = paths.annotation(REPORT)
    assert (found.annotated, found.total, found.unannotated) == (5, 6, ("internal net       u2/Y -> u3/A1",))


@pytest.mark.parametrize("old, new, says", [
    ("annotation\n", "", "no report_annotated_delay section"),
    ("internal net arcs                     6           5           1",
     "internal net arcs                     6           5           2", "counts 5 and 2 of 6"),
    (" internal net       u2/Y -> u3/A1 \n", "", "lists 0 unannotated arcs, and counts 1"),
    ("internal net arcs   ", "net arcs   ", "no count of internal net arcs"),
])
def test_garbled_annotation_refused(old, new, says):
    with pytest.raises(PathError, match=says):
        paths.annotation(REPORT.replace(old, new))


# runs of OpenSTA and ngspice

@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    """path_folded at (0.7, 0), where ladder_folded's grounded floating capacitors moved it most (R23)."""
    folder = tmp_path_factory.mktemp("folded")
    sample = paths.Sample(("path_folded",), ((0.7, 0.0),))
    return paths.run(sample, DESIGNS, LIBERTY, folder, "test"), folder


def test_folded_path_passes(folded):
    outcome, _ = folded
    assert outcome.passed, "\n".join(paths.report(outcome, paths.Sample(("path_folded",), ((0.7, 0.0),)), LIBERTY))
    assert len(outcome.figures) == 2 * (1 + 2)


def test_deck_holds_the_generators_nets_and_no_pin_capacitor(folded):
    # review findings R22 and R23: OpenSTA's blocks ground ladder_folded's floating capacitors and put the pin
    # capacitances beside the cells; the run copy keeps neither
    outcome, _ = folded
    work = outcome.works[0]
    written = work.decks["rise"]
    assert re.search(r"^C\d+ u1/Y 0 ", written, re.M) and re.search(r"^C\d+ u2/A 0 |^C\d+ ladder_folded:1 0", written,
                                                                     re.M)
    deck = (work.folder / "deck_rise" / "deck.sp").read_text()
    body = deck[deck.index("* Stage instances"):deck.index(".control")]
    elements = [line for line in body.splitlines() if line[:1] and line[0] in "CR"]
    # the only resistors left are OpenSTA's links of the ports in and out, and no capacitor is left at all
    assert elements == ["R1 in u1/A 1.000e-04", "R1 u3/Y out 1.000e-04"]
    assert "xnet u1/Y u2/A 0 0 ladder_folded" in body
    assert "xnet u2/Y load2_1/A load2_2/A load2_3/A load2_4/A u3/A 0 0 tree_05" in body or \
        re.search(r"xnet u2/Y( \S+){5} 0 0 tree_05", body)
    reference = (DESIGNS / "path_folded" / "ladder_folded.sp").read_text()
    floating = re.findall(r"^CF\d+ (n\d+) (n\d+) ", reference, re.M)
    assert floating and all(a != "0" and b != "0" for a, b in floating)
    assert f'.include "{DESIGNS / "path_folded" / "ladder_folded.sp"}"' in deck
    assert ".param rho=0.7 kappa=0" in deck


@pytest.mark.parametrize("old, new, says", [
    ("* Net tree_05\n", "* Net other\n", "writes no block for net tree_05"),
    (".tran 1e-13", ".tran 1e-13 2e-13\n.tran 1e-13", ".tran lines, not one"),
    ('.include "models.sp"\n', "", "does not include a model file and a subcircuit file"),
])
def test_garbled_opensta_deck_refused(folded, old, new, says):
    outcome, _ = folded
    work = outcome.works[0]
    written = work.decks["rise"]
    assert old.split("\n")[0] in written
    with pytest.raises(PathError, match=says):
        paths.reference_deck(written.replace(old, new, 1), work.design, work.point, Path("models.spice"), "test")


def test_run_deck_steps_at_one_picosecond(folded):
    # review finding R26: OpenSTA's deck steps at 0.1 ps
    outcome, _ = folded
    work = outcome.works[0]
    assert re.search(r"^\.tran 1e-13 ", work.decks["fall"], re.M)
    deck = (work.folder / "deck_fall" / "deck.sp").read_text()
    found = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert float(found.group(1)) == float(found.group(3)) == 1e-12
    assert not re.search(r"^\.tran", deck, re.M)


def test_sdf_names_each_stage_driver_and_slew(folded):
    outcome, _ = folded
    work = outcome.works[0]
    text = work.sdf.read_text()
    rise_slew = work.slews["fall", 2]  # a fall at in makes nand2_1's input rise, and its output fall
    assert "// net ladder_folded: driver sky130_fd_sc_hd__inv_1, rise values at an input slew of 40.0 ps" in text
    assert f"// net tree_05: driver sky130_fd_sc_hd__nand2_1, rise values at an input slew of " \
           f"{work.slews['rise', 2]!r} ps, fall values at {rise_slew!r} ps" in text


def test_renamed_pin_in_the_sdf_fails_the_annotation(folded, tmp_path):
    outcome, _ = folded
    work = outcome.works[0]
    renamed = tmp_path / "renamed.sdf"
    renamed.write_text(work.sdf.read_text().replace(" u3/A ", " u3/B ", 1))
    copy = paths.Work(work.design, work.point, tmp_path, work.models, work.spef_text, work.spef, dict(work.slews),
                      dict(work.decks), dict(work.measured), dict(work.stage_runs), renamed)
    bench = paths.Bench(CORNER, kit.read_header(CORNER), 1.8, LIBERTY, None, None, tmp_path, 40.0, 1000.0)
    paths.timing_session(copy, bench)
    _, figures, problems = paths.compare(copy, bench)
    kinds = {problem.kind for problem in problems}
    assert "annotation" in kinds and "warning" in kinds
    line = next(problem.line() for problem in problems if problem.kind == "annotation")
    assert line.startswith("MISS annotation: path path_folded") and "u2/Y -> u3/A" in line


def test_path_delay_against_our_own_stage_runs(folded, tmp_path):
    # the second check: the deck's path delay against the sum of each stage's delay on the full reference net,
    # within 2% on both edges
    outcome, _ = folded
    work = outcome.works[0]
    header = kit.write_model_header(CORNER, tmp_path / "models")
    for edge in paths.EDGES:
        measured = work.measured[edge]
        total = paths.stage_sum(work.design, work.point, edge, measured, CORNER, tmp_path / "stages", header)
        assert abs(total - measured.path) <= 0.02 * measured.path, (edge, total, measured.path)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "nor2_1 driving tree_08 past its max_capacitance (2.5 ns output ramp) misses the wire-delay bound, 1.72 of it "
    "at (0.7, 0); a full-net stage run misses as the ROM does, so the gap is not in the ROM; listed as "
    "project:path-overload"))
def test_overloaded_path_measured_past_its_limits(tmp_path):
    sample = paths.Sample(("path_overload",), ((0.7, 0.0),))
    outcome = paths.run(sample, DESIGNS, LIBERTY, tmp_path, "test", limits=False)
    assert outcome.passed, "\n".join(line for line in paths.report(outcome, sample, LIBERTY) if "MISS" in line)


# the command

@pytest.mark.parametrize("arguments, says", [
    (["--paths", "nopath"], "no path design nopath"),
    (["--paths", "path_three", "--corners", "2:1"], "corner rho 2, kappa 1 lies outside"),
    (["--paths", "path_three,path_three"], "a path is asked for twice"),
    (["--paths", "path_three", "--lib", "none.lib"], "none.lib"),
    (["--paths", "path_overload"], "past inv_4's max_capacitance"),
])
def test_command_refusals(tmp_path, capsys, arguments, says):
    line = refused(capsys, ["check", "paths", *arguments, "-q", "-o", str(tmp_path / "out")])
    assert says in line
    assert not (tmp_path / "out").exists()


def test_kept_warnings_and_refused_errors(tmp_path):
    script = tmp_path / "say.tcl"
    script.write_text('puts "Warning 184: a warning"\nputs "done"\nexit 0\n')
    log = sta.run(script, tmp_path / "one", keep_warnings=True)
    assert sta.warnings(log) == ["Warning 184: a warning"]
    with pytest.raises(sta.StaError, match="OpenSTA says: Warning 184"):
        sta.run(script, tmp_path / "two")
    script.write_text('puts "Warning 184: a warning"\nputs "Error 1605: an error"\nexit 0\n')
    with pytest.raises(sta.StaError, match="OpenSTA says: Error 1605"):
        sta.run(script, tmp_path / "three", keep_warnings=True)


def test_failed_runs_are_failed_figures_not_passes(tmp_path, monkeypatch):
    def broken(work, edge, bench):
        raise PathError("a crossing is not found: no rising crossing")

    monkeypatch.setattr(paths, "deck_run", broken)
    sample = paths.Sample(("path_three",), ((1.0, 1.0),))
    outcome = paths.run(sample, DESIGNS, LIBERTY, tmp_path, "test")
    assert not outcome.passed and not outcome.figures and len(outcome.failures) == 2
    lines = paths.report(outcome, sample, LIBERTY)
    assert lines[-1].startswith("FAIL: 0 figures")
    assert "FAILED path path_three, rho 1, kappa 1, rise at in: the reference deck failed: a crossing is not found: " \
           "no rising crossing" in lines
