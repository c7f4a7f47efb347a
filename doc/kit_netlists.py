"""Characterise the kit's own netlists of our six cells at one corner and judge them against the kit's tables.

The kit's subcircuits, with their hvt PMOS, are copied unchanged into the output folder and run through
arwire's characterisation in place of cells/. signoff's reference check then compares the written
Liberty with the kit's tables of the corner, and the signed median error of each table kind is printed
from its comparison file. Set beside the same figures for our own cells, this shows which part of a gap
to the kit's tables comes from our netlists.
"""

import argparse
import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arwire import kit  # noqa: E402
from arwire.cells import cells, characterize, liberty  # noqa: E402
from arwire.cli import CELLS  # noqa: E402

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TrialError(Exception):
    pass


def copy_subcircuits(folder):
    """Each cell's subcircuit from the kit's SPICE, unchanged, in a file of its own."""
    source = kit.pdk_root() / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
    lines = source.read_text().splitlines(keepends=True)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS.values():
        start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell.name}\s", line, re.I)), None)
        if start is None:
            raise TrialError(f"{source}: no .subckt {cell.name}")
        end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
        if end is None:
            raise TrialError(f"{source}: .subckt {cell.name} has no .ends")
        (folder / f"{cell.name}.spice").write_text("".join(lines[start:end + 1]))


def signed_medians(path):
    """The median of (ours - kit) / kit in percent for each table kind of a reference comparison file."""
    path = Path(path)
    if not path.is_file():
        raise TrialError(f"no comparison file {path}")
    errors = {kind: [] for kind in TABLE_KINDS}
    with path.open() as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                ours, theirs, kind = float(row["own_ps"]), float(row["kit_ps"]), row["table"]
            except (KeyError, TypeError, ValueError):
                raise TrialError(f"{path}:{number}: unreadable row") from None
            if kind not in errors or theirs == 0:
                raise TrialError(f"{path}:{number}: table {kind!r} with a kit value of {theirs}")
            errors[kind].append(100 * (ours - theirs) / theirs)
    if not any(errors.values()):
        raise TrialError(f"{path}: no rows")
    return {kind: (statistics.median(values), len(values)) for kind, values in errors.items() if values}


def configuration(corner, lib_path):
    settings = kit.corner(corner)
    names = ", ".join(f'"{cell.name}"' for cell in CELLS.values())
    return "\n".join([
        'kind = "models"', 'kit = "sky130hd"', "", "[[corner]]", f'name = "{corner}"',
        f'process = "{settings.process}"', f"vdd = {settings.vdd:g}", f"temp = {settings.temp:g}",
        f'lib = ["{lib_path}"]', "", "[library]", f"cells = [{names}]", 'netlist = "cells/{cell}.spice"', "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_100C_1v60", choices=sorted(kit.CORNERS))
    parser.add_argument("-o", "--build", default="build/kit_netlists")
    parser.add_argument("-j", "--jobs", type=int)
    arguments = parser.parse_args()
    folder = Path(arguments.build).resolve()

    copy_subcircuits(folder / "cells")
    cells.ROOT = folder
    results = characterize.characterize(arguments.corner, list(CELLS.values()), folder / "build", jobs=arguments.jobs)
    lib_path = folder / "lib" / f"kit_netlists_{arguments.corner}.lib"
    liberty.write(results, kit.read_header(arguments.corner), lib_path, "python doc/kit_netlists.py",
                  lambda name, output: cells.cell(name).liberty_function)

    # every table goes in, a probe miss too, since only the comparison with the kit is wanted here
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "kit_netlists.toml").write_text(configuration(arguments.corner, lib_path))
    run = subprocess.run(["signoff", "run", "signoff/kit_netlists.toml", "--only", "reference", "-v"], cwd=folder,
                         capture_output=True, text=True)
    print(run.stdout, end="")
    if run.returncode != 0 and "reference" not in run.stdout:
        raise TrialError(f"signoff exited {run.returncode}: {run.stderr.strip()}")
    comparison = folder / "build" / "signoff" / "kit_netlists" / "models" / f"reference.{arguments.corner}.csv"
    for kind, (median, count) in signed_medians(comparison).items():
        print(f"{kind}: median {median:+.1f}% over {count} entries")


if __name__ == "__main__":
    main()
