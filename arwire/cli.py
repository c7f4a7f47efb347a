"""The arwire command."""

# numpy, scipy and liberty-parser take over a second to import, so each command imports what it uses and the
# parser is built from light modules alone; a test holds the copies below to the modules they stand for
import argparse
import dataclasses
import math
import os
import re
import signal
import sys
import threading
import time
from pathlib import Path

from . import files, kit, processes
from .entry import stopped_by
from .cells.cells import CELLS, CellError, cell as find_cell
from .errors import ArwireError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_LIBERTY_TEXT = "lib/arwire_sky130_tt_025C_1v80.lib"
DEFAULT_LIBERTY = ROOT / DEFAULT_LIBERTY_TEXT
CASES_FOLDER = Path("tests") / "cases" / "nets"  # cases.FOLDER
PATHS_FOLDER = Path("tests") / "cases" / "paths"  # cases.PATH_FOLDER
CASES_SEED = 1  # cases.SEED
CHECK_SAMPLES = ("ci", "faults")  # check.SAMPLES
PATH_SAMPLES = ("ci", "faults")  # paths.SAMPLES
DEFAULT_CASES = ROOT / CASES_FOLDER
DEFAULT_PATHS = ROOT / PATHS_FOLDER


def library_stem(corner, cells):
    """The Liberty's file name without .lib: the corner's library when every built cell is in it, else that name
    followed by the cells' short names, so that a run of a few cells never takes the place of the library."""
    from .cells import liberty

    stem = liberty.library_name(corner)
    if {cell.name for cell in cells} == {find_cell(name).name for name in CELLS}:
        return stem
    order = list(CELLS)
    return "_".join([stem] + sorted({cell.short for cell in cells}, key=order.index))


def command_characterize(arguments):
    from .cells import characterize, liberty, verilog
    from .progress import Progress

    started = time.monotonic()
    names = arguments.cells.split(",") if arguments.cells else CELLS
    cells = [find_cell(name) for name in names]
    build = Path(arguments.build)
    command = f"arwire characterize --corner {arguments.corner}" + (f" --cells {arguments.cells}" if arguments.cells else "")
    header = kit.read_header(arguments.corner)
    stem = library_stem(arguments.corner, cells)
    outputs = [build / "runs", build / "char" / arguments.corner, build / "lib"]
    if arguments.corner == kit.TYPICAL:
        outputs.append(build / "verilog")
    for folder in outputs:
        files.writable_folder(folder)

    progress = None if arguments.quiet else Progress(f"characterize {arguments.corner}")
    results = characterize.characterize(arguments.corner, cells, build, jobs=arguments.jobs, progress=progress,
                                        note=progress.note if arguments.verbose else None)
    kept, missed = [], []
    for result in results:
        limit = min(result["transition_limit_loads_ff"].items(), key=lambda item: item[1])
        print(f"{result['cell']}: max_capacitance {result['max_capacitance_ff']:g} fF "
              f"({limit[0]} reaches max_transition at {limit[1]:.1f} fF)")
        for arc in result["arcs"]:
            worst = arc["probe"][-1]["worst"]
            kind = "" if arc["timing_type"] == "combinational" else f" {arc['timing_type']}"
            size = (f"{len(arc['slews_ps'])} slews" if arc["loads_ff"] is None
                    else f"{len(arc['slews_ps'])} x {len(arc['loads_ff'])}")
            print(f"{result['cell']} {arc['related']}->{arc['output']}{kind}: {size}, "
                  f"probe worst {worst['quantity']} {worst['error_ps']:+.2f} ps at {worst['simulated_ps']:.1f} ps "
                  f"({worst['ratio']:.2f} of the bound), {'pass' if arc['passed'] else 'MISS'}")
        (kept if all(arc["passed"] for arc in result["arcs"]) else missed).append(result)

    # the outputs are written as one set, which Ctrl-C does not cut in two
    by_name = {cell.name: cell for cell in cells}
    written = []
    with processes.deferred():
        for result in results:
            characterize.save(result, build / "char" / arguments.corner / f"{result['cell']}.json")
        written.append(liberty.write(kept, header, build / "lib" / f"{stem}.lib", command,
                                     lambda name, output: by_name[name].liberty_function))
        # one Verilog model serves every corner, with the typical corner's delays
        if arguments.corner == kit.TYPICAL:
            written += [verilog.write(result, by_name[result['cell']], build / "verilog", command) for result in kept]
    for path in written:
        print(f"wrote {path}")
    if arguments.corner != kit.TYPICAL:
        print(f"no Verilog written: the models carry the delays of {kit.TYPICAL}")
    for result in missed:
        print(f"MISS {result['cell']} at {arguments.corner}: left out of the library "
              f"(a probe between grid points over the bound)")
    print(f"characterised {counted(len(results), 'cell')} at {arguments.corner} in {time.monotonic() - started:.1f} s")
    return 0


