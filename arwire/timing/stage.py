"""One stage in ngspice: a driving cell's transistor netlist on a net, for SDF wire delays and sink slews.

`rom_run` puts one driver per corner into a single deck, every driver fed by the same input source and
each driving its own realised corner model. `net_run` drives the full reference net at one corner with the
same driver, for second checks. One transient gives a rising and a falling input edge, and the waveforms
are measured in Python with the Liberty header's thresholds.
"""

import dataclasses
import hashlib
import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import characterize, measure
from ..cells.cells import Cell, instance, state_label
from ..cells.characterize import farads, nodes, seconds, side_sources
from ..cells.run import RunError, Run, execute, read_columns, render
from ..errors import ArwireError
from ..reduction import realize
from ..reduction.corner import CornerModel

OUTPUT = "stage.txt"


class StageError(ArwireError):
    pass


@dataclass(frozen=True)
class SinkFigures:
    sink: str
    wire_delay: float  # ps, driver pin to sink
    slew: float  # ps
    stage_delay: float  # ps, driver input to sink


@dataclass(frozen=True)
class StageFigures:
    corner: tuple  # (rho, kappa)
    edge: str  # rise or fall, at the driver pin
    driver_delay: float  # ps
    driver_slew: float  # ps
    sinks: tuple

    def sink(self, name):
        for figures in self.sinks:
            if figures.sink == name:
                return figures
        raise StageError(f"no sink {name} at rho {self.corner[0]:g}, kappa {self.corner[1]:g}")


@dataclass(frozen=True)
class Stage:
    """One driver and its net in a deck, on nodes drv_k and ldJ_k."""
    index: int
    corner: tuple
    sinks: tuple
    label: str

    @property
    def driver_node(self):
        return f"drv_{self.index}"

    @property
    def sink_nodes(self):
        return [f"ld{j}_{self.index}" for j in range(1, len(self.sinks) + 1)]


# checks

def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_slew(slew):
    if not (real(slew) and slew > 0):
        raise StageError(f"an input slew of {slew!r} ps is not a positive number")
    return float(slew)


def check_driver(driver):
    if not isinstance(driver, Cell):
        raise StageError(f"the driver must be a cell, not {driver!r}")
    arcs = driver.arcs()
    if not arcs:
        raise StageError(f"{driver.name}: no arc to drive through")
    arc = arcs[0]
    if arc.sense == "non_unate":
        raise StageError(f"{driver.name}: non-unate arc {arc.related} to {arc.output} is not built")
    return arc, arc.states[0]


def check_models(models):
    if isinstance(models, CornerModel) or not isinstance(models, (list, tuple)):
        raise StageError(f"the models must come as a list, not {type(models).__name__}")
    if not models:
        raise StageError("no corner model to run")
    first = models[0]
    for model in models:
        if not isinstance(model, CornerModel):
            raise StageError(f"{model!r} is not a corner model")
        if model.net != first.net or tuple(model.sinks) != tuple(first.sinks):
            raise StageError(f"one deck holds one net, and the models are of net {first.net} and net {model.net}"
                             if model.net != first.net else
                             f"the models of net {first.net} differ in their sinks")
    return models


# deck

def window(header, slew, time_constant, capacitance):
    """The input ramps of `characterize.timing`, with a settling window from the net's own bounds."""
    times = characterize.timing(header, slew, 0.0)
    settle = characterize.SETTLE_FLOOR_PS + characterize.SETTLE_TAUS * max(
        time_constant, characterize.SETTLE_KOHM * (capacitance + characterize.SELF_LOAD_FF))
    span = max(times.rise_ramp, times.fall_ramp) + settle
    return dataclasses.replace(times, width=span, window=span)


def rom_window(header, slew, models):
    """The window of the slowest time constant and the largest y1 among the models."""
    slowest = max((1.0 / float(min(abs(model.poles))) for model in models if len(model.poles)), default=0.0)
    return window(header, slew, slowest, max(float(model.admittance[0]) for model in models))


