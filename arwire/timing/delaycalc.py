"""The table-based estimate of a stage: a driving cell's NLDM tables on a corner model.

The driver sees the pi model of the net as one effective capacitance, iterated with the cell's delay and
transition tables. Its pin is then taken as a saturated ramp of the table's transition, and the corner
model's closed-form ramp response gives each sink's wire delay and slew. A static timing tool estimates
a stage from the same tables; our SDF values come from ngspice runs of the cell instead, and this
estimate is reported beside them.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import kit
from ..cells import cells
from ..cells.characterize import bilinear
from ..errors import ArwireError
from ..reduction import corner

EDGES = ("rise", "fall")
ITERATIONS = 100
TOLERANCE = 1e-6  # relative change of Ceff that ends the iteration
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


class DelayCalcError(ArwireError):
    pass


@dataclass(frozen=True)
class Table:
    """One NLDM table, values in ps over input slews (ps) by loads (fF)."""

    slews: tuple
    loads: tuple
    values: tuple

    def __post_init__(self):
        slews, loads = np.asarray(self.slews, float), np.asarray(self.loads, float)
        values = np.asarray(self.values, float)
        if slews.ndim != 1 or loads.ndim != 1 or len(slews) < 2 or len(loads) < 2:
            raise DelayCalcError(f"a table needs at least two slews and two loads, not {slews.shape} and "
                                 f"{loads.shape}")
        if values.shape != (len(slews), len(loads)):
            raise DelayCalcError(f"table values of shape {values.shape} do not fit {len(slews)} slews by "
                                 f"{len(loads)} loads")
        if not (np.all(np.isfinite(slews)) and np.all(np.isfinite(loads)) and np.all(np.isfinite(values))):
            raise DelayCalcError("a table holds a value that is not a finite number")
        if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
            raise DelayCalcError("table indices do not increase")

    def at(self, slew, load):
        return bilinear(self.slews, self.loads, self.values, slew, load)


@dataclass(frozen=True)
class Arc:
    """One timing arc of a cell, with the library's thresholds as shares of the supply, (rise, fall)."""

    cell: str
    related: str
    output: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    slew_lower: tuple
    slew_upper: tuple
    slew_derate: float
    input_threshold: tuple = (0.5, 0.5)
    output_threshold: tuple = (0.5, 0.5)
    max_capacitance: float = None  # fF, the output pin's, or None where the Liberty gives none
    # fF, (rise, fall), the output pin's own capacitance, which a three-state output has and a timer adds to its
    # net, so that the tables are looked up at the net's load with it
    own_capacitance: tuple = (0.0, 0.0)

    def delay_table(self, edge):
        return self.cell_rise if edge == "rise" else self.cell_fall

    def transition_table(self, edge):
        return self.rise_transition if edge == "rise" else self.fall_transition

    def ramp(self, transition, edge):
        """The 0 to 100% time of a ramp whose Liberty transition is `transition`, on the output edge."""
        index = EDGES.index(edge)
        return transition * self.slew_derate / (self.slew_upper[index] - self.slew_lower[index])


@dataclass(frozen=True)
class Effective:
    ceff: float  # fF
    delay: float  # ps, the table's at ceff
    transition: float  # ps, the table's at ceff
    ramp: float  # ps, 0 to 100% of the driver pin's ramp
    iterations: int


@dataclass(frozen=True)
class Sink:
    name: str
    wire_delay: float  # ps, driver pin 50% to sink 50%
    slew: float  # ps, as the Liberty counts it
    stage_delay: float  # ps, driver delay plus wire delay


@dataclass(frozen=True)
class Edge:
    """One output edge of the driver pin."""

    edge: str
    effective: Effective
    delay: float  # ps, input threshold to driver pin 50%
    slew: float  # ps, the driver pin's, as the Liberty counts it
    sinks: tuple


@dataclass(frozen=True)
class Estimate:
    net: str
    cell: str
    slew: float  # ps, at the cell's input
    rise: Edge
    fall: Edge


# reading the Liberty

def text(value):
    return str(value).strip().strip('"')


