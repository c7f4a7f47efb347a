"""The unseen-corner check: a ROM built at (1, 1) against ngspice on the full net, at corners it never saw.

For each net, driving cell and input slew, one ngspice process runs the case's own reference subcircuit at
every corner, setting rho and kappa with alterparam. Each corner of a ROM runs in a deck of the same template
with the realised corner model in place of the full net, on the same input ramp, window and time step. Both
are measured as the stage run measures them, and every figure must lie within 5% or 2 ps of the reference's.
"""

import hashlib
import math
import re
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import files, kit, processes
from ..cells import liberty
from ..cells.cells import cell as find_cell, state_label
from ..cells.characterize import ERROR_PCT, ERROR_PS, allowed_error, seconds, side_sources
from ..cells.run import Run, RunError, cores, execute, render
from ..errors import ArwireError
from ..nets import spef
from ..nets.mna import KAPPA_RANGE, RHO_RANGE
from ..reduction import corner as corners, realize, reduce
from ..reduction.rom import UNSEEN_KAPPA, UNSEEN_RHO
from . import sdf, stage

LOAD = ("sky130_fd_sc_hd__nand2_1", "A")
UNSEEN = tuple((rho, kappa) for rho in UNSEEN_RHO for kappa in UNSEEN_KAPPA)
FIGURES = ("stage delay", "driver delay", "driver slew", "wire delay", "sink slew", "SDF wire delay")
EDGES = ("rise", "fall")
REPORT = "report.txt"  # in the check's folder, written last


class CheckError(ArwireError):
    pass


@dataclass(frozen=True)
class Sample:
    nets: tuple
    methods: tuple = (2, 3)
    drivers: tuple = ("inv_1", "inv_4")
    slews: tuple = (40.0, 300.0)
    corners: tuple = UNSEEN


SAMPLES = {
    # a tree, the mesh, the long ladder written in kOhm (review finding R5) and the ladder coupled only on its
    # first fifth, next to the driver (R10)
    "ci": Sample(("tree_12", "mesh_300", "ladder_200", "ladder_near")),
    # the nets the planted faults need, at the two range corners that are furthest from (1, 1)
    "faults": Sample(("ladder_near", "ladder_200"), methods=(3,), drivers=("inv_4",), slews=(40.0,),
                     corners=((0.7, 0.0), (1.4, 2.0))),
}


# figures

@dataclass(frozen=True)
class Figure:
    """One figure of a ROM deck beside the same figure of the reference deck, in ps."""

    net: str
    method: int
    driver: str
    slew: float
    corner: tuple
    edge: str  # at the driver pin
    pin: str
    kind: str
    reference: float
    rom: float

    @property
    def error(self):
        return self.rom - self.reference

    @property
    def ratio(self):
        ratio = abs(self.error) / allowed_error(self.reference)
        return ratio if math.isfinite(ratio) else math.inf

    @property
    def passed(self):
        return self.ratio <= 1.0

    def where(self):
        return (f"net {self.net}, Method {self.method}, {self.driver}, {self.slew:g} ps, rho {self.corner[0]:g}, "
                f"kappa {self.corner[1]:g}, {self.edge} at {self.pin}")

    def line(self):
        return (f"MISS {self.kind}: {self.where()}: ROM {self.rom:.4f} ps against {self.reference:.4f} ps on the "
                f"full net, {self.ratio:.3g} of the bound")


@dataclass(frozen=True)
class Failure:
    """Figures that could not be had; method None stands for every method, corner None for every corner."""

    net: str
    method: object
    driver: str
    slew: object
    corner: object
    what: str

    def line(self):
        parts = [f"net {self.net}", "every method" if self.method is None else f"Method {self.method}"]
        if self.driver:
            parts += [self.driver, f"{self.slew:g} ps"]
        parts.append("every corner" if self.corner is None else f"rho {self.corner[0]:g}, kappa {self.corner[1]:g}")
        return f"FAILED {', '.join(parts)}: {self.what}"


