"""arwire views warns of an input slew off the driver's tables and a load past its max_capacitance."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arwire import cli
from arwire.cells import liberty
from arwire.cells.cells import cell
from arwire.errors import ArwireError
from arwire.nets import spef
from arwire.reduction import corner, reduce, rom
from arwire.timing import delaycalc, paths, stage, views
from arwire.timing.delaycalc import Arc, DelayCalcError, Table

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
WHERE = "net n at rho 1.2, kappa 0.5"


# made-up tables whose limits all differ: the delay tables span 12.5 to 1375 ps and end at 150 fF, the
# transition tables 8 to 1420 ps and 155 fF, so the delay tables bound both

def table(slews, loads):
    return Table(slews, loads, tuple(tuple(float(k + m) for m in range(len(loads))) for k in range(len(slews))))


def made_up(max_capacitance):
    delays = table((12.5, 400.0, 1375.0), (0.75, 30.0, 150.0))
    transitions = table((8.0, 400.0, 1420.0), (0.6, 30.0, 155.0))
    return Arc("made_up", "A", "Y", "negative_unate", delays, delays, transitions, transitions, (0.2, 0.2),
               (0.8, 0.8), 1.0, max_capacitance=max_capacitance)


@pytest.mark.parametrize("slew", [12.5, 12.5001, 1374.999, 1375.0])
def test_slew_just_inside(slew):
    assert delaycalc.limit_warnings(made_up(140.0), slew, [(WHERE, 20.0)], "small.lib") == []


@pytest.mark.parametrize("slew, words", [
    (12.4999, "below the first slew index of made_up A to Y (12.5 ps)"),
    (8.0, "below the first slew index of made_up A to Y (12.5 ps)"),
    (1375.001, "above the last slew index of made_up A to Y (1375 ps)"),
    (1420.0, "above the last slew index of made_up A to Y (1375 ps)"),
])
def test_slew_just_past(slew, words):
    assert delaycalc.limit_warnings(made_up(140.0), slew, [(WHERE, 20.0)], "small.lib") == [
        f"an input slew of {slew:g} ps is {words} in small.lib, so the table estimates are extrapolated"]


def test_load_just_inside_max_capacitance():
    assert delaycalc.limit_warnings(made_up(140.0), 40.0, [(WHERE, 139.999), ("net n at rho 1, kappa 1", 140.0)],
                                    "small.lib") == []


# the most loaded corner is named, whichever comes first
@pytest.mark.parametrize("loads", [
    [("net n at rho 1, kappa 1", 140.001), (WHERE, 140.002), ("net n at rho 0.7, kappa 0", 20.0)],
    [(WHERE, 140.002), ("net n at rho 1, kappa 1", 140.001), ("net n at rho 0.7, kappa 0", 20.0)],
], ids=["most_last", "most_first"])
def test_load_just_past_max_capacitance(loads):
    assert delaycalc.limit_warnings(made_up(140.0), 40.0, loads, "small.lib") == [
        "made_up is loaded past the max_capacitance of its pin Y (140 fF in small.lib) at 2 of 3 corners, the most "
        f"140.002 fF ({WHERE}), so the table estimates are extrapolated there"]


def test_load_not_a_number_refused():
    with pytest.raises(DelayCalcError, match=f"^{WHERE}: the load on made_up is nan, not a number$"):
        delaycalc.limit_warnings(made_up(140.0), 40.0, [(WHERE, math.nan)], "small.lib")


def test_load_within_max_capacitance_but_past_the_tables():
    # a max_capacitance of 160 fF above the last load index of 150 fF
    assert delaycalc.limit_warnings(made_up(160.0), 40.0, [(WHERE, 149.999)], "small.lib") == []
    assert delaycalc.limit_warnings(made_up(160.0), 40.0, [(WHERE, 150.001), ("net n at rho 1, kappa 1", 20.0)],
                                    "small.lib") == [
        "made_up is loaded within its max_capacitance of 160 fF but past the last load index of made_up A to Y "
        f"(150 fF in small.lib) at 1 of 2 corners, the most 150.001 fF ({WHERE}), so the table estimates are "
        "extrapolated there"]


def test_every_limit_past_at_once():
    found = delaycalc.limit_warnings(made_up(140.0), 1500.0, [(WHERE, 150.5)], "small.lib")
    assert [line.split(" is ")[0] for line in found] == ["an input slew of 1500 ps", "made_up"]


def test_no_max_capacitance_refused():
    with pytest.raises(DelayCalcError, match="^small.lib: made_up pin Y has no max_capacitance$"):
        delaycalc.limit_warnings(made_up(None), 40.0, [(WHERE, 20.0)], "small.lib")


# max_capacitance as read from a Liberty

def test_committed_max_capacitance_read_by_both_readers():
    assert delaycalc.tables(LIBERTY, "inv_1").max_capacitance == pytest.approx(175.0, rel=1e-12)
    assert delaycalc.max_capacitances(LIBERTY, [cell("inv_1"), cell("nor2_1")]) == {
        "sky130_fd_sc_hd__inv_1": pytest.approx(175.0, rel=1e-12),
        "sky130_fd_sc_hd__nor2_1": pytest.approx(85.0, rel=1e-12)}


def with_inv_1_limit(tmp_path, line):
    """Our Liberty with inv_1's max_capacitance line (the first in the file) replaced by `line`."""
    text = LIBERTY.read_text()
    assert text.index("max_capacitance : 0.175;") > text.index('cell ("sky130_fd_sc_hd__inv_1")')
    path = tmp_path / "edited.lib"
    path.write_text(text.replace("max_capacitance : 0.175;", line, 1))
    return path


