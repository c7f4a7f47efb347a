"""Split the processor time of one characterisation into model loading, stepping, waveform files and Python.

The characterisation runs in this process, so its own processor time is the Python part, and the time
spent inside the waveform readers is counted per thread. Every deck it ran is then run again three
times in a scratch folder, as written, without its waveform writes, and without its transients, and
the differences of the three give loading, stepping and writing.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arwire.cells import characterize, run  # noqa: E402
from arwire.cli import CELLS, find_cell  # noqa: E402

WRITES = ("wrdata ", "write ")
READERS = ("read_columns", "read_raw")


class SplitError(Exception):
    pass


def variants(deck):
    """The deck as written, without its waveform writes, and without its transients too."""
    lines = deck.splitlines()
    transients = [line for line in lines if line.strip().startswith("tran ")]
    writes = [line for line in lines if line.strip().startswith(WRITES)]
    if not transients or not writes:
        raise SplitError(f"deck has {len(transients)} transients and {len(writes)} waveform writes")
    quiet = [line for line in lines if line not in writes]
    loaded = [line for line in quiet if line not in transients]
    return {"full": deck, "no_write": "\n".join(quiet) + "\n", "load": "\n".join(loaded) + "\n"}


def processor_time(folder):
    """Run ngspice in a folder and return its user and system time in s."""
    process = subprocess.Popen([run.ngspice(), "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                               env={**os.environ, "OMP_NUM_THREADS": "1"})
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise SplitError(f"{folder}: ngspice exited {os.waitstatus_to_exitcode(status)}")
    return usage.ru_utime + usage.ru_stime


def rerun(deck_path, runs, scratch):
    times = {}
    for name, text in variants(deck_path.read_text()).items():
        folder = scratch / deck_path.parent.relative_to(runs) / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(run.SPICEINIT)
        (folder / "deck.sp").write_text(text)
        times[name] = processor_time(folder)
    return times


def counted(function, totals, lock):
    def wrapper(*arguments, **options):
        start = time.thread_time()
        try:
            return function(*arguments, **options)
        finally:
            with lock:
                totals["read"] += time.thread_time() - start
    return wrapper


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--build", default="build/split")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("-j", "--jobs", type=int, default=run.cores())
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()
    if build.exists():
        # only an earlier split's folder is cleared
        if any(build.iterdir()) and not (build / "split").is_dir():
            parser.error(f"{build} exists and is not an earlier split's folder")
        shutil.rmtree(build)

    # the characterisation itself, with its waveform readers timed
    totals, lock = {"read": 0.0}, threading.Lock()
    for name in READERS:
        if hasattr(characterize, name):
            setattr(characterize, name, counted(getattr(characterize, name), totals, lock))
    self_before = resource.getrusage(resource.RUSAGE_SELF)
    children_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    characterize.characterize(arguments.corner, [find_cell(name) for name in CELLS], build, jobs=arguments.jobs)
    wall = time.monotonic() - wall
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    python = own.ru_utime + own.ru_stime - self_before.ru_utime - self_before.ru_stime
    ngspice = children.ru_utime + children.ru_stime - children_before.ru_utime - children_before.ru_stime

    # each deck again, three ways
    runs = build / "runs"
    decks = sorted(runs.rglob("deck.sp"))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        reruns = list(pool.map(lambda path: rerun(path, runs, build / "split"), decks))
    full = sum(times["full"] for times in reruns)
    no_write = sum(times["no_write"] for times in reruns)
    load = sum(times["load"] for times in reruns)

    rows = [
        ("ngspice model loading", load),
        ("ngspice stepping", no_write - load),
        ("ngspice writing waveforms", full - no_write),
        ("Python reading waveforms", totals["read"]),
        ("Python, the rest", python - totals["read"]),
    ]
    print(f"characterisation at {arguments.corner}: {len(decks)} decks, {wall:.1f} s wall, "
          f"{python + ngspice:.1f} s processor ({ngspice:.1f} s ngspice, {python:.1f} s Python), {arguments.jobs} jobs")
    print(f"decks run again: {full:.1f} s as written, {no_write:.1f} s without writes, {load:.1f} s loading only")
    total = sum(seconds for _, seconds in rows)
    for name, seconds in rows:
        print(f"{name:28s} {seconds:8.1f} s {100 * seconds / total:5.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
