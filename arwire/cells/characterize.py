"""NLDM characterisation of our cells with ngspice.

One deck runs a list of (slew, load) points for one arc, side state and corner, with `alter` between
transients, so the device models are loaded once. Each point is one rising and one falling input
edge, and the waveforms are measured in Python. The grid starts geometric and gains points until
probes inside every grid cell agree with bilinear interpolation of the written table.

A load index is the whole capacitance a timer puts on the output. A three-state output has a
capacitance of its own in the Liberty, which a timer adds to the net it drives, so its capacitor in the
deck is the index less that capacitance, rise or fall as the measured edge is.
"""

import itertools
import json
import math
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import files, kit, processes
from ..errors import ArwireError
from . import measure
from .cells import instance, state_label
from .run import STEP_LIMIT, Run, cores, execute, read_columns, read_raw, render

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_OF = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}

SLEW_RANGE_PS = (10.0, 1500.0)
LOAD_MIN_FF = 0.5
START_POINTS = 7
ROUNDS = 4
MAX_POINTS = 16
# Where a grid cell is probed, as shares of its slew and load intervals. Every cell is probed at its centre,
# where a smooth table's interpolation misses most. A bend in the table can miss most elsewhere, so a cell
# whose centre comes within QUARTERS_FROM of the bound is probed at the centres of its four quarters too:
# over a single bend along one axis the centre sees at least half the largest error. A missing cell is
# split at its centre, so its quarters' centres are the new cells' centres, already simulated.
CENTRE_SHARES = ((0.5, 0.5),)
QUARTER_SHARES = ((0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75))
QUARTERS_FROM = 0.5
# A cell or interval is split where a probe comes within SPLIT_FROM of the bound, and not only where one
# misses, because the largest error of a cell can lie between its probes, a little above the largest of
# them. An arc passes when no probe of its last round misses the bound.
SPLIT_FROM = 0.9
# Where each interval of a table over the slew alone is probed, as shares of it: a one-axis table is cheap
# to probe, and the disable delay steps where the end of the input ramp meets its crossing
PROBE_SHARES_LINEAR = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)

ERROR_PCT = 5.0
ERROR_PS = 2.0

# Settling window after each input edge. The resistance is an upper bound for the weakest pull of
# the built cells, so that the output has settled before the next edge; `measure.settled` checks it.
SETTLE_KOHM = 20.0
SETTLE_TAUS = 6.0
SETTLE_FLOOR_PS = 100.0
SELF_LOAD_FF = 5.0

# A table transient is stepped by ngspice's truncation-error control (tolerances in table.sp), and this
# only bounds its largest step, as ngspice's own default would.
TABLE_STEPS = 50

PINCAP_SLEW_PS = 100.0
PINCAP_LOAD_FF = 5.0

# max_capacitance is the load at which the largest output transition of any arc and side state, at
# the slowest slew of the tables, reaches the library's default_max_transition, rounded down to a
# step. A geometric sweep brackets that load and a linear one inside the bracket finds it.
SEARCH_LOADS_FF = (5.0, 3000.0)
SEARCH_COARSE = 15
SEARCH_FINE = 8
MAX_CAPACITANCE_STEP_FF = 5.0


class CharacterizeError(ArwireError):
    pass


def allowed_error(reference_ps):
    return max(ERROR_PCT / 100 * abs(reference_ps), ERROR_PS)


@dataclass(frozen=True)
class Timing:
    """Times of one point's stimulus, in ps."""
    start: float
    rise_ramp: float
    fall_ramp: float
    width: float
    window: float

    @property
    def second_edge(self):
        return self.start + self.rise_ramp + self.width

    @property
    def stop(self):
        return self.second_edge + self.fall_ramp + self.window

    @property
    def maximum_step(self):
        return max(1.0, self.stop / (STEP_LIMIT / 2))

    @property
    def table_step(self):
        return self.stop / TABLE_STEPS

    @property
    def single_stop(self):
        """End of a transient with one input edge, the first."""
        return self.start + self.width


def timing(header, slew_ps, load_ff):
    rise_ramp = slew_ps * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise)
    fall_ramp = slew_ps * header.slew_derate / (header.slew_upper_fall - header.slew_lower_fall)
    settle = SETTLE_FLOOR_PS + SETTLE_TAUS * SETTLE_KOHM * (load_ff + SELF_LOAD_FF)
    window = max(rise_ramp, fall_ramp) + settle
    return Timing(start=20.0, rise_ramp=rise_ramp, fall_ramp=fall_ramp, width=window, window=window)


def seconds(ps):
    return f"{ps * 1e-12:.6e}"


def farads(ff):
    return f"{ff * 1e-15:.6e}"


