"""The committed tables between their grid points, against ngspice at points away from a grid cell's centre.

Each case is a point where a table was once found to miss by a run outside the characterisation. The point
is simulated afresh with the characterisation's own deck, in every side state with the slowest picked, and
the committed Liberty is interpolated there as OpenSTA does, bilinearly, or linearly over the slew alone for
a disable table. Each is held to 5% or 2 ps, the larger.
"""

from pathlib import Path

import pytest

from arwire.cells import cells, liberty
from arwire.cells.characterize import Characterizer, allowed_error, bilinear, linear, slowest

ROOT = Path(__file__).resolve().parent.parent

# corner, cell, related pin, timing type, quantity, input slew in ps, load in fF (None for a disable table)
CASES = [
    ("ff_n40C_1v95", "nor2_1", "B", "combinational", "rise_transition", 80.9, 0.93),
    ("tt_025C_1v80", "nor2_1", "A", "combinational", "cell_fall", 990.0, 21.6),
    ("tt_025C_1v80", "ebufn_1", "TE_B", "three_state_disable", "cell_fall", 42.6, None),
    ("ff_n40C_1v95", "ebufn_1", "TE_B", "three_state_disable", "cell_fall", 70.5, None),
]


def case_id(case):
    corner, short, related, timing_type, quantity, slew, load = case
    where = f"{slew:g}ps" if load is None else f"{slew:g}ps_{load:g}fF"
    kind = "" if timing_type == "combinational" else "_disable"
    return f"{corner}-{short}-{related}{kind}-{quantity}-{where}"


def committed(corner, cell, related, timing_type, quantity, slew, load):
    """The committed table interpolated at the point, in ps."""
    tables, _ = liberty.read_figures(ROOT / "lib" / f"arwire_sky130_{corner}.lib")
    slews, loads, values = tables[(cell.name, cell.output, related, timing_type, quantity)]
    if load is None:
        assert loads is None, f"{cell.name} {related} {timing_type} has a load index"
        return linear(slews, values, slew)
    return bilinear(slews, loads, values, slew, load)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_table_between_points(tmp_path, case):
    corner, short, related, timing_type, quantity, slew, load = case
    cell = cells.cell(short)
    arc = next(arc for arc in cell.arcs() if arc.related == related and arc.timing_type == timing_type)
    point = (slew, 0.0 if load is None else load)
    characterizer = Characterizer(corner, tmp_path / "build")
    simulated = slowest(characterizer.simulate(cell, arc, [point], "between"), None, None, [point])[quantity][0]
    table = committed(corner, cell, related, timing_type, quantity, slew, load)
    ratio = abs(table - simulated) / allowed_error(simulated)
    print(f"{case_id(case)}: table {table:.3f} ps, ngspice {simulated:.3f} ps, {ratio:.2f} of the bound")
    assert ratio <= 1, f"table {table:.3f} ps against ngspice {simulated:.3f} ps, {ratio:.2f} of the bound"


# At ss the disable 1 to Z delay steps between two slews 0.15 ps apart. A table bracketing the step interpolates
# across it, and meets the bound on both sides only if the step is no larger than the two bounds together.
STEP_CORNER = "ss_100C_1v60"
STEP_SLEWS_PS = (47.10, 47.25)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="project:ss-disable-step: the measured delay steps by more than a table can follow")
def test_disable_step_a_table_can_follow(tmp_path):
    cell = cells.cell("ebufn_1")
    arc = next(arc for arc in cell.arcs() if arc.timing_type == "three_state_disable")
    points = [(slew, 0.0) for slew in STEP_SLEWS_PS]
    characterizer = Characterizer(STEP_CORNER, tmp_path / "build")
    before, after = slowest(characterizer.simulate(cell, arc, points, "step"), None, None, points)["cell_fall"]
    print(f"{STEP_CORNER} disable cell_fall: {before:.3f} ps at {STEP_SLEWS_PS[0]} ps, {after:.3f} ps at "
          f"{STEP_SLEWS_PS[1]} ps")
    assert abs(before - after) <= allowed_error(before) + allowed_error(after), (
        f"a step of {abs(before - after):.3f} ps against {allowed_error(before) + allowed_error(after):.3f} ps")