def worst(figures):
    """The figure with the largest ratio to its bound, the first of equal ones."""
    picked = None
    for figure in figures:
        if picked is None or figure.ratio > picked.ratio:
            picked = figure
    if picked is None:
        raise CheckError("no figure to pick the worst of")
    return picked


def stage_figures(net, method, driver, slew, reference, reduced):
    """Every figure of one corner, driver and slew; `reference` and `reduced` map edges to StageFigures."""
    found = []
    for edge in EDGES:
        ours, theirs = reduced[edge], reference[edge]
        common = (net.name, method, driver, slew, theirs.corner, edge)
        pin = net.driver.node
        found += [Figure(*common, pin, "driver delay", theirs.driver_delay, ours.driver_delay),
                  Figure(*common, pin, "driver slew", theirs.driver_slew, ours.driver_slew)]
        if [sink.sink for sink in ours.sinks] != [sink.sink for sink in theirs.sinks]:
            raise CheckError(f"net {net.name}: the ROM deck's sinks are not the reference deck's")
        for rom_sink, full_sink in zip(ours.sinks, theirs.sinks):
            found += [Figure(*common, rom_sink.sink, "stage delay", full_sink.stage_delay, rom_sink.stage_delay),
                      Figure(*common, rom_sink.sink, "wire delay", full_sink.wire_delay, rom_sink.wire_delay),
                      Figure(*common, rom_sink.sink, "sink slew", full_sink.slew, rom_sink.slew)]
    return found


def sdf_figures(path, net, method, driver, slew, corner, reference):
    """Each INTERCONNECT value of a written SDF file against the reference's wire delay of its sink."""
    written = {(entry.source, entry.load): entry for entry in sdf.read(path.read_text()).entries}
    found = []
    for edge in EDGES:
        for sink in reference[edge].sinks:
            entry = written.get((net.driver.node, sink.sink))
            if entry is None:
                raise CheckError(f"{path}: no INTERCONNECT from {net.driver.node} to {sink.sink}")
            found.append(Figure(net.name, method, driver, slew, corner, edge, sink.sink, "SDF wire delay",
                                sink.wire_delay, getattr(entry, edge)))
    return found


# cases

@dataclass(frozen=True)
class Case:
    name: str
    net: object  # net.Net
    units: str
    reference: stage.Reference
    loads: dict  # sink pin -> fF


def case_names(folder):
    """The nets of a case folder: each SPEF file with a reference subcircuit beside it."""
    return sorted(path.stem for path in Path(folder).glob("*.spef") if path.with_suffix(".sp").is_file())


def read_case(folder, name, load):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"the case folder {folder} does not exist")
    known = case_names(folder)
    if name not in known:
        raise CheckError(f"no case net {name} in {folder} (a SPEF file with its reference subcircuit beside it); "
                         f"its nets are {', '.join(known) or 'none'}")
    path = folder / f"{name}.spef"
    parsed = spef.read(path)
    if name not in parsed.nets:
        raise CheckError(f"{path} holds no net {name}; it holds {', '.join(parsed.nets) or 'no net'}")
    net = parsed.nets[name]
    reference = stage.read_reference(folder / f"{name}.sp", net)
    return Case(name, net, f"{parsed.resistance.word} {parsed.capacitance.word}", reference,
                {pin.node: load for pin in net.sinks})


def check_corners(points):
    points = tuple((float(rho), float(kappa)) for rho, kappa in points)
    if not points:
        raise CheckError("no corner to check")
    if len(set(points)) != len(points):
        raise CheckError("a corner is asked for twice")
    for rho, kappa in points:
        if not (RHO_RANGE[0] <= rho <= RHO_RANGE[1] and KAPPA_RANGE[0] <= kappa <= KAPPA_RANGE[1]):
            raise CheckError(f"corner rho {rho:g}, kappa {kappa:g} lies outside rho {RHO_RANGE[0]:g} to "
                             f"{RHO_RANGE[1]:g} and kappa {KAPPA_RANGE[0]:g} to {KAPPA_RANGE[1]:g}")
    return points


