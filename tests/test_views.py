"""arwire views: the files it writes, its report of the driver-model error, and its refusals."""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arwire import cli
from arwire.errors import ArwireError
from arwire.nets import spef
from arwire.nets.net import Capacitor, Net, Pin, Resistor
from arwire.reduction import reduce, rom
from arwire.timing import sdf, stage, views
from test_cli import refused, usage_refused

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """tree_05's ROM with nand2_1 A loads, and `arwire views` at two corners with inv_4 at 40 ps."""
    folder = tmp_path_factory.mktemp("views")
    path = folder / "tree_05.npz"
    assert cli.main(["reduce", str(NETS / "tree_05.spef"), "--method", "2", "--load", "nand2_1/A",
                     "-o", str(path)]) == 0
    model = rom.load(path)
    results, report = views.write(model, [(1.2, 0.5), (0.7, 2.0)], "inv_4", 40.0,
                                  ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib", folder / "out", "test")
    return path, model, results, report


def test_files_named_by_corner(tree):
    _, _, results, report = tree
    names = [[path.name for path in result.files] for result in results]
    assert names == [[f"tree_05_rho{rho}_kappa{kappa}{suffix}" for suffix in
                      (".sdf", ".full.spef", ".reduced.spef", ".rnet.spef")]
                     for rho, kappa in (("1.2", "0.5"), ("0.7", "2"))]
    assert report.name == "tree_05_report.txt"


def test_sdf_holds_the_stage_run(tree):
    _, model, results, _ = tree
    for result in results:
        written = sdf.read(result.files[0].read_text())
        assert [entry.load for entry in written.entries] == list(result.model.sinks)
        comments = " ".join(written.comments)
        assert "sky130_fd_sc_hd__inv_4" in comments and "40.0 ps" in comments
        assert f"rho {result.corner[0]:g}, kappa {result.corner[1]:g}" in comments
        for index, entry in enumerate(written.entries):
            assert entry.source == model.source_net().driver.node
            # a rising load pin follows a rising driver pin
            assert entry.rise == pytest.approx(result.simulated["rise"].sinks[index].wire_delay, rel=1e-12)
            assert entry.fall == pytest.approx(result.simulated["fall"].sinks[index].wire_delay, rel=1e-12)


def nodes(item):
    return tuple(value for key, value in vars(item).items() if key not in ("name", "value"))


def test_full_net_at_the_corner(tree):
    _, model, results, _ = tree
    net = model.source_net()
    for result in results:
        text = result.files[1].read_text()
        assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in text
        written = spef.reads(text).nets["tree_05"]
        expected = spef.corner_net(net, *result.corner, model.loads)
        # the writer numbers the elements afresh
        assert written.pins == expected.pins
        for part in ("resistors", "capacitors", "couplings"):
            ours, theirs = getattr(written, part), getattr(expected, part)
            assert [nodes(item) for item in ours] == [nodes(item) for item in theirs]
            assert [item.value for item in ours] == pytest.approx([item.value for item in theirs], rel=1e-15)


def test_reduced_net_and_rnet(tree):
    _, model, results, _ = tree
    for result in results:
        pi = result.model.pi
        reduced = spef.reads(result.files[2].read_text()).nets["tree_05"]
        assert reduced.total_capacitance == pytest.approx(pi.c_near + pi.c_far, rel=1e-12)
        rnet = spef.rnet_reads(result.files[3].read_text())["tree_05"]
        assert rnet.pi == pytest.approx((pi.c_near, pi.r, pi.c_far), rel=1e-12)
        assert rnet.cell == "sky130_fd_sc_hd__inv_4"


def test_report_names_every_figure(tree):
    _, _, results, report = tree
    text = report.read_text()
    for result in results:
        for row in views.rows(result):
            assert f"{row.edge:5} {row.pin:24} {row.figure:12} {row.simulated:10.4f} {row.estimated:10.4f}" in text
    for figure in ("wire delay", "stage delay", "driver delay", "sink slew and driver slew"):
        assert f"driver-model error, worst {figure}: " in text
    assert "reported, not a gate" in text


def row(share, pin="p"):
    # a simulated 100 ps has a bound of 5 ps
    return views.Row((1.0, 1.0), "rise", pin, "wire delay", 100.0, 100.0 + 5.0 * share)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_larger_share_in_either_order(order):
    rows = [row(0.3, "small"), row(-0.7, "large")]
    picked = views.worst([rows[k] for k in order])
    assert picked.pin == "large" and picked.share == pytest.approx(0.7)


def test_worst_among_named_figures_only():
    other = views.Row((1.0, 1.0), "fall", "q", "sink slew", 100.0, 200.0)
    assert views.worst([row(0.1), other], ("wire delay",)).pin == "p"
    with pytest.raises(views.ViewError, match="no figure"):
        views.worst([other], ("wire delay",))


def test_bound_just_past_the_floor():
    # 5% of 40 ps is the 2 ps floor itself; just above 40 ps the share takes over
    assert views.bound(40.0) == pytest.approx(2.0)
    assert views.bound(40.1) == pytest.approx(2.005)
    assert views.bound(39.9) == 2.0


# the command

def test_command_writes_and_prints_a_summary(capsys, tree, tmp_path):
    path = tree[0]
    assert cli.main(["views", str(path), "--corners", "1:1,1.4:2", "--driver", "inv_1", "--slew", "300",
                     "-o", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    report = tmp_path / "tree_05_report.txt"
    lines = captured.out.splitlines()
    assert lines[0] == "net tree_05 at 2 corners, driven by sky130_fd_sc_hd__inv_1 at an input slew of 300 ps"
    # the worst of each kind, as the report closes, and where the rest went
    closing = report.read_text().splitlines()[-5:]
    assert lines[1:6] == closing and closing[0].startswith("driver-model error, worst wire delay: ")
    assert lines[6:] == [f"wrote 2 SDF and 6 SPEF files to {tmp_path}", f"wrote {report}"]
    assert report.read_text().startswith(f"# written by arwire views {path} --corners 1:1,1.4:2 --driver inv_1 "
                                         f"--slew 300\n")
    assert (tmp_path / "tree_05_rho1_kappa1.sdf").is_file()
    # tree_05's SPEF names no cell at its driver pin, so nothing is said of one
    assert captured.err == ""


@pytest.mark.parametrize("options, named", [
    (["--rho", "1.41", "--kappa", "1"], "rho = 1.41 lies outside the ROM's range [0.7, 1.4]"),
    (["--rho", "1", "--kappa", "2.01"], "kappa = 2.01 lies outside"),
    (["--corners", "1:1,0.69:1"], "rho = 0.69 lies outside"),
    (["--rho", "1", "--kappa", "1", "--driver", "nokit"], "unknown cell 'nokit'"),
    (["--rho", "1"], "--rho and --kappa go together"),
    (["--corners", "1:1", "--rho", "1", "--kappa", "1"], "not both"),
    ([], "give --rho and --kappa, or --corners"),
    (["--corners", "1:1,1:1"], "a corner is asked for twice"),
    (["--rho", "1", "--kappa", "1", "--lib", "/nonexistent.lib"], "Liberty file not found: /nonexistent.lib"),
])
def test_command_refusals(capsys, tree, tmp_path, options, named):
    argv = ["views", str(tree[0]), "-o", str(tmp_path / "out")] + options
    if "--driver" not in options:
        argv += ["--driver", "inv_1"]
    assert named in refused(capsys, argv + ["--slew", "40"])


@pytest.mark.parametrize("slew, named", [
    ("0", "'0' is not a positive number"),
    ("-1e-9", "is not a positive number"),
    ("nan", "'nan' is not a positive number"),
    ("inf", "'inf' is not a positive number"),
    ("forty", "'forty' is not a number"),
])
def test_command_slew_refused(capsys, tree, tmp_path, slew, named):
    argv = ["views", str(tree[0]), "--rho", "1", "--kappa", "1", "--driver", "inv_1", f"--slew={slew}",
            "-o", str(tmp_path)]
    assert named in usage_refused(capsys, argv)


def test_command_corner_list_garbled(capsys, tree, tmp_path):
    argv = ["views", str(tree[0]), "--corners", "1:1,2", "--driver", "inv_1", "--slew", "40", "-o", str(tmp_path)]
    assert "'2' is not rho:kappa" in usage_refused(capsys, argv)


def test_command_refuses_a_rom_cut_short(capsys, tree, tmp_path):
    data = tree[0].read_bytes()
    cut = tmp_path / "cut.npz"
    cut.write_bytes(data[:len(data) // 2])
    line = refused(capsys, ["views", str(cut), "--rho", "1", "--kappa", "1", "--driver", "inv_1", "--slew", "40",
                            "-o", str(tmp_path / "out")])
    assert "cut.npz: not a readable ROM file" in line


def test_command_refuses_an_output_that_is_a_file(capsys, tree, tmp_path):
    path = tmp_path / "file"
    path.write_text("")
    line = refused(capsys, ["views", str(tree[0]), "--rho", "1", "--kappa", "1", "--driver", "inv_1", "--slew",
                            "40", "-o", str(path)])
    assert line == f"arwire: {path} is a file, not a folder"


def test_command_refuses_a_rom_without_its_net(capsys, tree, tmp_path):
    bare = dataclasses.replace(rom.load(tree[0]), source="").save(tmp_path / "bare.npz")
    line = refused(capsys, ["views", str(bare), "--rho", "1", "--kappa", "1", "--driver", "inv_1", "--slew", "40",
                            "-o", str(tmp_path / "out")])
    assert "carries no source net" in line


def test_command_through_the_installed_script(tree, tmp_path):
    script = Path(sys.executable).parent / "arwire"
    bad = subprocess.run([str(script), "views", str(tree[0]), "--rho", "2", "--kappa", "1", "--driver", "inv_1",
                          "--slew", "40", "-o", str(tmp_path)], capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == ""
    assert bad.stderr == "arwire: rho = 2.0 lies outside the ROM's range [0.7, 1.4]\n"


def test_views_of_a_net_kept_whole(tmp_path):
    path = tmp_path / "short_2.npz"
    assert cli.main(["reduce", str(NETS / "short_2.spef"), "--method", "2", "--load", "nand2_1/A",
                     "-o", str(path)]) == 0
    model = rom.load(path)
    assert model.unreduced
    results, report = views.write(model, [(1.4, 0.0)], "inv_1", 40.0, ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib",
                                  tmp_path / "out", "test")
    assert "net short_2: not reduced, the full net" in report.read_text()
    [result] = results
    written = sdf.read(result.files[0].read_text()).entries
    assert [entry.load for entry in written] == ["short_2_ld1:A"]
    # two resistors: a wire delay well under a picosecond, but one
    assert 0 < written[0].rise < 1 and 0 < written[0].fall < 1
    assert spef.rnet_reads(result.files[3].read_text())["short_2"].pi == \
        pytest.approx((result.model.pi.c_near, result.model.pi.r, result.model.pi.c_far), rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -1e-9, float("nan"), True, "40"])
def test_write_refuses_a_slew_before_any_run(tree, tmp_path, slew):
    with pytest.raises(ArwireError, match="is not a positive number"):
        views.write(tree[1], [(1.0, 1.0)], "inv_1", slew, ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib",
                    tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


# refusals before any run

def refused_net(kind):
    """A net whose views cannot be written (a node SPEF cannot place) or read back (a pin *2 reads as an index)."""
    sink = "l:*2" if kind == "read back" else "l:A"
    node = "n:1" if kind == "read back" else "other:3"
    pins = (Pin("d:Y", "O"), Pin(sink, "I"))
    resistors = (Resistor("1", "d:Y", node, 0.1), Resistor("2", node, sink, 0.1))
    return Net("n", pins, resistors, (Capacitor("1", node, 2.0), Capacitor("2", sink, 1.0))).check()


@pytest.mark.parametrize("kind, named", [
    ("written", "net n: node other:3 is neither a pin of the net nor n:k"),
    ("read back", "n_rho1_kappa1.full.spef:.*: \\*2 is not in the \\*NAME_MAP"),
])
def test_refused_before_any_run(capsys, monkeypatch, tmp_path, kind, named):
    path = tmp_path / "n.npz"
    reduce.build(refused_net(kind), 2)[0].save(path)

    def no_run(*arguments, **keywords):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(stage, "rom_run", no_run)
    out = tmp_path / "out"
    line = refused(capsys, ["views", str(path), "--corners", "1:1,0.7:2", "--driver", "inv_1", "--slew", "40",
                            "-o", str(out)])
    assert re.search(named, line), line
    assert not (out / "runs").exists()
    assert not out.exists() or not list(out.iterdir())


def test_refused_before_any_run_through_the_installed_script(tmp_path):
    path = tmp_path / "n.npz"
    reduce.build(refused_net("written"), 2)[0].save(path)
    script = Path(sys.executable).parent / "arwire"
    done = subprocess.run([str(script), "views", str(path), "--corners", "unseen", "--driver", "inv_1", "--slew",
                           "40", "-o", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == "arwire: net n: node other:3 is neither a pin of the net nor n:k\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, stem", [
    ("tree_05", "tree_05"), ("u_core/_0007_", "u_core%2F_0007_"), ("req_msg[9]", "req_msg[9]"),
    ("a%2Fb", "a%252Fb"), ("n\u00e9", "n%C3%A9"), ("a b", "a%20b"),
])
def test_file_stem(name, stem):
    assert views.file_stem(name) == stem


def test_file_stems_of_two_names_differ():
    assert views.file_stem("a/b") != views.file_stem("a_b") != views.file_stem("a%2Fb")


# the output folder, and the driver the SPEF names

def test_command_refuses_a_folder_of_earlier_views(capsys, tree, tmp_path):
    first = ["views", str(tree[0]), "--rho", "1", "--kappa", "1", "--driver", "inv_4", "--slew", "40",
             "-o", str(tmp_path / "out")]
    assert cli.main(first) == 0
    capsys.readouterr()
    before = {path.name: path.read_bytes() for path in (tmp_path / "out").iterdir() if path.is_file()}
    script = Path(sys.executable).parent / "arwire"
    again = subprocess.run([str(script), "views", str(tree[0]), "--rho", "1.4", "--kappa", "2", "--driver", "inv_1",
                            "--slew", "40", "-o", str(tmp_path / "out")], capture_output=True, text=True)
    assert again.returncode == 1 and again.stdout == ""
    assert again.stderr == (f"arwire: {tmp_path / 'out'} is not empty; views go into a new or empty folder, so that "
                            f"no earlier view is left beside a report that does not cover it\n")
    assert {path.name: path.read_bytes() for path in (tmp_path / "out").iterdir() if path.is_file()} == before


def test_command_takes_an_empty_folder_and_makes_a_new_one(capsys, tree, tmp_path):
    (tmp_path / "empty").mkdir()
    for folder in (tmp_path / "empty", tmp_path / "new"):
        assert cli.main(["views", str(tree[0]), "--rho", "1", "--kappa", "1", "--driver", "inv_1", "--slew", "40",
                         "-o", str(folder)]) == 0
        assert (folder / "tree_05_report.txt").is_file()


def test_command_refuses_a_folder_whose_own_folder_is_missing(capsys, tree, tmp_path):
    # as arwire reduce refuses a ROM file in a folder that does not exist
    line = refused(capsys, ["views", str(tree[0]), "--rho", "1", "--kappa", "1", "--driver", "inv_1", "--slew", "40",
                            "-o", str(tmp_path / "a" / "b")])
    assert line == f"arwire: {tmp_path / 'a' / 'b'}: the folder {tmp_path / 'a'} does not exist"
    assert not (tmp_path / "a").exists()


ROUTED = ROOT / "tests" / "cases" / "nets" / "routed" / "routed.spef"


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """The ROM of the routed design's net u_core/_0007_, whose *D names inv_4 at its driver pin."""
    path = tmp_path_factory.mktemp("routed") / "long.npz"
    assert cli.main(["reduce", str(ROUTED), "--net", "u_core/_0007_", "--method", "3", "--load", "pins",
                     "-o", str(path)]) == 0
    return path


def test_a_driver_other_than_the_spefs_is_named(routed, tmp_path):
    script = Path(sys.executable).parent / "arwire"
    done = subprocess.run([str(script), "views", str(routed), "--rho", "1", "--kappa", "1", "--driver", "inv_1",
                           "--slew", "40", "-o", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stderr == ("arwire: warning: the SPEF's *D names sky130_fd_sc_hd__inv_4 at the driver pin "
                           "u_core/_101_:Y of net u_core/_0007_, and these views are timed with "
                           "sky130_fd_sc_hd__inv_1\n")
    report = (tmp_path / "out" / "u_core%2F_0007__report.txt").read_text()
    assert ("the SPEF's *D names sky130_fd_sc_hd__inv_4 at the driver pin u_core/_101_:Y; every figure here is "
            "timed with sky130_fd_sc_hd__inv_1") in report
    comments = sdf.read((tmp_path / "out" / "u_core%2F_0007__rho1_kappa1.sdf").read_text()).comments
    assert any("driver sky130_fd_sc_hd__inv_1, input slew 40.0 ps" in line for line in comments)
    assert any("the SPEF's *D names sky130_fd_sc_hd__inv_4 at the driver pin, and these delays are timed with "
               "sky130_fd_sc_hd__inv_1" in line for line in comments)


def test_the_spefs_own_driver_is_not_remarked(capsys, routed, tmp_path):
    assert cli.main(["views", str(routed), "--rho", "1", "--kappa", "1", "--driver", "inv_4", "--slew", "40",
                     "-o", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().err == ""
    assert "*D names" not in (tmp_path / "out" / "u_core%2F_0007__report.txt").read_text()
    assert "*D names" not in (tmp_path / "out" / "u_core%2F_0007__rho1_kappa1.sdf").read_text()