def pulse(vdd, times):
    """Values of the input's pulse source: a rising edge at the start, a falling one after the width."""
    return (f"0 {vdd:g} {seconds(times.start)} {seconds(times.rise_ramp)} {seconds(times.fall_ramp)} "
            f"{seconds(times.width)} {seconds(2 * times.stop)}")


# The enable deck's hold: a conductance to the other rail that comes on for a fixed time before the
# enabling edge and goes as that edge starts. 10 mS takes 100 fF within 10 ps. The time matters,
# because the inner node of the output stack keeps charge that leaks away through the off device
# while the bus is held, and that charge reaches the output first when the stage turns on: ebufn_1's
# rise at ss, 1394 ps slew and 0.58 fF, comes after 5.1, 15.5 and 17.8 ps with holds of 0.3, 1.5 and
# 2.5 ns.
HOLD_SIEMENS = 0.01
HOLD_PS = 1500.0
HOLD_EDGE_PS = 1.0


def enable_timing(header, slew_ps, load_ff):
    """Times of an enable point: the disabling edge, room for the hold, then the enabling edge."""
    times = timing(header, slew_ps, load_ff)
    least = times.rise_ramp + SETTLE_FLOOR_PS + HOLD_PS + 2 * HOLD_EDGE_PS
    return replace(times, width=max(times.width, least))


def hold_pulse(times):
    """Values of the hold's control pulse, in siemens, for one point of an enable deck."""
    on = times.second_edge - HOLD_PS - 2 * HOLD_EDGE_PS
    if on < times.start + times.rise_ramp + SETTLE_FLOOR_PS:
        raise CharacterizeError(f"no room to hold the output for {HOLD_PS:g} ps before {times.second_edge:.4g} ps")
    return (f"0 {HOLD_SIEMENS:g} {seconds(on)} {seconds(HOLD_EDGE_PS)} {seconds(HOLD_EDGE_PS)} "
            f"{seconds(HOLD_PS)} {seconds(2 * times.stop)}")


def side_sources(state, vdd):
    return "\n".join(f"v{pin.lower()} side_{pin.lower()} 0 {vdd * value:g}" for pin, value in state)


def nodes(related, output, state):
    result = {related: "in", output: "out"}
    result.update({pin: f"side_{pin.lower()}" for pin, _ in state})
    return result