def folder_name(kind, net, driver, slew, corner_name, corners, deck):
    tag = f"rho{corners[0][0]:g}_kappa{corners[0][1]:g}" if len(corners) == 1 else f"{len(corners)}corners"
    digest = hashlib.sha1(deck.encode()).hexdigest()[:8]
    name = f"{kind}_{net}_{driver.short}_{slew:g}ps_{corner_name}_{tag}_{digest}"
    return re.sub(r"[^A-Za-z0-9_.-]", "_", name)


def deck(driver, arc, state, slew, corner_name, models_path, times, into, stage_text, stages, readback=""):
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    vectors = ["v(in)"]
    for stage in stages:
        vectors += [f"v({stage.driver_node})"] + [f"v({node})" for node in stage.sink_nodes]
    return render("stage.sp", {
        "cell": driver.name, "related": arc.related, "output": arc.output, "state": state_label(state),
        "into": into, "slew": f"{slew:g}", "corner": corner_name, "models": models_path,
        "netlist": driver.netlist, "vdd": f"{vdd:g}",
        "start": seconds(times.start), "rise_ramp": seconds(times.rise_ramp), "fall_ramp": seconds(times.fall_ramp),
        "width": seconds(times.width), "period": seconds(2 * times.stop), "side": side_sources(state, vdd),
        "stage": stage_text, "step": seconds(times.maximum_step), "stop": seconds(times.stop),
        "maximum_step": seconds(times.maximum_step), "readback": readback, "vectors": " ".join(vectors),
    })


def driver_line(driver, arc, state, stage):
    pins = nodes(arc.related, arc.output, state)
    pins[arc.output] = stage.driver_node
    return instance(driver, pins, name=f"xdrv{stage.index}")


def models_header(corner_name, folder, header):
    if header is not None:
        path = Path(header)
        if not path.is_file():
            raise StageError(f"model header not found: {path}")
        return path.resolve()
    return kit.write_model_header(corner_name, Path(folder).resolve() / "models")


def simulate(run, what):
    try:
        execute(run)
    except RunError as error:
        raise StageError(f"{what}: the run failed: {error}") from None
    return run.folder


# measurement

def measure_stages(path, stages, driver, arc, state, vdd, header, times):
    """Figures of every stage in a written waveform, rise before fall for each."""
    t, vin, *waves = read_columns(path, 1 + sum(1 + len(stage.sinks) for stage in stages))
    t = t * 1e12
    side = dict(state)
    initial = vdd if driver.value({**side, arc.related: 0}) else 0.0
    first_rising = driver.value({**side, arc.related: 1})
    # a sink is a cell input, so its crossing is taken at the input threshold
    sink_header = dataclasses.replace(header, delay_rise=header.input_rise, delay_fall=header.input_fall)
    edges = ((times.start, True, first_rising), (times.second_edge, False, not first_rising))

    result = []
    position = 0
    for stage in stages:
        driver_wave = waves[position]
        sink_waves = waves[position + 1:position + 1 + len(stage.sinks)]
        position += 1 + len(stage.sinks)

        def attempt(what, step, *arguments):
            try:
                return step(*arguments)
            except measure.MeasureError as error:
                raise StageError(f"{stage.label}: {what}: {error}") from None

        named = [(f"driver pin {stage.driver_node}", driver_wave)] + list(zip(stage.sinks, sink_waves))
        for name, wave in named:
            for at, level, when in ((times.start, initial, "before the first edge"),
                                    (times.second_edge, vdd - initial, "before the second edge"),
                                    (times.stop, initial, "at the end")):
                attempt(f"settling of {name} {when}", measure.settled, t, wave, at, level, vdd)

        figures = []
        for start, input_rising, output_rising in edges:
            edge = "rise" if output_rising else "fall"
            driver_delay, driver_slew = attempt(f"driver pin {edge}", measure.edge, t, vin, driver_wave, vdd, start,
                                                input_rising, output_rising, header)
            sinks = []
            for sink, wave in zip(stage.sinks, sink_waves):
                stage_delay, slew = attempt(f"sink {sink} {edge}", measure.edge, t, vin, wave, vdd, start,
                                            input_rising, output_rising, sink_header)
                sinks.append(SinkFigures(sink, stage_delay - driver_delay, slew, stage_delay))
            figures.append(StageFigures(stage.corner, edge, driver_delay, driver_slew, tuple(sinks)))
        result += sorted(figures, key=lambda figure: figure.edge != "rise")
    return result


