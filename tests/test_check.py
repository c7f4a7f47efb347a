"""The unseen-corner check: its bound, worst picks and refusals, what it logs as failed, and its figures
against a second simulation."""

import dataclasses
import functools
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arwire import cli, kit
from arwire.cells.characterize import farads, seconds
from arwire.cells.run import RunError, Run, execute, render
from arwire.nets import spef
from arwire.timing import check, sdf, stage
from arwire.timing.check import CheckError, Failure, Figure, Outcome, Sample
from arwire.timing.stage import SinkFigures, StageError, StageFigures
from test_cli import refused, usage_refused

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETS = CASES / "nets"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
PIN_LOAD = 2.14248  # fF, nand2_1's A pin in our Liberty


def figure(reference, rom, kind="wire delay", pin="n_ld1:A", edge="rise"):
    return Figure("n", 2, "inv_1", 40.0, (1.2, 0.5), edge, pin, kind, reference, rom)


@functools.lru_cache(maxsize=None)
def net_of(name):
    return spef.read(NETS / f"{name}.spef").nets[name]


# the bound

@pytest.mark.parametrize("reference", [100.0, 10.0])  # where 5% counts, and where 2 ps does
def test_at_the_bound_passes_and_just_past_misses(reference):
    allowed = max(0.05 * reference, 2.0)
    for high, low in ((reference + allowed, reference - allowed),):
        assert figure(reference, high).passed and figure(reference, low).passed
        assert not figure(reference, np.nextafter(high, math.inf)).passed
        assert not figure(reference, np.nextafter(low, -math.inf)).passed


def test_the_bound_is_of_the_reference_not_of_the_rom():
    # 5% of 100 ps is 5 ps, and 5% of 105.1 ps would let 105.1 pass
    assert not figure(100.0, 105.1).passed
    assert figure(105.1, 100.0).passed


@pytest.mark.parametrize("rom", [math.nan, math.inf, -math.inf])
def test_a_figure_that_is_not_a_number_misses(rom):
    assert figure(10.0, rom).ratio == math.inf and not figure(10.0, rom).passed


def test_worst_in_either_order_and_the_first_of_equal_ones():
    small, large = figure(100.0, 101.0), figure(10.0, 11.5)  # 0.2 and 0.75 of the bound
    for found in ([small, large], [large, small]):
        assert check.worst(found) is large
    twin = figure(100.0, 99.0, pin="n_ld2:A")
    assert check.worst([small, twin]) is small and check.worst([twin, small]) is twin
    garbled = figure(10.0, math.nan)
    for found in ([small, garbled], [garbled, small]):
        assert check.worst(found) is garbled
    with pytest.raises(CheckError):
        check.worst([])


# figures of one corner

def stage_figures(edge, driver_delay, driver_slew, sinks):
    return StageFigures((1.2, 0.5), edge, driver_delay, driver_slew,
                        tuple(SinkFigures(name, wire, slew, driver_delay + wire) for name, wire, slew in sinks))


def test_each_figure_takes_its_own_edge_and_deck():
    net = net_of("short_3")
    sinks = [pin.node for pin in net.sinks]
    # every value differs, so a swapped edge, deck or figure shows
    full = {"rise": stage_figures("rise", 100.0, 50.0, [(sinks[0], 10.0, 60.0), (sinks[1], 20.0, 70.0)]),
            "fall": stage_figures("fall", 80.0, 40.0, [(sinks[0], 11.0, 61.0), (sinks[1], 21.0, 71.0)])}
    rom = {"rise": stage_figures("rise", 101.0, 51.0, [(sinks[0], 12.0, 62.0), (sinks[1], 22.0, 72.0)]),
           "fall": stage_figures("fall", 81.0, 41.0, [(sinks[0], 13.0, 63.0), (sinks[1], 23.0, 73.0)])}
    found = {(item.kind, item.edge, item.pin): (item.reference, item.rom)
             for item in check.stage_figures(net, 3, "inv_1", 40.0, full, rom)}
    driver = net.driver.node
    assert found[("driver delay", "rise", driver)] == (100.0, 101.0)
    assert found[("driver slew", "fall", driver)] == (40.0, 41.0)
    assert found[("wire delay", "fall", sinks[1])] == (21.0, 23.0)
    assert found[("sink slew", "rise", sinks[0])] == (60.0, 62.0)
    assert found[("stage delay", "fall", sinks[0])] == (91.0, 94.0)
    assert len(found) == 2 * (2 + 3 * len(sinks))


