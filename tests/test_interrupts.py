"""Ctrl-C through the installed script: one line and status 130, no tool left running, nothing written by
halves, and the same command then runs to the same result."""

import os
import signal
import subprocess
import sys
import textwrap
import threading
from pathlib import Path

import pytest

from arwire import processes

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(sys.executable).with_name("arwire")
NETS = ROOT / "tests" / "cases" / "nets"
POLL_S = 0.05
POLLS = 2400  # how often a test looks for the command's first tool before it gives up
ENDED_S = 300  # a hang guard only: an interrupted command ends in well under a second here


def tools_under(folder):
    """(pid, name) of every process whose working folder lies in `folder`: the command's ngspice, OpenSTA or
    Yosys runs, each of which works in a run folder of its own."""
    folder = str(Path(folder).resolve())
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = os.readlink(entry / "cwd")
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if where == folder or where.startswith(folder + os.sep):
            found.append((int(entry.name), name))
    return found


def as_terminal():
    # a terminal's foreground job takes these signals, even where the test itself was started with them ignored
    for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, signal.SIG_DFL)


def start(argv):
    return subprocess.Popen([SCRIPT, *map(str, argv)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True, preexec_fn=as_terminal, cwd=ROOT)


def interrupt(argv, folder, tool="ngspice", number=signal.SIGINT):
    """Run the command until its first `tool` runs under `folder`, then press Ctrl-C as a terminal would, to the
    command's whole process group, or send it another signal as `kill` would, to the command alone. Returns
    the ended process, its output and error text."""
    process = start(argv)
    for _ in range(POLLS):
        if any(name == tool for _, name in tools_under(folder)) or process.poll() is not None:
            break
        subprocess.run(["sleep", str(POLL_S)])
    else:
        process.kill()
        pytest.fail(f"no {tool} started under {folder} after {POLLS} looks")
    assert process.poll() is None, f"the command ended before {tool} could be interrupted"
    if number == signal.SIGINT:
        os.killpg(process.pid, number)
    else:
        process.send_signal(number)
    out, err = process.communicate(timeout=ENDED_S)
    return process, out, err


def check_interrupted(process, out, err, folder, status=130, line="arwire: interrupted"):
    assert process.returncode == status, (process.returncode, out, err)
    assert err == line + "\n", err
    assert "Traceback" not in out
    assert tools_under(folder) == []


def finish(argv):
    result = subprocess.run([SCRIPT, *map(str, argv)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return result


def without_time(text):
    return [line for line in text.splitlines() if not line.startswith(("checked in", "characterised "))]


def test_check_corners(tmp_path):
    argv = ["check", "corners", "--nets", "tree_12", "--drivers", "inv_1", "--slews", "40", "--corners",
            "1.2:0.5,0.7:2", "-j", "2", "-q"]
    whole = finish(argv + ["-o", tmp_path / "whole"])
    stopped = tmp_path / "stopped"
    check_interrupted(*interrupt(argv + ["-o", stopped], stopped), stopped)
    assert not (stopped / "report.txt").exists()
    again = finish(argv + ["-o", stopped])
    assert without_time(again.stdout.replace(str(stopped), "")) == without_time(
        whole.stdout.replace(str(tmp_path / "whole"), ""))


@pytest.mark.parametrize("number, status, line", [
    (signal.SIGTERM, 143, "arwire: stopped by SIGTERM"), (signal.SIGHUP, 129, "arwire: stopped by SIGHUP"),
], ids=["term", "hangup"])
def test_check_corners_killed(tmp_path, number, status, line):
    # the tools run in process groups of their own, so they hear of neither signal but from arwire; and an
    # earlier run's report would describe other runs than the ones the stopped run left
    argv = ["check", "corners", "--nets", "tree_12", "--drivers", "inv_1", "--slews", "40", "--corners", "1.2:0.5",
            "-j", "1", "-q", "-o", tmp_path]
    (tmp_path / "report.txt").write_text("an earlier run's report\n")
    check_interrupted(*interrupt(argv, tmp_path, number=number), tmp_path, status, line)
    assert not (tmp_path / "report.txt").exists()


def test_characterize(tmp_path):
    argv = ["characterize", "--cells", "inv_1", "-j", "2", "-q"]
    whole = finish(argv + ["-o", tmp_path / "whole"])
    stopped = tmp_path / "stopped"
    check_interrupted(*interrupt(argv + ["-o", stopped], stopped), stopped)
    assert not list((stopped / "lib").iterdir()) and not list((stopped / "verilog").iterdir())
    again = finish(argv + ["-o", stopped])
    assert without_time(again.stdout.replace(str(stopped), "")) == without_time(
        whole.stdout.replace(str(tmp_path / "whole"), ""))
    for part in ("lib/arwire_sky130_tt_025C_1v80_inv_1.lib", "verilog/sky130_fd_sc_hd__inv_1.v",
                 "char/tt_025C_1v80/sky130_fd_sc_hd__inv_1.json"):
        assert (stopped / part).read_text() == (tmp_path / "whole" / part).read_text(), part


def test_views(tmp_path):
    rom = tmp_path / "tree_12.npz"
    finish(["reduce", NETS / "tree_12.spef", "--method", "2", "-o", rom])
    argv = ["views", rom, "--corners", "1.2:0.5,0.7:2", "--driver", "inv_4", "--slew", "40"]
    finish(argv + ["-o", tmp_path / "whole"])
    stopped = tmp_path / "stopped"
    check_interrupted(*interrupt(argv + ["-o", stopped], stopped), stopped)
    assert not stopped.exists() or not list(stopped.iterdir())
    finish(argv + ["-o", stopped])
    names = sorted(path.name for path in (tmp_path / "whole").iterdir() if path.is_file())
    assert sorted(path.name for path in stopped.iterdir() if path.is_file()) == names
    for name in names:
        text = (stopped / name).read_text().replace(str(stopped), "")
        assert text == (tmp_path / "whole" / name).read_text().replace(str(tmp_path / "whole"), ""), name


def test_check_paths(tmp_path):
    argv = ["check", "paths", "--paths", "path_wires", "--corners", "1.2:1.5", "-j", "2", "-q"]
    whole = finish(argv + ["-o", tmp_path / "whole"])
    stopped = tmp_path / "stopped"
    check_interrupted(*interrupt(argv + ["-o", stopped], stopped, tool="sta"), stopped)
    assert not (stopped / "report.txt").exists()
    again = finish(argv + ["-o", stopped])
    assert without_time(again.stdout.replace(str(stopped), "")) == without_time(
        whole.stdout.replace(str(tmp_path / "whole"), ""))


# an interrupt while numpy is being imported, placed there by wrapping the import, since a timed one may land
# anywhere
DURING_IMPORT = textwrap.dedent("""
    import builtins, os, signal, sys
    own_import = builtins.__import__
    def interrupting(name, *arguments, **options):
        if name == "numpy":
            builtins.__import__ = own_import
            os.kill(os.getpid(), signal.SIGINT)
        return own_import(name, *arguments, **options)
    builtins.__import__ = interrupting
    from arwire.entry import main
    sys.argv = ["arwire", *sys.argv[1:]]
    sys.exit(main())
""")


@pytest.mark.parametrize("argv", [
    ["reduce", NETS / "tree_12.spef", "--method", "2", "-o", "x.npz"],
    ["check", "corners", "--nets", "tree_12"],
], ids=["reduce", "check_corners"])
def test_during_imports(tmp_path, argv):
    result = subprocess.run([sys.executable, "-c", DURING_IMPORT, *map(str, argv)], capture_output=True, text=True,
                            cwd=tmp_path, preexec_fn=as_terminal)
    assert (result.returncode, result.stderr) == (130, "arwire: interrupted\n")
    assert list(tmp_path.iterdir()) == []


def test_during_first_imports(tmp_path):
    # before the command's own module is loaded
    text = DURING_IMPORT.replace('name == "numpy"', 'name == "argparse"')
    result = subprocess.run([sys.executable, "-c", text, "corner", "--help"], capture_output=True, text=True,
                            cwd=tmp_path, preexec_fn=as_terminal)
    assert (result.returncode, result.stderr) == (130, "arwire: interrupted\n")


# the process table and the pool

def test_no_tool_starts_after_stop():
    processes.stop()
    try:
        with pytest.raises(processes.Interrupted):
            processes.run(["true"])
    finally:
        processes.reset()
    assert processes.run(["true"]).returncode == 0


def test_stop_kills_a_running_tool(tmp_path):
    # the tool runs on a worker thread, as ngspice does, and stop comes from the main thread
    with processes.pool(1) as pool:
        future = pool.submit(processes.run, ["sleep", "600"])
        for _ in range(POLLS):
            if processes.running:
                break
            subprocess.run(["sleep", str(POLL_S)])
        processes.stop()
        with pytest.raises(processes.Interrupted):
            future.result(timeout=ENDED_S)
    processes.reset()
    assert not processes.running


def test_pool_drops_queued_tasks_on_interrupt(monkeypatch):
    # the first task holds the one worker until the pool has begun to stop, so every other one is still queued
    release = threading.Event()
    monkeypatch.setattr(processes, "stop", release.set)
    ran = []

    def task(index):
        if index == 0:
            release.wait()
        ran.append(index)

    with pytest.raises(KeyboardInterrupt):
        with processes.pool(1) as pool:
            for index in range(20):
                pool.submit(task, index)
            raise KeyboardInterrupt
    assert ran == [0]


def test_deferred_holds_ctrl_c_to_the_end():
    steps = []
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        with pytest.raises(KeyboardInterrupt):
            with processes.deferred():
                os.kill(os.getpid(), signal.SIGINT)
                steps.append("after the signal")
    finally:
        signal.signal(signal.SIGINT, previous)
    assert steps == ["after the signal"]


def test_deferred_leaves_a_default_signal_alone():
    # SIGTERM at its default action is not held, so it would still end the process at once
    previous = signal.signal(signal.SIGTERM, signal.SIG_DFL)
    try:
        with processes.deferred():
            assert signal.getsignal(signal.SIGTERM) is signal.SIG_DFL
    finally:
        signal.signal(signal.SIGTERM, previous)


def test_deferred_holds_a_handled_sigterm():
    seen = []
    previous = signal.signal(signal.SIGTERM, lambda number, frame: seen.append(number))
    try:
        with processes.deferred():
            os.kill(os.getpid(), signal.SIGTERM)
            assert seen == []
        assert seen == [signal.SIGTERM]
    finally:
        signal.signal(signal.SIGTERM, previous)