@pytest.mark.parametrize("line, shown", [
    ("max_capacitance : abc;", "abc"),
    ("max_capacitance : 0.17.5;", "0.17.5"),
    ("max_capacitance : -0.175;", "-0.175"),
    ("max_capacitance : 0;", "0"),
    ("max_capacitance : nan;", "nan"),
])
def test_garbled_max_capacitance_refused(tmp_path, line, shown):
    path = with_inv_1_limit(tmp_path, line)
    expected = f"{path}: sky130_fd_sc_hd__inv_1 pin Y: max_capacitance {shown} is not a positive number"
    for read in (lambda: delaycalc.tables(path, "inv_1"), lambda: delaycalc.max_capacitances(path, [cell("inv_1")])):
        with pytest.raises(DelayCalcError) as refusal:
            read()
        assert str(refusal.value) == expected


def test_missing_max_capacitance_refused(tmp_path):
    path = with_inv_1_limit(tmp_path, "")
    with pytest.raises(DelayCalcError, match="inv_1 pin Y has no max_capacitance"):
        delaycalc.max_capacitances(path, [cell("inv_1")])
    # the tables alone are still read, and the check refuses them
    arc = delaycalc.tables(path, "inv_1")
    with pytest.raises(DelayCalcError, match=f"^{re.escape(str(path))}: sky130_fd_sc_hd__inv_1 pin Y has no "
                                             "max_capacitance$"):
        delaycalc.limit_warnings(arc, 40.0, [(WHERE, 20.0)], path)


# the load is the corner model's y1

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The ROM of a case net with nand2_1 A loads, made once per net."""
    folder = tmp_path_factory.mktemp("limits")
    found = {}

    def build(name):
        if name not in found:
            found[name] = folder / f"{name}.npz"
            assert cli.main(["reduce", str(NETS / f"{name}.spef"), "--method", "2", "--load", "nand2_1/A",
                             "-o", str(found[name])]) == 0
        return found[name]

    return build


def by_hand(name, kappa):
    """A case net's grounded capacitors, its couplings times kappa and a nand2_1 A pin at each sink, in fF."""
    net = spef.read(NETS / f"{name}.spef").nets[name]
    assert all(coupling.net != net.name for coupling in net.couplings)
    pin = liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A")
    return (sum(capacitor.value for capacitor in net.capacitors)
            + kappa * sum(coupling.value for coupling in net.couplings) + len(net.sinks) * pin)