def test_sinks_out_of_step_are_refused():
    net = net_of("short_3")
    sinks = [pin.node for pin in net.sinks]
    full = {edge: stage_figures(edge, 1.0, 1.0, [(sinks[0], 1.0, 1.0), (sinks[1], 1.0, 1.0)]) for edge in check.EDGES}
    rom = {edge: stage_figures(edge, 1.0, 1.0, [(sinks[1], 1.0, 1.0), (sinks[0], 1.0, 1.0)]) for edge in check.EDGES}
    with pytest.raises(CheckError, match="sinks"):
        check.stage_figures(net, 2, "inv_1", 40.0, full, rom)


def written_sdf(tmp_path, net, entries):
    return sdf.write(tmp_path / "x.sdf", net.name, entries, library_corner=CORNER, corner=(1.2, 0.5),
                     driver="sky130_fd_sc_hd__inv_1", slew=40.0, command="pytest")


def test_sdf_values_are_read_back_by_edge(tmp_path):
    net = net_of("short_3")
    sinks = [pin.node for pin in net.sinks]
    full = {"rise": stage_figures("rise", 1.0, 1.0, [(sinks[0], 10.0, 1.0), (sinks[1], 30.0, 1.0)]),
            "fall": stage_figures("fall", 1.0, 1.0, [(sinks[0], 20.0, 1.0), (sinks[1], 40.0, 1.0)])}
    path = written_sdf(tmp_path, net, [sdf.Interconnect(net.driver.node, sinks[0], 10.5, 19.5),
                                       sdf.Interconnect(net.driver.node, sinks[1], 31.0, 39.0)])
    found = {(item.edge, item.pin): (item.reference, item.rom)
             for item in check.sdf_figures(path, net, 2, "inv_1", 40.0, (1.2, 0.5), full)}
    assert found == {("rise", sinks[0]): (10.0, 10.5), ("fall", sinks[0]): (20.0, 19.5),
                     ("rise", sinks[1]): (30.0, 31.0), ("fall", sinks[1]): (40.0, 39.0)}


def test_sdf_without_a_sink_or_garbled_is_refused(tmp_path):
    net = net_of("short_3")
    sinks = [pin.node for pin in net.sinks]
    full = {edge: stage_figures(edge, 1.0, 1.0, [(sinks[0], 1.0, 1.0), (sinks[1], 1.0, 1.0)]) for edge in check.EDGES}
    path = written_sdf(tmp_path, net, [sdf.Interconnect(net.driver.node, sinks[0], 1.0, 1.0)])
    with pytest.raises(CheckError, match=f"no INTERCONNECT from {re.escape(net.driver.node)}"):
        check.sdf_figures(path, net, 2, "inv_1", 40.0, (1.2, 0.5), full)
    path.write_text(path.read_text().replace("(TIMESCALE 1ps)", "(TIMESCALE 3ps)"))
    with pytest.raises(sdf.SdfError):
        check.sdf_figures(path, net, 2, "inv_1", 40.0, (1.2, 0.5), full)


# corners and nets

def test_corners_at_the_ends_of_the_ranges_are_taken():
    ends = [(0.7, 0.0), (1.4, 2.0), (0.7, 2.0), (1.4, 0.0)]
    assert check.check_corners(ends) == tuple(ends)
    assert set(check.UNSEEN) >= set(ends) and len(check.UNSEEN) == 16


@pytest.mark.parametrize("corner", [(np.nextafter(0.7, 0), 1.0), (np.nextafter(1.4, 2), 1.0),
                                    (1.0, np.nextafter(0.0, -1)), (1.0, np.nextafter(2.0, 3))])
def test_a_corner_just_outside_a_range_is_refused(corner):
    with pytest.raises(CheckError, match="lies outside"):
        check.check_corners([corner])