def draw(seed, count):
    """`count` (rho, kappa) pairs drawn evenly inside the ranges, rounded to 1e-4."""
    if count < 1:
        raise CheckError(f"a draw of {count} corners is no draw")
    generator = np.random.default_rng(seed)
    rho = np.round(generator.uniform(*RHO_RANGE, count), 4)
    kappa = np.round(generator.uniform(*KAPPA_RANGE, count), 4)
    return check_corners(sorted(set(zip(rho.tolist(), kappa.tolist()))))


# decks

@dataclass(frozen=True)
class Bench:
    """What every deck of one check shares."""

    corner_name: str
    header: object  # kit.Header, the Liberty's thresholds
    vdd: float
    models: Path
    folder: Path


def corner_run(times, vdd, output, vectors, params=(), readback=()):
    """The .control lines of one corner: parameters, input ramp, transient and waveform."""
    lines = [f"alterparam {name}={value:.12g}" for name, value in params]
    if params:
        lines.append("reset")
    lines += [
        f"alter @vin[pulse] = [ 0 {vdd:g} {seconds(times.start)} {seconds(times.rise_ramp)} "
        f"{seconds(times.fall_ramp)} {seconds(times.width)} {seconds(2 * times.stop)} ]",
        f"save {' '.join(vectors)}",
        f"tran {seconds(times.maximum_step)} {seconds(times.stop)} 0 {seconds(times.maximum_step)}",
    ]
    if readback:
        lines.append("print " + " ".join(readback))
    lines += [f"wrdata {output} {' '.join(vectors)}", "destroy all"]
    return "\n".join(lines)


def deck(driver, slew, bench, into, net_text, times, runs):
    arc, state = stage.check_driver(driver)
    first = times[0]
    return render("corners.sp", {
        "cell": driver.name, "related": arc.related, "output": arc.output, "state": state_label(state),
        "into": into, "slew": f"{slew:g}", "corner": bench.corner_name, "models": bench.models,
        "netlist": driver.netlist, "vdd": f"{bench.vdd:g}", "start": seconds(first.start),
        "rise_ramp": seconds(first.rise_ramp), "fall_ramp": seconds(first.fall_ramp),
        "width": seconds(first.width), "period": seconds(2 * first.stop), "side": side_sources(state, bench.vdd),
        "net": net_text, "runs": "\n".join(runs),
    })


def folder_for(bench, kind, name, text):
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    return bench.folder / "runs" / re.sub(r"[^A-Za-z0-9_.-]", "_", f"{kind}_{name}_{digest}")


def measure(path, sinks, point, driver, times, label, bench):
    """The rise and the fall StageFigures of one corner's waveform."""
    arc, state = stage.check_driver(driver)
    one = stage.Stage(1, point, tuple(sinks), label)
    found = stage.measure_stages(path, [one], driver, arc, state, bench.vdd, bench.header, times)
    return {figures.edge: figures for figures in found}


def stage_nodes(sinks):
    one = stage.Stage(1, None, tuple(sinks), "")
    return one, ["v(in)", f"v({one.driver_node})"] + [f"v({node})" for node in one.sink_nodes]


