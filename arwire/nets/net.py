"""One RC net as read from SPEF or written by the case generator, in kOhm and fF.

A net holds its pins, resistors, grounded capacitors and coupling capacitors. A coupling capacitor
names the node at its far end and the net that node belongs to, which is the net itself for a
floating capacitor between two of its own nodes. `check` refuses a net that cannot be driven as the
MNA form needs: one driver, every node reached from it through resistors, every resistor positive.
"""

import math
from collections import defaultdict, deque
from dataclasses import dataclass

from ..errors import ArwireError


class NetError(ArwireError):
    """A refused net; `element` is the pin, resistor or capacitor at fault, or None for the net as a whole."""

    def __init__(self, message, element=None):
        super().__init__(message)
        self.element = element


@dataclass(frozen=True)
class Pin:
    node: str  # the instance and pin joined by the file's delimiter for *I, the port name for *P
    direction: str  # I, O or B, as SPEF writes it
    port: bool = False
    load: float = 0.0  # fF, the pin capacitance a sink adds (SPEF *L)
    cell: str = ""  # the instance's cell (SPEF *D), where the file gives it

    @property
    def drives(self):
        # A port named I is an input of the design, so it drives the net; an instance pin drives when it is an output.
        # A bidirectional pin never drives, so it counts as a sink.
        return self.direction == ("I" if self.port else "O")


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    value: float  # kOhm


@dataclass(frozen=True)
class Capacitor:
    name: str
    node: str
    value: float  # fF


@dataclass(frozen=True)
class Coupling:
    name: str
    node: str  # on this net
    other: str  # the far node
    net: str  # the net of the far node; this net's own name for a floating capacitor
    value: float  # fF


@dataclass(frozen=True)
class Net:
    name: str
    pins: tuple
    resistors: tuple
    capacitors: tuple
    couplings: tuple = ()

    @property
    def driver(self):
        drivers = [pin for pin in self.pins if pin.drives]
        if len(drivers) != 1:
            raise NetError(f"net {self.name}: {len(drivers)} drivers, need exactly one")
        return drivers[0]

    @property
    def sinks(self):
        return tuple(pin for pin in self.pins if not pin.drives)

    @property
    def nodes(self):
        """Every node, the driver's first and the rest in order of first appearance."""
        seen = {self.driver.node: None}
        for pin in self.pins:
            seen.setdefault(pin.node)
        for resistor in self.resistors:
            seen.setdefault(resistor.a)
            seen.setdefault(resistor.b)
        for capacitor in self.capacitors:
            seen.setdefault(capacitor.node)
        for coupling in self.couplings:
            seen.setdefault(coupling.node)
            if coupling.net == self.name:
                seen.setdefault(coupling.other)
        return tuple(seen)

    @property
    def floating(self):
        return tuple(coupling for coupling in self.couplings if coupling.net == self.name)

    @property
    def aggressors(self):
        """Couplings to other nets, and the names of those nets in order of first appearance."""
        return tuple(dict.fromkeys(coupling.net for coupling in self.couplings if coupling.net != self.name))

    @property
    def total_capacitance(self):
        # fsum, so that the total written to a SPEF file is the same under every Python (3.12 changed sum)
        return math.fsum([*(c.value for c in self.capacitors), *(c.value for c in self.couplings)])

    def check(self):
        """Raise NetError for the first fault found; returns the net itself."""
        drivers = [pin for pin in self.pins if pin.drives]
        if not drivers:
            raise NetError(f"net {self.name}: no driver")
        if len(drivers) > 1:
            raise NetError(f"net {self.name}: {len(drivers)} drivers, {drivers[0].node} and {drivers[1].node} "
                           "among them", drivers[1])

        for resistor in self.resistors:
            if not 0 < resistor.value < math.inf:
                raise NetError(f"net {self.name}: resistor {resistor.name} is {resistor.value:g} kOhm, "
                               "it must be positive and finite", resistor)
            if resistor.a == resistor.b:
                raise NetError(f"net {self.name}: resistor {resistor.name} joins {resistor.a} to itself", resistor)
        for element in (*self.capacitors, *self.couplings, *self.pins):
            value = element.load if isinstance(element, Pin) else element.value
            if not 0 <= value < math.inf:
                raise NetError(f"net {self.name}: {_describe(element)} is {value:g} fF, "
                               "it must be zero or more and finite", element)

        joined = defaultdict(list)
        for resistor in self.resistors:
            joined[resistor.a].append(resistor.b)
            joined[resistor.b].append(resistor.a)
        reached = {drivers[0].node}
        queue = deque(reached)
        while queue:
            for other in joined[queue.popleft()]:
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        for element in (*self.pins, *self.resistors, *self.capacitors, *self.couplings):
            for node in element_nodes(element, self.name):
                if node not in reached:
                    raise NetError(f"net {self.name}: node {node} is not joined to the driver "
                                   f"{drivers[0].node} by resistors", element)
        return self


def _describe(element):
    if isinstance(element, Pin):
        return f"the load of pin {element.node}"
    kind = "coupling capacitor" if isinstance(element, Coupling) else "capacitor"
    return f"{kind} {element.name}"


def element_nodes(element, net_name):
    if isinstance(element, Pin):
        return (element.node,)
    if isinstance(element, Resistor):
        return (element.a, element.b)
    if isinstance(element, Coupling):
        return (element.node, element.other) if element.net == net_name else (element.node,)
    return (element.node,)
