"""The arwire command as a user meets it: refusals, progress and the installed script."""

import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from arwire import cli
from arwire.cells import characterize, liberty, mapping
from arwire.cells.cells import cell
from arwire.cells.characterize import CharacterizeError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
DESIGN = ROOT / "tests" / "cases" / "map_design.v"


def refused(capsys, argv):
    """Run the command, check that it refused in one `arwire:` line, and return that line."""
    assert cli.main(argv) == 1
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("arwire: "), captured.err
    assert "Traceback" not in captured.err + captured.out
    return lines[0]


def usage_refused(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("arwire: "), lines
    return lines[0]


# refusals

def test_pdk_root_without_kit(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    line = refused(capsys, ["characterize", "--cells", "inv_1", "-o", str(tmp_path / "build")])
    assert str(tmp_path / "nokit") in line


def test_pdk_root_unset(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in refused(capsys, ["characterize", "-o", str(tmp_path / "build")])


@pytest.mark.parametrize("cells", ["nokit_cell", "inv_1,nokit_cell"])
def test_cell_not_built(capsys, tmp_path, cells):
    assert "nokit_cell" in refused(capsys, ["characterize", "--cells", cells, "-o", str(tmp_path / "build")])


def test_cases_lef_missing(capsys, tmp_path):
    line = refused(capsys, ["cases", "--lef", str(tmp_path / "nokit.tlef"), "-o", str(tmp_path / "nets")])
    assert "nokit.tlef: technology LEF not found" in line


def test_cases_lef_garbled(capsys, tmp_path):
    lef = tmp_path / "garbled.tlef"
    lef.write_text("UNITS\n  CAPACITANCE PICOFARADS 1 ;\nEND UNITS\n")
    assert "no RESISTANCE statement" in refused(capsys, ["cases", "--lef", str(lef), "-o", str(tmp_path / "nets")])


def test_cases_folder_under_a_file(capsys, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert str(blocker) in refused(capsys, ["cases", "-o", str(blocker / "nets")])


def test_cases_written(capsys, tmp_path):
    assert cli.main(["cases", "-o", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wrote 16 nets" in out and (tmp_path / "ladder_200.spef").is_file()
    assert "ladder_uniform: ladder, 21 nodes, 1 sink, OHM FF" in out
    assert "tree_03: tree, 60 nodes, 3 sinks, OHM FF" in out


@pytest.mark.parametrize("count, word, text", [
    (1, "sink", "1 sink"), (0, "sink", "0 sinks"), (2, "corner", "2 corners"), (1, "branch", "1 branch"),
    (3, "branch", "3 branches"),
])
def test_counts(count, word, text):
    assert cli.counted(count, word) == text


# a value that starts with a minus sign is a value, with or without =
@pytest.mark.parametrize("options, line", [
    (["--rho", "-1:1"], "rho range [-1, 1] holds rho of -1; rho scales the wire resistance and must be more than 0"),
    (["--rho=-1:1"], "rho range [-1, 1] holds rho of -1; rho scales the wire resistance and must be more than 0"),
    (["--rho", "0:1"], "rho range [0, 1] holds rho of 0; rho scales the wire resistance and must be more than 0"),
    (["--rho", "-.5:1"], "rho range [-0.5, 1] holds rho of -0.5; rho scales the wire resistance and must be more "
                         "than 0"),
    (["--kappa", "-1:2"], "kappa range [-1, 2] holds negative kappa"),
    (["--kappa", "-1e-3:2"], "kappa range [-0.001, 2] holds negative kappa"),
], ids=["rho", "rho_equals", "rho_zero", "rho_point", "kappa", "kappa_exponent"])
def test_negative_ranges_through_the_script(tmp_path, options, line):
    script = Path(sys.executable).with_name("arwire")
    result = subprocess.run([script, "reduce", ROOT / "tests" / "cases" / "nets" / "ladder_uniform.spef", "--method",
                             "2", *options, "-o", tmp_path / "x.npz"], capture_output=True, text=True)
    assert (result.returncode, result.stderr) == (1, f"arwire: {line}\n")
    assert not (tmp_path / "x.npz").exists()


def test_rho_range_just_above_zero(capsys, tmp_path):
    # positive, so the refusal is the series' own, and it comes at once
    line = refused(capsys, ["reduce", str(ROOT / "tests" / "cases" / "nets" / "ladder_uniform.spef"), "--method",
                            "2", "--rho", "1e-9:1", "-o", str(tmp_path / "x.npz")])
    assert "the truncated 1/rho series is 100% off at rho = 1e-09" in line


def test_map_liberty_missing(capsys, tmp_path):
    missing = tmp_path / "absent.lib"
    line = refused(capsys, ["map", str(DESIGN), "--lib", str(missing), "-o", str(tmp_path / "map")])
    assert str(missing) in line


def test_map_liberty_garbage(capsys, tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("this is not a Liberty file\n")
    line = refused(capsys, ["map", str(DESIGN), "--lib", str(garbage), "-o", str(tmp_path / "map")])
    assert str(garbage) in line and "does not parse" in line


def test_map_design_missing(capsys, tmp_path):
    missing = tmp_path / "absent.v"
    line = refused(capsys, ["map", str(missing), "--lib", str(LIBERTY), "-o", str(tmp_path / "map")])
    assert str(missing) in line


def test_map_top_missing(capsys, tmp_path):
    line = refused(capsys, ["map", str(DESIGN), "--lib", str(LIBERTY), "--top", "nokit_top",
                            "-o", str(tmp_path / "map")])
    assert "nokit_top" in line


def test_build_folder_under_a_file(capsys, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    line = refused(capsys, ["map", str(DESIGN), "--lib", str(LIBERTY), "-o", str(blocker / "map")])
    assert str(blocker) in line


@pytest.mark.parametrize("argv, named", [
    (["characterize", "--corner", "nokit"], "nokit"),
    (["characterize", "-j", "0"], "0 is not a positive count"),
    (["characterize", "-j", "two"], "'two'"),
    (["characterize", "-q", "-v"], "--quiet"),
    (["nokit"], "nokit"),
    ([], "command"),
    (["map", str(DESIGN)], "--lib"),
    (["cases", "--seed", "-1"], "-1 is negative"),
    (["cases", "--seed", "x"], "'x'"),
])
def test_usage_errors(capsys, argv, named):
    assert named in usage_refused(capsys, argv)


def test_worker_refusal_reaches_the_user(capsys, monkeypatch, tmp_path):
    def broken(self, cell, arc):
        raise CharacterizeError(f"{cell.name}: planted refusal from a worker")

    monkeypatch.setattr(characterize.Characterizer, "arc_tables", broken)
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", fake_pin_capacitance)
    line = refused(capsys, ["characterize", "-q", "--cells", "inv_1", "-o", str(tmp_path / "build")])
    assert "planted refusal from a worker" in line


def test_bug_is_not_hidden(monkeypatch, tmp_path):
    # only refusals become one line; a fault of the program itself keeps its traceback
    def bug(*arguments, **keywords):
        raise ZeroDivisionError("a bug")

    monkeypatch.setattr(mapping, "map_design", bug)
    with pytest.raises(ZeroDivisionError):
        cli.main(["map", str(DESIGN), "--lib", str(LIBERTY), "-o", str(tmp_path / "map")])


def test_installed_script_refuses_in_one_line(tmp_path):
    script = Path(sys.executable).with_name("arwire")
    assert script.is_file(), f"the installed arwire script is missing beside {sys.executable}"
    result = subprocess.run([script, "characterize", "--cells", "nokit_cell", "-o", tmp_path / "build"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [result.stderr.strip()]
    assert result.stderr.startswith("arwire: ") and "nokit_cell" in result.stderr
    assert "Traceback" not in result.stderr


def test_map_through_the_command(capsys, tmp_path):
    assert cli.main(["map", str(DESIGN), "--lib", str(LIBERTY), "-o", str(tmp_path / "map")]) == 0
    out = capsys.readouterr().out
    assert "sky130_fd_sc_hd__inv_1" in out and "netlist in" in out


# progress, with the simulations replaced by fixed outcomes

def fake_arc_tables(self, cell, arc):
    worst = {"ratio": 0.5, "quantity": "cell_rise", "slew_ps": 100.0, "load_ff": 10.0,
             "simulated_ps": 50.0, "error_ps": 1.0}
    tables = {quantity: [[20.0, 60.0], [40.0, 90.0]] for quantity in characterize.QUANTITIES}
    return {"slews_ps": [10.0, 1500.0], "loads_ff": [0.5, self.max_capacitance[cell.name]], "tables": tables,
            "probe": [{"round": 1, "slews": 2, "loads": 2, "misses": 0, "worst": worst}], "passed": True}


def fake_pin_capacitance(self, cell, pin, arcs):
    return {"rise": 2.0, "fall": 2.5}


def fake_limit_load(self, cell, arc):
    return {"A": 123.4, "B": 98.7}.get(arc.related, 50.0)


@pytest.fixture
def fake_simulations(monkeypatch):
    monkeypatch.setattr(characterize.Characterizer, "arc_tables", fake_arc_tables)
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", fake_pin_capacitance)
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", fake_limit_load)


def test_progress_lines(capsys, fake_simulations, tmp_path):
    assert cli.main(["characterize", "--cells", "nand2_1", "-j", "1", "-o", str(tmp_path)]) == 0
    lines = capsys.readouterr().err.splitlines()
    assert lines == [
        "characterize tt_025C_1v80 [1/6] nand2_1 A->Y max_capacitance search done: transition limit at 123.4 fF",
        "characterize tt_025C_1v80 [2/6] nand2_1 B->Y max_capacitance search done: transition limit at 98.7 fF",
        "characterize tt_025C_1v80 [3/6] nand2_1 A->Y tables done: 2 x 2 after 1 round, probe passed",
        "characterize tt_025C_1v80 [4/6] nand2_1 B->Y tables done: 2 x 2 after 1 round, probe passed",
        "characterize tt_025C_1v80 [5/6] nand2_1 A pin capacitance done: rise 2.000 fF, fall 2.500 fF",
        "characterize tt_025C_1v80 [6/6] nand2_1 B pin capacitance done: rise 2.000 fF, fall 2.500 fF",
    ]


def test_quiet_prints_no_progress(capsys, fake_simulations, tmp_path):
    assert cli.main(["characterize", "-q", "--cells", "nand2_1", "-o", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert "wrote" in captured.out


def test_outcomes_keep_task_order(monkeypatch, tmp_path):
    # The arc's tables finish only once the pin capacitance has been reported done, and still come back as
    # the arc's. The wait is on the report and not on the pin task's return, because a task can return
    # before the pool marks its future done, and the arc could then be reported first.
    pin_reported = threading.Event()

    def late_arc(self, cell, arc):
        assert pin_reported.wait(timeout=60), "the pin capacitance was never reported done"
        return fake_arc_tables(self, cell, arc)

    monkeypatch.setattr(characterize.Characterizer, "arc_tables", late_arc)
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", fake_pin_capacitance)
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", fake_limit_load)
    lines = []

    class Recorder:
        refresh_s = None

        def start(self, total):
            lines.append(f"start {total}")

        def done(self, label, detail=""):
            lines.append(label)
            if "pin capacitance" in label:
                pin_reported.set()

        def running(self, labels):
            pass

        def close(self):
            lines.append("close")

    [result] = characterize.characterize("tt_025C_1v80", [cell("inv_1")], tmp_path, jobs=2, progress=Recorder())
    assert lines == ["start 3", "inv_1 A->Y max_capacitance search", "inv_1 A pin capacitance", "inv_1 A->Y tables",
                     "close"]
    assert result["arcs"][0]["related"] == "A" and result["arcs"][0]["passed"]
    assert result["pins"] == {"A": {"rise": 2.0, "fall": 2.5}}


def test_missed_arc_leaves_its_cell_out(capsys, fake_simulations, monkeypatch, tmp_path):
    def missing_nor(self, cell, arc):
        result = fake_arc_tables(self, cell, arc)
        if cell.name == "sky130_fd_sc_hd__nor2_1" and arc.related == "B":
            result["probe"][0]["worst"]["ratio"] = 1.3
            result["passed"] = False
        return result

    monkeypatch.setattr(characterize.Characterizer, "arc_tables", missing_nor)
    assert cli.main(["characterize", "-q", "--cells", "inv_1,nor2_1", "-o", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert ("sky130_fd_sc_hd__nor2_1 B->Y: 2 x 2, probe worst cell_rise +1.00 ps at 50.0 ps (1.30 of the bound), "
            "MISS") in out
    assert ("MISS sky130_fd_sc_hd__nor2_1 at tt_025C_1v80: left out of the library (a probe between grid points over "
            "the bound)") in out
    library = (tmp_path / "lib").glob("*.lib")
    text = "".join(path.read_text() for path in library)
    assert "sky130_fd_sc_hd__inv_1" in text and "sky130_fd_sc_hd__nor2_1" not in text


def test_cell_named_twice_runs_once(capsys, fake_simulations, tmp_path):
    assert cli.main(["characterize", "--cells", "inv_1,sky130_fd_sc_hd__inv_1", "-o", str(tmp_path)]) == 0
    lines = capsys.readouterr().err.splitlines()
    assert [line.split("]")[0] for line in lines] == [f"characterize tt_025C_1v80 [{k}/3" for k in (1, 2, 3)]


# max_capacitance is the least load of the cell's arcs, rounded down to 5 fF, picked in either order
@pytest.mark.parametrize("limits, expected, arc", [
    ({"A": 123.4, "B": 98.7}, 95.0, "B->Y"), ({"A": 98.7, "B": 123.4}, 95.0, "A->Y"), ({"A": 60.0, "B": 77.0}, 60.0, "A->Y"),
], ids=["second_least", "first_least", "on_a_step"])
def test_max_capacitance_is_the_least_limit(capsys, monkeypatch, tmp_path, limits, expected, arc):
    monkeypatch.setattr(characterize.Characterizer, "arc_tables", fake_arc_tables)
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", fake_pin_capacitance)
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", lambda self, cell, item: limits[item.related])
    assert cli.main(["characterize", "-q", "--cells", "nand2_1", "-o", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert (f"sky130_fd_sc_hd__nand2_1: max_capacitance {expected:g} fF ({arc} combinational reaches max_transition "
            f"at {min(limits.values()):.1f} fF)") in out
    tables, pins = liberty.read_figures(tmp_path / "lib" / "arwire_sky130_tt_025C_1v80_nand2_1.lib")
    assert pins[("sky130_fd_sc_hd__nand2_1", "Y", "max_capacitance")] == pytest.approx(expected)


def test_max_capacitance_under_the_smallest_load_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", lambda self, cell, item: 4.9)
    assert cli.main(["characterize", "-q", "--cells", "inv_1", "-o", str(tmp_path)]) == 1
    assert capsys.readouterr().err.strip() == ("arwire: sky130_fd_sc_hd__inv_1: max_capacitance of 0 fF is no larger "
                                               "than the smallest load of 0.5 fF")


# reduce

from arwire.nets import spef  # noqa: E402
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor  # noqa: E402
from arwire.reduction import corner, proof, rom  # noqa: E402

NETS = ROOT / "tests" / "cases" / "nets"
SMALLEST = NETS / "ladder_uniform.spef"  # 21 nodes, 22 unknowns


def printed_order(out):
    [line] = [line for line in out.splitlines() if line.startswith("order ")]
    return int(line.split()[1])


@pytest.mark.parametrize("method", [2, 3])
def test_reduce_writes_the_rom(capsys, tmp_path, method):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "tree_03.spef"), "--method", str(method), "-o", str(path)]) == 0
    out = capsys.readouterr().out
    model = rom.load(path)
    assert model.order == printed_order(out) and model.settings["method"] == method
    assert out.startswith("net tree_03: tree, 61 unknowns, sinks loaded by the SPEF's own pin loads (none given: "
                          "every sink 0 fF)\n")
    assert "all within the bound" in out and "poles at 16 corners" in out
    assert out.endswith(f"wrote {path}\n")


def test_reduce_loads_the_sinks_from_the_liberty(capsys, tmp_path):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "tree_05.spef"), "--method", "2", "--load", "nand2_1/A",
                     "-o", str(path)]) == 0
    assert "sinks loaded by sky130_fd_sc_hd__nand2_1/A (2.14248 fF in " in capsys.readouterr().out
    model = rom.load(path)
    # our Liberty gives nand2_1's A pin 0.00214248 pF
    assert model.loads == {f"tree_05_ld{k}:A": pytest.approx(2.14248, abs=1e-12) for k in range(1, 6)}
    net = model.source_net()
    y1 = corner.of_rom(model, 1.0, 1.0).admittance[0]
    assert y1 == pytest.approx(net.total_capacitance + 5 * 2.14248, rel=1e-9)


def test_reduce_loads_each_sink_from_its_own_cell(capsys, tmp_path):
    # the routed design names each sink's cell (*D): u_core/_0007_ ends at nand2_1 A, nor2_1 B and a21oi_1 A1
    path = tmp_path / "rom.npz"
    spef_path = NETS / "routed" / "routed.spef"
    assert cli.main(["reduce", str(spef_path), "--net", "u_core/_0007_", "--method", "2", "--load", "pins",
                     "-o", str(path)]) == 0
    assert f"sinks loaded by each sink's own cell and pin in {LIBERTY}" in capsys.readouterr().out
    expected = {"u_core/_102_:A": ("nand2_1", "A"), "u_core/_103_:B": ("nor2_1", "B"),
                "u_core/_104_:A1": ("a21oi_1", "A1")}
    loads = rom.load(path).loads
    assert loads == {pin: liberty.pin_capacitance(LIBERTY, f"sky130_fd_sc_hd__{cell}", name)
                     for pin, (cell, name) in expected.items()}
    assert len(set(loads.values())) == 3


def test_reduce_loads_a_port_sink_from_its_own_load(tmp_path):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "routed" / "routed.spef"), "--net", "out1", "--method", "2", "--load",
                     "pins", "-o", str(path)]) == 0
    assert rom.load(path).loads == {"out1": 0.0}


def test_reduce_loads_from_a_full_cell_name(tmp_path):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "tree_05.spef"), "--method", "2", "--load", "sky130_fd_sc_hd__nor2_1/B",
                     "--lib", str(LIBERTY), "-o", str(path)]) == 0
    assert set(rom.load(path).loads.values()) == {liberty.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__nor2_1", "B")}


def test_reduce_refuses_to_overwrite_its_spef(capsys, tmp_path):
    copy = tmp_path / "tree_05.spef"
    copy.write_text((NETS / "tree_05.spef").read_text())
    line = refused(capsys, ["reduce", str(copy), "--method", "2", "-o", str(tmp_path / "." / "tree_05.spef")])
    assert "is the SPEF file read, so the ROM would overwrite it" in line
    assert copy.read_text() == (NETS / "tree_05.spef").read_text()


def test_reduce_loads_the_sinks_in_ff(capsys, tmp_path):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "tree_05.spef"), "--method", "2", "--load", "0", "-o", str(path)]) == 0
    assert "sinks loaded by 0 fF" in capsys.readouterr().out
    assert set(rom.load(path).loads.values()) == {0.0}


@pytest.mark.parametrize("options, named", [
    (["--load", "-0.001"], "--load -0.001: a load must be zero or more fF"),
    (["--load", "nan"], "--load nan: a load must be zero"),
    (["--load", "x"], "--load x: a load must be zero"),
    (["--load", "nokit/A"], "no cell nokit; it holds sky130_fd_sc_hd__inv_1, "),
    (["--load", "nand2_1/Q"], "cell sky130_fd_sc_hd__nand2_1 has no pin Q"),
    (["--load", "nand2_1/A", "--lib", "/nonexistent.lib"], "Liberty file not found: /nonexistent.lib"),
    (["--load", "2", "--lib", str(LIBERTY)], "--lib applies to a --load CELL/PIN"),
    (["--lib", str(LIBERTY)], "no --load was given"),
    (["--load", "pins"], "--load pins: sink tree_05_ld1:A of net tree_05 has no cell (*D) in the SPEF"),
])
def test_reduce_load_refused(capsys, tmp_path, options, named):
    assert named in refused(capsys, ["reduce", str(NETS / "tree_05.spef"), "--method", "2", *options,
                                     "-o", str(tmp_path / "r.npz")])


def test_reduce_takes_every_setting(capsys, tmp_path):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(SMALLEST), "--method", "3", "--moments", "kappa=1,s=2,rho=1", "--order",
                     "kappa,s,rho", "--columns", "kappa=1,s=1", "--rho", "0.8:1.2", "--kappa", "0.5:1.5",
                     "--taylor", "3", "-o", str(path)]) == 0
    out = capsys.readouterr().out
    assert "nesting kappa,s,rho, columns kappa=1 s=1, K = 3" in out and "rho 0.8:1.2, kappa 0.5:1.5" in out
    model = rom.load(path)
    assert model.settings["nesting"] == ["kappa", "s", "rho"] and model.settings["taylor"] == 3
    assert model.ranges == {"rho": (0.8, 1.2), "kappa": (0.5, 1.5)}
    # 0.85 and 1.2 of the unseen rho, 0.5 and 1.5 of kappa, and the range corners (0.8, 0.5), (0.8, 1.5)
    assert "poles at 6 corners" in out


