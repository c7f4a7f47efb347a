"""The whole-path check: a path of our cells and case nets in ngspice against OpenSTA with our reduced nets and SDF.

For each path, corner and edge at the input port, OpenSTA reads the path's reduced `*D_NET`s and writes its
`write_path_spice` deck. The run copy of that deck takes each net from the generator's own reference subcircuit
at `.param rho kappa`, and ngspice runs it with our cell netlists. Each net's stage is also run on its realised
corner model at the slew OpenSTA gives at its driver's input, and those wire delays make one SDF file for the
path and corner. A second OpenSTA session reads the reduced nets and the SDF and reports the path, each stage's
report_dcalc and the annotation. The path delay must lie within 10% of the deck's, and each stage's wire delay
within 5% or 2 ps of it.
"""

import math
import re
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, kit, processes
from ..cells import liberty, measure
from ..cells.cells import CellError, cell as find_cell
from ..cells.characterize import ERROR_PCT, ERROR_PS, allowed_error
from ..cells.run import STEP_LIMIT, Run, cores, execute, read_columns
from ..errors import ArwireError
from ..nets import spef
from ..reduction import corner as corners, reduce
from . import sdf, sta, stage
from .check import REPORT, check_corners, worst
from .delaycalc import max_capacitances

PATH_PCT = 10.0  # the path delay's bound, % of the reference deck's
STEP_PS = 1.0  # the run copy's largest step; OpenSTA writes 0.1 ps
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}


class PathError(ArwireError):
    pass


@dataclass(frozen=True)
class Sample:
    paths: tuple
    corners: tuple
    slew: float = 40.0  # ps at the port in
    method: int = 3


SAMPLES = {
    # every path at the two range corners furthest apart and two unseen corners between them; ladder_folded's
    # grounded floating capacitors moved its path most at (0.7, 0)
    "ci": Sample(("path_folded", "path_wires", "path_three", "path_four"),
                 ((0.7, 0.0), (0.85, 0.5), (1.2, 1.5), (1.4, 2.0))),
    # the path whose wires are the largest share of its delay, at one corner
    "faults": Sample(("path_wires",), ((1.2, 1.5),)),
}


# the path's netlist

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$")
CONNECTION = re.compile(r"^\.(\w+)\(([^()]*)\)$")
CONSTANTS = {"1'b0": 0, "1'b1": 1}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: object  # cells.Cell
    pins: dict  # pin -> net, constant or "" where open


def read_netlist(path, top):
    """The instances of module `top` in a netlist as `arwire cases` writes paths; anything else is refused."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"netlist not found: {path}")
    module, ports, wires, instances = None, set(), set(), []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        text = line.split("//", 1)[0].strip()
        if not text:
            continue
        words = text.replace("(", " ( ").replace(";", " ;").split()
        if words[0] == "module":
            found = re.fullmatch(r"module\s+(\w+)\s*\(([^()]*)\)\s*;", text)
            if not found or module is not None:
                raise PathError(f"{where}: garbled or second module line")
            module = found.group(1)
            ports = {port.strip() for port in found.group(2).split(",")}
        elif words[0] in ("input", "output", "wire"):
            found = re.fullmatch(r"(input|output|wire)\s+(\w+)\s*;", text)
            if not found:
                raise PathError(f"{where}: garbled {words[0]} line")
            (wires if found.group(1) == "wire" else ports).add(found.group(2))
        elif words[0] == "endmodule":
            if module is None:
                raise PathError(f"{where}: endmodule before module")
            break
        else:
            found = INSTANCE.match(text)
            if not found or module is None:
                raise PathError(f"{where}: not an instance of one of our cells: {text}")
            try:
                cell = find_cell(found.group(1))
            except CellError as error:
                raise PathError(f"{where}: {error}") from None
            pins = {}
            for part in found.group(3).split(","):
                connection = CONNECTION.match(part.strip())
                if not connection or connection.group(1) in pins:
                    raise PathError(f"{where}: garbled or repeated connection {part.strip()!r}")
                pins[connection.group(1)] = connection.group(2).strip()
            if set(pins) != set(cell.inputs) | {cell.output}:
                raise PathError(f"{where}: {found.group(2)} connects {', '.join(sorted(pins))}, {cell.name} has "
                                f"{', '.join(sorted(cell.inputs + (cell.output,)))}")
            instances.append(Instance(found.group(2), cell, pins))
    else:
        raise PathError(f"{path}: no endmodule")
    if module != top:
        raise PathError(f"{path}: module {module}, not {top}")
    if ports != {"in", "out"}:
        raise PathError(f"{path}: ports {', '.join(sorted(ports))}, not in and out")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net and net not in wires | ports | set(CONSTANTS):
                raise PathError(f"{path}: {instance.name}/{pin} is on {net}, which is not declared")
    return instances


# the path

@dataclass(frozen=True)
class Stage:
    index: int
    instance: str
    cell: object  # cells.Cell
    net: object  # net.Net, the full net from the path's SPEF
    reference: stage.Reference
    sink: str  # the path's sink pin on the net, in SPEF form (u2:A)

    @property
    def input_pin(self):
        return self.cell.inputs[0]

    @property
    def label(self):
        return f"stage {self.index} {self.instance} {self.cell.short} on {self.net.name}"


@dataclass(frozen=True)
class PathDesign:
    name: str
    folder: Path
    netlist: Path
    stages: tuple
    end: str  # the last net's path sink, where the path delay is taken (u4:A)
    units: str
    loads: dict  # net -> {sink pin: fF}, each sink's Liberty pin capacitance

    def describe(self):
        return ", ".join(f"{item.cell.short} on {item.net.name}" for item in self.stages)


def deck_node(pin):
    """A pin in OpenSTA's deck form: u2:A is u2/A."""
    instance, _, name = pin.rpartition(":")
    return f"{instance}/{name}"


