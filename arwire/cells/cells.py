"""The cells arwire characterises, with their functions, arcs and loads."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ArwireError

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CellError(ArwireError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    states: tuple  # side states that sensitise the arc, each a tuple of (pin, value)
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    liberty_function: str
    verilog_function: str
    logic: object = field(repr=False, compare=False)
    # an input that turns the output off while it is high
    three_state: str = ""

    @property
    def short(self):
        return self.name.split("__", 1)[1]

    @property
    def netlist(self):
        return ROOT / "cells" / f"{self.name}.spice"

    def value(self, state):
        return bool(self.logic(**state))

    def arcs(self):
        result = []
        for related in self.inputs:
            if related == self.three_state:
                result += self.three_state_arcs()
                continue
            others = [pin for pin in self.inputs if pin != related]
            states, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                if state.get(self.three_state):
                    continue
                low = self.value({**state, related: 0})
                high = self.value({**state, related: 1})
                if low != high:
                    states.append(tuple(sorted(state.items())))
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            result.append(Arc(related, self.output, sense, tuple(states)))
        return result

    def three_state_arcs(self):
        """Enable and disable arcs of the three-state pin, with every state of the other inputs as a side state.

        The output is enabled by a falling edge, so the enable arc is negative unate and the disable arc
        positive unate. Each side state drives the output to one rail, and so gives one edge of each table.
        """
        others = [pin for pin in self.inputs if pin != self.three_state]
        states = tuple(tuple(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others)))
        return [Arc(self.three_state, self.output, "negative_unate", states, "three_state_enable"),
                Arc(self.three_state, self.output, "positive_unate", states, "three_state_disable")]


CELLS = {
    cell.short: cell
    for cell in (
        Cell("sky130_fd_sc_hd__inv_1", ("A",), "Y", "(!A)", "~A", lambda A: not A),
        Cell("sky130_fd_sc_hd__inv_4", ("A",), "Y", "(!A)", "~A", lambda A: not A),
        Cell("sky130_fd_sc_hd__nand2_1", ("A", "B"), "Y", "(!(A&B))", "~(A & B)",
             lambda A, B: not (A and B)),
        Cell("sky130_fd_sc_hd__nor2_1", ("A", "B"), "Y", "(!(A|B))", "~(A | B)",
             lambda A, B: not (A or B)),
        Cell("sky130_fd_sc_hd__a21oi_1", ("A1", "A2", "B1"), "Y", "(!((A1&A2)|B1))", "~((A1 & A2) | B1)",
             lambda A1, A2, B1: not ((A1 and A2) or B1)),
        Cell("sky130_fd_sc_hd__ebufn_1", ("A", "TE_B"), "Z", "(A)", "A",
             lambda A, TE_B: A, three_state="TE_B"),
    )
}


def cell(name):
    short = name.split("__", 1)[1] if name.startswith("sky130_fd_sc_hd__") else name
    try:
        return CELLS[short]
    except KeyError:
        raise CellError(f"unknown cell {name!r}; built: {', '.join(CELLS)}") from None


def subckt_ports(path, name):
    """Port order of a subcircuit as its netlist gives it."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"netlist not found: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise CellError(f"{path}: no .subckt {name}")


def instance(cell, nodes, name="xdut"):
    """An instance line of a cell, with supplies tied and signal pins on the given nodes."""
    ports = subckt_ports(cell.netlist, cell.name)
    words = []
    for port in ports:
        if port in nodes:
            words.append(nodes[port])
        elif port in SUPPLIES:
            words.append(SUPPLIES[port])
        else:
            raise CellError(f"{cell.name}: port {port} has no node")
    return f"{name} {' '.join(words)} {cell.name}"


def state_label(state):
    return "_".join(f"{pin}{value}" for pin, value in state) or "none"
