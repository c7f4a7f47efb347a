"""NLDM characterisation of our cells with ngspice.

One deck runs a list of (slew, load) points for one arc, side state and corner, with `alter` between
transients, so the device models are loaded once. Each point is one rising and one falling input
edge, and the waveforms are measured in Python. The grid starts geometric and gains points until a
probe at the centre of every grid cell agrees with bilinear interpolation of the written table.
"""

import json
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, measure
from .cells import instance, state_label
from .errors import ArwireError
from .run import STEP_LIMIT, Run, cores, execute, read_columns, read_raw, render

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SLEW_RANGE_PS = (10.0, 1500.0)
LOAD_MIN_FF = 0.5
START_POINTS = 7
ROUNDS = 4
MAX_POINTS = 16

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

    def report(self, folder):
        if self.note:
            self.note(f"done {folder}")

    # decks

    def table_run(self, cell, arc, state, points, tag):
        vdd = self.corner.vdd
        first = timing(self.header, *points[0])
        lines = []
        for k, (slew, load) in enumerate(points):
            times = timing(self.header, slew, load)
            lines += [
                f"alter cload = {farads(load)}",
                f"alter @vin[pulse] = [ 0 {vdd:g} {seconds(times.start)} {seconds(times.rise_ramp)} "
                f"{seconds(times.fall_ramp)} {seconds(times.width)} {seconds(2 * times.stop)} ]",
                f"tran 1e-12 {seconds(times.stop)} 0 {seconds(times.table_step)}",
                f"write point{k}.raw v(in) v(out)",
            ]
        deck = render("table.sp", {
            "cell": cell.name, "related": arc.related, "output": arc.output, "state": state_label(state),
            "corner": self.corner.name, "models": self.models, "netlist": cell.netlist, "vdd": f"{vdd:g}",
            "start": seconds(first.start), "rise_ramp": seconds(first.rise_ramp),
            "fall_ramp": seconds(first.fall_ramp), "width": seconds(first.width),
            "period": seconds(2 * first.stop), "side": side_sources(state, vdd),
            "instance": instance(cell, nodes(arc.related, arc.output, state)), "load": farads(points[0][1]),
            "points": "\n".join(lines),
        })
        folder = self.build / "runs" / self.corner.name / cell.short / f"{arc.related}_{state_label(state)}" / tag
        return Run(folder, deck, [f"point{k}.raw" for k in range(len(points))])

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

    def simulate(self, cell, arc, points, tag):
        """Every side state of an arc at the given points; returns {state: {point: quantities}}."""
        for state in arc.states:
            todo = [point for point in points if (cell.name, arc.related, state, point) not in self.cache]
            if not todo:
                continue
            run = self.table_run(cell, arc, state, todo, tag)
            execute(run)
            self.report(run.folder)
            for k, point in enumerate(todo):
                self.cache[(cell.name, arc.related, state, point)] = self.measure_point(
                    cell, arc, state, run.folder / f"point{k}.raw", *point)
        return {state: {point: self.cache[(cell.name, arc.related, state, point)] for point in points}
                for state in arc.states}

    # tables

    def arc_tables(self, cell, arc):
        slews = list(np.geomspace(*SLEW_RANGE_PS, START_POINTS))
        loads = list(np.geomspace(LOAD_MIN_FF, cell.max_capacitance_ff, START_POINTS))
        history = []
        for round_number in range(1, ROUNDS + 1):
            grid = [(s, c) for s in slews for c in loads]
            picked = slowest(self.simulate(cell, arc, grid, f"grid{round_number}"), slews, loads)

            centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                       for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
            probed = slowest(self.simulate(cell, arc, centres, f"probe{round_number}"), None, None, centres)
            misses, worst = probe_misses(picked, slews, loads, probed)
            history.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                            "misses": len(misses), "worst": worst})
            if not misses:
                return {"slews_ps": slews, "loads_ff": loads, "tables": picked, "probe": history, "passed": True}
            new_slews = {(slews[i] + slews[i + 1]) / 2 for i, _ in misses}
            new_loads = {(loads[j] + loads[j + 1]) / 2 for _, j in misses}
            if len(slews) + len(new_slews) > MAX_POINTS or len(loads) + len(new_loads) > MAX_POINTS:
                break
            slews = sorted(slews + list(new_slews))
            loads = sorted(loads + list(new_loads))
        return {"slews_ps": slews, "loads_ff": loads, "tables": picked, "probe": history, "passed": False}

    def pin_capacitance(self, cell, pin, arcs):
        """Rise and fall capacitance of an input in fF, charge over swing, slowest sensitising state."""
        vdd = self.corner.vdd
        states = [state for arc in arcs if arc.related == pin for state in arc.states] or [
            tuple((other, 0) for other in cell.inputs if other != pin)]
        output = cell.output
        times = timing(self.header, PINCAP_SLEW_PS, PINCAP_LOAD_FF)
        runs = []
        for state in states:
            deck = render("pincap.sp", {
                "cell": cell.name, "related": pin, "state": state_label(state), "corner": self.corner.name,
                "models": self.models, "netlist": cell.netlist, "vdd": f"{vdd:g}",
                "start": seconds(times.start), "rise_ramp": seconds(times.rise_ramp),
                "fall_ramp": seconds(times.fall_ramp), "width": seconds(times.width),
                "period": seconds(2 * times.stop), "side": side_sources(state, vdd),
                "instance": instance(cell, nodes(pin, output, state)), "load": farads(PINCAP_LOAD_FF),
                "step": seconds(times.maximum_step), "stop": seconds(times.stop),
                "maximum_step": seconds(times.maximum_step),
            })
            folder = self.build / "runs" / self.corner.name / cell.short / f"pincap_{pin}_{state_label(state)}"
            runs.append(Run(folder, deck, ["pincap.txt"]))
        rise, fall = [], []
        for state, run in zip(states, runs):
            execute(run)
            self.report(run.folder)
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