def ties_of(instance):
    cell = instance.cell
    arcs = [arc for arc in cell.arcs() if arc.related == cell.inputs[0]]
    if not arcs:
        raise PathError(f"{instance.name}: {cell.name} has no arc from {cell.inputs[0]}")
    return {pin: value for pin, value in arcs[0].states[0]}


def check_ties(instance, where):
    """The side inputs must be tied as the stage run ties them, or the SDF would be of another arc."""
    wanted = ties_of(instance)
    for pin, value in wanted.items():
        if CONSTANTS.get(instance.pins[pin]) != value:
            raise PathError(f"{where}: {instance.name}/{pin} is on {instance.pins[pin] or 'nothing'}, and the stage "
                            f"run ties it to {value}")


def path_names(folder):
    return sorted(path.name for path in Path(folder).iterdir() if (path / f"{path.name}.v").is_file()) \
        if Path(folder).is_dir() else []


def read_path(folder, name, lib):
    """A path design of `folder/name/`: its netlist, the SPEF file of its nets and their reference subcircuits."""
    folder = Path(folder) / name
    if not (folder / f"{name}.v").is_file():
        known = path_names(folder.parent)
        raise PathError(f"no path design {name} in {folder.parent} (a folder with {name}.v, {name}.spef and a "
                        f"reference subcircuit of each net); its paths are {', '.join(known) or 'none'}")
    netlist = folder / f"{name}.v"
    instances = read_netlist(netlist, name)
    if not (folder / f"{name}.spef").is_file():
        raise PathError(f"SPEF file not found: {folder / f'{name}.spef'}")
    try:
        parsed = spef.read(folder / f"{name}.spef")
    except spef.SpefError as error:
        raise PathError(str(error)) from None
    by_name = {instance.name: instance for instance in instances}

    def on(net):
        return [(instance, pin) for instance in instances for pin, value in instance.pins.items()
                if value == net and pin != instance.cell.output]

    starts = on("in")
    if len(starts) != 1 or starts[0][1] != starts[0][0].cell.inputs[0]:
        raise PathError(f"{netlist}: the port in must be on one first input, not on "
                        f"{', '.join(f'{i.name}/{p}' for i, p in starts) or 'nothing'}")
    stages, seen = [], set()
    current = starts[0][0]
    while current.pins[current.cell.output] != "out":
        where = f"{netlist}: {current.name}"
        check_ties(current, where)
        net_name = current.pins[current.cell.output]
        if net_name not in parsed.nets:
            raise PathError(f"{where}: its output net {net_name or '(open)'} is not in {name}.spef")
        if net_name in seen:
            raise PathError(f"{where}: the path meets net {net_name} twice")
        seen.add(net_name)
        net = parsed.nets[net_name]
        pins = {f"{instance.name}:{pin}" for instance, pin in on(net_name)}
        if net.driver.node != f"{current.name}:{current.cell.output}" or \
                {pin.node for pin in net.sinks} != pins:
            raise PathError(f"{netlist}: net {net_name} joins {current.name}:{current.cell.output} to "
                            f"{', '.join(sorted(pins))} in the netlist, and "
                            f"{', '.join(pin.node for pin in net.pins)} in {name}.spef")
        following = [(instance, pin) for instance, pin in on(net_name) if instance.pins[instance.cell.output]]
        if len(following) != 1 or following[0][1] != following[0][0].cell.inputs[0]:
            raise PathError(f"{netlist}: net {net_name} must go on through one first input, not "
                            f"{', '.join(f'{i.name}/{p}' for i, p in following) or 'none'}")
        for instance, pin in on(net_name):
            if (instance, pin) != following[0]:
                check_ties(instance, f"{netlist}: load {instance.name}")
                if pin != instance.cell.inputs[0]:
                    raise PathError(f"{netlist}: load {instance.name} is on {net_name} by {pin}, not its first input")
        reference = folder / f"{net_name}.sp"
        try:
            source = stage.read_reference(reference, net)
        except stage.StageError as error:
            raise PathError(str(error)) from None
        sink = f"{following[0][0].name}:{following[0][1]}"
        stages.append(Stage(len(stages) + 1, current.name, current.cell, net, source, sink))
        current = following[0][0]
    check_ties(current, f"{netlist}: {current.name}")
    if not stages:
        raise PathError(f"{netlist}: the port in reaches out through no net")
    unused = set(parsed.nets) - seen
    if unused:
        raise PathError(f"{folder / (name + '.spef')}: nets {', '.join(sorted(unused))} are not on the path")
    reached = {item.instance for item in stages} | {current.name} | {
        instance.name for item in stages for instance, _ in on(item.net.name)}
    if reached != set(by_name):
        raise PathError(f"{netlist}: instances {', '.join(sorted(set(by_name) - reached))} are not on the path")

    # each sink's Liberty pin capacitance
    wanted = {(by_name[pin.node.rpartition(':')[0]].cell.name, pin.node.rpartition(':')[2])
              for item in stages for pin in item.net.sinks}
    try:
        found = liberty.pin_capacitances(lib, sorted(wanted))
    except liberty.LibertyError as error:
        raise PathError(str(error)) from None
    loads = {item.net.name: {pin.node: found[by_name[pin.node.rpartition(':')[0]].cell.name,
                                             pin.node.rpartition(':')[2]]
                             for pin in item.net.sinks} for item in stages}
    units = f"{parsed.resistance.word} {parsed.capacitance.word}"
    return PathDesign(name, folder.resolve(), netlist.resolve(), tuple(stages), stages[-1].sink, units, loads)