def library_cell_name(name):
    prefix = f"{kit.LIBRARY}__"
    return name if name.startswith(prefix) else prefix + name


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise DelayCalcError(f"Liberty file not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        message = " ".join(str(error).split())[:200]
        raise DelayCalcError(f"{path}: does not parse as Liberty: {message}") from None
    try:
        header = kit.read_header(kit.liberty_corner(path), path)
    except kit.KitError as error:
        message = str(error)
        raise DelayCalcError(message if str(path) in message else f"{path}: {message}") from None
    return library, header


def vector(group, name, where):
    try:
        return np.asarray(group.get_array(name), float).ravel()
    except Exception:
        raise DelayCalcError(f"{where}: {name} is not a list of numbers") from None


def read_table(library, timing, kind, where, time_ps, cap_ff):
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise DelayCalcError(f"{where}: {len(groups)} {kind} tables, not one")
    table = groups[0]
    where = f"{where} {kind}"
    name = text(table.args[0]) if table.args else ""
    templates = [group for group in library.get_groups("lu_table_template") if text(group.args[0]) == name]
    if len(templates) != 1:
        raise DelayCalcError(f"{where}: template {name!r} is not defined once in the library")
    template = templates[0]
    variables = (text(template.get("variable_1", "")), text(template.get("variable_2", "")))
    if set(variables) != {SLEW_VARIABLE, LOAD_VARIABLE}:
        raise DelayCalcError(f"{where}: template {name} has variables {variables}, not input slew and load")

    indices = []
    for index in ("index_1", "index_2"):
        owner = table if table.get(index) is not None else template
        if owner.get(index) is None:
            raise DelayCalcError(f"{where}: no {index}")
        indices.append(vector(owner, index, where))
    if table.get("values") is None:
        raise DelayCalcError(f"{where}: no values")
    try:
        values = np.asarray(table.get_array("values"), float)
    except Exception:
        raise DelayCalcError(f"{where}: values are not rows of numbers") from None
    if values.shape != (len(indices[0]), len(indices[1])):
        raise DelayCalcError(f"{where}: values of shape {values.shape} do not fit indices {len(indices[0])} by "
                             f"{len(indices[1])}")
    if variables[0] == LOAD_VARIABLE:
        indices, values = indices[::-1], values.T

    slews, loads = indices
    try:
        return Table(tuple((slews * time_ps).tolist()), tuple((loads * cap_ff).tolist()),
                     tuple(map(tuple, (values * time_ps).tolist())))
    except DelayCalcError as error:
        raise DelayCalcError(f"{where}: {error}") from None


def tables(liberty_path, cell, related=None, output=None):
    """The arc from `related` to `output` of `cell` (inv_1 or sky130_fd_sc_hd__inv_1), in ps and fF.

    The pins default to the cell's first input and its output as arwire.cells.cells lists them.
    """
    library, header = read_library(liberty_path)
    name = library_cell_name(cell)
    group = cell_group(library, name, liberty_path)
    if related is None or output is None:
        try:
            known = cells.cell(name)
        except cells.CellError as error:
            raise DelayCalcError(f"{error}, so give the related and output pins") from None
        related = known.inputs[0] if related is None else related
        output = known.output if output is None else output
    where = f"{liberty_path}: {name} {related} to {output}"

    pin = pin_group(group, output, where)
    arcs = [timing for timing in pin.get_groups("timing")
            if related in text(timing.get("related_pin", "")).split()
            and text(timing.get("timing_type", "combinational")) == "combinational"]
    if len(arcs) != 1:
        raise DelayCalcError(f"{where}: {len(arcs)} combinational timing groups, not one")
    timing = arcs[0]

    time_ps = header.time_unit_ns * 1000.0
    cap_ff = header.cap_unit_pf * 1000.0
    read = {kind: read_table(library, timing, kind, where, time_ps, cap_ff)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return Arc(
        cell=name, related=related, output=output, sense=text(timing.get("timing_sense", "")), **read,
        slew_lower=(header.slew_lower_rise, header.slew_lower_fall),
        slew_upper=(header.slew_upper_rise, header.slew_upper_fall),
        slew_derate=header.slew_derate,
        input_threshold=(header.input_rise, header.input_fall),
        output_threshold=(header.delay_rise, header.delay_fall),
        max_capacitance=limit(pin, cap_ff, f"{liberty_path}: {name} pin {output}"),
        own_capacitance=own_capacitance(pin, cap_ff, f"{liberty_path}: {name} pin {output}"))


def cell_group(library, name, liberty_path):
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == name]
    if not groups:
        present = ", ".join(text(group.args[0]) for group in library.get_groups("cell")) or "none"
        raise DelayCalcError(f"{liberty_path}: no cell {name}; cells: {present}")
    return groups[0]


def pin_group(group, name, where):
    pins = [pin for pin in group.get_groups("pin") if any(text(arg) == name for arg in pin.args)]
    if len(pins) != 1:
        raise DelayCalcError(f"{where}: {len(pins)} pin groups named {name}, not one")
    return pins[0]


# the driver's limits

def limit(pin, cap_ff, where):
    """An output pin's max_capacitance in fF, or None where it has none."""
    if "max_capacitance" not in pin:
        return None
    try:
        value = float(text(pin["max_capacitance"])) * cap_ff
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise DelayCalcError(f"{where}: max_capacitance {text(pin['max_capacitance'])} is not a positive number")
    return value


def own_capacitance(pin, cap_ff, where):
    """An output pin's own (rise, fall) capacitance in fF, from rise_capacitance and fall_capacitance or else
    capacitance, and (0, 0) where it has none."""
    found = []
    for edge in EDGES:
        name = f"{edge}_capacitance" if f"{edge}_capacitance" in pin else "capacitance"
        if name not in pin:
            found.append(0.0)
            continue
        try:
            value = float(text(pin[name])) * cap_ff
        except (TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise DelayCalcError(f"{where}: {name} {text(pin[name])} is not a number of zero or more")
        found.append(value)
    return tuple(found)


def max_capacitances(liberty_path, drivers):
    """Each driving cell's output max_capacitance in fF, from one read of the Liberty."""
    library, header = read_library(liberty_path)
    found = {}
    for driver in drivers:
        where = f"{liberty_path}: {driver.name} pin {driver.output}"
        pin = pin_group(cell_group(library, driver.name, liberty_path), driver.output, where)
        value = limit(pin, header.cap_unit_pf * 1000.0, where)
        if value is None:
            raise DelayCalcError(f"{where} has no max_capacitance")
        found[driver.name] = value
    return found


def limit_warnings(arc, slew, loads, liberty_path):
    """Where the table estimate leaves the driver's tables, as warning lines: an input slew outside the arc's
    slew index, and the corners whose load is past the output pin's max_capacitance or past the last load index.

    `loads` holds a (where, fF) pair for each corner, the whole capacitance on the driver pin there: the net's
    own, its couplings times kappa and the sink pins held in the ROM, which is the corner model's y1, and the
    driver pin's own capacitance where it has one. A load that is not a number and a pin with no
    max_capacitance are refused.
    """
    check_slew(slew)
    found = [getattr(arc, kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    name = f"{arc.cell} {arc.related} to {arc.output}"
    extrapolated = "so the table estimates are extrapolated"
    lines = []
    first, last = max(table.slews[0] for table in found), min(table.slews[-1] for table in found)
    if slew < first:
        lines.append(f"an input slew of {slew:g} ps is below the first slew index of {name} ({first:g} ps) in "
                     f"{liberty_path}, {extrapolated}")
    if slew > last:
        lines.append(f"an input slew of {slew:g} ps is above the last slew index of {name} ({last:g} ps) in "
                     f"{liberty_path}, {extrapolated}")

    if arc.max_capacitance is None:
        raise DelayCalcError(f"{liberty_path}: {arc.cell} pin {arc.output} has no max_capacitance")
    for where, load in loads:
        if not math.isfinite(load):
            raise DelayCalcError(f"{where}: the load on {arc.cell} is {load}, not a number")
    # the kit's tt Liberty ends the tables of nor2_1 and a21oi_1 up to 0.5 fF short of max_capacitance
    end = min(table.loads[-1] for table in found)
    over = [(load, where) for where, load in loads if load > arc.max_capacitance]
    short = [(load, where) for where, load in loads if end < load <= arc.max_capacitance]
    if over:
        load, where = max(over)
        lines.append(f"{arc.cell} is loaded past the max_capacitance of its pin {arc.output} "
                     f"({arc.max_capacitance:g} fF in {liberty_path}) at {len(over)} of {len(loads)} corners, the "
                     f"most {load:.6g} fF ({where}), {extrapolated} there")
    if short:
        load, where = max(short)
        lines.append(f"{arc.cell} is loaded within its max_capacitance of {arc.max_capacitance:g} fF but past the "
                     f"last load index of {name} ({end:g} fF in {liberty_path}) at {len(short)} of {len(loads)} "
                     f"corners, the most {load:.6g} fF ({where}), {extrapolated} there")
    return lines


# effective capacitance

def shielded(pi, t):
    """The capacitance that takes the pi load's charge up to time t of a ramp from 0 (t within the ramp)."""
    tau = pi.r * pi.c_far
    if tau == 0:
        return pi.c_near + pi.c_far
    x = t / tau
    return pi.c_near + pi.c_far * (1.0 + math.expm1(-x) / x)


def check_pi(pi):
    parts = (pi.c_near, pi.r, pi.c_far)
    if not all(math.isfinite(part) and part >= 0 for part in parts):
        raise DelayCalcError(f"a pi model of c_near {pi.c_near} fF, r {pi.r} kOhm, c_far {pi.c_far} fF has a "
                             "part that is negative or not finite")


def check_slew(slew):
    try:
        good = math.isfinite(slew) and slew > 0
    except TypeError:
        good = False
    if not good:
        raise DelayCalcError(f"an input slew of {slew!r} ps is not a positive number")


def effective_capacitance(pi, arc, slew, output_edge, limit=ITERATIONS):
    """The effective capacitance of the pi model `pi` driven through `arc` at input slew `slew` (ps).

    The driver pin is taken as a saturated ramp from 0 to 1 over T, the table's transition at Ceff times
    slew_derate_from_library over the distance between the slew thresholds of `output_edge`. Under that
    ramp, v(t) = t/T, the far capacitor follows tau v_far' + v_far = v with tau = r c_far, so
    v_far(t) = (t - tau (1 - exp(-t/tau))) / T. The pi load has taken c_near v(t) + c_far v_far(t) by time t
    and a lone capacitor Ceff v(t), and setting the two equal gives

        Ceff = c_near + c_far (1 - (tau/t) (1 - exp(-t/tau))).

    The charge is matched at t = T/2, the driver pin's 50% point, because the table's delay is measured
    there and what the far capacitor draws afterwards does not move it. This is the single-Ceff form of Qian,
    Pullela and Pillage's effective capacitance. OpenSTA's dmp calculator (Dartu, Menezes and Pileggi)
    works differently: it puts a ramp behind a drive resistance and solves for the ramp's start, its length
    and Ceff together, matching the table's lower-slew and 50% crossings.

    The iteration starts from c_near + c_far and ends when Ceff moves by less than TOLERANCE of itself,
    within `limit` steps.
    """
    check_pi(pi)
    check_slew(slew)
    if output_edge not in EDGES:
        raise DelayCalcError(f"output edge {output_edge!r} is not rise or fall")
    delays, transitions = arc.delay_table(output_edge), arc.transition_table(output_edge)

    def driver(ceff):
        delay, transition = delays.at(slew, ceff), transitions.at(slew, ceff)
        ramp = arc.ramp(transition, output_edge)
        if not (math.isfinite(ramp) and ramp > 0):
            raise DelayCalcError(f"{arc.cell} {output_edge}: the table gives a transition of {transition:.6g} ps "
                                 f"at slew {slew:.6g} ps and {ceff:.6g} fF, so no ramp")
        return delay, transition, ramp

    ceff = pi.c_near + pi.c_far
    for count in range(1, limit + 1):
        _, _, ramp = driver(ceff)
        following = shielded(pi, ramp / 2)
        converged = abs(following - ceff) <= TOLERANCE * abs(following)
        ceff = following
        if converged:
            delay, transition, ramp = driver(ceff)
            return Effective(float(ceff), delay, transition, ramp, count)
    raise DelayCalcError(f"{arc.cell} {output_edge}: no effective capacitance within {limit} iterations for "
                         f"c_near {pi.c_near:.6g} fF, r {pi.r:.6g} kOhm, c_far {pi.c_far:.6g} fF at slew "
                         f"{slew:.6g} ps (last {ceff:.6g} fF)")


# sinks

def check_thresholds(arc):
    """corner.py measures at 20, 50 and 80%, so the Liberty must too."""
    expected = {"slew_lower": corner.LOW, "slew_upper": corner.HIGH, "input_threshold": corner.MIDDLE,
                "output_threshold": corner.MIDDLE}
    for name, level in expected.items():
        values = getattr(arc, name)
        if any(abs(value - level) > 1e-9 for value in values):
            raise DelayCalcError(f"{arc.cell}: {name} is {values} (rise, fall), and the corner model measures "
                                 f"at {corner.LOW:g}, {corner.MIDDLE:g} and {corner.HIGH:g}")


def estimate(model, arc, slew):
    """The table-based estimate for `arc` driving the corner model `model` at input slew `slew` (ps).

    For each edge of the driver pin, its Ceff with the pin's own capacitance of that edge at the driver (a
    three-state output's, which the tables count in their load), its delay and slew from the tables at Ceff,
    and per sink the corner model's response to the ramp of T. The response is linear, so a falling ramp
    crosses 50% at the same times as a rising one. Slews are as the Liberty counts them, the 20% to 80% time
    over slew_derate_from_library.
    """
    check_thresholds(arc)
    pi = model.pi
    edges = {}
    for edge, own in zip(EDGES, arc.own_capacitance):
        # the output's own capacitance sits at the driver pin, where a timer puts it
        effective = effective_capacitance(corner.PiModel(pi.c_near + own, pi.r, pi.c_far), arc, slew, edge)
        # timing() takes a 20-80% slew and ramps over slew / 0.6
        timings = model.timing(effective.ramp * (corner.HIGH - corner.LOW))
        sinks = tuple(Sink(name, timing.delay, timing.slew / arc.slew_derate, effective.delay + timing.delay)
                      for name, timing in zip(model.sinks, timings))
        edges[edge] = Edge(edge, effective, effective.delay, effective.transition, sinks)
    return Estimate(model.net, arc.cell, slew, edges["rise"], edges["fall"])