def test_reduce_one_net_of_several(capsys, tmp_path):
    two = tmp_path / "two.spef"
    nets = [next(iter(spef.read(NETS / f"{name}.spef").nets.values())) for name in ("ladder_uniform", "tree_03")]
    spef.write(two, nets, "two")
    assert cli.main(["reduce", str(two), "--net", "tree_03", "--method", "2", "-o", str(tmp_path / "r.npz")]) == 0
    assert rom.load(tmp_path / "r.npz").net == "tree_03"
    assert "ladder_uniform, tree_03" in refused(capsys, ["reduce", str(two), "--method", "2",
                                                         "-o", str(tmp_path / "r2.npz")])
    line = refused(capsys, ["reduce", str(two), "--net", "nokit", "--method", "2", "-o", str(tmp_path / "r2.npz")])
    assert "no net nokit" in line and "ladder_uniform, tree_03" in line


def test_reduce_basis_at_half_the_unknowns(capsys, tmp_path):
    # Method 2 on the uniform ladder: E0^-1 b, seven s and two kappa columns and the current make order 11
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "--moments", "s=7,kappa=2,rho=1",
                     "-o", str(path)]) == 0
    assert printed_order(capsys.readouterr().out) == 11 and rom.load(path).order == 11
    # one column more and the net is kept whole, reported as not reduced with its size
    over = tmp_path / "over.npz"
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "--moments", "s=8,kappa=2,rho=1",
                     "-o", str(over)]) == 0
    out = capsys.readouterr().out
    assert "not reduced: the basis of 12 columns would be more than half of the net's 22 unknowns" in out
    assert "proof: not run" in out and "order " not in out
    kept = rom.load(over)
    assert kept.unreduced and kept.order == kept.size == 22