class Characterizer:
    def __init__(self, corner_name, build, note=None):
        self.corner = kit.corner(corner_name)
        self.header = kit.read_header(corner_name)
        self.build = Path(build).resolve()
        self.models = kit.write_model_header(corner_name, self.build / "models")
        self.note = note
        self.cache = {}
        self.max_capacitance = {}
        # fF of each three-state output, {"rise": ..., "fall": ...}, found before any of its tables
        self.own_capacitance = {}

    def report(self, folder):
        if self.note:
            self.note(f"done {folder}")

    def own(self, cell):
        """The output's own capacitance by edge in fF: none unless it is three-state, and then found first."""
        if not cell.three_state:
            return {"rise": 0.0, "fall": 0.0}
        if cell.name not in self.own_capacitance:
            raise CharacterizeError(f"{cell.name}: the capacitance of {cell.output} is needed before its tables")
        return self.own_capacitance[cell.name]

    def first_load(self, cell):
        """The smallest load index: the smallest capacitor in the deck on top of the output's own capacitance."""
        return LOAD_MIN_FF + max(self.own(cell).values())

    def passes(self, cell, arc, state):
        """(output edges, own capacitance in fF) for each deck a point needs.

        A point's capacitor is its load index less the output's own capacitance on the measured edge, so an
        output whose rise and fall capacitances differ takes one deck per edge. The disable arc has no load.
        """
        if arc.timing_type == "three_state_disable":
            return [(("rise", "fall"), 0.0)]
        own = self.own(cell)
        if arc.timing_type == "three_state_enable":
            edge = "rise" if self.driven_high(cell, arc, state) else "fall"
            return [((edge,), own[edge])]
        if own["rise"] == own["fall"]:
            return [(("rise", "fall"), own["rise"])]
        return [(("rise",), own["rise"]), (("fall",), own["fall"])]

    def folder(self, cell, arc, state, tag):
        kind = "" if arc.timing_type == "combinational" else f"{arc.timing_type}_"
        return self.build / "runs" / self.corner.name / cell.short / f"{kind}{arc.related}_{state_label(state)}" / tag

    def deck_values(self, cell, arc, state):
        return {"cell": cell.name, "related": arc.related, "output": arc.output, "state": state_label(state),
                "corner": self.corner.name, "models": self.models, "netlist": cell.netlist,
                "vdd": f"{self.corner.vdd:g}", "side": side_sources(state, self.corner.vdd),
                "instance": instance(cell, nodes(arc.related, arc.output, state))}

    def driven_high(self, cell, arc, state):
        """Whether the output is driven high in this side state while the three-state pin enables it."""
        return cell.value({**dict(state), arc.related: 0})

    # decks

    def table_run(self, cell, arc, state, points, tag, own=0.0):
        """A delay and slew deck of one input pulse a point, with `own` fF of each load index left off the capacitor.

        For an enable arc the pulse first disables the output, a hold then takes it to the rail it is
        not driven to, and the hold lets go as the enabling edge starts, which is the edge measured.
        This leaves the output stage's inner node where an earlier driver on the bus would leave it.
        """
        vdd = self.corner.vdd
        enable = arc.timing_type == "three_state_enable"
        lines = []
        point_timing = enable_timing if enable else timing
        for slew, load in points:
            if load - own < 0:
                raise CharacterizeError(f"{cell.name}: a load of {load:.6g} fF is less than {cell.output}'s own "
                                        f"{own:.6g} fF")
        for k, (slew, load) in enumerate(points):
            times = point_timing(self.header, slew, load)
            lines += [
                f"alter cload = {farads(load - own)}",
                f"alter @vin[pulse] = [ {pulse(vdd, times)} ]",
                *([f"alter @vhold[pulse] = [ {hold_pulse(times)} ]"] if enable else []),
                f"tran 1e-12 {seconds(times.stop)} 0 {seconds(times.table_step)}",
                f"write point{k}.raw v(in) v(out)",
            ]
        first = point_timing(self.header, *points[0])
        if enable:
            other = 0.0 if self.driven_high(cell, arc, state) else vdd
            hold = (f"vhold hold 0 pulse({hold_pulse(first)})\n"
                    f"bhold out 0 i=v(hold)*(v(out)-{other:g})")
        else:
            hold = "* no hold: the operating point sets the output"
        deck = render("table.sp", {**self.deck_values(cell, arc, state), "pulse": pulse(vdd, first),
                                   "hold": hold, "load": farads(points[0][1] - own), "points": "\n".join(lines)})
        return Run(self.folder(cell, arc, state, tag), deck, [f"point{k}.raw" for k in range(len(points))])

    def disable_run(self, cell, arc, state, points, tag, _own=0.0):
        """A disable deck: the output held at the other rail, and the three-state pin's rising edge."""
        vdd = self.corner.vdd
        lines = []
        for k, (slew, _) in enumerate(points):
            times = timing(self.header, slew, 0.0)
            lines += [
                f"alter @vin[pulse] = [ {pulse(vdd, times)} ]",
                f"tran 1e-12 {seconds(times.single_stop)} 0 {seconds(times.single_stop / TABLE_STEPS)}",
                f"write point{k}.raw v(in) i(vhold)",
            ]
        other = 0.0 if self.driven_high(cell, arc, state) else vdd
        deck = render("disable.sp", {**self.deck_values(cell, arc, state),
                                     "pulse": pulse(vdd, timing(self.header, points[0][0], 0.0)),
                                     "rail": f"{other:g}", "points": "\n".join(lines)})
        return Run(self.folder(cell, arc, state, tag), deck, [f"point{k}.raw" for k in range(len(points))])

    # measurements

    def measure_point(self, cell, arc, state, path, slew, load):
        """The four table quantities of one point, in ps, from its written waveform."""
        vdd = self.corner.vdd
        t, vin, vout = read_raw(path, ["v(in)", "v(out)"])
        t = t * 1e12
        times = timing(self.header, slew, load)
        low = cell.value({**dict(state), arc.related: 0})
        first_rising = not low
        where = f"{path} (slew {slew:.4g} ps, load {load:.4g} fF)"
        try:
            measure.settled(t, vout, times.start, vdd if low else 0.0, vdd)
            measure.settled(t, vout, times.second_edge, 0.0 if low else vdd, vdd)
            measure.settled(t, vout, times.stop, vdd if low else 0.0, vdd)
            first = measure.edge(t, vin, vout, vdd, times.start, True, first_rising, self.header)
            second = measure.edge(t, vin, vout, vdd, times.second_edge, False, not first_rising, self.header)
        except measure.MeasureError as error:
            raise CharacterizeError(f"{where}: {error}") from None
        rising, falling = (first, second) if first_rising else (second, first)
        return {"cell_rise": rising[0], "cell_fall": falling[0],
                "rise_transition": rising[1], "fall_transition": falling[1]}

    def measure_enable(self, cell, arc, state, path, slew, load):
        """The delay and transition of the one output edge that enabling gives in this side state, in ps."""
        vdd = self.corner.vdd
        t, vin, vout = read_raw(path, ["v(in)", "v(out)"])
        t = t * 1e12
        times = enable_timing(self.header, slew, load)
        rising = self.driven_high(cell, arc, state)
        where = f"{path} (slew {slew:.4g} ps, load {load:.4g} fF)"
        try:
            measure.settled(t, vout, times.start, vdd if rising else 0.0, vdd)
            measure.settled(t, vout, times.second_edge, 0.0 if rising else vdd, vdd)
            measure.settled(t, vout, times.stop, vdd if rising else 0.0, vdd)
            delay, transition = measure.edge(t, vin, vout, vdd, times.second_edge, False, rising, self.header)
        except measure.MeasureError as error:
            raise CharacterizeError(f"{where}: {error}") from None
        edge = "rise" if rising else "fall"
        return {f"cell_{edge}": delay, f"{edge}_transition": transition}

    def measure_disable(self, cell, arc, state, path, slew, _load):
        """The delay and transition of the output stage turning off in this side state, in ps.

        A stage that drove the output low goes from 0 to Z, which Liberty files under rise.
        """
        vdd = self.corner.vdd
        t, vin, current = read_raw(path, ["v(in)", "i(vhold)"])
        t = t * 1e12
        times = timing(self.header, slew, 0.0)
        rising = not self.driven_high(cell, arc, state)
        where = f"{path} (slew {slew:.4g} ps)"
        try:
            delay, transition = measure.turn_off(t, vin, current, vdd, times.start, rising, self.header)
            on = float(np.interp(times.start, t, current))
            measure.settled(t, current / on, times.single_stop, 0.0, 1.0)
        except measure.MeasureError as error:
            raise CharacterizeError(f"{where}: {error}") from None
        edge = "rise" if rising else "fall"
        return {f"cell_{edge}": delay, f"{edge}_transition": transition}

    def simulate(self, cell, arc, points, tag):
        """Every side state of an arc at the given points; returns {state: {point: quantities}}."""
        if arc.timing_type == "three_state_disable":
            build, measure_one = self.disable_run, self.measure_disable
        elif arc.timing_type == "three_state_enable":
            build, measure_one = self.table_run, self.measure_enable
        else:
            build, measure_one = self.table_run, self.measure_point
        for state in arc.states:
            key = (cell.name, arc.related, arc.timing_type, state)
            todo = list({point_key(point): point for point in points
                         if key + (point_key(point),) not in self.cache}.values())
            if not todo:
                continue
            found = {point: {} for point in todo}
            passes = self.passes(cell, arc, state)
            for edges, own in passes:
                run = build(cell, arc, state, todo, tag if len(passes) == 1 else f"{tag}_{edges[0]}", own)
                execute(run)
                self.report(run.folder)
                for k, point in enumerate(todo):
                    figures = measure_one(cell, arc, state, run.folder / f"point{k}.raw", *point)
                    found[point].update({quantity: value for quantity, value in figures.items()
                                         if EDGE_OF[quantity] in edges})
            for point in todo:
                self.cache[key + (point_key(point),)] = found[point]
        return {state: {point: self.cache[(cell.name, arc.related, arc.timing_type, state, point_key(point))]
                        for point in points}
                for state in arc.states}

    # max_capacitance

    def largest_transitions(self, cell, arc, loads, tag):
        """The largest output transition over the side states and edges at the slowest slew, per load, in ps."""
        points = [(SLEW_RANGE_PS[1], load) for load in loads]
        picked = slowest(self.simulate(cell, arc, points, tag), None, None, points)
        return [max(picked[quantity][k] for quantity in ("rise_transition", "fall_transition") if quantity in picked)
                for k in range(len(points))]

    def transition_limit_load(self, cell, arc):
        """The load in fF at which the arc's largest transition at the slowest slew reaches default_max_transition."""
        limit = self.header.max_transition_ns * 1000
        loads = list(np.geomspace(*SEARCH_LOADS_FF, SEARCH_COARSE))
        values = self.largest_transitions(cell, arc, loads, "search1")

        def refine(low, high):
            fine = list(np.linspace(low, high, SEARCH_FINE))
            return fine, self.largest_transitions(cell, arc, fine, "search2")

        return limit_crossing(loads, values, limit, f"{cell.name} {arc_name(arc)}", refine)

    # tables

    def arc_tables(self, cell, arc):
        if arc.timing_type == "three_state_disable":
            return self.disable_tables(cell, arc)
        slews = list(np.geomspace(*SLEW_RANGE_PS, START_POINTS))
        loads = list(np.geomspace(self.first_load(cell), self.max_capacitance[cell.name], START_POINTS))
        history = []
        for round_number in range(1, ROUNDS + 1):
            grid = [(s, c) for s in slews for c in loads]
            picked = slowest(self.simulate(cell, arc, grid, f"grid{round_number}"), slews, loads)

            probes = probe_points(slews, loads, CENTRE_SHARES)
            _, _, ratios = probe_misses(picked, slews, loads, probes,
                                        self.probe(cell, arc, probes, f"probe{round_number}"))
            close = [where for where, ratio in ratios.items() if ratio >= QUARTERS_FROM]
            probes += probe_points(slews, loads, QUARTER_SHARES, close)
            probed = self.probe(cell, arc, probes, f"quarters{round_number}")
            misses, worst, ratios = probe_misses(picked, slews, loads, probes, probed)
            history.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                            "misses": len(misses), "worst": worst})
            split = [where for where, ratio in ratios.items() if ratio > SPLIT_FROM]
            if not split or round_number == ROUNDS:
                break
            new_slews = {(slews[i] + slews[i + 1]) / 2 for i, _ in split}
            new_loads = {(loads[j] + loads[j + 1]) / 2 for _, j in split}
            if len(slews) + len(new_slews) > MAX_POINTS or len(loads) + len(new_loads) > MAX_POINTS:
                break
            slews = sorted(slews + list(new_slews))
            loads = sorted(loads + list(new_loads))
        return {"slews_ps": slews, "loads_ff": loads, "tables": picked, "probe": history, "passed": not misses}

    def probe(self, cell, arc, probes, tag):
        """The slowest state's quantities at the points of (place, point) probes, in their order."""
        points = [point for _, point in probes]
        return slowest(self.simulate(cell, arc, points, tag), None, None, points)

    def disable_tables(self, cell, arc):
        """Disable tables over the input slew alone, because the held output leaves no load to index."""
        slews = list(np.geomspace(*SLEW_RANGE_PS, START_POINTS))
        history = []
        for round_number in range(1, ROUNDS + 1):
            grid = [(slew, 0.0) for slew in slews]
            picked = slowest(self.simulate(cell, arc, grid, f"grid{round_number}"), None, None, grid)
            probes = probe_points_linear(slews)
            probed = self.probe(cell, arc, [(i, (slew, 0.0)) for i, slew in probes], f"probe{round_number}")
            misses, worst, ratios = probe_misses_linear(picked, slews, probes, probed)
            history.append({"round": round_number, "slews": len(slews), "loads": 0,
                            "misses": len(misses), "worst": worst})
            split = [i for i, ratio in ratios.items() if ratio > SPLIT_FROM]
            if not split or round_number == ROUNDS or len(slews) + len(split) > MAX_POINTS:
                break
            slews = sorted(slews + [(slews[i] + slews[i + 1]) / 2 for i in split])
        return {"slews_ps": slews, "loads_ff": None, "tables": picked, "probe": history, "passed": not misses}

    def pin_capacitance(self, cell, pin, arcs):
        """Rise and fall capacitance of an input in fF, charge over swing, slowest sensitising state.

        The three-state output is driven like an input with its driver off, every state of the other
        inputs taken.
        """
        vdd = self.corner.vdd
        output = cell.output
        if pin == output:
            if not cell.three_state:
                raise CharacterizeError(f"{cell.name}: output {pin} has no three-state pin to turn it off")
            others = [other for other in cell.inputs if other != cell.three_state]
            states = [((cell.three_state, 1), *zip(others, values))
                      for values in itertools.product((0, 1), repeat=len(others))]
        else:
            states = list(dict.fromkeys(state for arc in arcs if arc.related == pin for state in arc.states)) or [
                tuple((other, 0) for other in cell.inputs if other != pin)]
        times = timing(self.header, PINCAP_SLEW_PS, PINCAP_LOAD_FF)
        runs = []
        for state in states:
            if pin == output:
                load = "* no load: the pin is the three-state output, with its driver off"
                vectors = "v(in) i(vin)"
                pins = {pin: "in", **{other: f"side_{other.lower()}" for other, _ in state}}
            else:
                load = f"cload out 0 {farads(PINCAP_LOAD_FF)}"
                vectors = "v(in) v(out) i(vin)"
                pins = nodes(pin, output, state)
            deck = render("pincap.sp", {
                "cell": cell.name, "related": pin, "state": state_label(state), "corner": self.corner.name,
                "models": self.models, "netlist": cell.netlist, "vdd": f"{vdd:g}",
                "start": seconds(times.start), "rise_ramp": seconds(times.rise_ramp),
                "fall_ramp": seconds(times.fall_ramp), "width": seconds(times.width),
                "period": seconds(2 * times.stop), "side": side_sources(state, vdd),
                "instance": instance(cell, pins), "load": load, "vectors": vectors,
                "step": seconds(times.maximum_step), "stop": seconds(times.stop),
                "maximum_step": seconds(times.maximum_step),
            })
            folder = self.build / "runs" / self.corner.name / cell.short / f"pincap_{pin}_{state_label(state)}"
            runs.append(Run(folder, deck, ["pincap.txt"]))
        rise, fall = [], []
        for state, run in zip(states, runs):
            execute(run)
            self.report(run.folder)
            if pin in (output, cell.three_state):
                # the output floats while the three-state pin is high, so it has no level to settle to
                t, *_, current = read_columns(run.folder / "pincap.txt", 2 if pin == output else 3)
                t = t * 1e12
            else:
                t, _, vout, current = read_columns(run.folder / "pincap.txt", 3)
                t = t * 1e12
                try:
                    for at, level in ((times.second_edge, 1), (times.stop, 0)):
                        high = cell.value({**dict(state), pin: level})
                        measure.settled(t, vout, at, vdd if high else 0.0, vdd)
                except measure.MeasureError as error:
                    raise CharacterizeError(f"{run.deck_path}: {error}") from None
            charged, discharged = edge_charges(t, current, times)
            rise.append(charged / vdd)
            fall.append(discharged / vdd)
        return {"rise": max(rise), "fall": max(fall)}