@pytest.mark.parametrize("name", ["tree_05", "tree_08"])
@pytest.mark.parametrize("point", [(0.7, 0.0), (1.4, 2.0)])
def test_y1_is_the_whole_load(built, name, point):
    model = corner.of_rom(rom.load(built(name)), *point)
    assert model.admittance[0] == pytest.approx(by_hand(name, point[1]), rel=1e-9)
    assert model.pi.c_near + model.pi.c_far == pytest.approx(by_hand(name, point[1]), rel=1e-9)


@pytest.mark.parametrize("point", [(0.7, 0.0), (1.4, 2.0)])
def test_y1_is_the_load_the_path_check_takes(point):
    design = paths.read_path(ROOT / "tests" / "cases" / "paths", "path_three", LIBERTY)
    first = design.stages[0]
    model = corner.of_rom(reduce.build(first.net, 2, loads=design.loads[first.net.name])[0], *point)
    assert model.admittance[0] == pytest.approx(paths.stage_load(first, design.loads[first.net.name], point),
                                                rel=1e-9)


def test_refused_before_any_run(built, tmp_path, monkeypatch):
    def no_run(*arguments, **keywords):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(stage, "rom_run", no_run)
    with pytest.raises(ArwireError, match="has no max_capacitance"):
        views.write(rom.load(built("tree_05")), [(1.0, 1.0)], "inv_1", 40.0, with_inv_1_limit(tmp_path, ""),
                    tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


# through the installed script: the views are written, with one warning line for each limit passed

def script_warnings(rom_path, tmp_path, options):
    out = tmp_path / "out"
    done = subprocess.run([str(Path(sys.executable).with_name("arwire")), "views", str(rom_path), *options,
                           "-o", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stderr.splitlines()
    assert all(line.startswith("arwire: warning: ") for line in lines), done.stderr
    report = next(out.glob("*_report.txt")).read_text()
    for line in lines:
        assert f"\nwarning: {line.removeprefix('arwire: warning: ')}\n" in report
    return [line.removeprefix("arwire: warning: ") for line in lines]


@pytest.mark.parametrize("slew, words", [(1500.5, "above the last slew index of sky130_fd_sc_hd__inv_1 A to Y (1500 "
                                                   "ps)"),
                                         (9.5, "below the first slew index of sky130_fd_sc_hd__inv_1 A to Y (10 ps)")])
def test_script_warns_of_a_slew_past_the_tables(built, tmp_path, slew, words):
    assert script_warnings(built("tree_05"), tmp_path, ["--rho", "1", "--kappa", "1", "--driver", "inv_1",
                                                        "--slew", f"{slew:g}"]) == [
        f"an input slew of {slew:g} ps is {words} in {LIBERTY}, so the table estimates are extrapolated"]


def test_script_says_nothing_within_the_tables(built, tmp_path):
    assert script_warnings(built("tree_05"), tmp_path, ["--rho", "1", "--kappa", "1", "--driver", "inv_1",
                                                        "--slew", "1500"]) == []


def test_script_warns_of_a_load_past_max_capacitance(built, tmp_path):
    # inv_1's max_capacitance is 175 fF, and tree_08 is 155 fF at (0.7, 0) and 214 fF at (1.4, 2)
    [line] = script_warnings(built("tree_08"), tmp_path, ["--corners", "0.7:0,1.4:2", "--driver", "inv_1",
                                                          "--slew", "40"])
    found = re.fullmatch(r"sky130_fd_sc_hd__inv_1 is loaded past the max_capacitance of its pin Y \(175 fF in "
                         rf"{re.escape(str(LIBERTY))}\) at 1 of 2 corners, the most (\S+) fF \(net tree_08 at rho "
                         r"1\.4, kappa 2\), so the table estimates are extrapolated there", line)
    assert found, line
    # printed to six figures
    assert float(found.group(1)) == pytest.approx(by_hand("tree_08", 2.0), rel=5e-6)