def printed_settings(out):
    [line] = [line for line in out.splitlines() if line.startswith("method ")]
    return line


def write_net(path, net):
    spef.write(path, [net], net.name)
    return path


@pytest.mark.parametrize("method", ["2", "3"])
def test_reduce_needs_an_s_moment(capsys, tmp_path, method):
    path = tmp_path / "rom.npz"
    line = refused(capsys, ["reduce", str(NETS / "tree_12.spef"), "--method", method, "--moments", "s=0",
                            "-o", str(path)])
    assert line == "arwire: a ROM needs at least one s moment, so the count of s must be at least 1"
    assert not path.exists()


def test_reduce_nesting_without_s_refused(capsys, tmp_path):
    assert "at least one s moment" in refused(capsys, ["reduce", str(SMALLEST), "--method", "3", "--order",
                                                       "rho,kappa", "-o", str(tmp_path / "rom.npz")])


# tree_03 is a tree: Method 2 counts s=8 kappa=3 rho=1, Method 3 s=3 rho=1 kappa=2 with limits s=2 rho=1
@pytest.mark.parametrize("method, moments, used", [
    ("2", "s=1", "method 2, moments s=1 kappa=3 rho=1,"),
    ("2", "kappa=0", "method 2, moments s=8 kappa=0 rho=1,"),
    ("2", "s=1,kappa=0,rho=0", "method 2, moments s=1 kappa=0 rho=0,"),
    ("3", "s=1", "method 3, moments s=1 rho=1 kappa=2, nesting s,rho,kappa, columns s=2 rho=1,"),
    ("3", "rho=0,kappa=0", "method 3, moments s=3 rho=0 kappa=0,"),
])
def test_reduce_groups_not_named_keep_the_class_counts(capsys, tmp_path, method, moments, used):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(NETS / "tree_03.spef"), "--method", method, "--moments", moments,
                     "-o", str(path)]) == 0
    assert printed_settings(capsys.readouterr().out).startswith(used)
    written = rom.load(path).settings["moments"]
    assert " ".join(f"{name}={count}" for name, count in written.items()) in used