def characterize(corner_name, cells, build, jobs=None, progress=None, note=None):
    """Characterise cells at one corner on a pool of workers.

    A three-state output's own capacitance is found first, since its load indices count it. Then each
    cell's max_capacitance is found, one search an arc, and then every arc's tables and every input's
    capacitance is one task. `progress` (a `progress.Progress`) hears of each finished task, and `note`
    gets a line per ngspice run.
    """
    worker = Characterizer(corner_name, build, note)
    # a cell named twice would put two workers in one run folder
    cells = list(dict.fromkeys(cells))
    outputs, searches, tasks = [], [], []
    for cell in cells:
        for arc in cell.arcs():
            if arc.sense == "non_unate":
                raise CharacterizeError(f"{cell.name}: non-unate arc {arc.related} to {arc.output} is not built")
            if arc.timing_type != "three_state_disable":
                searches.append((cell, "search", arc))
            tasks.append((cell, "arc", arc))
        for pin in cell.inputs:
            tasks.append((cell, "pin", pin))
        if cell.three_state:
            outputs.append((cell, "pin", cell.output))

    def call(cell, kind, item):
        if kind == "search":
            return worker.transition_limit_load(cell, item)
        if kind == "arc":
            return worker.arc_tables(cell, item)
        return worker.pin_capacitance(cell, item, cell.arcs())

    if progress:
        progress.start(len(outputs) + len(searches) + len(tasks))
    try:
        with processes.pool(jobs or cores()) as executor:
            for (cell, _, _), own in zip(outputs, run_tasks(executor, outputs, call, progress)):
                worker.own_capacitance[cell.name] = own
            found = run_tasks(executor, searches, call, progress)
            limits = {}
            for (cell, _, arc), load in zip(searches, found):
                limits.setdefault(cell.name, []).append((load, arc))
            for cell in cells:
                load, arc = min(limits[cell.name], key=lambda pair: pair[0])
                value = math.floor(load / MAX_CAPACITANCE_STEP_FF) * MAX_CAPACITANCE_STEP_FF
                if value <= worker.first_load(cell):
                    raise CharacterizeError(f"{cell.name}: max_capacitance of {value:g} fF is no larger than the "
                                            f"smallest load of {worker.first_load(cell):.4g} fF")
                worker.max_capacitance[cell.name] = value
            outcomes = run_tasks(executor, tasks, call, progress)
    finally:
        if progress:
            progress.close()

    results = {}
    for cell in cells:
        results[cell.name] = {
            "cell": cell.name, "corner": corner_name, "area": kit.cell_area(cell.name),
            "max_capacitance_ff": worker.max_capacitance[cell.name],
            "transition_limit_loads_ff": {f"{arc.related}->{arc.output} {arc.timing_type}": load
                                          for load, arc in limits[cell.name]},
            "three_state": cell.three_state, "arcs": [], "pins": {}}
    for (cell, kind, item), outcome in zip(tasks, outcomes):
        result = results[cell.name]
        if kind == "arc":
            result["arcs"].append({"related": item.related, "output": item.output, "sense": item.sense,
                                   "timing_type": item.timing_type,
                                   "states": [state_label(state) for state in item.states], **outcome})
        else:
            result["pins"][item] = outcome
    for cell, _, pin in outputs:
        results[cell.name]["pins"][pin] = worker.own_capacitance[cell.name]
    return [results[cell.name] for cell in cells]