# the drivers' limits

def stage_load(item, loads, point):
    """fF on the stage's driver at (rho, kappa): the net's own capacitance, its couplings times kappa, and the
    sinks' pin capacitances."""
    own = sum(capacitor.value for capacitor in item.net.capacitors)
    own += sum(coupling.value for coupling in item.net.couplings if coupling.net == item.net.name)
    coupled = sum(coupling.value for coupling in item.net.couplings if coupling.net != item.net.name)
    return own + point[1] * coupled + sum(loads.values())


def check_limits(design, points, limits):
    """Refuse a path whose stage loads its driver past max_capacitance at a corner: the tables end there, and
    OpenSTA would time the stage from an extrapolation."""
    for item in design.stages:
        for point in points:
            load = stage_load(item, design.loads[item.net.name], point)
            if load > limits[item.cell.name]:
                raise PathError(f"path {design.name}: {item.label} loads its driver with {load:.1f} fF at rho "
                                f"{point[0]:g}, kappa {point[1]:g}, past {item.cell.short}'s max_capacitance of "
                                f"{limits[item.cell.name]:g} fF")


# the cell netlists for write_path_spice

def wrapped_cells(cells, path):
    """Our cell netlists in the form write_path_spice can scan, written to `path`.

    OpenSTA 3.1.0 takes the last word of the line after each X line as a subcircuit to look for, and a device
    line ends in l=0.15, so each device size becomes a small subcircuit defined first and each cell ends with a
    comment line of its own name. The devices and their sizes are as in cells/*.spice.
    """
    wrappers, bodies = {}, []
    for cell in cells:
        lines, name = [], None
        for line in Path(cell.netlist).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                lines.append(line)
            elif words[0][0] in "Xx":
                if len(words) < 6 or not all("=" in word for word in words[6:]):
                    raise PathError(f"{cell.netlist}: device line {line.strip()!r} is not four nodes, a model and "
                                    "sizes")
                model, sizes = words[5], words[6:]
                wrapper = "_".join([model.rsplit("__", 1)[-1]] + [size.replace("=", "").replace(".", "p")
                                                                   for size in sizes])
                known = wrappers.setdefault(wrapper, (model, sizes))
                if known != (model, sizes):
                    raise PathError(f"{cell.netlist}: two device sizes give the name {wrapper}")
                lines.append(" ".join(words[:5] + [wrapper]))
            elif words[0].lower() == ".ends":
                lines += [f"* {name}", ".ends"]
            else:
                lines.append(line)
        if name != cell.name:
            raise PathError(f"{cell.netlist}: defines {name}, not {cell.name}")
        bodies.append("\n".join(lines))
    text = ["* our cell netlists for OpenSTA's write_path_spice, each device size as a subcircuit"]
    for wrapper, (model, sizes) in wrappers.items():
        text += [f".subckt {wrapper} d g s b", f"X0 d g s b {model} {' '.join(sizes)}", f"* {wrapper}", ".ends", ""]
    Path(path).write_text("\n".join(text + bodies) + "\n")
    return Path(path)


# the reference deck

@dataclass(frozen=True)
class Deck:
    text: str
    vectors: tuple  # saved, in the order wrdata writes them
    wanted: tuple  # (vector, [value]) read back from ngspice
    stop: float  # ps