@pytest.mark.parametrize("columns, used", [
    ("s=1", "columns s=1 rho=1,"),
    ("rho=all", "columns s=2 rho=all,"),
    ("s=all,rho=all", "columns s=all rho=all,"),
])
def test_reduce_limits_not_named_keep_the_class_limits(capsys, tmp_path, columns, used):
    assert cli.main(["reduce", str(NETS / "tree_03.spef"), "--method", "3", "--moments", "s=1,kappa=1",
                     "--columns", columns, "-o", str(tmp_path / "rom.npz")]) == 0
    assert used in printed_settings(capsys.readouterr().out)


@pytest.mark.parametrize("moments, named", [
    ("kappa=-1", "-1 is negative"),
    ("rho=-1", "-1 is negative"),
    ("s=all", "'all' is not a whole number"),
])
def test_reduce_counts_just_below_zero(capsys, tmp_path, moments, named):
    assert named in usage_refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "--moments", moments,
                                           "-o", str(tmp_path / "rom.npz")])


def one_resistor(capacitance=True):
    pins = (Pin("in", "I", port=True), Pin("out", "I", load=0.8 if capacitance else 0.0))
    resistors = (Resistor("1", "in", "out", 0.3),)
    if not capacitance:
        return Net("bare", pins, (Resistor("1", "in", "bare:1", 0.3), Resistor("2", "bare:1", "out", 0.2)), (), ())
    return Net("one", pins, resistors, (Capacitor("1", "in", 1.1), Capacitor("2", "out", 2.4)),
               (Coupling("3", "out", "agg:1", "agg", 0.6),))