def run_tasks(executor, tasks, call, progress):
    """Run every task on the pool and return the outcomes in task order; the first failure is raised."""
    futures = [executor.submit(call, *task) for task in tasks]
    position = {future: index for index, future in enumerate(futures)}
    waiting = set(futures)
    while waiting:
        if progress:
            progress.running([task_label(*tasks[position[future]]) for future in futures
                              if future in waiting and future.running()])
        finished, waiting = wait(waiting, timeout=progress.refresh_s if progress else None,
                                 return_when=FIRST_COMPLETED)
        for future in sorted(finished, key=position.get):
            outcome = future.result()
            if progress:
                task = tasks[position[future]]
                progress.done(task_label(*task), task_detail(task[1], outcome))
    return [future.result() for future in futures]


def arc_name(arc):
    kind = "" if arc.timing_type == "combinational" else f" {arc.timing_type.removeprefix('three_state_')}"
    return f"{arc.related}->{arc.output}{kind}"


def task_label(cell, kind, item):
    if kind == "search":
        return f"{cell.short} {arc_name(item)} max_capacitance search"
    if kind == "arc":
        return f"{cell.short} {arc_name(item)} tables"
    return f"{cell.short} {item} pin capacitance"


def task_detail(kind, outcome):
    if kind == "search":
        return f"transition limit at {outcome:.1f} fF"
    if kind == "arc":
        rounds = len(outcome["probe"])
        verdict = "probe passed" if outcome["passed"] else "probe MISS"
        size = (f"{len(outcome['slews_ps'])} x {len(outcome['loads_ff'])}" if outcome["loads_ff"] is not None
                else f"{len(outcome['slews_ps'])} slews")
        return f"{size} after {rounds} round{'s' if rounds > 1 else ''}, {verdict}"
    return f"rise {outcome['rise']:.3f} fF, fall {outcome['fall']:.3f} fF"