def reference_deck(written, design, point, models, what):
    """The run copy of OpenSTA's deck: each net block holds the generator's reference subcircuit instead, with
    its aggressors at ground and no pin capacitor, rho and kappa are parameters, and the step is 1 ps."""
    lines = written.splitlines()
    stops = [line for line in lines if line.lower().startswith(".tran")]
    if len(stops) != 1 or len(stops[0].split()) != 3:
        raise PathError(f"{what}: OpenSTA's deck has {len(stops)} .tran lines, not one of a step and a stop")
    try:
        stop = float(stops[0].split()[2]) * 1e12
    except ValueError:
        raise PathError(f"{what}: garbled .tran line {stops[0]!r}") from None
    includes = [line for line in lines if line.lower().startswith(".include")]
    if len(includes) != 2 or "models.sp" not in includes[0]:
        raise PathError(f"{what}: OpenSTA's deck does not include a model file and a subcircuit file")

    by_net = {item.net.name: item for item in design.stages}
    replaced, out, skipping, dropped = set(), [], False, False
    for line in lines:
        lower = line.lower()
        # the deck's own analysis, printout and end go, with any continuation lines of theirs
        if lower.startswith((".tran", ".print", ".end")) and not lower.startswith(".ends"):
            dropped = True
            continue
        if dropped and line.startswith("+"):
            continue
        dropped = False
        if line == includes[0]:
            out.append(f'.include "{models}"')
            continue
        if line.startswith("* Net "):
            name = line[len("* Net "):].strip()
            if name in by_net:
                item = by_net[name]
                if name in replaced:
                    raise PathError(f"{what}: net {name} is written twice")
                replaced.add(name)
                ports = [deck_node(item.net.driver.node)] + [deck_node(pin.node) for pin in item.net.sinks]
                grounded = ["0"] * (len(item.reference.ports) - len(ports))
                out += [f"* net {name}: the reference subcircuit in place of OpenSTA's block",
                        f"xnet {' '.join(ports + grounded)} {item.reference.name}"]
                skipping = True
                continue
        if skipping and lower.startswith(".ends"):
            skipping = False
        if skipping:
            continue
        out.append(line)
    missing = set(by_net) - replaced
    if missing:
        raise PathError(f"{what}: OpenSTA's deck writes no block for net {', '.join(sorted(missing))}")

    # the stage subcircuit that holds each net, for the read-back of rho and kappa
    holder, current = {}, None
    for line in out:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
        elif line.startswith("* net "):
            holder[line.split()[2].rstrip(":")] = current
    instances = {words[-1]: words[0] for words in (line.split() for line in out) if words[:1]
                 and words[0].lower().startswith("xstage")}
    wanted, readback = [], []
    for item in design.stages:
        path = f"{instances[holder[item.net.name]].lower()}.xnet"
        for vector, value, scale in stage.readback_vectors(item.reference, path):
            wanted.append((vector, [value * dict(zip(("rho", "kappa"), point))[scale]]))
            readback.append(vector)

    nodes = ["in"]
    for item in design.stages:
        nodes += [deck_node(f"{item.instance}:{item.input_pin}"), deck_node(f"{item.instance}:{item.cell.output}")]
    nodes.append(deck_node(design.end))
    vectors = tuple(f"v({node})" for node in nodes)
    step = max(STEP_PS, stop / (STEP_LIMIT / 2))
    out = [out[0], f"* run copy: step {step:g} ps, nets from the generator at rho {point[0]:g}, kappa {point[1]:g}"] \
        + out[1:]
    out += [f".include \"{item.reference.path}\"" for item in design.stages]
    out += [f".param rho={point[0]:.12g} kappa={point[1]:.12g}", "", ".control", "set num_threads=1",
            "set wr_singlescale", f"save {' '.join(vectors)}",
            f"tran {step * 1e-12:.6e} {stop * 1e-12:.6e} 0 {step * 1e-12:.6e}", "print " + " ".join(readback),
            f"wrdata path.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return Deck("\n".join(out) + "\n", vectors, tuple(wanted), stop)


@dataclass(frozen=True)
class Measured:
    """The reference deck's crossings, in ps from the port in's 50% crossing."""
    path: float
    cells: tuple  # per stage, input pin to output pin
    wires: tuple  # per stage, output pin to the path's sink
    slews: tuple  # per stage, at its input pin


def output_edges(design, edge):
    """The edge at each stage's output for an edge at the port in; every arc of the path is negative unate."""
    found, current = [], edge
    for item in design.stages:
        arc = next(arc for arc in item.cell.arcs() if arc.related == item.input_pin)
        if arc.sense != "negative_unate":
            raise PathError(f"{item.label}: arc {arc.related} to {arc.output} is {arc.sense}, not negative unate")
        current = FLIP[current]
        found.append(current)
    return found


def measure_deck(path, design, edge, vdd, header):
    columns = read_columns(path, 2 + 2 * len(design.stages))
    t = columns[0] * 1e12
    waves = columns[1:]
    rising = edge == "rise"
    level = 0.5 * vdd
    if abs(header.input_rise - 0.5) > 1e-9 or abs(header.delay_rise - 0.5) > 1e-9 or \
            abs(header.input_fall - 0.5) > 1e-9 or abs(header.delay_fall - 0.5) > 1e-9:
        raise PathError("the path deck is measured at 50%, and the Liberty's thresholds are not")
    start = measure.crossing(t, waves[0], level, rising)
    times, slews = [], []
    current = rising
    for index in range(len(design.stages)):
        pin, output = waves[1 + 2 * index], waves[2 + 2 * index]
        times.append(measure.crossing(t, pin, level, current, after=0.0))
        low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
        if current:
            first = measure.crossing(t, pin, low, True, after=0.0)
            second = measure.crossing(t, pin, high, True, after=first)
        else:
            first = measure.crossing(t, pin, header.slew_upper_fall * vdd, False, after=0.0)
            second = measure.crossing(t, pin, header.slew_lower_fall * vdd, False, after=first)
        slews.append((second - first) / header.slew_derate)
        current = not current
        times.append(measure.crossing(t, output, level, current, after=0.0))
    times.append(measure.crossing(t, waves[-1], level, current, after=0.0))
    cells = tuple(times[2 * k + 1] - times[2 * k] for k in range(len(design.stages)))
    wires = tuple(times[2 * k + 2] - times[2 * k + 1] for k in range(len(design.stages)))
    return Measured(times[-1] - start, cells, wires, tuple(slews))


# OpenSTA's reports

@dataclass(frozen=True)
class PathLine:
    pin: str  # OpenSTA's name, u2/A
    edge: str
    slew: float  # ps
    delay: float
    time: float


REPORT_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def path_lines(log, edge):
    """The pin lines of the report_checks section printed between `path EDGE` and `end path EDGE`, in ps."""
    scale = sta.time_unit(log)
    lines = log.splitlines()
    try:
        start = lines.index(f"path {edge}")
        stop = lines.index(f"end path {edge}", start)
    except ValueError:
        raise PathError(f"no report_checks section for the {edge} edge at in") from None
    found = []
    for line in lines[start + 1:stop]:
        matched = REPORT_LINE.match(line)
        if not matched:
            continue
        try:
            slew, delay, time = (float(value) * scale for value in matched.group(1, 2, 3))
        except ValueError:
            raise PathError(f"garbled report_checks line: {line.strip()}") from None
        found.append(PathLine(matched.group(5), "rise" if matched.group(4) == "^" else "fall", slew, delay, time))
    if "No paths found." in lines[start + 1:stop]:
        raise PathError(f"OpenSTA finds no path for the {edge} edge at in")
    if not found or found[0].pin != "in" or found[-1].pin != "out":
        raise PathError(f"the report_checks section for the {edge} edge at in does not run from in to out")
    return {line.pin: line for line in found}


def at_pin(lines, pin, edge, wanted):
    """The report_checks line of a pin on the path for an edge at in, which must carry the edge `wanted`."""
    if pin not in lines:
        raise PathError(f"OpenSTA's {edge} path at in does not pass {pin}")
    if lines[pin].edge != wanted:
        raise PathError(f"OpenSTA's {edge} path at in is {lines[pin].edge} at {pin}, where the deck is {wanted}")
    return lines[pin]


@dataclass(frozen=True)
class Annotation:
    annotated: int
    total: int
    unannotated: tuple  # the arcs listed as unannotated


def annotation(log):
    """The net arcs of report_annotated_delay -net -report_unannotated, printed between annotation markers."""
    lines = log.splitlines()
    try:
        start = lines.index("annotation")
        stop = lines.index("end annotation", start)
    except ValueError:
        raise PathError("no report_annotated_delay section") from None
    section = lines[start + 1:stop]
    counts = None
    for line in section:
        words = line.split()
        if words[:3] == ["internal", "net", "arcs"] and len(words) == 6:
            try:
                counts = int(words[3]), int(words[4]), int(words[5])
            except ValueError:
                raise PathError(f"garbled report_annotated_delay line: {line.strip()}") from None
    if counts is None:
        raise PathError("report_annotated_delay gives no count of internal net arcs")
    total, annotated, unannotated = counts
    if annotated + unannotated != total:
        raise PathError(f"report_annotated_delay counts {annotated} and {unannotated} of {total} net arcs")
    listed = []
    for index, line in enumerate(section):
        if line.strip().startswith("Unannotated Arcs"):
            listed = [text.strip() for text in section[index + 1:] if text.strip() and not text.startswith("-")]
    if len(listed) != unannotated:
        raise PathError(f"report_annotated_delay lists {len(listed)} unannotated arcs, and counts {unannotated}")
    return Annotation(annotated, total, tuple(listed))


# figures

@dataclass(frozen=True)
class Figure:
    """One gated figure of a path: OpenSTA's value beside the reference deck's, in ps."""

    path: str
    corner: tuple
    edge: str  # at the port in
    kind: str  # path delay or wire delay
    where: str  # the path, or the stage and its pins
    reference: float
    timed: float

    @property
    def error(self):
        return self.timed - self.reference

    @property
    def allowed(self):
        if self.kind == "path delay":
            return PATH_PCT / 100 * abs(self.reference)
        return allowed_error(self.reference)

    @property
    def ratio(self):
        ratio = abs(self.error) / self.allowed if self.allowed > 0 else math.inf
        return ratio if math.isfinite(ratio) else math.inf

    @property
    def passed(self):
        return self.ratio <= 1.0

    def place(self):
        return f"path {self.path}, rho {self.corner[0]:g}, kappa {self.corner[1]:g}, {self.edge} at in, {self.where}"

    def line(self):
        source = "OpenSTA" if self.kind == "path delay" else "SDF"
        return (f"MISS {self.kind}: {self.place()}: {source} {self.timed:.4f} ps against {self.reference:.4f} ps "
                f"in the reference deck, {self.ratio:.3g} of the bound")


@dataclass(frozen=True)
class Problem:
    """A gate that is not a delay: an arc left unannotated or a warning in OpenSTA's log."""

    path: str
    corner: tuple
    kind: str  # annotation or warning
    what: str

    def line(self):
        return f"MISS {self.kind}: path {self.path}, rho {self.corner[0]:g}, kappa {self.corner[1]:g}: {self.what}"


@dataclass(frozen=True)
class Failure:
    """Figures that could not be had; corner None stands for every corner and edge None for both."""

    path: str
    corner: object
    edge: object
    what: str

    def line(self):
        parts = [f"path {self.path}", "every corner" if self.corner is None else
                 f"rho {self.corner[0]:g}, kappa {self.corner[1]:g}"]
        if self.edge:
            parts.append(f"{self.edge} at in")
        return f"FAILED {', '.join(parts)}: {self.what}"


@dataclass(frozen=True)
class StageRow:
    """One stage of one path, corner and edge, from both sides, in ps."""

    label: str
    output_edge: str
    slew: float  # OpenSTA's at the stage's input
    deck_slew: float
    cell: float  # OpenSTA's cell delay
    deck_cell: float
    wire: float  # the SDF value on the path's sink
    deck_wire: float


@dataclass(frozen=True)
class Row:
    path: str
    corner: tuple
    edge: str
    timed: float  # OpenSTA's path delay
    reference: float
    stages: tuple


# runs

@dataclass(frozen=True)
class Bench:
    corner_name: str
    header: object  # kit.Header
    vdd: float
    lib: Path
    models: Path
    cells: Path  # the wrapped cell netlists
    folder: Path
    slew: float  # ps at in
    time_ps: float  # ps per Liberty time unit


@dataclass
class Work:
    """What one path and corner needs and finds."""

    design: PathDesign
    point: tuple
    folder: Path
    models: dict  # net -> CornerModel
    spef_text: str  # the reduced nets, written before the first run
    spef: Path = None
    slews: dict = field(default_factory=dict)  # (edge at in, stage index) -> ps at the stage's input
    decks: dict = field(default_factory=dict)  # edge -> OpenSTA's deck text
    measured: dict = field(default_factory=dict)  # edge -> Measured
    stage_runs: dict = field(default_factory=dict)  # (stage index, edge at in) -> {edge: StageFigures}
    sdf: Path = None
    log: str = ""
    failures: list = field(default_factory=list)


def corner_folder(folder, design, point):
    return folder / design.name / f"rho{point[0]:g}_kappa{point[1]:g}"


def spef_session(work, bench):
    """OpenSTA on the reduced nets: both decks and the slews at each stage's input."""
    # decks of an earlier run in the same folder must not stand in for ones this run failed to write
    for edge in EDGES:
        for suffix in ("sp", "subckt"):
            (work.folder / "sta" / f"{edge}.sp_1.{suffix}").unlink(missing_ok=True)
    log = sta.run("path_spice.tcl", work.folder / "sta", liberty=bench.lib, netlist=work.design.netlist,
                  top=work.design.name, spef=work.spef, slew=f"{bench.slew / bench.time_ps:.9g}", cells=bench.cells)
    for edge in EDGES:
        lines = path_lines(log, edge)
        for item, before in zip(work.design.stages, [edge] + output_edges(work.design, edge)[:-1]):
            pin = at_pin(lines, deck_node(f"{item.instance}:{item.input_pin}"), edge, before)
            work.slews[edge, item.index] = pin.slew
        deck = work.folder / "sta" / f"{edge}.sp_1.sp"
        if not deck.is_file():
            raise PathError(f"write_path_spice wrote no {deck}")
        work.decks[edge] = deck.read_text()


def deck_run(work, edge, bench):
    what = f"path {work.design.name} at rho {work.point[0]:g}, kappa {work.point[1]:g}, {edge} at in"
    deck = reference_deck(work.decks[edge], work.design, work.point, bench.models, what)
    # the run folder sits beside OpenSTA's, whose deck includes its subcircuit file by a relative name
    subckt = work.folder / "sta" / f"{edge}.sp_1.subckt"
    text = deck.text.replace(f'.include "{edge}.sp_1.subckt"', f'.include "{subckt}"')
    run = Run(work.folder / f"deck_{edge}", text, ["path.txt"])
    execute(run)
    stage.readback_values(run.folder, deck.wanted, what)
    try:
        return measure_deck(run.folder / "path.txt", work.design, edge, bench.vdd, bench.header)
    except measure.MeasureError as error:
        raise PathError(f"{what}: a crossing is not found: {error}") from None


def stage_run(work, item, edge, bench):
    """The stage at the slew OpenSTA gives its input for an edge at in, in a folder of that edge's."""
    figures = stage.rom_run([work.models[item.net.name]], item.cell, work.slews[edge, item.index], bench.corner_name,
                            work.folder / f"stages_{edge}", header=bench.models)
    return {figure.edge: figure for figure in figures}


def path_sdf(work, bench, command):
    """One SDF for the path and corner: each net's rise values come from the stage run at the slew of the edge
    at in that makes its driver rise, and its fall values from the other edge's."""
    entries, notes = [], []
    outputs = {edge: output_edges(work.design, edge) for edge in EDGES}
    for item in work.design.stages:
        by_edge = {}
        for edge in EDGES:
            output = outputs[edge][item.index - 1]
            by_edge[output] = (work.slews[edge, item.index], work.stage_runs[item.index, edge][output])
        for position, pin in enumerate(item.net.sinks):
            rise, fall = (by_edge[edge][1].sinks[position] for edge in EDGES)
            if rise.sink != pin.node or fall.sink != pin.node:
                raise PathError(f"{item.label}: the stage run's sink {rise.sink} is not {pin.node}")
            entries.append(sdf.Interconnect(item.net.driver.node, pin.node, rise.wire_delay, fall.wire_delay))
        notes.append((item.net.name, item.cell.name, by_edge["rise"][0], by_edge["fall"][0]))
    path = work.folder / f"{work.design.name}.sdf"
    return sdf.write(path, work.design.name, entries, library_corner=bench.corner_name, corner=work.point,
                     command=command, stages=notes)


def timing_session(work, bench):
    stages = [word for item in work.design.stages for word in (item.instance, item.input_pin, item.cell.output)]
    work.log = sta.run("path_timing.tcl", work.folder / "timing", keep_warnings=True, liberty=bench.lib,
                       netlist=work.design.netlist, top=work.design.name, spef=work.spef, sdf=work.sdf,
                       slew=f"{bench.slew / bench.time_ps:.9g}", stages=stages)


def compare(work, bench):
    """The rows, figures and problems of one path and corner from both sides."""
    design, point = work.design, work.point
    rows, figures, problems = [], [], []
    for warning in sta.warnings(work.log):
        problems.append(Problem(design.name, point, "warning", f"OpenSTA says: {warning}"))
    found = annotation(work.log)
    expected = sum(len(item.net.sinks) for item in design.stages)
    if found.unannotated or found.annotated != expected:
        listed = "; ".join(found.unannotated) or "none listed"
        problems.append(Problem(design.name, point, "annotation",
                                f"{found.annotated} of the path's {expected} wire arcs annotated from the SDF "
                                f"(unannotated: {listed})"))
    delays = sta.driver_delays(work.log)
    for edge in EDGES:
        if edge not in work.measured:
            continue
        lines = path_lines(work.log, edge)
        measured = work.measured[edge]
        outputs = output_edges(design, edge)
        end = at_pin(lines, deck_node(design.end), edge, outputs[-1])
        figures.append(Figure(design.name, point, edge, "path delay", f"in to {deck_node(design.end)}",
                              measured.path, end.time))
        stages = []
        for item, output, before in zip(design.stages, outputs, [edge] + outputs[:-1]):
            pin = at_pin(lines, deck_node(f"{item.instance}:{item.input_pin}"), edge, before)
            driver = at_pin(lines, deck_node(f"{item.instance}:{item.cell.output}"), edge, output)
            sink = at_pin(lines, deck_node(item.sink), edge, output)
            dcalc = delays[item.instance, output].delay
            if abs(dcalc - driver.delay) > 1e-3:
                raise PathError(f"{item.label}: report_dcalc gives {dcalc:.4f} ps and report_checks "
                                f"{driver.delay:.4f} ps for the {output} edge")
            if abs(pin.slew - work.slews[edge, item.index]) > 1e-3:
                raise PathError(f"{item.label}: OpenSTA's slew at its input is {pin.slew:.4f} ps with the SDF and "
                                f"{work.slews[edge, item.index]:.4f} ps without it")
            position = item.index - 1
            figures.append(Figure(design.name, point, edge, "wire delay",
                                  f"{item.label}, {deck_node(item.net.driver.node)} to {deck_node(item.sink)} "
                                  f"{output}", measured.wires[position], sink.delay))
            stages.append(StageRow(item.label, output, pin.slew, measured.slews[position], driver.delay,
                                   measured.cells[position], sink.delay, measured.wires[position]))
        rows.append(Row(design.name, point, edge, end.time, measured.path, tuple(stages)))
    return rows, figures, problems


@dataclass
class Outcome:
    corner_name: str
    designs: dict  # name -> PathDesign
    roms: dict  # (path, net) -> ReducedModel
    works: list = field(default_factory=list)  # Work of each path and corner
    rows: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def misses(self):
        return [figure for figure in self.figures if not figure.passed]

    @property
    def passed(self):
        return bool(self.figures) and not self.misses and not self.problems and not self.failures


def pool_run(tasks, jobs, progress):
    """Run (key, function, arguments) tasks on threads; each result is the value or the ArwireError raised."""
    results = {}
    with processes.pool(jobs or cores()) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for future in as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except (ArwireError, OSError) as error:
                results[key] = error
            if progress:
                progress.done(" ".join(str(part) for part in key))
    return results


def run(sample, path_folder, lib, folder, command, jobs=None, progress=None, limits=True):
    """Run the check on a Sample; returns an Outcome. Inputs are refused before the first ngspice run.

    Without `limits` a stage past its driver's max_capacitance is timed all the same, which only the test that
    measures such a path uses.
    """
    points = check_corners(sample.corners)
    slew = stage.check_slew(sample.slew)
    if sample.method not in reduce.DEFAULTS:
        raise PathError(f"method {sample.method!r} is not 2 or 3")
    if not sample.paths:
        raise PathError("no path to check")
    if len(set(sample.paths)) != len(sample.paths):
        raise PathError("a path is asked for twice")
    lib = Path(lib).resolve()
    corner_name = kit.liberty_corner(lib)
    header = kit.read_header(corner_name, lib)
    designs = {name: read_path(path_folder, name, lib) for name in sample.paths}
    if limits:
        drivers = {item.cell for design in designs.values() for item in design.stages}
        found = max_capacitances(lib, sorted(drivers, key=lambda cell: cell.name))
        for design in designs.values():
            check_limits(design, points, found)
    # an earlier report must not sit beside runs it does not cover, should this run be stopped
    folder = files.writable_folder(Path(folder).resolve())
    (folder / REPORT).unlink(missing_ok=True)

    # every ROM, corner model and reduced SPEF file before the first run
    outcome = Outcome(corner_name, designs, {})
    works = []
    for name, design in designs.items():
        roms = {}
        for item in design.stages:
            try:
                roms[item.net.name], _ = reduce.build(item.net, sample.method, loads=design.loads[item.net.name])
            except ArwireError as error:
                raise PathError(f"path {name}: the ROM of net {item.net.name} cannot be built: {error}") from None
            outcome.roms[name, item.net.name] = roms[item.net.name]
        for point in points:
            models = {net: corners.of_rom(rom, *point) for net, rom in roms.items()}
            nets = [spef.reduced_net(models[item.net.name], item.net) for item in design.stages]
            text = spef.dumps(nets, name, comment=[f"written by {command}", f"path {name}: the pi model of each net "
                                                   f"at rho {point[0]:g}, kappa {point[1]:g}"], pin_caps=True)
            spef.read_back(text, nets, f"path {name} at rho {point[0]:g}, kappa {point[1]:g}")
            works.append(Work(design, point, corner_folder(folder, design, point), models, text))

    outcome.works = works
    folder.mkdir(parents=True, exist_ok=True)
    cells = {item.cell for design in designs.values() for item in design.stages}
    cells |= {find_cell("nand2_1")}
    bench = Bench(corner_name, header, kit.corner(corner_name).vdd, lib,
                  kit.write_model_header(corner_name, folder / "models"),
                  wrapped_cells(sorted(cells, key=lambda cell: cell.name), folder / "cells_for_opensta.spice"),
                  folder, slew, header.time_unit_ns * 1000.0)
    for work in works:
        work.folder.mkdir(parents=True, exist_ok=True)
        work.spef = work.folder / f"{work.design.name}.reduced.spef"
        work.spef.write_text(work.spef_text)

    def key(work, *rest):
        return (work.design.name, f"rho{work.point[0]:g}", f"kappa{work.point[1]:g}", *rest)

    def failed(work, edge, what, error):
        outcome.failures.append(Failure(work.design.name, work.point, edge, f"{what}: {error}"))

    if progress:
        progress.start(sum(4 + 2 * len(work.design.stages) for work in works))
    # OpenSTA's decks and slews
    done = pool_run([(key(work, "write_path_spice"), spef_session, (work, bench)) for work in works], jobs, progress)
    ready = []
    for work in works:
        result = done[key(work, "write_path_spice")]
        if isinstance(result, Exception):
            failed(work, None, "OpenSTA's session on the reduced nets failed", result)
        else:
            ready.append(work)

    # the reference decks first, as the longest, then the stage runs
    tasks = [(key(work, "deck", edge), deck_run, (work, edge, bench)) for work in ready for edge in EDGES]
    # a stage runs at the slew OpenSTA gives its input on each edge at in
    tasks += [(key(work, "stage", item.index, edge), stage_run, (work, item, edge, bench))
              for work in ready for item in work.design.stages for edge in EDGES]
    done = pool_run(tasks, jobs, progress)
    timed = []
    for work in ready:
        for edge in EDGES:
            result = done[key(work, "deck", edge)]
            if isinstance(result, Exception):
                failed(work, edge, "the reference deck failed", result)
            else:
                work.measured[edge] = result
        broken = False
        for item in work.design.stages:
            for edge in EDGES:
                result = done[key(work, "stage", item.index, edge)]
                if isinstance(result, Exception):
                    failed(work, edge, f"the stage run of {item.label} failed", result)
                    broken = True
                else:
                    work.stage_runs[item.index, edge] = result
        if broken:
            continue
        try:
            work.sdf = path_sdf(work, bench, command)
        except (sdf.SdfError, PathError) as error:
            failed(work, None, "the SDF file fails", error)
            continue
        timed.append(work)

    # OpenSTA with the SDF
    done = pool_run([(key(work, "timing"), timing_session, (work, bench)) for work in timed], jobs, progress)
    if progress:
        progress.close()
    for work in timed:
        result = done[key(work, "timing")]
        if isinstance(result, Exception):
            failed(work, None, "OpenSTA's session with the SDF failed", result)
            continue
        try:
            rows, figures, problems = compare(work, bench)
        except (PathError, sta.StaError) as error:
            failed(work, None, "OpenSTA's reports fail", error)
            continue
        outcome.rows += rows
        outcome.figures += figures
        outcome.problems += problems
    return outcome


# report

def report(outcome, sample, lib):
    corners_text = "; ".join(f"({rho:g}, {kappa:g})" for rho, kappa in sample.corners)
    lines = [f"check paths: {len(outcome.designs)} paths, Method {sample.method}, {sample.slew:g} ps at in, both "
             f"edges at in, corners {corners_text}, {outcome.corner_name} ({lib}); the path delay within "
             f"{PATH_PCT:g}% of the reference deck's, each wire delay within {ERROR_PCT:g}% or {ERROR_PS:g} ps, every "
             "wire arc annotated and no warning from OpenSTA"]
    for name, design in outcome.designs.items():
        own = [figure for figure in outcome.figures if figure.path == name]
        orders = ", ".join(f"{item.net.name} " + ("kept whole" if outcome.roms[name, item.net.name].unreduced else
                                                 f"order {outcome.roms[name, item.net.name].order}")
                           for item in design.stages)
        lines.append(f"path {name}: {len(design.stages)} stages ({design.describe()}), {design.units}; {orders}")
        for row in (row for row in outcome.rows if row.path == name):
            share = sum(item.deck_wire for item in row.stages) / row.reference
            error = 100 * (row.timed - row.reference) / row.reference
            lines.append(f"  rho {row.corner[0]:g}, kappa {row.corner[1]:g}, {row.edge} at in: path {row.timed:.2f} ps "
                         f"OpenSTA, {row.reference:.2f} ps deck ({error:+.2f}%); wires {100 * share:.1f}% of the path")
            for item in row.stages:
                lines.append(f"    {item.label} {item.output_edge}: cell {item.cell:.2f} / {item.deck_cell:.2f} ps, "
                             f"wire {item.wire:.3f} / {item.deck_wire:.3f} ps, input slew {item.slew:.2f} / "
                             f"{item.deck_slew:.2f} ps (OpenSTA / deck)")
        shares = [sum(item.deck_wire for item in row.stages) / row.reference for row in outcome.rows if row.path == name]
        if shares:
            lines.append(f"  wires {100 * min(shares):.1f}% to {100 * max(shares):.1f}% of the path delay in the deck")
        if own:
            for kind in ("path delay", "wire delay"):
                found = [figure for figure in own if figure.kind == kind]
                if found:
                    top = worst(found)
                    lines.append(f"  worst {kind}: {top.ratio:.3g} of the bound at rho {top.corner[0]:g}, kappa "
                                 f"{top.corner[1]:g}, {top.edge} at in, {top.where}")
    lines += [figure.line() for figure in outcome.misses]
    lines += [problem.line() for problem in outcome.problems]
    lines += [failure.line() for failure in outcome.failures]
    misses, failures = len(outcome.misses) + len(outcome.problems), len(outcome.failures)
    text = (f"{len(outcome.figures)} figures on {len(outcome.designs)} paths, {misses} "
            f"miss{'es' if misses != 1 else ''}, {failures} failed")
    if outcome.figures:
        top = worst(outcome.figures)
        text += f"; worst {top.ratio:.3g} of the bound ({top.kind}, {top.place()})"
    lines.append(f"{'pass' if outcome.passed else 'FAIL'}: {text}")
    return lines


# second check

def stage_sum(design, point, edge, measured, corner_name, folder, header=None):
    """The path delay as the sum of each stage's delay from our own stage run on the full reference net, every
    stage at the input slew the reference deck shows at its input, with the sinks' Liberty pin capacitances as
    loads. It stands beside the deck's path delay for an edge at in, in ps."""
    total = 0.0
    for item, output, slew in zip(design.stages, output_edges(design, edge), measured.slews):
        figures = stage.net_run(item.reference.path, item.net, design.loads[item.net.name], point[0], point[1],
                                item.cell, slew, corner_name, Path(folder) / f"stage{item.index}_{edge}", header)
        total += {figure.edge: figure for figure in figures}[output].sink(item.sink).stage_delay
    return total