# runs

def rom_run(models, driver, slew, corner_name, folder, header=None):
    """Drive realised corner models of one net with `driver` at an input slew in ps, all in one deck.

    `header` is a model header already written by `kit.write_model_header` for `corner_name`; without it
    one is written under `folder`, so runs on several threads should pass one written beforehand. Returns a
    StageFigures for each model and driver-pin edge, in the order of the models and rise before fall.
    """
    models = check_models(models)
    slew = check_slew(slew)
    arc, state = check_driver(driver)
    liberty = kit.read_header(corner_name)
    vdd = kit.corner(corner_name).vdd
    net = models[0].net

    stages, parts = [], []
    for index, model in enumerate(models, 1):
        stage = Stage(index, tuple(model.corner), tuple(model.sinks), f"realised model of {model.name()}")
        stages.append(stage)
        ports = " ".join([stage.driver_node] + stage.sink_nodes)
        parts += [realize.subckt(model, name=f"corner{index}"), driver_line(driver, arc, state, stage),
                  f"xcorner{index} {ports} corner{index}", ""]
    times = rom_window(liberty, slew, models)

    models_path = models_header(corner_name, folder, header)
    what = f"realised models of net {net} at {len(models)} corner{'s' if len(models) > 1 else ''}"
    text = deck(driver, arc, state, slew, corner_name, models_path, times, what, "\n".join(parts), stages)
    corners = [stage.corner for stage in stages]
    run = Run(Path(folder).resolve() / folder_name("rom", net, driver, slew, corner_name, corners, text), text,
              [OUTPUT])
    simulate(run, what)
    return measure_stages(run.folder / OUTPUT, stages, driver, arc, state, vdd, liberty, times)


# the full reference net

SCALED = re.compile(r"^\{\s*([-+0-9.eE]+)\s*\*\s*(rho|kappa)\s*\}$")
PORT = re.compile(r"(\w+)\s*\(([^)]*)\)")