def reference_run(case, driver, slew, points, bench):
    """The full net at every corner in one ngspice process; returns ({corner: {edge: figures}}, failures)."""
    arc, state = stage.check_driver(driver)
    one, vectors = stage_nodes(case.loads)
    parts = [f'.include "{case.reference.path}"',
             *stage.reference_stage(case.reference, case.loads, driver, arc, state, one)]
    readback = stage.readback_vectors(case.reference)

    times = [stage.reference_window(bench.header, slew, case.reference, case.loads, *point) for point in points]
    runs = [corner_run(window, bench.vdd, f"corner{k}.txt", vectors, params=(("rho", rho), ("kappa", kappa)),
                       readback=[vector for vector, _, _ in readback])
            for k, (window, (rho, kappa)) in enumerate(zip(times, points), 1)]
    label = f"full net {case.name}, {driver.short} at {slew:g} ps"
    text = deck(driver, slew, bench, f"full net {case.name} at {len(points)} corners", "\n".join(parts), times,
                runs)
    run = Run(folder_for(bench, "full", f"{case.name}_{driver.short}_{slew:g}ps", text), text,
              [f"corner{k}.txt" for k in range(1, len(points) + 1)])
    try:
        execute(run)
        wanted = [(vector, [value * dict(zip(("rho", "kappa"), point))[name] for point in points])
                  for vector, value, name in readback]
        stage.readback_values(run.folder, wanted, label)
    except (RunError, stage.StageError) as error:
        return {}, [Failure(case.name, None, driver.short, slew, None, f"the reference deck failed: {error}")]

    found, failures = {}, []
    for k, (window, point) in enumerate(zip(times, points), 1):
        try:
            found[point] = measure(run.folder / f"corner{k}.txt", case.loads, point, driver, window,
                                   f"{label} at rho {point[0]:g}, kappa {point[1]:g}", bench)
        except (RunError, stage.StageError) as error:
            failures.append(Failure(case.name, None, driver.short, slew, point,
                                    f"the reference deck's waveform fails: {error}"))
    return found, failures


def rom_run(case, method, model, driver, slew, bench):
    """One realised corner model in the reference deck's place; returns ({edge: figures}, failures)."""
    point = tuple(model.corner)
    arc, state = stage.check_driver(driver)
    one, vectors = stage_nodes(model.sinks)
    times = stage.reference_window(bench.header, slew, case.reference, case.loads, *point)
    label = f"Method {method} ROM of {case.name} at rho {point[0]:g}, kappa {point[1]:g}, {driver.short} at {slew:g} ps"
    try:
        parts = [realize.subckt(model, name="corner1"), stage.driver_line(driver, arc, state, one),
                 f"xnet1 {' '.join([one.driver_node] + one.sink_nodes)} corner1"]
        text = deck(driver, slew, bench, f"the realised corner model, Method {method}", "\n".join(parts), [times],
                    [corner_run(times, bench.vdd, "corner1.txt", vectors)])
        run = Run(folder_for(bench, f"rom{method}",
                             f"{case.name}_{driver.short}_{slew:g}ps_rho{point[0]:g}_kappa{point[1]:g}", text),
                  text, ["corner1.txt"])
        execute(run)
        return measure(run.folder / "corner1.txt", model.sinks, point, driver, times, label, bench), []
    except (RunError, stage.StageError, corners.CornerError) as error:
        return None, [Failure(case.name, method, driver.short, slew, point, f"the ROM deck failed: {error}")]


# the check

@dataclass
class Outcome:
    corner_name: str
    load: float  # fF on every sink
    cases: dict  # name -> Case
    roms: dict  # (name, method) -> ReducedModel, or None where it could not be built
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def misses(self):
        return [figure for figure in self.figures if not figure.passed]

    @property
    def passed(self):
        # a check that compared nothing has not passed
        return bool(self.figures) and not self.misses and not self.failures


def build_models(case, method, points, exact=False):
    """The ROM of a case net and its corner model at each point; refusals come back as failures.

    With `exact` the corner models take 1/rho itself in place of the ROM's truncated series.
    """
    try:
        rom, _ = reduce.build(case.net, method, loads=case.loads)
    except ArwireError as error:
        return None, {}, [Failure(case.name, method, "", None, None, f"the ROM cannot be built: {error}")]
    models, failures = {}, []
    for point in points:
        try:
            model = corners.of_rom(rom, *point, exact=exact)
        except ArwireError as error:
            failures.append(Failure(case.name, method, "", None, point, f"the ROM refuses the corner: {error}"))
            continue
        if tuple(model.sinks) != tuple(case.loads):
            raise CheckError(f"net {case.name}: the ROM's sinks {', '.join(model.sinks)} are not the net's")
        models[point] = model
    return rom, models, failures


