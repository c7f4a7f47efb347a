"""Flat Verilog netlists of our cells around RC nets, for OpenSTA to read with the nets' SPEF and SDF.

Every net gets a driver fed from the input port `in` and one load cell per sink, with each side input
tied so that the arc used is sensitised. Instance and pin names come from the net's own pin names
(`inst:pin`), so the SPEF of the net reads against the netlist, and each net that a coupling names
becomes an input port. A name that is not a plain Verilog identifier, such as the hierarchical
`_119_/_166_` of a flattened design, is written as an escaped identifier.
"""

import re

from ..cells import cells
from ..errors import ArwireError

INPUT = "in"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


class NetlistError(ArwireError):
    pass


def name(text, what):
    if not isinstance(text, str) or not IDENTIFIER.fullmatch(text) or text in KEYWORDS:
        raise NetlistError(f"{what} {text!r} is not a plain Verilog name")
    return text


def identifier(text, what):
    """The Verilog form of a SPEF name: as it is when plain, else escaped (a backslash before, a blank after).

    A character that SPEF escapes (d\\[3\\], a scalar net named d[3]) is taken as itself, since inside a
    Verilog escaped identifier every character stands for itself.
    """
    if not isinstance(text, str) or not text or \
            any(not (character.isascii() and character.isprintable()) or character.isspace() for character in text):
        raise NetlistError(f"{what} {text!r} cannot be written as a Verilog name")
    if IDENTIFIER.fullmatch(text) and text not in KEYWORDS:
        return text
    return "\\" + re.sub(r"\\(.)", r"\1", text) + " "


def find_cell(cell):
    try:
        return cells.cell(cell)
    except cells.CellError as error:
        raise NetlistError(str(error)) from None


def side_ties(cell, related):
    """Pin connections that hold a cell's other inputs at the first side state sensitising `related`."""
    for arc in cell.arcs():
        if arc.related == related:
            return [f".{pin}(1'b{value})" for pin, value in arc.states[0]]
    raise NetlistError(f"{cell.name}: no arc from input {related}")


def split_pin(node, net, what):
    instance, delimiter, pin = node.rpartition(":")
    if not delimiter or not instance:
        raise NetlistError(f"net {net.name}: {what} {node} is not an instance pin (inst:pin)")
    identifier(instance, f"net {net.name}: {what} instance")
    return instance, pin


def stages(design, items):
    """Verilog text of module `design` for several nets.

    `items` is a list of (net, driver cell, load cell, load pin). The driver's first input is on `in`
    and its output pin must be the one the net names. Each sink `inst:pin` is a load cell with
    `load pin` on the net, or with its own pin when the load pin is None, and each load's output is its
    own output port `<inst>_<pin>`.
    """
    design = name(design, "design")
    items = list(items)
    if not items:
        raise NetlistError("no nets to put into a netlist")

    inputs, outputs, wires, instances = [INPUT], [], [], []
    used = {INPUT: "the input port"}

    def claim(text, what):
        if text in used:
            raise NetlistError(f"{what} is also {used[text]}")
        used[text] = what

    # nets and their cells
    for item in items:
        try:
            net, driver_name, load_name, load_pin = item
        except (TypeError, ValueError):
            raise NetlistError(f"item {item!r} is not (net, driver cell, load cell, load pin)") from None
        driver, load = find_cell(driver_name), find_cell(load_name)
        wire = identifier(net.name, "net")
        claim(net.name, f"net {net.name}")
        wires.append(net.name)
        if load_pin is not None and load_pin not in load.inputs:
            raise NetlistError(f"{load.name} has no input {load_pin}; its inputs are {', '.join(load.inputs)}")

        source = net.driver
        if source.port:
            raise NetlistError(f"net {net.name}: driven by port {source.node}, not by a cell")
        instance, pin = split_pin(source.node, net, "driver")
        if pin != driver.output:
            raise NetlistError(f"net {net.name}: driver pin {source.node} is not {driver.name}'s output "
                               f"{driver.output}")
        first = driver.inputs[0]
        ties = side_ties(driver, first)
        claim(instance, f"instance {instance}")
        instances.append(f"  {driver.name} {identifier(instance, 'instance')} "
                         f"({', '.join([f'.{first}({INPUT})', *ties])}, .{driver.output}({wire}));")

        for sink in net.sinks:
            if sink.port:
                raise NetlistError(f"net {net.name}: sink {sink.node} is a port, not a load cell's pin")
            instance, pin = split_pin(sink.node, net, "sink")
            claim(instance, f"instance {instance}")
            if load_pin is None and pin not in load.inputs:
                raise NetlistError(f"net {net.name}: sink {sink.node} is pin {pin}, which is no input of "
                                   f"{load.name}; its inputs are {', '.join(load.inputs)}")
            if load_pin is not None and pin != load_pin:
                raise NetlistError(f"net {net.name}: sink {sink.node} is pin {pin}, but the load is "
                                   f"{load.name}'s {load_pin}")
            output = f"{instance}_{load.output}"
            port = identifier(output, "output port")
            claim(output, f"output port {output}")
            outputs.append(output)
            ties = side_ties(load, pin)
            instances.append(f"  {load.name} {identifier(instance, 'instance')} "
                             f"({', '.join([f'.{pin}({wire})', *ties])}, .{load.output}({port}));")

    # aggressors not driven here
    for item in items:
        net = item[0]
        for other in net.aggressors:
            if other in wires or other in inputs:
                continue
            identifier(other, f"net {net.name}: aggressor")
            claim(other, f"aggressor {other}")
            inputs.append(other)

    ports = {port: identifier(port, "port") for port in inputs + outputs}
    lines = [f"module {design} ({', '.join(ports.values())});"]
    lines += [f"  input {ports[port]};" for port in inputs]
    lines += [f"  output {ports[port]};" for port in outputs]
    lines += [f"  wire {identifier(wire, 'net')};" for wire in wires]
    lines += ["", *instances, "endmodule"]
    return "\n".join(lines) + "\n"


def stage(design, net, driver_cell, load_cell, load_pin="A"):
    """Verilog text of module `design` for one net; see `stages`."""
    return stages(design, [(net, driver_cell, load_cell, load_pin)])