def command_map(arguments):
    from .cells import mapping

    counts = mapping.map_design(arguments.design, arguments.lib, arguments.build, top=arguments.top)
    for name, count in counts.items():
        print(f"{name} {count}")
    print(f"{counted(sum(counts.values()), 'cell')}, netlist in {Path(arguments.build) / mapping.NETLIST}")
    return 0


def command_cases(arguments):
    from .nets import cases

    started = time.monotonic()
    summaries, design = cases.write(arguments.output, seed=arguments.seed, technology_path=arguments.lef,
                                    paths=arguments.paths)
    for item in summaries + design:
        print(f"{item.name}: {item.kind}, {counted(item.nodes, 'node')}, {counted(item.sinks, 'sink')}, {item.units}, "
              f"slowest Elmore {item.fastest_ps:.2f} ps at the fastest corner, {item.slowest_ps:.2f} ps at the slowest")
    slow = sum(item.slow for item in summaries)
    folder = Path(arguments.output) / cases.DESIGN
    print(f"wrote {counted(len(summaries), 'net')} to {arguments.output} in {time.monotonic() - started:.1f} s; "
          f"{slow} reach {cases.SLOW_PS:g} ps at the fastest corner")
    print(f"wrote the design {cases.DESIGN} of {counted(len(design), 'net')}, its SPEF as a router's extractor "
          f"writes it and its netlist, to {folder}")
    paths = Path(arguments.paths) if arguments.paths else Path(arguments.output).parent / cases.PATH_FOLDER.name
    print(f"wrote {len(cases.PATHS)} path designs, each a netlist, the SPEF file of its nets and their reference "
          f"subcircuits, to {paths}")
    return 0


# reduce

def group_counts(text, lift=None):
    """`s=8,kappa=2` as {"s": 8, "kappa": 2}; the group names are checked by the reduction.

    With `lift` set, that word stands for no limit and is read as None.
    """
    result = {}
    for item in text.split(","):
        name, equals, count = item.partition("=")
        name = name.strip()
        if not equals or not name:
            raise argparse.ArgumentTypeError(f"{item!r} is not group=count")
        if name in result:
            raise argparse.ArgumentTypeError(f"{name} is given twice")
        count = count.strip()
        if lift is not None and count == lift:
            result[name] = None
            continue
        if lift is not None and not count.lstrip("-").isdigit():
            raise argparse.ArgumentTypeError(f"{count!r} is neither a whole number nor {lift}")
        result[name] = whole(count)
    return result


def column_limits(text):
    return group_counts(text, lift="all")


def nesting_order(text):
    from .reduction import reduce

    names = tuple(name.strip() for name in text.split(","))
    for name in names:
        if name not in reduce.GROUPS:
            raise argparse.ArgumentTypeError(f"{name!r} is not a parameter group ({', '.join(reduce.GROUPS)})")
        if names.count(name) > 1:
            raise argparse.ArgumentTypeError(f"{name} is given twice")
    return names


