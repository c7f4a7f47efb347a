"""ngspice runs: deck templates and run folders.

Each run gets its own folder with a `.spiceinit`, one thread and a step-count limit on every
transient. A run that ngspice did not finish, or that left an output missing, is an error that
names the deck; nothing is ever filled in for it.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .. import processes
from ..errors import ArwireError

DECKS = Path(__file__).resolve().parent / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Each transient may write at most this many time points. ngspice has no step budget of its own,
# so the decks set their largest step from it and every written waveform is checked against it.
STEP_LIMIT = 20000


class RunError(ArwireError):
    pass


def render(template, values):
    """Fill a deck template's {{name}} fields. A field with no value, or a value with no field, is an error."""
    text = (DECKS / template).read_text() if not Path(template).is_absolute() else Path(template).read_text()
    names = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = names - set(values)
    unused = set(values) - names
    if missing or unused:
        raise RunError(f"{template}: fields without values {sorted(missing)}, values without fields {sorted(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match.group(1)]), text)


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise RunError("ngspice is not on PATH")
    return path


@dataclass
class Run:
    folder: Path
    deck: str
    outputs: list = field(default_factory=list)

    @property
    def deck_path(self):
        return self.folder / "deck.sp"


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|simulation interrupted|timestep too small|doAnalyses", re.I)


def execute(run):
    """Run one deck in its own folder and return the folder; raise RunError naming the deck on any failure."""
    folder = Path(run.folder)
    if folder.exists():
        # only an earlier run's folder is cleared, never a folder that holds anything else
        if any(folder.iterdir()) and not (folder / "deck.sp").is_file():
            raise RunError(f"{folder} exists and is not a run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    run.deck_path.write_text(run.deck)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("OMP_")}
    environment["OMP_NUM_THREADS"] = "1"
    result = processes.run([ngspice(), "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    (folder / "stdout.txt").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"{run.deck_path}: ngspice exited {result.returncode}")
    for line in (log + "\n" + result.stdout).splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"{run.deck_path}: ngspice says: {line.strip()}")
    for name in run.outputs:
        if not (folder / name).is_file():
            raise RunError(f"{run.deck_path}: ngspice wrote no {name}")
    return folder


def cores():
    """Cores this process may use, which under CI's affinity can be fewer than the machine has."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def read_columns(path, columns):
    """Read a wrdata file written with wr_singlescale: time, then one column per vector."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: unreadable waveform: {error}") from None
    if data.shape[1] != columns + 1:
        raise RunError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    if data.shape[0] > STEP_LIMIT:
        raise RunError(f"{path}: {data.shape[0]} time points, over the limit of {STEP_LIMIT}")
    return data.T


def read_raw(path, vectors):
    """Read a binary raw file written by ngspice's `write`: time, then each named vector, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no waveform file")
    try:
        raw = RawRead(path, verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        missing = [vector for vector in ["time", *vectors] if vector.lower() not in names]
        if missing:
            raise RunError(f"{path}: no vector {', '.join(missing)}")
        columns = [np.asarray(raw.get_trace(names[vector.lower()]).get_wave(), dtype=float)
                   for vector in ["time", *vectors]]
    except RunError:
        raise
    except Exception as error:
        raise RunError(f"{path}: unreadable waveform: {' '.join(str(error).split())[:200]}") from None
    if len(columns[0]) > STEP_LIMIT:
        raise RunError(f"{path}: {len(columns[0])} time points, over the limit of {STEP_LIMIT}")
    return columns