def edge_charges(t_ps, current, times):
    """Charge in fC (A times ps is 1000 fC) that the input source gives on its rising edge and takes back on its falling edge.

    Each window runs from the start of the input ramp until the next edge, after the output has
    settled, so the Miller charge that flows after the ramp has ended is counted too.
    """
    rising = -measure.charge(t_ps, current, times.start, times.second_edge) * 1e3
    falling = measure.charge(t_ps, current, times.second_edge, times.stop) * 1e3
    if rising <= 0 or falling <= 0:
        raise CharacterizeError(f"input charge has the wrong sign ({rising:.4g} fC, {falling:.4g} fC)")
    return rising, falling


def slowest(by_state, slews, loads, points=None):
    """Pick, entry by entry and table by table, the side state with the largest value.

    Delays and transitions are picked apart. Where two states are close in delay, taking the
    transition of whichever state is slower would jump between states from one entry to the next,
    and no grid can interpolate that jump. The largest transition is continuous and bounds both.
    A state may give only some quantities (a three-state arc's state gives one output edge), and a
    quantity is picked from the states that give it. With `slews` and `loads` the result is a table
    of lists [slew][load] per quantity; with `points` it is a list in the order of the points.
    """
    if not by_state:
        raise CharacterizeError("no side state to pick from")
    keys = [(s, c) for s in slews for c in loads] if points is None else list(points)
    picked = {}
    for quantity in QUANTITIES:
        column = []
        for key in keys:
            values = [by_state[state][key][quantity] for state in by_state if quantity in by_state[state][key]]
            if not values:
                raise CharacterizeError(f"no side state gives {quantity} at slew {key[0]:.4g} ps, load {key[1]:.4g} fF")
            column.append(max(values))
        picked[quantity] = column
    if points is not None:
        return picked
    return {quantity: [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
            for quantity, values in picked.items()}


def bilinear(xs, ys, table, x, y):
    """Liberty's look-up: bilinear inside the grid, linear from the last interval outside it."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if table.shape != (len(xs), len(ys)) or len(xs) < 2 or len(ys) < 2:
        raise CharacterizeError(f"table of shape {table.shape} does not fit indices {len(xs)} by {len(ys)}")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise CharacterizeError("table indices do not increase")
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def point_key(point):
    """A point as the cache knows it: two computations of one share of an interval may differ in the last bit."""
    return tuple(float(f"{value:.12g}") for value in point)


def probe_points(slews, loads, shares, cells=None):
    """((slew interval, load interval), (slew, load)) of probes at `shares` of each grid cell, or of `cells`."""
    if cells is None:
        cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    return [((i, j), (slews[i] + u * (slews[i + 1] - slews[i]), loads[j] + v * (loads[j + 1] - loads[j])))
            for i, j in cells for u, v in shares]


def check_probed(probes, probed):
    """Refuse simulated probes that are not one value of each quantity for each probe."""
    for quantity in QUANTITIES:
        if quantity not in probed:
            raise CharacterizeError(f"no {quantity} among the probes' figures")
        if len(probed[quantity]) != len(probes):
            raise CharacterizeError(f"{len(probed[quantity])} values of {quantity} for {len(probes)} probes")


def judge(interpolated, simulated, quantity, slew, load, worst):
    """The ratio of a probe's error to the 5% or 2 ps bound, and the worst case so far with this one counted."""
    error = interpolated - simulated
    ratio = abs(error) / allowed_error(simulated)
    if worst is None or ratio > worst["ratio"]:
        worst = {"ratio": ratio, "quantity": quantity, "slew_ps": slew, "load_ff": load,
                 "simulated_ps": simulated, "error_ps": error}
    return ratio, worst


def probe_misses(tables, slews, loads, probes, probed):
    """Grid cells where a probe misses bilinear interpolation by more than 5% or 2 ps, the worst case, and the
    largest ratio of error to bound in each probed cell.

    `probes` are (grid cell, point) as probe_points gives them, and `probed` the simulated quantities in
    their order.
    """
    check_probed(probes, probed)
    misses, worst, ratios = [], None, {}
    for k, (where, (x, y)) in enumerate(probes):
        for quantity in QUANTITIES:
            ratio, worst = judge(bilinear(slews, loads, tables[quantity], x, y), probed[quantity][k],
                                 quantity, x, y, worst)
            ratios[where] = max(ratios.get(where, 0.0), ratio)
            if ratio > 1 and where not in misses:
                misses.append(where)
    return misses, worst, ratios


def linear(xs, values, x):
    """A one-axis Liberty look-up: linear inside the index, and from the last interval outside it."""
    xs, values = np.asarray(xs, float), np.asarray(values, float)
    if values.shape != xs.shape or len(xs) < 2:
        raise CharacterizeError(f"table of shape {values.shape} does not fit an index of {len(xs)}")
    if np.any(np.diff(xs) <= 0):
        raise CharacterizeError("table index does not increase")
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    return float((1 - u) * values[i] + u * values[i + 1])


def probe_points_linear(slews):
    """(interval, slew) of every probe of a table over the slew alone, at PROBE_SHARES_LINEAR of each interval."""
    return [(i, slews[i] + u * (slews[i + 1] - slews[i])) for i in range(len(slews) - 1) for u in PROBE_SHARES_LINEAR]


def probe_misses_linear(tables, slews, probes, probed):
    """Intervals of a one-axis table where a probe misses linear interpolation by more than 5% or 2 ps, the worst
    case, and the largest ratio of error to bound in each interval; `probes` are (interval, slew) as
    probe_points_linear gives them."""
    check_probed(probes, probed)
    misses, worst, ratios = [], None, {}
    for k, (i, x) in enumerate(probes):
        for quantity in QUANTITIES:
            ratio, worst = judge(linear(slews, tables[quantity], x), probed[quantity][k], quantity, x, None, worst)
            ratios[i] = max(ratios.get(i, 0.0), ratio)
            if ratio > 1 and i not in misses:
                misses.append(i)
    return misses, worst, ratios


def limit_crossing(loads, values, limit, what, refine):
    """The load at which a rising curve of values first reaches `limit`.

    `loads` and `values` bracket the crossing coarsely. `refine(low, high)` gives loads from `low` to
    `high` and the values there, and the crossing is interpolated linearly between the two fine
    points around it.
    """
    if len(loads) != len(values) or len(loads) < 2:
        raise CharacterizeError(f"{what}: {len(values)} values for {len(loads)} loads")
    over = [k for k, value in enumerate(values) if value >= limit]
    if not over:
        raise CharacterizeError(f"{what}: the largest transition stays under {limit:g} ps up to "
                                f"{loads[-1]:g} fF ({max(values):.4g} ps)")
    k = over[0]
    if k == 0:
        raise CharacterizeError(f"{what}: the largest transition is {values[0]:.4g} ps at {loads[0]:g} fF, "
                                f"already over {limit:g} ps")
    fine, fine_values = refine(loads[k - 1], loads[k])
    if len(fine) != len(fine_values) or fine_values[0] >= limit or fine_values[-1] < limit:
        raise CharacterizeError(f"{what}: the fine sweep from {fine[0]:g} to {fine[-1]:g} fF does not bracket "
                                f"{limit:g} ps")
    j = next(j for j, value in enumerate(fine_values) if value >= limit)
    share = (limit - fine_values[j - 1]) / (fine_values[j] - fine_values[j - 1])
    return float(fine[j - 1] + share * (fine[j] - fine[j - 1]))


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return files.write_text(path, json.dumps(result, indent=1))