def value_range(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a range low:high") from None
    return low, high


def pole_span(corner_poles):
    """The slowest and the fastest pole over (corner, poles) pairs, each as (pole, corner), or None if none."""
    slowest = fastest = None
    for corner, poles in corner_poles:
        for pole in poles:
            if slowest is None or pole > slowest[0]:
                slowest = (float(pole), corner)
            if fastest is None or pole < fastest[0]:
                fastest = (float(pole), corner)
    return slowest, fastest


def counted(count, word):
    """`1 sink`, `2 sinks`, `3 branches`."""
    return f"{count} {word}" + ("" if count == 1 else "es" if word.endswith(("s", "x", "ch", "sh")) else "s")


def listed(names, most=10):
    shown = ", ".join(names[:most])
    return shown + (f" and {len(names) - most} more" if len(names) > most else "")


def pick_net(path, name):
    from .nets import spef

    nets = spef.read(path).nets
    names = list(nets)
    if name is None and len(nets) == 1:
        return nets[names[0]]
    if name is None:
        raise spef.SpefError(f"{path} holds {len(nets)} nets ({listed(names)}); name one with --net")
    if name not in nets:
        raise spef.SpefError(f"{path} holds no net {name}; its nets are {listed(names)}")
    return nets[name]


def liberty_cell(name):
    """One of our cells by its short name (nand2_1), else the name as a Liberty file gives it."""
    try:
        return find_cell(name).name
    except CellError:
        return name


def sink_loads(net, given, lib):
    """Each sink's load in fF from --load (fF, CELL/PIN or `pins` from a Liberty), and words saying where it came from.

    With `pins` each sink that is an instance pin takes the capacitance of its own pin of the cell that the
    SPEF's *D names, and a port keeps its own *L.
    """
    from .cells import liberty
    from .reduction import reduce

    if given is None:
        if lib is not None:
            raise reduce.ReduceError("--lib names the Liberty of a --load CELL/PIN or pins, and no --load was given")
        text = "the SPEF's own pin loads"
        if not any(pin.load for pin in net.sinks):
            text += " (none given: every sink 0 fF)"
        return None, text
    path = Path(lib) if lib else DEFAULT_LIBERTY
    if given == "pins":
        for pin in net.sinks:
            if not pin.port and not pin.cell:
                raise reduce.ReduceError(f"--load pins: sink {pin.node} of net {net.name} has no cell (*D) in the SPEF")
        cells = {pin.node: (pin.cell, pin.node.rpartition(":")[2]) for pin in net.sinks if not pin.port}
        found = liberty.pin_capacitances(path, cells.values())
        loads = {pin.node: found[cells[pin.node]] if pin.node in cells else pin.load for pin in net.sinks}
        return loads, f"each sink's own cell and pin in {path}"
    if "/" in given:
        name, pin = given.split("/", 1)
        cell = liberty_cell(name)
        value = liberty.pin_capacitance(path, cell, pin)
        text = f"{cell}/{pin} ({value:.6g} fF in {path})"
    else:
        if lib is not None:
            raise reduce.ReduceError("--lib applies to a --load CELL/PIN or pins, not to a load in fF")
        try:
            value = float(given)
        except ValueError:
            value = None
        if value is None or not (math.isfinite(value) and value >= 0):
            raise reduce.ReduceError(f"--load {given}: a load must be zero or more fF, CELL/PIN or pins")
        text = f"{value:g} fF"
    return {pin.node: value for pin in net.sinks}, text


def corner_text(corner):
    return f"rho {corner[0]:g}, kappa {corner[1]:g}"


def command_reduce(arguments):
    method = arguments.method
    if method == 2:
        for option, value in (("--order", arguments.nesting), ("--columns", arguments.columns)):
            if value is not None:
                raise ArwireError(f"{option} applies to Method 3 only")
    output = Path(arguments.output)
    if output.exists() and Path(arguments.spef).exists() and output.samefile(arguments.spef):
        raise ArwireError(f"{output} is the SPEF file read, so the ROM would overwrite it")
    files.new_file(output, "ROM file")
    net = pick_net(arguments.spef, arguments.net)

    # numpy and scipy only once the net is read, so that a wrong file or net name is refused at once
    from .reduction import proof, reduce

    nesting = reduce.NESTING if arguments.nesting is None else arguments.nesting
    expansion = {}
    if arguments.taylor is not None:
        expansion["order"] = arguments.taylor
    if arguments.rho is not None:
        expansion["rho_range"] = arguments.rho
    if arguments.kappa is not None:
        expansion["kappa_range"] = arguments.kappa
    loads, load_text = sink_loads(net, arguments.load, arguments.lib)
    rom, system = reduce.build(net, method, arguments.moments, nesting, arguments.columns, loads=loads, **expansion)
    result = None if rom.unreduced else proof.prove(rom, system)

    # poles at every corner
    corners = rom.corners()
    corner_poles = []
    for point in corners:
        model = rom.at(*point)
        poles = model.poles()
        model.settle(poles)
        corner_poles.append((point, poles.poles))
    slowest, fastest = pole_span(corner_poles)

    # report
    settings = rom.settings
    moments = " ".join(f"{name}={count}" for name, count in settings["moments"].items())
    used = f"method {method}, moments {moments}"
    if method == 3:
        columns = " ".join(f"{name}={settings['columns'].get(name, 'all')}" for name in settings["nesting"][:-1])
        used += f", nesting {','.join(settings['nesting'])}, columns {columns or 'none'}"
    (rho_low, rho_high), (kappa_low, kappa_high) = rom.ranges["rho"], rom.ranges["kappa"]
    used += (f", K = {settings['taylor']} about rho0 {settings['rho0']:g} and kappa0 {settings['kappa0']:g}, "
             f"rho {rho_low:g}:{rho_high:g}, kappa {kappa_low:g}:{kappa_high:g}")
    print(f"net {net.name}: {reduce.classify(net)}, {rom.size} unknowns, sinks loaded by {load_text}")
    print(used)
    if rom.unreduced:
        print(f"not reduced: the basis of {settings['basis']} columns would be more than half of the net's "
              f"{rom.size} unknowns, so the full net is kept and its corners take exact 1/rho")
        print("proof: not run, since nothing was projected")
        misses = []
    else:
        counts = rom.counts
        words = len(rom.words) + len(rom.deflated)
        worst = result.worst
        misses = result.misses
        verdict = f"{len(misses)} of {len(result.rows)} over the bound" if misses else "all within the bound"
        print(f"order {rom.order}")
        print(f"vectors: {counts['formed']} formed, {counts['deflated']} deflated in their own sequence, "
              f"{counts['merged']} merged away, {counts['structural']} not formed (zero by structure)")
        print(f"proof: {counted(words, 'word')} x {counted(len(rom.outputs), 'output')}, {verdict}, "
              f"worst {worst.ratio:.3g} of the bound at {proof.text(worst.word)}, output {worst.output}")
    at_corners = counted(len(corners), "corner")
    if slowest is None:
        print(f"poles: none finite at {at_corners}")
    else:
        print(f"poles at {at_corners}, all real and negative: slowest {slowest[0]:.4g}/ps at "
              f"{corner_text(slowest[1])}, fastest {fastest[0]:.4g}/ps at {corner_text(fastest[1])}")
    if not rom.unreduced:
        print(f"reduced in {rom.seconds:.3g} s")

    if misses:
        for row in misses:
            print(f"MISS {proof.text(row.word)} at {row.output}: error {row.error:.3e}, bound {row.bound:.3e}")
        raise proof.ProofError(f"net {net.name}: {len(misses)} kept moments miss their bound, "
                               f"so {output} was not written")
    rom.save(output)
    print(f"wrote {output}")
    return 0


# corner

def wrapped(values, per_line=8, indent="  "):
    return "\n".join(indent + " ".join(f"{value:.4g}" for value in values[start:start + per_line])
                     for start in range(0, len(values), per_line))


def command_corner(arguments):
    from .reduction import corner, realize, rom as roms

    if arguments.subckt is not None:
        files.new_file(arguments.subckt, "subcircuit file")
    rom = roms.load(arguments.rom)
    model = corner.of_rom(rom, arguments.rho, arguments.kappa, exact=arguments.exact)
    foster = model.foster()
    pi = model.pi
    timing = model.timing()

    series = "exact 1/rho" if model.exact else "truncated 1/rho series"
    if model.unreduced:
        kind = f"not reduced, the full net of {model.size} unknowns"
    else:
        kind = f"ROM of order {model.order} from {model.size} unknowns, Method {rom.settings['method']}"
    y1, y2, y3 = model.admittance
    print(f"net {model.net}: {kind}, at rho {model.corner[0]:g}, kappa {model.corner[1]:g} ({series})")
    print(f"driver {model.driver}: y1 {y1:.6g} fF, y2 {y2:.6g} fF ps, y3 {y3:.6g} fF ps^2")
    print(f"pi model: c_near {pi.c_near:.6g} fF, r {pi.r:.6g} kOhm, c_far {pi.c_far:.6g} fF")
    direct = f"direct capacitance {foster.direct:.6g} fF" if foster.direct else \
        f"no direct capacitance (computed {foster.computed:.3g} fF, within {corner.DIRECT_NOISE:g} of y1)"
    print(f"Foster form: {counted(len(foster.branches), 'branch')}, {direct}")
    print(f"poles, 1/ps ({len(model.poles)}, all real and negative):")
    print(wrapped(model.poles))
    print(f"{'sink':24} {'m0':>9} {'m1 ps':>11} {'m2 ps^2':>11} {'m3 ps^3':>11} {'Elmore ps':>11} {'d0':>10} "
          f"{'delay ps':>10} {'slew ps':>10}")
    for index, sink in enumerate(model.sinks):
        m0, m1, m2, m3 = model.moments[:, index]
        print(f"{sink:24} {m0:9.6f} {m1:11.5g} {m2:11.5g} {m3:11.5g} {model.elmore[index]:11.5g} "
              f"{model.d0[index]:10.4g} {timing[index].delay:10.5g} {timing[index].slew:10.5g}")
    print("delay and slew: a unit step at the driver pin, 50% and 20% to 80% at the sink")
    if arguments.subckt is not None:
        command = (f"arwire corner {arguments.rom} --rho {arguments.rho:g} --kappa {arguments.kappa:g}"
                   + (" --exact" if arguments.exact else ""))
        files.write_text(arguments.subckt, realize.subckt(model, command))
        print(f"wrote {arguments.subckt}")
    return 0


# views

def corner_list(text):
    """`1.2:0.5,0.7:2` as [(1.2, 0.5), (0.7, 2.0)], or the word unseen."""
    if text.strip() == "unseen":
        return "unseen"
    result = []
    for item in text.split(","):
        rho, colon, kappa = item.partition(":")
        if not colon:
            raise argparse.ArgumentTypeError(f"{item!r} is not rho:kappa")
        result.append((real(rho), real(kappa)))
    return result


def positive_real(text):
    value = real(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def command_views(arguments):
    from .reduction import rom as roms
    from .timing import views

    if (arguments.rho is None) != (arguments.kappa is None):
        raise views.ViewError("--rho and --kappa go together")
    if arguments.corners is not None and arguments.rho is not None:
        raise views.ViewError("give either --rho and --kappa or --corners, not both")
    if arguments.corners is None and arguments.rho is None:
        raise views.ViewError("give --rho and --kappa, or --corners")
    output = Path(arguments.output)
    rom = roms.load(arguments.rom)
    cell = find_cell(arguments.driver)
    if arguments.corners == "unseen":
        points = rom.corners()
    elif arguments.corners is not None:
        points = arguments.corners
    else:
        points = [(arguments.rho, arguments.kappa)]
    for rho, kappa in points:
        rom.at(rho, kappa)

    lib = Path(arguments.lib) if arguments.lib else DEFAULT_LIBERTY
    asked = " ".join(f"{rho:g}:{kappa:g}" for rho, kappa in points).replace(" ", ",")
    command = (f"arwire views {arguments.rom} --corners {asked} --driver {arguments.driver} "
               f"--slew {arguments.slew:g}" + (f" --lib {arguments.lib}" if arguments.lib else "")
               + (" --flat" if arguments.flat else ""))
    results, report = views.write(rom, points, arguments.driver, arguments.slew, lib, output, command,
                                  flat=arguments.flat, warn=lambda line: print(f"arwire: warning: {line}",
                                                                               file=sys.stderr, flush=True))

    # the worst of each figure here, every figure in the report
    net = rom.source_net()
    print(f"net {net.name} at {counted(len(results), 'corner')}, driven by {cell.name} at an input slew of "
          f"{arguments.slew:g} ps")
    print("\n".join(views.summary(results)))
    written = [path for result in results for path in result.files]
    sdfs = sum(path.suffix == ".sdf" for path in written)
    print(f"wrote {sdfs} SDF and {len(written) - sdfs} SPEF files to {output}")
    print(f"wrote {report}")
    named = views.named_driver(net, cell)
    if named:
        print(f"arwire: warning: the SPEF's *D names {named} at the driver pin {net.driver.node} of net {net.name}, "
              f"and these views are timed with {cell.name}", file=sys.stderr)
    return 0


# check

def names(text):
    found = tuple(name.strip() for name in text.split(","))
    if not all(found):
        raise argparse.ArgumentTypeError(f"{text!r} has an empty name")
    return found


def methods(text):
    found = []
    for name in names(text):
        if name not in ("2", "3"):
            raise argparse.ArgumentTypeError(f"{name!r} is not method 2 or 3")
        found.append(int(name))
    return tuple(found)


def slews(text):
    return tuple(positive_real(name) for name in names(text))


def command_check_corners(arguments):
    from .progress import Progress
    from .timing import check

    started = time.monotonic()
    if arguments.all and arguments.nets:
        raise check.CheckError("give --nets or --all, not both")
    if (arguments.draw is None) != (arguments.count is None):
        raise check.CheckError("--draw and --count go together")
    if arguments.draw is not None and arguments.corners is not None:
        raise check.CheckError("give --corners or --draw, not both")
    sample = check.SAMPLES[arguments.sample]
    changes = {}
    if arguments.all:
        changes["nets"] = tuple(check.case_names(arguments.cases))
    elif arguments.nets:
        changes["nets"] = arguments.nets
    for name in ("methods", "drivers", "slews"):
        if getattr(arguments, name) is not None:
            changes[name] = getattr(arguments, name)
    if arguments.corners == "unseen":
        changes["corners"] = check.UNSEEN
    elif arguments.corners is not None:
        changes["corners"] = tuple(arguments.corners)
    elif arguments.draw is not None:
        changes["corners"] = check.draw(arguments.draw, arguments.count)
    sample = dataclasses.replace(sample, **changes)

    lib = Path(arguments.lib) if arguments.lib else DEFAULT_LIBERTY
    corners_text = ",".join(f"{rho:g}:{kappa:g}" for rho, kappa in sample.corners)
    command = (f"arwire check corners --nets {','.join(sample.nets)} --methods "
               f"{','.join(str(method) for method in sample.methods)} --drivers {','.join(sample.drivers)} "
               f"--slews {','.join(f'{slew:g}' for slew in sample.slews)} --corners {corners_text}"
               + (f" --lib {arguments.lib}" if arguments.lib else "") + (" --exact" if arguments.exact else ""))
    progress = None if arguments.quiet else Progress("check corners", unit="deck")
    outcome = check.run(sample, Path(arguments.cases), lib, Path(arguments.output), command, jobs=arguments.jobs,
                        progress=progress, exact=arguments.exact)
    scored = arguments.draw is not None
    lines = check.report(outcome, sample, lib, scored=scored, exact=arguments.exact)
    lines.append(f"checked in {time.monotonic() - started:.0f} s")
    report = files.write_text(Path(arguments.output) / check.REPORT,
                              f"# written by {command}\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {report}")
    return 0 if outcome.passed or scored else 1


def command_check_paths(arguments):
    from .progress import Progress
    from .timing import check, paths

    started = time.monotonic()
    sample = paths.SAMPLES[arguments.sample]
    changes = {}
    if arguments.paths:
        changes["paths"] = arguments.paths
    if arguments.corners == "unseen":
        changes["corners"] = check.UNSEEN
    elif arguments.corners is not None:
        changes["corners"] = tuple(arguments.corners)
    if arguments.slew is not None:
        changes["slew"] = arguments.slew
    sample = dataclasses.replace(sample, **changes)

    lib = Path(arguments.lib) if arguments.lib else DEFAULT_LIBERTY
    corners_text = ",".join(f"{rho:g}:{kappa:g}" for rho, kappa in sample.corners)
    command = (f"arwire check paths --paths {','.join(sample.paths)} --corners {corners_text} --slew {sample.slew:g}"
               + (f" --lib {arguments.lib}" if arguments.lib else "")
               + (f" --designs {arguments.designs}" if Path(arguments.designs) != DEFAULT_PATHS else ""))
    progress = None if arguments.quiet else Progress("check paths", unit="run")
    outcome = paths.run(sample, Path(arguments.designs), lib, Path(arguments.output), command, jobs=arguments.jobs,
                        progress=progress)
    lines = paths.report(outcome, sample, lib)
    lines.append(f"checked in {time.monotonic() - started:.0f} s")
    report = files.write_text(Path(arguments.output) / check.REPORT,
                              f"# written by {command}\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {report}")
    return 0 if outcome.passed else 1


def real(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    return value


class PipeGuard:
    """Standard output that a reader may stop reading (`arwire reduce ... | head`).

    The command still finishes its work and writes its files; what it prints after the pipe closed is
    dropped, and the real output is pointed at /dev/null so that Python's own flush at exit stays quiet.
    """

    def __init__(self, stream):
        self.stream = stream
        self.broken = False

    def write(self, text):
        if not self.broken:
            try:
                return self.stream.write(text)
            except BrokenPipeError:
                self.broken = True
        return len(text)

    def flush(self):
        if not self.broken:
            try:
                self.stream.flush()
            except BrokenPipeError:
                self.broken = True

    def close(self):
        self.flush()
        if self.broken:
            try:
                os.dup2(os.open(os.devnull, os.O_WRONLY), self.stream.fileno())
            except (OSError, ValueError):
                pass

    def __getattr__(self, name):
        return getattr(self.stream, name)


class Parser(argparse.ArgumentParser):
    """argparse, with a usage error given as one `arwire:` line and exit status 1 like any other refusal.

    argparse takes a word such as -1:1 or -1e3 after an option for an option of its own, so `--rho -1:1` would be
    refused as a missing value. No option of ours starts with a digit, so every word that does is a value here.
    """

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self._negative_number_matcher = re.compile(r"^-\.?\d")

    def error(self, message):
        command = self.prog.removeprefix("arwire").strip()
        self.exit(1, f"arwire: {command + ': ' if command else ''}{message}\n")


def one_line(error):
    if isinstance(error, OSError) and error.filename:
        return f"{error.filename}: {error.strerror}"
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip())


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"{value} is negative")
    return value


def positive(text):
    value = whole(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive count")
    return value


def main(argv=None):
    """Run one command; a refusal is one line and status 1, and Ctrl-C is one line and status 130."""
    processes.reset()
    try:
        return command(argv)
    except KeyboardInterrupt as error:
        # a second signal must not cut the clean-up short
        number = getattr(error, "number", signal.SIGINT)
        previous = {other: signal.signal(other, signal.SIG_IGN) for other in processes.SIGNALS} \
            if main_thread() else {}
        try:
            processes.stop()
            print(f"arwire: {stopped_by(number)}", file=sys.stderr, flush=True)
        finally:
            for other, handler in previous.items():
                signal.signal(other, handler)
        return 128 + number


def main_thread():
    return threading.current_thread() is threading.main_thread()


def command(argv):
    parser = Parser(prog="arwire", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    characterize_command = commands.add_parser(
        "characterize", help="characterise cells at one corner and write Liberty and Verilog")
    characterize_command.add_argument("--corner", default="tt_025C_1v80", choices=sorted(kit.CORNERS))
    characterize_command.add_argument("--cells", help="comma-separated cells (default: every built cell)")
    characterize_command.add_argument("-o", "--build", default="build")
    characterize_command.add_argument("-j", "--jobs", type=positive, help="ngspice runs at once (default: one per core)")
    chatter = characterize_command.add_mutually_exclusive_group()
    chatter.add_argument("-v", "--verbose", action="store_true", help="also print a line per finished ngspice run")
    chatter.add_argument("-q", "--quiet", action="store_true", help="print no progress on stderr")
    characterize_command.set_defaults(handler=command_characterize)

    map_command = commands.add_parser("map", help="map a Verilog design onto a Liberty with Yosys and count the cells")
    map_command.add_argument("design", help="Verilog design")
    map_command.add_argument("--lib", required=True, help="Liberty file")
    map_command.add_argument("--top", help="top module (default: the design file's stem)")
    map_command.add_argument("-o", "--build", default="build/map")
    map_command.set_defaults(handler=command_map)

    cases_command = commands.add_parser("cases", help="write the generated test nets as SPEF and reference SPICE")
    cases_command.add_argument("-o", "--output", default=str(CASES_FOLDER))
    cases_command.add_argument("--seed", type=whole, default=CASES_SEED)
    cases_command.add_argument("--lef", help="technology LEF (default: the kit's nominal one)")
    cases_command.add_argument("--paths", help="folder for the path designs (default: paths/ beside the nets)")
    cases_command.set_defaults(handler=command_cases)

    reduce_command = commands.add_parser(
        "reduce", help="reduce one SPEF net by Method 2 or 3, prove its kept moments and write the ROM")
    reduce_command.add_argument("spef", help="SPEF file")
    reduce_command.add_argument("--method", type=int, choices=(2, 3), required=True,
                                help="2: one Krylov sequence a parameter group, 3: nested spaces")
    reduce_command.add_argument("--net", help="net to reduce, needed when the file holds several")
    reduce_command.add_argument("--moments", type=group_counts,
                                help="moment counts, for example s=8,kappa=2,rho=1; a group not named keeps the "
                                     "net class's count")
    reduce_command.add_argument("--order", dest="nesting", type=nesting_order,
                                help="Method 3 nesting, outer first (default: s,rho,kappa)")
    reduce_command.add_argument("--columns", type=column_limits,
                                help="Method 3 column limits of the outer groups, for example s=2,rho=all; "
                                     "a group not named keeps the net class's limit")
    reduce_command.add_argument("--rho", type=value_range, help="rho range low:high (default 0.7:1.4)")
    reduce_command.add_argument("--kappa", type=value_range, help="kappa range low:high (default 0:2)")
    reduce_command.add_argument("--taylor", type=positive, help="K, the last power of the 1/rho series (default 5)")
    reduce_command.add_argument("--load", help="each sink's pin load inside the ROM: fF, CELL/PIN of a Liberty, or "
                                               "pins for each sink's own cell (*D) and pin (default: the SPEF's own "
                                               "*L loads)")
    reduce_command.add_argument("--lib", help=f"Liberty of a --load CELL/PIN or pins (default {DEFAULT_LIBERTY_TEXT})")
    reduce_command.add_argument("-o", "--output", required=True, help="ROM file to write (.npz)")
    reduce_command.set_defaults(handler=command_reduce)

    corner_command = commands.add_parser(
        "corner", help="a ROM's moments, pi model, poles and step delays at one corner, and its SPICE realisation")
    corner_command.add_argument("rom", help="ROM file (.npz) written by arwire reduce")
    corner_command.add_argument("--rho", type=real, required=True, help="wire resistance scale")
    corner_command.add_argument("--kappa", type=real, required=True, help="coupling capacitance scale")
    corner_command.add_argument("--exact", action="store_true",
                                help="use 1/rho itself, not the ROM's truncated series")
    corner_command.add_argument("--subckt", help="write the realisation as an ngspice subcircuit to this file")
    corner_command.set_defaults(handler=command_corner)

    views_command = commands.add_parser(
        "views", help="SDF and SPEF views of a ROM's net at its corners, for one driving cell and input slew")
    views_command.add_argument("rom", help="ROM file (.npz) written by arwire reduce")
    views_command.add_argument("--rho", type=real, help="wire resistance scale")
    views_command.add_argument("--kappa", type=real, help="coupling capacitance scale")
    views_command.add_argument("--corners", type=corner_list,
                               help="corners as rho:kappa,rho:kappa,..., or unseen for the ROM's unseen corners")
    views_command.add_argument("--driver", required=True, help="driving cell, for example inv_4")
    views_command.add_argument("--slew", type=positive_real, required=True, help="the driver's input slew in ps")
    views_command.add_argument("--lib", help=f"Liberty of the driving cell (default {DEFAULT_LIBERTY_TEXT})")
    views_command.add_argument("--flat", action="store_true",
                               help="write each instance path of the SDF as one escaped name (u_core\\/_103_), "
                                    "for a flat netlist")
    views_command.add_argument("-o", "--output", required=True,
                               help="a new or empty folder for the views and the report")
    views_command.set_defaults(handler=command_views)

    check_command = commands.add_parser("check", help="check ROMs against ngspice on the full nets")
    checks = check_command.add_subparsers(dest="check", required=True)
    corners_command = checks.add_parser(
        "corners", help="sink delays of ROMs built at (1, 1) against ngspice on the full nets at unseen corners")
    corners_command.add_argument("--sample", choices=CHECK_SAMPLES, default="ci",
                                 help="the fixed sample to run (default ci)")
    chosen = corners_command.add_mutually_exclusive_group()
    chosen.add_argument("--nets", type=names, help="comma-separated case nets in place of the sample's")
    chosen.add_argument("--all", action="store_true", help="every case net")
    corners_command.add_argument("--methods", type=methods, help="comma-separated methods, 2 and 3")
    corners_command.add_argument("--drivers", type=names, help="comma-separated driving cells")
    corners_command.add_argument("--slews", type=slews, help="comma-separated input slews in ps")
    corners_command.add_argument("--corners", type=corner_list,
                                 help="corners as rho:kappa,rho:kappa,..., or unseen for the 16 unseen corners")
    corners_command.add_argument("--draw", type=whole, metavar="SEED",
                                 help="check --count random corners drawn with this seed, as a score and not a gate")
    corners_command.add_argument("--count", type=positive, help="how many corners --draw draws")
    corners_command.add_argument("--exact", action="store_true",
                                 help="evaluate the ROMs with 1/rho itself, not their truncated series")
    corners_command.add_argument("--cases", default=str(DEFAULT_CASES),
                                 help="folder of case nets, each a SPEF file with its reference subcircuit")
    corners_command.add_argument("--lib", help=f"our Liberty, for the sink loads and the corner "
                                               f"(default {DEFAULT_LIBERTY_TEXT})")
    corners_command.add_argument("-o", "--output", default="build/check/corners", help="folder for runs and report")
    corners_command.add_argument("-j", "--jobs", type=positive, help="ngspice runs at once (default: one per core)")
    corners_command.add_argument("-q", "--quiet", action="store_true", help="print no progress on stderr")
    corners_command.set_defaults(handler=command_check_corners)
    paths_command = checks.add_parser(
        "paths", help="whole paths in ngspice against OpenSTA with our reduced nets and SDF")
    paths_command.add_argument("--sample", choices=PATH_SAMPLES, default="ci",
                               help="the fixed sample to run (default ci)")
    paths_command.add_argument("--paths", type=names, help="comma-separated path designs in place of the sample's")
    paths_command.add_argument("--corners", type=corner_list,
                               help="corners as rho:kappa,rho:kappa,..., or unseen for the 16 unseen corners")
    paths_command.add_argument("--slew", type=positive_real, help="input slew at the port in, ps (default 40)")
    paths_command.add_argument("--designs", default=str(DEFAULT_PATHS),
                               help="folder of path designs, one folder each as arwire cases writes them")
    paths_command.add_argument("--lib", help=f"our Liberty (default {DEFAULT_LIBERTY_TEXT})")
    paths_command.add_argument("-o", "--output", default="build/check/paths", help="folder for runs and report")
    paths_command.add_argument("-j", "--jobs", type=positive, help="runs at once (default: one per core)")
    paths_command.add_argument("-q", "--quiet", action="store_true", help="print no progress on stderr")
    paths_command.set_defaults(handler=command_check_paths)

    arguments = parser.parse_args(argv)
    guard = PipeGuard(sys.stdout)
    sys.stdout = guard
    try:
        return arguments.handler(arguments)
    except (ArwireError, OSError) as error:
        print(f"arwire: {one_line(error)}", file=sys.stderr)
        return 1
    finally:
        sys.stdout = guard.stream
        guard.close()