def run(sample, case_folder, lib, folder, command, jobs=None, progress=None, exact=False):
    """Run the check on a Sample; returns an Outcome. Inputs are refused before the first ngspice run.

    `exact` evaluates every ROM with 1/rho itself, which leaves out the truncation of its series.
    """
    points = check_corners(sample.corners)
    drivers = [find_cell(name) for name in sample.drivers]
    for driver in drivers:
        stage.check_driver(driver)
    slews = [stage.check_slew(slew) for slew in sample.slews]
    for method in sample.methods:
        if method not in reduce.DEFAULTS:
            raise CheckError(f"method {method!r} is not 2 or 3")
    for name in ("nets", "methods", "drivers", "slews"):
        if not getattr(sample, name):
            raise CheckError(f"no {name[:-1]} to check")
    if len(set(sample.nets)) != len(sample.nets):
        raise CheckError("a net is asked for twice")
    lib = Path(lib)
    corner_name = kit.liberty_corner(lib)
    load = liberty.pin_capacitance(lib, *LOAD)
    cases = {name: read_case(case_folder, name, load) for name in sample.nets}
    # an earlier report must not sit beside runs it does not cover, should this run be stopped
    folder = files.writable_folder(folder)
    (folder / REPORT).unlink(missing_ok=True)

    outcome = Outcome(corner_name, load, cases, {})
    models = {}
    for name, case in cases.items():
        for method in sample.methods:
            rom, found, failures = build_models(case, method, points, exact)
            outcome.roms[name, method] = rom
            models[name, method] = found
            outcome.failures += failures

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sdf").mkdir(exist_ok=True)
    bench = Bench(corner_name, kit.read_header(corner_name), kit.corner(corner_name).vdd,
                  kit.write_model_header(corner_name, folder.resolve() / "models"), folder.resolve())

    # the reference decks are the longest, so they start first
    tasks = []
    for name, case in cases.items():
        for driver in drivers:
            for slew in slews:
                tasks.append((("full", name, driver, slew), reference_run, (case, driver, slew, points, bench)))
    for name, case in cases.items():
        for method in sample.methods:
            for point, model in models[name, method].items():
                for driver in drivers:
                    for slew in slews:
                        tasks.append(((method, name, driver, slew, point), rom_run,
                                      (case, method, model, driver, slew, bench)))
    if progress:
        progress.start(len(tasks))
    results = {}
    with processes.pool(jobs or cores()) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for future in as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            if progress:
                progress.done(task_label(key))
    if progress:
        progress.close()

    # compare
    for name, case in cases.items():
        for driver in drivers:
            for slew in slews:
                reference, failures = results["full", name, driver, slew]
                outcome.failures += failures
                for method in sample.methods:
                    for point in models[name, method]:
                        reduced, failures = results[method, name, driver, slew, point]
                        outcome.failures += failures
                        if reduced is None or point not in reference:
                            continue
                        outcome.figures += stage_figures(case.net, method, driver.short, slew, reference[point],
                                                         reduced)
                        path = folder / "sdf" / (f"{name}_m{method}_{driver.short}_{slew:g}ps_rho{point[0]:g}_"
                                                 f"kappa{point[1]:g}.sdf")
                        try:
                            write_sdf(path, case, reduced, corner_name, point, driver, slew, command)
                            outcome.figures += sdf_figures(path, case.net, method, driver.short, slew, point,
                                                           reference[point])
                        except (sdf.SdfError, CheckError) as error:
                            outcome.failures.append(Failure(name, method, driver.short, slew, point,
                                                            f"the SDF file fails: {error}"))
    return outcome