# On one resistor (3 unknowns, so 60 vectors at most) nesting s, kappa with kappa 0 forms E0^-1 b and
# one vector for each of the n s levels. Any basis of that net is over half of it.
def test_reduce_vector_limit(capsys, tmp_path):
    path = write_net(tmp_path / "one.spef", one_resistor())
    options = ["--method", "3", "--order", "s,kappa", "--columns", "s=all"]
    assert cli.main(["reduce", str(path), "--moments", "s=59,kappa=0", "-o", str(tmp_path / "r.npz")] + options) == 0
    assert "would be more than half of the net's 3 unknowns" in capsys.readouterr().out
    assert "formed 61 vectors, over 20 times the net's 3 unknowns" in refused(
        capsys, ["reduce", str(path), "--moments", "s=60,kappa=0", "-o", str(tmp_path / "r2.npz")] + options)


def test_reduce_no_finite_pole(capsys, tmp_path):
    # a net with no capacitance: E0^-1 b and the current, and every eigenvalue is a pole at infinity
    path = write_net(tmp_path / "bare.spef", one_resistor(capacitance=False))
    assert cli.main(["reduce", str(path), "--method", "2", "--moments", "s=1,kappa=0,rho=0",
                     "-o", str(tmp_path / "rom.npz")]) == 0
    out = capsys.readouterr().out
    assert printed_order(out) == 2 and "poles: none finite at 16 corners" in out


def test_reduce_at_one_corner(capsys, tmp_path):
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "--rho", "1:1", "--kappa", "0:0",
                     "-o", str(tmp_path / "rom.npz")]) == 0
    assert "poles at 1 corner, all real and negative" in capsys.readouterr().out


def test_reduce_least_taylor_order(capsys, tmp_path):
    # K = 1 serves a range of 5% about rho0 (0.25% off)
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "--taylor", "1", "--rho", "0.95:1.05",
                     "-o", str(tmp_path / "rom.npz")]) == 0
    assert rom.load(tmp_path / "rom.npz").settings["taylor"] == 1


def test_reduce_rho_range_inside_the_series_limit(capsys, tmp_path):
    # at K = 5, 1.46 is 0.95% off and 1.47 (refused below) 1.08%
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "--rho", "0.7:1.46",
                     "-o", str(tmp_path / "rom.npz")]) == 0
    assert rom.load(tmp_path / "rom.npz").ranges["rho"] == (0.7, 1.46)