@dataclass(frozen=True)
class Reference:
    path: Path
    name: str
    ports: tuple
    resistance: float  # ohm, every resistor in series at rho 1
    capacitance: float  # F, plain capacitors
    coupling: float  # F, capacitors scaled by kappa
    rho_element: tuple  # (name, ohm at rho 1) of the first resistor
    kappa_element: tuple  # (name, F at kappa 1) of the first coupling capacitor, empty without coupling


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StageError(f"{what}: value {text!r} is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise StageError(f"{what}: value {text} is not a number of at least 0")
    return value


def read_reference(path, net):
    """The reference subcircuit's name, ports and element totals, refused unless its ports follow `net`."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"reference not found: {path}")
    lines = path.read_text().splitlines()

    commented = [line for line in lines if line.lower().startswith("* ports:")]
    if len(commented) != 1:
        raise StageError(f"{path}: {len(commented)} ports comment lines, not 1")
    described = PORT.findall(commented[0].split(":", 1)[1])
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise StageError(f"{path}: {len(headers)} .subckt lines, not 1")
    words = lines[headers[0]].split()
    if len(words) < 3:
        raise StageError(f"{path}: garbled .subckt line")
    name, ports = words[1], tuple(words[2:])

    sinks = [pin.node for pin in net.sinks]
    expected = ["drv"] + [f"ld{j}" for j in range(1, len(sinks) + 1)]
    aggressors = ports[len(expected):]
    if list(ports[:len(expected)]) != expected or not all(port.startswith("agg") for port in aggressors):
        raise StageError(f"{path}: ports {' '.join(ports)} are not drv, ld1 to ld{len(sinks)} for net {net.name}'s "
                         f"{len(sinks)} sinks, then aggressors")
    if [port for port, _ in described] != list(ports):
        raise StageError(f"{path}: the ports comment names {' '.join(port for port, _ in described)}, the .subckt "
                         f"line {' '.join(ports)}")
    pins = [pin.strip() for _, pin in described]
    if pins[0] != net.driver.node or pins[1:len(expected)] != sinks:
        raise StageError(f"{path}: its ports are on {', '.join(pins[:len(expected)])}, net {net.name} has driver "
                         f"{net.driver.node} and sinks {', '.join(sinks)}")

    resistance = capacitance = coupling = 0.0
    rho_element = kappa_element = ()
    for line_number, line in enumerate(lines[headers[0] + 1:], headers[0] + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("."):
            continue
        where = f"{path}:{line_number}"
        if len(words) != 4 or words[0][0].upper() not in "RC":
            raise StageError(f"{where}: not a resistor or capacitor of two nodes and a value")
        element, a, b, value = words
        scaled = SCALED.match(value)
        quantity, scale = (number(scaled.group(1), where), scaled.group(2)) if scaled else (number(value, where), "")
        to_aggressor = a in aggressors or b in aggressors
        wanted = "rho" if element[0].upper() == "R" else "kappa" if to_aggressor else ""
        if scale != wanted:
            raise StageError(f"{where}: {element} is scaled by {scale or 'nothing'}, not {wanted or 'nothing'}")
        if scale == "rho":
            resistance += quantity
            rho_element = rho_element or (element, quantity)
        elif scale == "kappa":
            coupling += quantity
            kappa_element = kappa_element or (element, quantity)
        else:
            capacitance += quantity
    else:
        raise StageError(f"{path}: no .ends")
    if not rho_element:
        raise StageError(f"{path}: no resistor scaled by rho")
    return Reference(path.resolve(), name, ports, resistance, capacitance, coupling, rho_element, kappa_element)


def net_loads(net, loads):
    if not isinstance(loads, Mapping):
        raise StageError(f"net {net.name}: loads must map sink pins to fF, not {type(loads).__name__}")
    sinks = {pin.node: pin.load for pin in net.sinks}
    unknown = sorted(set(loads) - set(sinks))
    if unknown:
        raise StageError(f"net {net.name}: loads name {', '.join(unknown)}, which are not sinks")
    result = {}
    for node, own in sinks.items():
        value = loads.get(node, own)
        if not (real(value) and value >= 0):
            raise StageError(f"net {net.name}: the load of {node} is {value!r}, not a number of at least 0 fF")
        result[node] = float(value)
    return result


def readback_values(folder, wanted, what):
    """Refuse a run unless ngspice printed each vector once for each of its values, in order, within its 7
    printed digits. `wanted` pairs each vector with the list of values it must show."""
    texts = [(folder / name).read_text(errors="replace") for name in ("run.log", "stdout.txt")
             if (folder / name).is_file()]
    for vector, values in wanted:
        pattern = rf"^\s*{re.escape(vector)}\s*=\s*(\S+)\s*$"
        found = next((hits for hits in (re.findall(pattern, text, re.M | re.I) for text in texts) if hits), [])
        if len(found) != len(values):
            times = "once" if len(values) == 1 else f"{len(values)} times"
            raise StageError(f"{what}: ngspice printed {vector} {len(found)} times, not {times}")
        for printed, expected in zip(found, values):
            try:
                value = float(printed)
            except ValueError:
                raise StageError(f"{what}: ngspice printed {vector} as {printed}") from None
            if abs(value - expected) > 1e-5 * abs(expected) + 1e-30:
                raise StageError(f"{what}: {vector} is {value:.7g} where rho and kappa give {expected:.7g}")


def reference_window(header, slew, source, loads, rho, kappa):
    """The window of a run of the full reference net at (rho, kappa), with `loads` in fF on its sinks."""
    total = (source.capacitance + kappa * source.coupling) * 1e15 + sum(loads.values())  # fF
    # the slowest time constant of an RC net is below its total resistance times its total capacitance
    return window(header, slew, rho * source.resistance * 1e-3 * total, total)


def reference_stage(source, loads, driver, arc, state, stage):
    """The driver, the reference net as xnet1 with its aggressors grounded, and a capacitor of `loads` fF at each
    sink, on the stage's nodes."""
    grounded = ["0"] * (len(source.ports) - 1 - len(loads))
    lines = [driver_line(driver, arc, state, stage),
             f"xnet1 {' '.join([stage.driver_node] + stage.sink_nodes + grounded)} {source.name}"]
    lines += [f"cload{j} {node} 0 {farads(load)}"
              for j, (node, load) in enumerate(zip(stage.sink_nodes, loads.values()), 1) if load > 0]
    return lines


def readback_vectors(source, instance="xnet1"):
    """The ngspice vectors of the reference's first resistor and first coupling capacitor, each with its value at
    rho and kappa 1."""
    element, value = source.rho_element
    found = [(f"@r.{instance}.{element.lower()}[resistance]", value, "rho")]
    if source.kappa_element:
        element, value = source.kappa_element
        found.append((f"@c.{instance}.{element.lower()}[capacitance]", value, "kappa"))
    return found


def net_run(reference, net, loads, rho, kappa, driver, slew, corner_name, folder, header=None):
    """Drive the full reference net at (rho, kappa) with `driver` at an input slew in ps; aggressors are quiet.

    `loads` maps sink pins to fF (a sink not named keeps its own load from the net). rho and kappa are set by
    a .param line after the reference's include, and one resistor and one coupling capacitor are read back
    from ngspice to confirm it. `header` is as for `rom_run`. Returns the rise and the fall StageFigures.
    """
    slew = check_slew(slew)
    arc, state = check_driver(driver)
    if not (real(rho) and rho > 0):
        raise StageError(f"rho of {rho!r} is not a positive number")
    if not (real(kappa) and kappa >= 0):
        raise StageError(f"kappa of {kappa!r} is not a number of at least 0")
    source = read_reference(reference, net)
    pin_loads = net_loads(net, loads)
    liberty = kit.read_header(corner_name)
    vdd = kit.corner(corner_name).vdd

    label = f"full net {net.name} at rho {rho:g}, kappa {kappa:g}"
    stage = Stage(1, (float(rho), float(kappa)), tuple(pin_loads), label)
    parts = [f'.include "{source.path}"', f".param rho={rho:.12g} kappa={kappa:.12g}",
             *reference_stage(source, pin_loads, driver, arc, state, stage)]
    scale = {"rho": rho, "kappa": kappa}
    wanted = [(vector, [value * scale[name]]) for vector, value, name in readback_vectors(source)]
    times = reference_window(liberty, slew, source, pin_loads, rho, kappa)

    models_path = models_header(corner_name, folder, header)
    text = deck(driver, arc, state, slew, corner_name, models_path, times, label, "\n".join(parts), [stage],
                "print " + " ".join(vector for vector, _ in wanted))
    run = Run(Path(folder).resolve() / folder_name("net", net.name, driver, slew, corner_name, [stage.corner], text),
              text, [OUTPUT])
    simulate(run, label)
    readback_values(run.folder, wanted, label)
    return measure_stages(run.folder / OUTPUT, [stage], driver, arc, state, vdd, liberty, times)
