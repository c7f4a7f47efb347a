"""Yosys mapping of a design onto one of our Liberty files.

Yosys synthesises the design, ABC maps it onto the Liberty's cells, and Yosys's own `stat -json`
gives the cell counts. A failed run, an unexpected warning in the log or a cell that the Liberty
does not hold is an error, and no count is made up for a run that did not finish.
"""

import json
import os
import shutil
import subprocess
from pathlib import Path

from .. import files, processes
from ..errors import ArwireError
from . import liberty

SCRIPT = "map.ys"
LOG = "yosys.log"
NETLIST = "mapped.v"
STATISTICS = "stat.json"
SCL_CACHE = "scl_cache"

# ABC's default script ends in &nf, which stops with "status B" on a library without a buffer, as
# ours is until a buffer is characterised. The classic mapper `map` serves such a library.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map;"

# The two ABC warnings that every run of a combinational design on our buffer-less library prints.
# Only whole lines are matched.
EXPECTED_WARNINGS = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
}


class MappingError(ArwireError):
    pass


def liberty_cells(path):
    """The cell names of a Liberty whose every timing table reads as numbers.

    ABC reads a word in a table as a number and maps on, and stops with no more than a status on a row of
    the wrong length, so the tables are read here first.
    """
    path = Path(path)
    try:
        library = liberty.parse(path)
        liberty.timing_tables(library, path)
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from None
    names = {str(group.args[0]).strip('"') for group in library.get_groups("cell")}
    if not names:
        raise MappingError(f"{path}: Liberty has no cells")
    return names


def quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def script_text(verilog_path, liberty_path, top, cache):
    liberty = quoted(liberty_path)
    return "\n".join([
        f"libcache -scl -dir {quoted(cache)}",
        f"read_verilog {quoted(verilog_path)}",
        f"read_liberty -lib {liberty}",
        f"synth -flatten -top {top}",
        f'abc -liberty {liberty} -script "{ABC_SCRIPT}"',
        "delete t:$scopeinfo",
        "opt_clean",
        f"tee -q -o {STATISTICS} stat -json",
        f"write_verilog -noattr -noexpr {NETLIST}",
        "",
    ])


def first_line(log, wanted):
    for line in log.splitlines():
        if line.strip() not in EXPECTED_WARNINGS and any(word in line for word in wanted):
            return line.strip()
    return None


def cell_counts(path, top):
    path = Path(path)
    try:
        modules = json.loads(path.read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{path}: no statistics: {error}") from None
    if list(modules) != [f"\\{top}"]:
        raise MappingError(f"{path}: expected the one module {top}, found {', '.join(modules) or 'none'}")
    return modules[f"\\{top}"].get("num_cells_by_type", {})


def map_design(verilog_path, liberty_path, folder, top=None):
    """Map a Verilog design onto a Liberty and return the mapped cell counts by cell name.

    The top module defaults to the Verilog file's stem. The script, log, statistics, netlist and the
    Liberty merged for ABC are left in folder.
    """
    verilog_path = Path(verilog_path)
    if not verilog_path.is_file():
        raise MappingError(f"design not found: {verilog_path}")
    cells = liberty_cells(liberty_path)
    yosys = shutil.which("yosys")
    if not yosys:
        raise MappingError("yosys is not on PATH")
    top = top or verilog_path.stem

    folder = Path(folder).resolve()
    # ABC's mapper cuts a library path at the first blank, and the merged library lives in this folder
    if any(character.isspace() for character in str(folder)):
        raise MappingError(f"mapping folder {str(folder)!r} holds a blank, which ABC cannot read; choose another -o")
    files.writable_folder(folder)
    for name in (LOG, NETLIST, STATISTICS):
        (folder / name).unlink(missing_ok=True)

    # Yosys keeps the Liberty merged for ABC in an on-disk cache, by default one folder in /tmp shared
    # by every run of this user. Ours lives in the run folder and is cleared first: Yosys 0.69 reused
    # the merged file when the Liberty was rewritten within a second of the last run, and mapped
    # cells that the new Liberty no longer held.
    cache = folder / SCL_CACHE
    if cache.is_dir():
        shutil.rmtree(cache)
    (folder / SCRIPT).write_text(script_text(verilog_path, liberty_path, top, cache))

    # ABC can hang when TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp")
    result = processes.run([yosys, "-q", "-l", LOG, "-s", SCRIPT], cwd=folder, env=environment,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / LOG).read_text(errors="replace") if (folder / LOG).is_file() else ""
    if result.returncode != 0:
        line = first_line(log, ("ERROR",)) or result.stderr.strip() or "no ERROR line in the log"
        raise MappingError(f"{folder / SCRIPT}: yosys exited {result.returncode}: {line}")
    line = first_line(log, ("ERROR", "Warning"))
    if line:
        raise MappingError(f"{folder / LOG}: yosys says: {line}")
    if not (folder / NETLIST).is_file():
        raise MappingError(f"yosys wrote no netlist {folder / NETLIST}")

    counts = cell_counts(folder / STATISTICS, top)
    if not counts:
        raise MappingError(f"{folder / STATISTICS}: no cells mapped")
    foreign = sorted(set(counts) - cells)
    if foreign:
        raise MappingError(f"{folder / NETLIST}: {', '.join(foreign)} not a cell of {liberty_path}")
    return dict(sorted(counts.items()))