@pytest.mark.parametrize("options, named", [
    (["--moments", "s=x"], "'x' is not a whole number"),
    (["--moments", "s"], "'s' is not group=count"),
    (["--moments", "s=2,,kappa=1"], "'' is not group=count"),
    (["--moments", "s=1,s=2"], "s is given twice"),
    (["--moments", "s=-1"], "-1 is negative"),
    (["--rho", "0.7"], "'0.7' is not a range"),
    (["--rho", "a:b"], "'a:b' is not a range"),
    (["--kappa", "0:1:2"], "'0:1:2' is not a range"),
    (["--taylor", "0"], "0 is not a positive count"),
    (["--method", "3", "--columns", "rho=al"], "'al' is neither a whole number nor all"),
    (["--method", "3", "--columns", "rho=1.5"], "'1.5' is neither a whole number nor all"),
    (["--method", "3", "--columns", "rho=-1"], "-1 is negative"),
    (["--order", "s,s,kappa"], "s is given twice"),
    (["--order", "s,nokit,kappa"], "'nokit' is not a parameter group"),
    (["--order", ""], "'' is not a parameter group"),
    (["--method", "4"], "invalid choice"),
    ([], "--method"),
])
def test_reduce_usage_errors(capsys, tmp_path, options, named):
    argv = ["reduce", str(SMALLEST), "-o", str(tmp_path / "rom.npz")] + options
    if "--method" not in options and options:
        argv += ["--method", "2"]
    assert named in usage_refused(capsys, argv)
    assert not (tmp_path / "rom.npz").exists()


def test_reduce_output_missing(capsys):
    assert "-o/--output" in usage_refused(capsys, ["reduce", str(SMALLEST), "--method", "2"])


@pytest.mark.parametrize("options, named", [
    (["--method", "2", "--moments", "q=2"], "no parameter group 'q'"),
    (["--method", "3", "--moments", "s=2,q=2"], "no parameter group 'q'"),
    (["--method", "2", "--rho", "1.4:0.7"], "runs backwards"),
    (["--method", "2", "--rho", "0.5:2"], "diverges"),
    (["--method", "2", "--rho", "0.7:1.47"], "K = 6 would serve"),
    (["--method", "2", "--kappa=-1:2"], "negative kappa"),
    (["--method", "2", "--rho", "nan:1"], "finite"),
    (["--method", "2", "--taylor", "1"], "K = 5 would serve"),
    (["--method", "2", "--order", "s,rho,kappa"], "--order applies to Method 3 only"),
    (["--method", "2", "--columns", "s=2"], "--columns applies to Method 3 only"),
    (["--method", "3", "--order", "s,kappa", "--moments", "s=2,rho=1,kappa=1"],
     "group rho has a count but is not in the nesting"),
    (["--method", "3", "--columns", "kappa=1"], "kappa is not one of s,rho"),
    (["--method", "3", "--columns", "s=0"], "at least 1"),
    (["--method", "3", "--columns", "kappa=all"], "kappa is not one"),
])
def test_reduce_settings_refused(capsys, tmp_path, options, named):
    path = tmp_path / "rom.npz"
    assert named in refused(capsys, ["reduce", str(SMALLEST), "-o", str(path)] + options)
    assert not path.exists()


def test_reduce_spef_missing(capsys, tmp_path):
    missing = tmp_path / "nokit.spef"
    line = refused(capsys, ["reduce", str(missing), "--method", "2", "-o", str(tmp_path / "rom.npz")])
    assert str(missing) in line


@pytest.mark.parametrize("content", [b"this is not SPEF\n", b"\xff\xfe\x00\x01garbled", b""])
def test_reduce_spef_garbled(capsys, tmp_path, content):
    garbled = tmp_path / "garbled.spef"
    garbled.write_bytes(content)
    line = refused(capsys, ["reduce", str(garbled), "--method", "2", "-o", str(tmp_path / "rom.npz")])
    assert str(garbled) in line
    assert not (tmp_path / "rom.npz").exists()


def test_reduce_spef_cut_short(capsys, tmp_path):
    cut = tmp_path / "cut.spef"
    text = SMALLEST.read_text()
    cut.write_text(text[:text.index("*END")])
    assert "before the *END" in refused(capsys, ["reduce", str(cut), "--method", "2", "-o", str(tmp_path / "r.npz")])


def test_reduce_single_net_named_wrongly(capsys, tmp_path):
    line = refused(capsys, ["reduce", str(SMALLEST), "--net", "nokit", "--method", "2",
                            "-o", str(tmp_path / "rom.npz")])
    assert "no net nokit" in line and "ladder_uniform" in line


def test_reduce_rom_folder_missing(capsys, tmp_path):
    path = tmp_path / "absent" / "rom.npz"
    line = refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "-o", str(path)])
    assert str(tmp_path / "absent") in line and "does not exist" in line


def test_reduce_rom_folder_is_a_file(capsys, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    line = refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "-o", str(blocker / "rom.npz")])
    assert line == f"arwire: {blocker / 'rom.npz'}: {blocker} is a file, not a folder"


def test_reduce_own_nesting_with_fitting_defaults(capsys, tmp_path):
    # s and rho stay outer, so the class's limits s=2,rho=1 still apply
    assert cli.main(["reduce", str(SMALLEST), "--method", "3", "--order", "rho,s,kappa",
                     "-o", str(tmp_path / "rom.npz")]) == 0
    assert rom.load(tmp_path / "rom.npz").settings["columns"] == {"rho": 1, "s": 2}


def test_reduce_rom_path_is_a_folder(capsys, tmp_path):
    assert str(tmp_path) in refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "-o", str(tmp_path)])


def fake_proof(ratios):
    """A proof of the uniform ladder with one row per ratio of error to bound, in the order given."""
    def prove(model, system, limit=proof.LIMIT):
        rows = [proof.Row(("s",) * k, "ladder_uniform_ld1:A", 1.0 + ratio * 1e-9, 1.0, 1e-9, False)
                for k, ratio in enumerate(ratios)]
        return proof.Proof(model.net, 1.0, rows)
    return prove


@pytest.mark.parametrize("ratios, worst", [([0.2, 0.7], "M_s E0^-1 b"), ([0.7, 0.2], "E0^-1 b")])
def test_reduce_prints_the_worst_proof_row(capsys, monkeypatch, tmp_path, ratios, worst):
    monkeypatch.setattr(proof, "prove", fake_proof(ratios))
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "-o", str(tmp_path / "rom.npz")]) == 0
    assert f"worst 0.7 of the bound at {worst}, output ladder_uniform_ld1:A" in capsys.readouterr().out


