"""Run the table deck on a small grid under other stepping settings and compare them with each other.

Each setting rewrites the tolerance line and the transient lines of the deck that arwire writes, runs
4 slews by 4 loads of inv_1, inv_4 and nor2_1 (A to Y) at tt, and reports the worst difference of each
table quantity from the first setting named, as a share of 0.5% or 0.2 ps, and its processor time.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arwire.cells import cells, run  # noqa: E402
from arwire.cells.characterize import QUANTITIES, Characterizer, seconds, timing  # noqa: E402

CELLS = ("inv_1", "inv_4", "nor2_1")
# their max_capacitance at tt, in fF
LARGEST_LOADS_FF = {"inv_1": 175.0, "inv_4": 705.0, "nor2_1": 85.0}
STEP_LIMIT = run.STEP_LIMIT
OPTIONS = re.compile(r"^\.options .*$", re.M)
TRANSIENT = re.compile(r"^tran \S+ (\S+) 0 \S+$", re.M)

# name: (options line, transient step rule); a fixed step of None leaves the steps to error control
SETTINGS = {
    "fixed_1ps": ("", "fixed"),
    "fixed_0.1ps": ("", 0.1),
    "defaults": ("", None),
    "chgtol": (".options chgtol=1e-20", None),
    "chosen": (None, None),
}


class Trial(Characterizer):
    def __init__(self, setting, build):
        super().__init__("tt_025C_1v80", build)
        self.options, self.step = SETTINGS[setting]

    def table_run(self, cell, arc, state, points, tag, own=0.0):
        run = super().table_run(cell, arc, state, points, tag, own)
        deck = run.deck if self.options is None else OPTIONS.sub(self.options, run.deck)
        stops = iter(timing(self.header, *point) for point in points)

        def transient(match):
            times = next(stops)
            if self.step is None:
                return match.group(0)
            step = times.maximum_step if self.step == "fixed" else self.step
            return f"tran {seconds(step)} {match.group(1)} 0 {seconds(step)}"

        run.deck = TRANSIENT.sub(transient, deck)
        return run


def measure(setting, build):
    # a 0.1 ps step writes up to 1.8 million points, past the limit that bounds arwire's own runs
    run.STEP_LIMIT = 2_000_000 if setting == "fixed_0.1ps" else STEP_LIMIT
    trial = Trial(setting, Path(build) / setting)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    slews = np.geomspace(10, 1500, 4)
    for name in CELLS:
        cell = cells.cell(name)
        arc = cell.arcs()[0]
        loads = np.geomspace(0.5, LARGEST_LOADS_FF[name], 4)
        points = [(float(slew), float(load)) for slew in slews for load in loads]
        for state, values in trial.simulate(cell, arc, points, "trial").items():
            for point, quantities in values.items():
                figures[(name, point)] = quantities
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("settings", nargs="+", choices=sorted(SETTINGS))
    parser.add_argument("-o", "--build", default="build/step_trial")
    arguments = parser.parse_args()

    reference, seconds_taken = measure(arguments.settings[0], arguments.build)
    print(f"{arguments.settings[0]}: {seconds_taken:.1f} s of ngspice")
    for setting in arguments.settings[1:]:
        figures, seconds_taken = measure(setting, arguments.build)
        print(f"{setting}: {seconds_taken:.1f} s of ngspice")
        for quantity in QUANTITIES:
            ratio, where, old, new = max(
                (abs(figures[key][quantity] - old[quantity]) / max(0.005 * abs(old[quantity]), 0.2), key,
                 old[quantity], figures[key][quantity])
                for key, old in reference.items())
            print(f"    {quantity:16s} worst {ratio:7.3f} of the bound at {where[0]} {where[1][0]:.1f} ps "
                  f"{where[1][1]:.2f} fF: {old:.3f} ps against {new:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
