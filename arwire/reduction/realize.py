"""A corner model as an ngspice subcircuit that a transistor-level driver can drive.

The driver pin sees the driving-point admittance in Foster form: a series R and C to ground for each pole
and the direct capacitance. Each sink is a voltage source that follows the driver pin through the sink's
own transfer, d0 V(drv) plus one first-order state for each pole. Every state is scaled to a DC gain of 1,
so its node swings like the driver pin and ngspice's voltage tolerances suit it.
"""

import math
import re

from .corner import CornerError

STATE_CAPACITANCE = 1e-12  # F, so a state's conductance in S equals its pole in 1/ps


def element(value, what):
    if not (math.isfinite(value) and value > 0):
        raise CornerError(f"{what} is {value:.6g}, not positive and finite")
    return f"{value:.12g}"


def subckt_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net) + "_corner"


def subckt(model, command="", name=None):
    """The text of a .subckt with ports drv, ld1, ld2, ... in the model's sink order."""
    name = name or subckt_name(model.net)
    foster = model.foster()
    ports = ["drv"] + [f"ld{index}" for index in range(1, len(model.sinks) + 1)]
    series = "exact 1/rho" if model.exact else "truncated 1/rho series"
    kind = f"full net of {model.order} unknowns, not reduced" if model.unreduced else \
        f"ROM of order {model.order} from {model.size} unknowns"
    lines = [
        f"* corner model of net {model.net} at rho {model.corner[0]:g}, kappa {model.corner[1]:g} ({kind}, {series})",
    ]
    if command:
        lines.append(f"* written by {command}")
    lines += [
        "* ports: drv (" + model.driver + "), "
        + ", ".join(f"{port} ({sink})" for port, sink in zip(ports[1:], model.sinks)),
        f".subckt {name} {' '.join(ports)}",
        "",
        "* driving-point admittance",
    ]
    for index, branch in enumerate(foster.branches, 1):
        lines.append(f"Rf{index} drv f{index} {element(branch.r * 1e3, f'{model.name()}: Foster R{index} in ohm')}")
        lines.append(f"Cf{index} f{index} 0 {element(branch.c * 1e-15, f'{model.name()}: Foster C{index} in F')}")
    if foster.direct:
        lines.append(f"Cd drv 0 {element(foster.direct * 1e-15, f'{model.name()}: the direct capacitance in F')}")

    # one state per pole, x' = |p| (V(drv) - x) with time in ps
    lines += ["", "* states of the sink transfers"]
    for index, pole in enumerate(model.poles, 1):
        rate = element(-pole, f"{model.name()}: the rate of pole {index} in 1/ps")
        lines.append(f"Gx{index} 0 x{index} drv 0 {rate}")
        lines.append(f"Rx{index} x{index} 0 {element(1.0 / -pole, f'{model.name()}: state resistor {index} in ohm')}")
        lines.append(f"Cx{index} x{index} 0 {STATE_CAPACITANCE:g}")

    lines += ["", "* sinks"]
    for port, d0, residues in zip(ports[1:], model.d0, model.residues):
        weights = [(d0, "drv")] + [(residue / -pole, f"x{index}")
                                   for index, (residue, pole) in enumerate(zip(residues, model.poles), 1)]
        if not all(math.isfinite(weight) for weight, _ in weights):
            raise CornerError(f"{model.name()}: the transfer to {port} has a weight that is not finite")
        lines.append(f"B{port} {port} 0 v = {weights[0][0]:.15g}*v(drv)")
        lines += [f"+ {'-' if weight < 0 else '+'} {abs(weight):.15g}*v({node})" for weight, node in weights[1:]]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