def test_reduce_proof_miss(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(proof, "prove", fake_proof([0.5, 3.0, 0.9, 2.0]))
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(SMALLEST), "--method", "2", "-o", str(path)]) == 1
    captured = capsys.readouterr()
    misses = [line for line in captured.out.splitlines() if line.startswith("MISS")]
    assert misses == ["MISS M_s E0^-1 b at ladder_uniform_ld1:A: error 3.000e-09, bound 1.000e-09",
                      "MISS M_s M_s M_s E0^-1 b at ladder_uniform_ld1:A: error 2.000e-09, bound 1.000e-09"]
    assert "2 of 4 over the bound, worst 3 of the bound" in captured.out and "wrote" not in captured.out
    assert captured.err.splitlines() == [f"arwire: net ladder_uniform: 2 kept moments miss their bound, "
                                         f"so {path} was not written"]
    assert not path.exists()


def test_reduce_pole_refusal(capsys, monkeypatch, tmp_path):
    def unstable(self):
        raise rom.RomError(f"{self.name()}: a pole at +1.93/ps is not negative")

    monkeypatch.setattr(rom.CornerSystem, "poles", unstable)
    path = tmp_path / "rom.npz"
    line = refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "-o", str(path)])
    assert "at rho 0.7, kappa 0: a pole at +1.93/ps is not negative" in line
    assert not path.exists()


def test_reduce_settle_refusal(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(rom, "SETTLE_LIMIT", -1.0)
    path = tmp_path / "rom.npz"
    assert "not 1" in refused(capsys, ["reduce", str(SMALLEST), "--method", "2", "-o", str(path)])
    assert not path.exists()


@pytest.mark.parametrize("first, second", [([-1.0, -10.0], [-0.5, -5.0]), ([-0.5, -5.0], [-1.0, -10.0])])
def test_pole_span_picks_either_order(first, second):
    slowest, fastest = cli.pole_span([("first", first), ("second", second)])
    assert slowest == (-0.5, "first" if -0.5 in first else "second")
    assert fastest == (-10.0, "first" if -10.0 in first else "second")


def test_pole_span_of_no_pole():
    assert cli.pole_span([((1.0, 1.0), [])]) == (None, None)


@pytest.mark.parametrize("order, settings", [
    ("kappa,s,rho", "moments kappa=1 s=2 rho=1, nesting kappa,s,rho, columns kappa=all s=2"),
    ("s,kappa", "moments s=2 kappa=1, nesting s,kappa, columns s=2"),
])
def test_reduce_own_nesting_keeps_the_class_defaults_it_can(capsys, tmp_path, order, settings):
    path = tmp_path / "rom.npz"
    assert cli.main(["reduce", str(SMALLEST), "--method", "3", "--order", order, "-o", str(path)]) == 0
    assert settings in capsys.readouterr().out
    assert rom.load(path).settings["nesting"] == order.split(",")


# corner

@pytest.fixture(scope="module")
def roms(tmp_path_factory):
    """ROM files of a ladder, a tree, the mesh and the two-resistor short net, by net name."""
    folder = tmp_path_factory.mktemp("roms")
    result = {}
    for name, method in (("ladder_200", "2"), ("tree_05", "3"), ("mesh_300", "3"), ("short_2", "2")):
        path = folder / f"{name}.npz"
        assert cli.main(["reduce", str(NETS / f"{name}.spef"), "--method", method, "-o", str(path)]) == 0
        result[name] = path
    return result


def report_rows(out, sinks):
    rows = {}
    for line in out.splitlines():
        words = line.split()
        if words and words[0] in sinks:
            rows[words[0]] = [float(word) for word in words[1:]]
    return rows


@pytest.mark.parametrize("name, sinks, kind", [
    ("ladder_200", 1, "ROM of order"), ("tree_05", 5, "ROM of order"), ("mesh_300", 6, "ROM of order"),
    ("short_2", 1, "not reduced, the full net of 4 unknowns"),
])
def test_corner_report(capsys, roms, name, sinks, kind):
    capsys.readouterr()
    assert cli.main(["corner", str(roms[name]), "--rho", "1.2", "--kappa", "0.5"]) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"net {name}: {kind}") and "at rho 1.2, kappa 0.5" in out
    assert "pi model: c_near " in out and "Foster form: " in out and "all real and negative" in out

    # each sink's row against the corner model itself
    model = corner.of_rom(rom.load(roms[name]), 1.2, 0.5)
    timing = model.timing()
    rows = report_rows(out, model.sinks)
    assert list(rows) == list(model.sinks) and len(rows) == sinks
    for index, sink in enumerate(model.sinks):
        m0, m1, m2, m3, elmore, d0, delay, slew = rows[sink]
        assert elmore == pytest.approx(model.elmore[index], rel=1e-4, abs=1e-9)
        assert m1 == pytest.approx(-elmore, rel=1e-4, abs=1e-9)
        assert delay == pytest.approx(timing[index].delay, rel=1e-4, abs=1e-9)
        assert slew == pytest.approx(timing[index].slew, rel=1e-4, abs=1e-9)


def test_corner_exact_and_subckt(capsys, roms, tmp_path):
    path = tmp_path / "tree.sub"
    assert cli.main(["corner", str(roms["tree_05"]), "--rho", "0.7", "--kappa", "2", "--exact",
                     "--subckt", str(path)]) == 0
    out = capsys.readouterr().out
    assert "(exact 1/rho)" in out and f"wrote {path}" in out
    text = path.read_text()
    assert f"* written by arwire corner {roms['tree_05']} --rho 0.7 --kappa 2 --exact" in text
    assert ".subckt tree_05_corner drv ld1 ld2 ld3 ld4 ld5" in text


def test_corner_unreduced_always_exact(capsys, roms):
    assert cli.main(["corner", str(roms["short_2"]), "--rho", "1.4", "--kappa", "0"]) == 0
    out = capsys.readouterr().out
    assert "(exact 1/rho)" in out and "no direct capacitance (computed" in out