def characterize(corner_name, cells, build, jobs=None, executor=None, progress=None, note=None):
    """Characterise cells at one corner; every arc's tables and every pin capacitance is one task on the pool.

    `progress` (a `progress.Progress`) hears of each finished task, and `note` gets a line per ngspice run.
    """
    worker = Characterizer(corner_name, build, note)
    # a cell named twice would put two workers in one run folder
    cells = list(dict.fromkeys(cells))
    tasks = []
    for cell in cells:
        for arc in cell.arcs():
            if arc.sense == "non_unate":
                raise CharacterizeError(f"{cell.name}: non-unate arc {arc.related} to {arc.output} is not built")
            tasks.append((cell, "arc", arc))
        for pin in cell.inputs:
            tasks.append((cell, "pin", pin))

    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=jobs or cores())
    if progress:
        progress.start(len(tasks))
    try:
        futures = []
        for cell, kind, item in tasks:
            if kind == "arc":
                futures.append(executor.submit(worker.arc_tables, cell, item))
            else:
                futures.append(executor.submit(worker.pin_capacitance, cell, item, cell.arcs()))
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
        outcomes = [future.result() for future in futures]
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
        if progress:
            progress.close()

    results = {}
    for (cell, kind, item), outcome in zip(tasks, outcomes):
        result = results.setdefault(cell.name, {
            "cell": cell.name, "corner": corner_name, "area": kit.cell_area(cell.name),
            "max_capacitance_ff": cell.max_capacitance_ff, "arcs": [], "pins": {}})
        if kind == "arc":
            result["arcs"].append({"related": item.related, "output": item.output, "sense": item.sense,
                                   "states": [state_label(state) for state in item.states], **outcome})
        else:
            result["pins"][item] = outcome
    return [results[cell.name] for cell in cells]


def task_label(cell, kind, item):
    if kind == "arc":
        return f"{cell.short} {item.related}->{item.output} tables"
    return f"{cell.short} {item} pin capacitance"


def task_detail(kind, outcome):
    if kind == "arc":
        rounds = len(outcome["probe"])
        verdict = "probe passed" if outcome["passed"] else "probe MISS"
        return (f"{len(outcome['slews_ps'])} x {len(outcome['loads_ff'])} after {rounds} "
                f"round{'s' if rounds > 1 else ''}, {verdict}")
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
    With `slews` and `loads` the result is a table of lists [slew][load] per quantity; with `points`
    it is a list in the order of the points.
    """
    if not by_state:
        raise CharacterizeError("no side state to pick from")
    keys = [(s, c) for s in slews for c in loads] if points is None else list(points)
    picked = {quantity: [max(by_state[state][key][quantity] for state in by_state) for key in keys]
              for quantity in QUANTITIES}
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


def probe_misses(tables, slews, loads, probed):
    """Grid cells whose centre misses bilinear interpolation by more than 5% or 2 ps, and the worst case."""
    misses, worst = [], None
    k = 0
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            x, y = (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2
            for quantity in QUANTITIES:
                simulated = probed[quantity][k]
                error = bilinear(slews, loads, tables[quantity], x, y) - simulated
                ratio = abs(error) / allowed_error(simulated)
                if worst is None or ratio > worst["ratio"]:
                    worst = {"ratio": ratio, "quantity": quantity, "slew_ps": x, "load_ff": y,
                             "simulated_ps": simulated, "error_ps": error}
                if ratio > 1 and (i, j) not in misses:
                    misses.append((i, j))
            k += 1
    return misses, worst


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path