@pytest.mark.parametrize("corners, match", [([], "no corner"), ([(1.2, 0.5), (1.2, 0.5)], "twice")])
def test_no_corner_or_one_twice_is_refused(corners, match):
    with pytest.raises(CheckError, match=match):
        check.check_corners(corners)


def test_a_draw_is_fixed_by_its_seed_and_inside_the_ranges():
    first, again, other = check.draw(7, 20), check.draw(7, 20), check.draw(8, 20)
    assert first == again and first != other and len(first) == 20
    for rho, kappa in first:
        assert 0.7 <= rho <= 1.4 and 0.0 <= kappa <= 2.0
    with pytest.raises(CheckError):
        check.draw(7, 0)


def test_an_unknown_net_is_refused_with_the_known_ones():
    with pytest.raises(CheckError, match="no case net nonet .*tree_05"):
        check.read_case(NETS, "nonet", PIN_LOAD)


def test_a_missing_case_folder_is_refused(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check.read_case(tmp_path / "nets", "tree_03", PIN_LOAD)


def test_a_net_without_its_reference_is_no_case(tmp_path):
    shutil.copy(NETS / "tree_03.spef", tmp_path)
    assert check.case_names(tmp_path) == []
    with pytest.raises(CheckError, match="no case net tree_03"):
        check.read_case(tmp_path, "tree_03", PIN_LOAD)


def test_a_reference_of_another_net_is_refused(tmp_path):
    shutil.copy(NETS / "tree_03.spef", tmp_path)
    shutil.copy(NETS / "tree_05.sp", tmp_path / "tree_03.sp")
    with pytest.raises(StageError, match="ports"):
        check.read_case(tmp_path, "tree_03", PIN_LOAD)


def test_a_spef_that_holds_another_net_is_refused(tmp_path):
    shutil.copy(NETS / "tree_03.spef", tmp_path / "tree_04.spef")
    shutil.copy(NETS / "tree_03.sp", tmp_path / "tree_04.sp")
    with pytest.raises(CheckError, match="holds no net tree_04"):
        check.read_case(tmp_path, "tree_04", PIN_LOAD)


def test_case_loads_every_sink():
    case = check.read_case(NETS, "tree_05", PIN_LOAD)
    assert case.loads == {pin.node: PIN_LOAD for pin in case.net.sinks} and len(case.loads) == 5
    assert case.units == "KOHM PF"


# decks

def test_a_corner_of_the_reference_sets_its_parameters_before_the_transient():
    times = stage.window(kit.read_header(CORNER), 40.0, 10.0, 10.0)
    lines = check.corner_run(times, 1.8, "corner3.txt", ["v(in)", "v(drv_1)"], params=(("rho", 0.85), ("kappa", 2.0)),
                             readback=["@r.xnet1.r1[resistance]"]).splitlines()
    assert lines[:3] == ["alterparam rho=0.85", "alterparam kappa=2", "reset"]
    order = [next(k for k, line in enumerate(lines) if line.startswith(word))
             for word in ("reset", "alter @vin", "tran", "print", "wrdata corner3.txt")]
    assert order == sorted(order)
    alone = check.corner_run(times, 1.8, "corner1.txt", ["v(in)"])
    assert "alterparam" not in alone and "reset" not in alone and "print" not in alone


# runs that fail are logged, never passed

SMALL = Sample(("short_3",), methods=(2,), drivers=("inv_1",), slews=(40.0,), corners=((0.7, 0.0), (1.4, 2.0)))


def small_run(tmp_path, sample=SMALL):
    return check.run(sample, NETS, LIBERTY, tmp_path / "check", "pytest tests/test_check.py", jobs=2)


def test_a_small_run_passes(tmp_path):
    outcome = small_run(tmp_path)
    assert outcome.passed and not outcome.failures
    # 2 corners, 2 edges: a driver delay and slew, and 4 figures at each of 2 sinks
    assert len(outcome.figures) == 2 * 2 * (2 + 4 * 2)
    assert {figure.kind for figure in outcome.figures} == set(check.FIGURES)
    assert len(list((tmp_path / "check" / "sdf").glob("*.sdf"))) == 2


def test_a_corner_the_rom_refuses_is_a_failed_figure(tmp_path, monkeypatch):
    real = check.corners.of_rom

    def refusing(rom, rho, kappa, exact=False):
        if rho == 0.7:
            raise check.corners.CornerError("a refusal planted by the test")
        return real(rom, rho, kappa, exact)

    monkeypatch.setattr(check.corners, "of_rom", refusing)
    outcome = small_run(tmp_path)
    assert not outcome.passed
    [failure] = outcome.failures
    assert failure.corner == (0.7, 0.0) and "refuses the corner" in failure.line()
    assert failure.line().startswith("FAILED net short_3, Method 2, rho 0.7, kappa 0")
    assert {figure.corner for figure in outcome.figures} == {(1.4, 2.0)}


def test_a_reference_run_that_fails_fails_every_corner(tmp_path, monkeypatch):
    real = check.execute

    def failing(run):
        if "full_" in run.folder.name:
            raise RunError(f"{run.deck_path}: ngspice exited 1 (planted by the test)")
        return real(run)

    monkeypatch.setattr(check, "execute", failing)
    outcome = small_run(tmp_path)
    assert not outcome.passed and not outcome.figures
    [failure] = outcome.failures
    assert failure.corner is None and "the reference deck failed" in failure.line()
    assert "every corner" in failure.line()


def test_a_crossing_not_found_in_a_rom_deck_is_a_failed_figure(tmp_path, monkeypatch):
    real = check.measure

    def lost(path, sinks, point, driver, times, label, bench):
        if "rom" in path.parent.name and point == (1.4, 2.0):
            raise StageError(f"{label}: no falling crossing of 0.9 V (planted by the test)")
        return real(path, sinks, point, driver, times, label, bench)

    monkeypatch.setattr(check, "measure", lost)
    outcome = small_run(tmp_path)
    assert not outcome.passed
    [failure] = outcome.failures
    assert failure.corner == (1.4, 2.0) and "no falling crossing" in failure.what
    assert {figure.corner for figure in outcome.figures} == {(0.7, 0.0)}


# the report

def outcome_of(figures, failures=()):
    case = check.read_case(NETS, "short_3", PIN_LOAD)
    sample = Sample(("short_3",), methods=(2,), drivers=("inv_1",), slews=(40.0,), corners=((1.2, 0.5),))
    return Outcome(CORNER, PIN_LOAD, {"short_3": case}, {("short_3", 2): None}, list(figures),
                   list(failures)), sample


def test_a_miss_is_printed_by_its_figure_and_fails():
    miss = Figure("short_3", 2, "inv_1", 40.0, (1.2, 0.5), "fall", "short_3_ld2:A", "wire delay", 10.0, 12.5)
    outcome, sample = outcome_of([figure(100.0, 101.0), miss])
    lines = check.report(outcome, sample, LIBERTY)
    assert ("MISS wire delay: net short_3, Method 2, inv_1, 40 ps, rho 1.2, kappa 0.5, fall at short_3_ld2:A: "
            "ROM 12.5000 ps against 10.0000 ps on the full net, 1.25 of the bound") in lines
    assert lines[-1].startswith("FAIL: 2 figures on 1 net, 1 miss, 0 failed; worst 1.25 of the bound (wire delay")


def test_a_failure_alone_fails_and_a_draw_is_only_scored():
    failure = Failure("short_3", 3, "inv_4", 300.0, (0.7, 2.0), "the ROM deck failed: planted")
    outcome, sample = outcome_of([figure(100.0, 101.0)], [failure])
    lines = check.report(outcome, sample, LIBERTY)
    assert "FAILED net short_3, Method 3, inv_4, 300 ps, rho 0.7, kappa 2: the ROM deck failed: planted" in lines
    assert lines[-1].startswith("FAIL: 1 figures on 1 net, 0 misses, 1 failed")
    scored = check.report(outcome, sample, LIBERTY, scored=True)
    assert scored[-1].startswith("score: 1 of 2 figures within the bound")


def test_an_outcome_with_no_figure_does_not_pass():
    outcome, _ = outcome_of([])
    assert not outcome.passed


@pytest.mark.parametrize("field", ["nets", "methods", "drivers", "slews"])
def test_a_sample_with_nothing_in_a_field_is_refused(tmp_path, field):
    empty = dataclasses.replace(SMALL, **{field: ()})
    with pytest.raises(CheckError, match="no .* to check"):
        small_run(tmp_path, empty)
    assert not (tmp_path / "check" / "runs").exists()


def test_a_clean_outcome_passes():
    outcome, sample = outcome_of([figure(100.0, 101.0), figure(10.0, 11.0)])
    assert outcome.passed
    assert check.report(outcome, sample, LIBERTY)[-1].startswith("pass: 2 figures on 1 net, 0 misses, 0 failed")


# the command

def test_the_command_refuses_before_any_run(capsys, tmp_path):
    output = tmp_path / "out"
    cases = [
        (["--nets", "nonet"], "no case net nonet"),
        (["--nets", "tree_05", "--corners", "0.6:1"], "lies outside"),
        (["--nets", "tree_05", "--drivers", "inv_9"], "unknown cell 'inv_9'"),
        (["--nets", "tree_05", "--draw", "3"], "--draw and --count go together"),
        (["--nets", "tree_05", "--draw", "3", "--count", "2", "--corners", "1:1"], "--corners or --draw"),
        (["--nets", "tree_05", "--lib", str(tmp_path / "none.lib")], "none.lib"),
    ]
    for extra, match in cases:
        line = refused(capsys, ["check", "corners", "-q", "-o", str(output)] + extra)
        assert match in line, line
        assert not (output / "runs").exists()


@pytest.mark.parametrize("extra", [["--nets", "tree_05", "--all"], ["--methods", "4"], ["--slews", "-40"],
                                   ["--sample", "nokit"], ["--count", "0"]])
def test_the_command_refuses_bad_options(capsys, extra):
    usage_refused(capsys, ["check", "corners"] + extra)


def test_a_router_net_without_a_reference_is_refused_before_any_run(capsys, tmp_path):
    # the hand-written file with a name map, hierarchical names and triples, as an extractor writes
    folder = tmp_path / "nets"
    folder.mkdir()
    shutil.copy(CASES / "spef" / "mapped.spef", folder / "bus.spef")
    line = refused(capsys, ["check", "corners", "--cases", str(folder), "--nets", "bus", "-q",
                            "-o", str(tmp_path / "out")])
    assert "no case net bus" in line and "reference subcircuit" in line
    assert not (tmp_path / "out" / "runs").exists()


def test_the_command_writes_its_report(capsys, tmp_path):
    status = cli.main(["check", "corners", "--nets", "short_3", "--methods", "3", "--drivers", "inv_4",
                       "--slews", "300", "--corners", "1.2:0.5", "-q", "-o", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    assert status == 0, printed
    report = (tmp_path / "out" / "report.txt").read_text()
    assert report.startswith("# written by arwire check corners --nets short_3 --methods 3 --drivers inv_4 "
                             "--slews 300 --corners 1.2:0.5")
    assert "\npass: 20 figures on 1 net, 0 misses, 0 failed" in report


def test_the_truncated_series_is_the_worst_error_at_rho_1_4(capsys, tmp_path):
    # ladder_near's wire delay at (1.4, 0) is the worst figure of the CI sample
    ratios = {}
    for exact in (False, True):
        status = cli.main(["check", "corners", "--nets", "ladder_near", "--methods", "3", "--drivers", "inv_4",
                           "--slews", "40", "--corners", "1.4:0", "-q", "-o", str(tmp_path / str(exact))]
                          + (["--exact"] if exact else []))
        printed = capsys.readouterr().out
        assert status == 0, printed
        assert ("ROMs at exact 1/rho" if exact else "ROMs at their truncated 1/rho series") in printed
        ratios[exact] = float(re.search(r"wire delay +worst (\S+) of the bound", printed).group(1))
    assert ratios[False] > 0.08 and ratios[True] < 0.002, ratios


# second simulation

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The check's figures of tree_05 at (1.2, 0.5) with inv_1 at 40 ps, and the same stage by .meas."""
    folder = tmp_path_factory.mktemp("second")
    point, slew = (1.2, 0.5), 40.0
    sample = Sample(("tree_05",), methods=(2,), drivers=("inv_1",), slews=(slew,), corners=(point,))
    outcome = check.run(sample, NETS, LIBERTY, folder / "check", "pytest tests/test_check.py", jobs=2)
    assert outcome.passed

    case = outcome.cases["tree_05"]
    header, vdd = kit.read_header(CORNER), kit.corner(CORNER).vdd
    times = stage.reference_window(header, slew, case.reference, case.loads, *point)
    sinks = " ".join(f"ld{j}" for j in range(1, len(case.loads) + 1))
    deck = render(CASES / "corner_meas.sp", {
        "cell": "sky130_fd_sc_hd__inv_1", "net": "tree_05", "rho": "1.2", "kappa": "0.5", "corner": CORNER,
        "models": kit.write_model_header(CORNER, folder / "models"),
        "netlist": ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice", "reference": NETS / "tree_05.sp",
        "vdd": f"{vdd:g}", "start": seconds(times.start), "ramp": seconds(times.rise_ramp),
        "width": seconds(times.width), "period": seconds(2 * times.stop),
        "ports": sinks + " 0 0", "subckt": "tree_05",
        "loads": "\n".join(f"c{port} {port} 0 {farads(PIN_LOAD)}" for port in sinks.split()),
        # a quarter of the check's step, so the time points are not the ones it measures
        "step": seconds(times.maximum_step / 4), "stop": seconds(times.stop),
        "half": f"{0.5 * vdd:g}", "low": f"{0.2 * vdd:g}", "high": f"{0.8 * vdd:g}", "sink": "ld2",
    })
    run = execute(Run(folder / "meas", deck, []))
    text = (run / "run.log").read_text() + (run / "stdout.txt").read_text()
    measured = {}
    for name in ("driver_delay", "driver_slew", "wire_delay", "sink_slew", "stage_delay"):
        for edge in check.EDGES:
            found = re.findall(rf"^\s*{edge}_{name}\s*=\s*(\S+)", text, re.M)
            assert len(found) == 1, f"{edge}_{name} printed as {found}"
            measured[name.replace("_", " "), edge] = float(found[0]) * 1e12
    return outcome, measured


# In the run that set these bounds the check's reference figures lay within 0.016 ps of the .meas ones and
# its ROM figures within 0.017 ps.
@pytest.mark.parametrize("kind", ["driver delay", "driver slew", "wire delay", "sink slew", "stage delay"])
@pytest.mark.parametrize("edge", check.EDGES)
def test_figures_against_meas(second, kind, edge):
    outcome, measured = second
    pin = "tree_05_drv:Y" if kind.startswith("driver") else "tree_05_ld2:A"
    [found] = [item for item in outcome.figures if (item.kind, item.edge, item.pin) == (kind, edge, pin)]
    assert found.reference == pytest.approx(measured[kind, edge], rel=0, abs=0.05)
    assert found.rom == pytest.approx(measured[kind, edge], rel=1e-3)


@pytest.mark.parametrize("kind", ["driver delay", "driver slew", "sink slew", "stage delay"])
def test_rise_and_fall_differ_enough_to_show_a_swap(second, kind):
    # the wire delays of rise and fall lie 0.03 ps apart, so a swap there moves nothing the bound sees
    _, measured = second
    assert abs(measured[kind, "rise"] - measured[kind, "fall"]) > 100 * 0.05


@pytest.mark.parametrize("edge", check.EDGES)
def test_sdf_value_against_meas(second, edge):
    outcome, measured = second
    [found] = [item for item in outcome.figures
               if (item.kind, item.edge, item.pin) == ("SDF wire delay", edge, "tree_05_ld2:A")]
    assert found.rom == pytest.approx(measured["wire delay", edge], rel=1e-3)
    # half or twice this would be far outside the bound
    assert measured["wire delay", edge] > 10.0