@pytest.mark.parametrize("options, named", [
    (["--rho", "1.41", "--kappa", "1"], "rho = 1.41 lies outside the ROM's range [0.7, 1.4]"),
    (["--rho", "1", "--kappa", "-0.01"], "kappa = -0.01 lies outside"),
    (["--rho", "nan", "--kappa", "1"], "rho is nan, it must be finite"),
    (["--rho", "1", "--kappa", "1", "--subckt", "/nonexistent/x.sub"], "the folder /nonexistent does not exist"),
])
def test_corner_refusals(capsys, roms, options, named):
    assert named in refused(capsys, ["corner", str(roms["tree_05"])] + options)


@pytest.mark.parametrize("argv, named", [
    (["corner", "tree_05", "--rho", "1", "--kappa", "1", "--subckt"], "is a folder; give the subcircuit file to write"),
    (["reduce", "tree_05.spef", "--method", "2", "-o"], "is a folder; give the ROM file to write"),
])
def test_outputs_that_are_folders_refused_before_any_output(capsys, roms, tmp_path, argv, named):
    argv = [str(roms["tree_05"]) if word == "tree_05" else str(NETS / word) if word.endswith(".spef") else word
            for word in argv]
    assert cli.main(argv + [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == f"arwire: {tmp_path} {named}\n"


@pytest.mark.parametrize("options, named", [
    (["--rho", "x", "--kappa", "1"], "'x' is not a number"),
    (["--rho", "1", "--kappa", "1e"], "'1e' is not a number"),
    (["--rho", "1"], "required: --kappa"),
])
def test_corner_usage_refusals(capsys, roms, options, named):
    assert named in usage_refused(capsys, ["corner", str(roms["tree_05"])] + options)


def test_corner_refuses_a_rom_cut_short(capsys, roms, tmp_path):
    data = roms["tree_05"].read_bytes()
    cut = tmp_path / "cut.npz"
    cut.write_bytes(data[:len(data) // 2])
    assert "cut.npz: not a readable ROM file" in refused(capsys, ["corner", str(cut), "--rho", "1", "--kappa", "1"])


def test_corner_refuses_a_file_that_is_not_a_rom(capsys):
    line = refused(capsys, ["corner", str(NETS / "tree_05.spef"), "--rho", "1", "--kappa", "1"])
    assert "not an arwire ROM (not an .npz archive)" in line
    assert "No such file" in refused(capsys, ["corner", "absent.npz", "--rho", "1", "--kappa", "1"])


def test_corner_through_the_installed_script(roms):
    script = Path(sys.executable).parent / "arwire"
    good = subprocess.run([str(script), "corner", str(roms["short_2"]), "--rho", "1", "--kappa", "1"],
                          capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.startswith("net short_2: not reduced")
    bad = subprocess.run([str(script), "corner", str(roms["short_2"]), "--rho", "9", "--kappa", "1"],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stderr.count("\n") == 1 and bad.stderr.startswith("arwire: ")


def test_reduce_into_a_closed_pipe_still_writes_the_rom(tmp_path):
    # a reader that stops at once, as `arwire reduce ... | head -1` does
    script = Path(sys.executable).parent / "arwire"
    path = tmp_path / "rom.npz"
    process = subprocess.Popen([str(script), "reduce", str(NETS / "tree_05.spef"), "--method", "2", "-o", str(path)],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    process.stdout.close()
    error = process.stderr.read().decode()
    assert process.wait() == 0 and error == ""
    assert rom.load(path).net == "tree_05"


# outputs: the folder must exist and no file is overwritten, in reduce, corner and views alike

def test_reduce_refuses_an_existing_rom_through_the_installed_script(tmp_path):
    script = Path(sys.executable).parent / "arwire"
    path = tmp_path / "rom.npz"
    path.write_bytes(b"an earlier file")
    done = subprocess.run([str(script), "reduce", str(SMALLEST), "--method", "2", "-o", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"arwire: {path} exists; arwire writes only new files, so give another name or remove it\n"
    assert path.read_bytes() == b"an earlier file"


def test_corner_refuses_an_existing_subcircuit(capsys, roms, tmp_path):
    path = tmp_path / "tree.sub"
    path.write_text("* an earlier file\n")
    line = refused(capsys, ["corner", str(roms["tree_05"]), "--rho", "1", "--kappa", "1", "--subckt", str(path)])
    assert line == f"arwire: {path} exists; arwire writes only new files, so give another name or remove it"
    assert path.read_text() == "* an earlier file\n"


# start-up

def test_help_and_a_refused_net_load_no_heavy_package(tmp_path):
    # numpy, scipy and liberty-parser took 1.4 s of a 1.7 s `arwire reduce --help`
    script = Path(sys.executable).parent / "arwire"
    for argv in (["--help"], *([command, "--help"] for command in ("characterize", "map", "cases", "reduce",
                                                                     "corner", "views")),
                 ["check", "--help"], ["check", "corners", "--help"], ["check", "paths", "--help"],
                 ["reduce", str(SMALLEST), "--net", "nokit", "--method", "2", "-o", str(tmp_path / "r.npz")]):
        done = subprocess.run([str(script), *argv], capture_output=True, text=True,
                              env={**os.environ, "PYTHONPROFILEIMPORTTIME": "1"})
        loaded = {line.split("|")[-1].strip() for line in done.stderr.splitlines() if line.startswith("import time:")}
        assert len(loaded) > 20, done.stderr[-500:]
        heavy = {name for name in loaded if name.split(".")[0] in ("numpy", "scipy", "liberty", "sympy", "matplotlib",
                                                                    "spicelib", "tqdm")}
        assert heavy == set(), (argv, sorted(heavy)[:5])


def test_parser_constants_follow_their_modules():
    from arwire.nets import cases
    from arwire.timing import check, paths

    assert cli.CASES_FOLDER == cases.FOLDER and cli.PATHS_FOLDER == cases.PATH_FOLDER
    assert cli.CASES_SEED == cases.SEED
    assert sorted(cli.CHECK_SAMPLES) == sorted(check.SAMPLES)
    assert sorted(cli.PATH_SAMPLES) == sorted(paths.SAMPLES)