def write_sdf(path, case, reduced, corner_name, point, driver, slew, command):
    """The SDF of one corner, driver and slew, from the ROM deck's wire delays."""
    entries = [sdf.Interconnect(case.net.driver.node, rise.sink, rise.wire_delay, fall.wire_delay)
               for rise, fall in zip(reduced["rise"].sinks, reduced["fall"].sinks)]
    return sdf.write(path, case.name, entries, library_corner=corner_name, corner=point, driver=driver.name,
                     slew=slew, command=command)


def task_label(key):
    if key[0] == "full":
        _, name, driver, slew = key
        return f"full net {name}, {driver.short}, {slew:g} ps"
    method, name, driver, slew, point = key
    return f"Method {method} {name}, {driver.short}, {slew:g} ps, rho {point[0]:g}, kappa {point[1]:g}"


# report

def plural(count, word):
    return f"{count} {word}{'s' if count != 1 else ''}"


def net_class(case, roms):
    if any(rom is not None and rom.unreduced for rom in roms):
        return "kept whole"
    return reduce.classify(case.net)


def report(outcome, sample, lib, scored=False, exact=False):
    """The check's printed lines: a block per net, every miss and failure, and a summary."""
    methods = " and ".join(str(method) for method in sample.methods)
    drivers = " and ".join(sample.drivers)
    slews = " and ".join(f"{slew:g}" for slew in sample.slews)
    lines = [f"check corners: {plural(len(outcome.cases), 'net')}, Method{'s' if len(sample.methods) > 1 else ''} "
             f"{methods}, {drivers} at {slews} ps input slew, {plural(len(sample.corners), 'corner')}, {outcome.corner_name}, "
             f"every sink loaded by {'/'.join(LOAD)} ({outcome.load:.6g} fF in {lib}); ROMs at "
             f"{'exact 1/rho' if exact else 'their truncated 1/rho series'}; each figure within {ERROR_PCT:g}% or "
             f"{ERROR_PS:g} ps of the full net's"]
    for name, case in outcome.cases.items():
        roms = [outcome.roms[name, method] for method in sample.methods]
        orders = ", ".join(f"Method {method} " + ("not built" if rom is None else
                                                  f"kept whole ({rom.size} unknowns)" if rom.unreduced else
                                                  f"order {rom.order}")
                           for method, rom in zip(sample.methods, roms))
        own = [figure for figure in outcome.figures if figure.net == name]
        lines.append(f"net {name}: {net_class(case, roms)}, {len(case.net.nodes)} nodes, "
                     f"{plural(len(case.net.sinks), 'sink')}, {case.units}; {orders}; {len(own)} figures")
        for kind in FIGURES:
            found = [figure for figure in own if figure.kind == kind]
            if not found:
                lines.append(f"  {kind:15} no figure")
                continue
            top = worst(found)
            lines.append(f"  {kind:15} worst {top.ratio:.3g} of the bound at {top.pin} {top.edge}, rho "
                         f"{top.corner[0]:g}, kappa {top.corner[1]:g}, {top.driver}, {top.slew:g} ps, Method "
                         f"{top.method}: ROM {top.rom:.4f} ps, full net {top.reference:.4f} ps")
    lines += [figure.line() for figure in outcome.misses]
    lines += [failure.line() for failure in outcome.failures]

    misses, failures = len(outcome.misses), len(outcome.failures)
    text = (f"{len(outcome.figures)} figures on {plural(len(outcome.cases), 'net')}, {misses} "
            f"miss{'es' if misses != 1 else ''}, {failures} failed")
    if outcome.figures:
        top = worst(outcome.figures)
        text += f"; worst {top.ratio:.3g} of the bound ({top.kind}, {top.where()})"
    if scored:
        within = sum(figure.passed for figure in outcome.figures)
        lines.append(f"score: {within} of {len(outcome.figures) + failures} figures within the bound; {text}; "
                     "a random draw is a score, not a gate")
    else:
        lines.append(f"{'pass' if outcome.passed else 'FAIL'}: {text}")
    return lines
