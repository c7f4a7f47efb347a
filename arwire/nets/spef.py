"""SPEF (IEEE 1481) nets read into `Net` and written back, converted to kOhm, fF and ps.

The reader takes the header, the name map, the ports and each *D_NET with its *CONN, *CAP and *RES
sections, one element a line as extractors write them, and refuses anything else with the file name
and line. Where a value is a triple (best:typical:worst), the middle, typical value is taken. The
writer gives each value as the shortest text that reads back to the same float.
"""

import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import __version__, files
from ..errors import ArwireError
from .net import Capacitor, Coupling, Net, NetError, Pin, Resistor


class SpefError(ArwireError):
    pass


# one unit word in ps, fF, kOhm or henry
UNIT_WORDS = {
    "*T_UNIT": {"PS": 1.0, "NS": 1e3},
    "*C_UNIT": {"FF": 1.0, "PF": 1e3},
    "*R_UNIT": {"OHM": 1e-3, "KOHM": 1.0},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
NEEDED_UNITS = ("*T_UNIT", "*C_UNIT", "*R_UNIT")
QUOTED_LINES = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
CHARACTER_LINES = ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
NET_LISTS = ("*POWER_NETS", "*GROUND_NETS")
BEFORE_NETS = (*QUOTED_LINES, *CHARACTER_LINES, *UNIT_WORDS, *NET_LISTS, "*NAME_MAP", "*PORTS")
SECTIONS = ("*CONN", "*CAP", "*RES")
DIRECTIONS = ("I", "O", "B")
HIERARCHY_CHARACTERS = "./|:"
ATTRIBUTE_FIELDS = {"*C": (2,), "*L": (1,), "*S": (2, 4), "*D": (1,)}

NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
INDEX = re.compile(r"\*[0-9]+")
DIGITS = re.compile(r"[0-9]+")
TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[^\S\n]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<open_block>/\*)
  | (?P<quoted>"(?:[^"\\\n]|\\[^\n])*")
  | (?P<open_quote>")
  | (?P<word>(?:[^\s"/]|/(?![/*]))+)
""", re.VERBOSE | re.DOTALL)


class Quoted(str):
    """A quoted string, kept apart from keywords and names."""


@dataclass(frozen=True)
class Unit:
    number: float
    word: str
    factor: float  # one file unit in ps, fF, kOhm or henry


@dataclass
class Spef:
    design: str
    divider: str
    delimiter: str
    bus_delimiter: str
    time: Unit
    capacitance: Unit
    resistance: Unit
    inductance: Unit
    ports: dict  # name -> I, O or B
    nets: dict  # name -> Net, in file order
    port_loads: dict = field(default_factory=dict)  # name -> fF, from *L in *PORTS
    header: dict = field(default_factory=dict)  # every quoted header line, keyword -> text
    power_nets: tuple = ()
    ground_nets: tuple = ()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SpefError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    return reads(text, str(path))


def reads(text, source="<text>"):
    return Reader(source).run(text)


# tokens

def is_keyword(token):
    return not isinstance(token, Quoted) and token.startswith("*") and not INDEX.match(token)


def own_node(node, net, pins, delimiter):
    """A pin in the *CONN of the net, or one of its own numbered nodes (net:k)."""
    head, sep, tail = node.rpartition(delimiter)
    return node in pins or bool(sep and head == net and DIGITS.fullmatch(tail))


def far_net(node, net, pins, owners, delimiter):
    """The net of a coupling's far node: this net, the net whose *CONN lists it, else the text before the
    delimiter."""
    if own_node(node, net, pins, delimiter):
        return net
    head, sep, _ = node.rpartition(delimiter)
    return owners.get(node) or (head if sep else node)


def lines(text, reader):
    """Each line that holds tokens, as (line number, tokens), with comments left out."""
    number, tokens, found = 1, [], []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "newline":
            if tokens:
                found.append((number, tokens))
                tokens = []
            number += 1
        elif kind == "block" and "\n" in match.group():
            if tokens:
                found.append((number, tokens))
                tokens = []
            number += match.group().count("\n")
        elif kind == "open_block":
            reader.fail(number, "file ends inside a /* comment")
        elif kind == "open_quote":
            reader.fail(number, "quoted string has no closing quote on its line")
        elif kind == "quoted":
            tokens.append(Quoted(re.sub(r"\\(.)", r"\1", match.group()[1:-1])))
        elif kind == "word":
            tokens.append(match.group())
    if tokens:
        found.append((number, tokens))
    return found


# reader

@dataclass
class Draft:
    """A *D_NET as read, before the far nets of its couplings are known."""
    name: str
    line: int
    pins: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    couplings: list = field(default_factory=list)  # (id, a, b, fF, line)
    placed: list = field(default_factory=list)  # *N nodes, (node, line)
    lines: dict = field(default_factory=dict)  # id(element) -> line


class Reader:
    def __init__(self, source):
        self.source = source
        self.seen = {}  # header keyword -> line
        self.header = {}
        self.units = {}
        self.names = {}
        self.ports = {}
        self.port_loads = {}
        self.net_lists = {keyword: [] for keyword in NET_LISTS}
        self.drafts = {}
        self.owners = {}  # pin node -> net name
        self.section = None
        self.draft = None

    def fail(self, line, message, net=None):
        where = f"{self.source}:{line}: " + (f"net {net}: " if net else "")
        raise SpefError(where + message)

    def run(self, text):
        for line, tokens in lines(text, self):
            self.statement(line, tokens)
        end = max(1, text.count("\n") + (not text.endswith("\n")))
        if self.draft:
            self.fail(self.draft.line, f"file ends at line {end} before the *END of this *D_NET", self.draft.name)
        if not self.drafts:
            self.fail(end, "file ends before any *D_NET")

        nets = {name: self.build(draft) for name, draft in self.drafts.items()}
        return Spef(
            design=self.header.get("*DESIGN"),
            divider=self.header.get("*DIVIDER"),
            delimiter=self.header["*DELIMITER"],
            bus_delimiter=self.header.get("*BUS_DELIMITER"),
            time=self.units["*T_UNIT"],
            capacitance=self.units["*C_UNIT"],
            resistance=self.units["*R_UNIT"],
            inductance=self.units.get("*L_UNIT"),
            ports=self.ports,
            nets=nets,
            port_loads=self.port_loads,
            header={key: value for key, value in self.header.items() if key in QUOTED_LINES},
            power_nets=tuple(self.net_lists["*POWER_NETS"]),
            ground_nets=tuple(self.net_lists["*GROUND_NETS"]),
        )

    def statement(self, line, tokens):
        key = tokens[0]
        if self.section == "*CONN" and key in ("*P", "*I", "*N"):
            return self.connection(line, tokens)
        if not is_keyword(key):
            if self.section is None:
                self.fail(line, f"line starts with {key!r} outside any section", self.net_name)
            return SECTION_ENTRIES[self.section](self, line, tokens)

        if key in BEFORE_NETS or key == "*D_NET":
            if self.draft:
                self.fail(self.draft.line, f"*D_NET has no *END before {key} on line {line}", self.draft.name)
        if key in BEFORE_NETS:
            if self.drafts:
                self.fail(line, f"{key} after the first *D_NET")
            if key in self.seen:
                self.fail(line, f"second {key} line, the first is line {self.seen[key]}")
            self.seen[key] = line
            self.section = None
        if key in QUOTED_LINES:
            return self.quoted_line(line, tokens)
        if key in CHARACTER_LINES:
            return self.character_line(line, tokens)
        if key in UNIT_WORDS:
            return self.unit_line(line, tokens)
        if key in NET_LISTS:
            self.section = key
            return self.net_list(line, tokens[1:])
        if key in ("*NAME_MAP", "*PORTS"):
            self.no_fields(line, tokens)
            self.section = key
            return None
        if key == "*D_NET":
            return self.begin(line, tokens)
        if key in SECTIONS or key == "*END":
            if not self.draft:
                self.fail(line, f"{key} outside a *D_NET")
            self.no_fields(line, tokens)
            if key == "*END":
                return self.end(line)
            self.section = key
            return None
        if key in ("*P", "*I", "*N"):
            self.fail(line, f"{key} outside *CONN", self.net_name)
        self.fail(line, f"unknown or unsupported keyword {key}", self.net_name)

    @property
    def net_name(self):
        return self.draft.name if self.draft else None

    def no_fields(self, line, tokens):
        if len(tokens) > 1:
            self.fail(line, f"{tokens[0]} takes no fields on its line", self.net_name)

    # header

    def quoted_line(self, line, tokens):
        key, fields = tokens[0], tokens[1:]
        if not fields or not all(isinstance(text, Quoted) for text in fields) or \
                (len(fields) > 1 and key != "*DESIGN_FLOW"):
            self.fail(line, f"{key} needs {'quoted strings' if key == '*DESIGN_FLOW' else 'one quoted string'}")
        self.header[key] = tuple(fields) if key == "*DESIGN_FLOW" else str(fields[0])

    def character_line(self, line, tokens):
        key, text = tokens[0], "".join(tokens[1:])
        if key == "*BUS_DELIMITER":
            good = text in ("[", "{", "(", "<", ":", ".", "[]", "{}", "()", "<>")
        else:
            good = len(text) == 1 and text in HIERARCHY_CHARACTERS
        if not good:
            self.fail(line, f"{key} {text!r} is not a SPEF delimiter")
        self.header[key] = text

    def unit_line(self, line, tokens):
        key = tokens[0]
        words = UNIT_WORDS[key]
        if len(tokens) != 3 or not NUMBER.fullmatch(tokens[1]) or not float(tokens[1]) > 0:
            self.fail(line, f"{key} needs a positive number and one of {', '.join(words)}")
        if tokens[2] not in words:
            self.fail(line, f"{key} unit {tokens[2]!r} is not one of {', '.join(words)}")
        number = float(tokens[1])
        self.units[key] = Unit(number, tokens[2], number * words[tokens[2]])

    def need_header(self, line, net):
        for key in NEEDED_UNITS:
            if key not in self.units:
                self.fail(line, f"no {key} line before this line", net)
        if "*DELIMITER" not in self.header:
            self.fail(line, "no *DELIMITER line before this line", net)

    def factor(self, key, line, net=None):
        if key not in self.units:
            self.fail(line, f"no {key} line before this line", net)
        return self.units[key].factor

    def net_list(self, line, tokens):
        self.net_lists[self.section].extend(self.name(token, line) for token in tokens)

    def name_map_entry(self, line, tokens):
        if len(tokens) != 2 or not INDEX.fullmatch(tokens[0]):
            self.fail(line, "a *NAME_MAP line is an index (*12) and a name")
        if tokens[0] in self.names:
            self.fail(line, f"{tokens[0]} is mapped twice")
        self.names[tokens[0]] = str(tokens[1])

    def port_entry(self, line, tokens):
        if len(tokens) < 2:
            self.fail(line, "a *PORTS line needs a port name and a direction")
        name = self.name(tokens[0], line)
        direction = self.direction(tokens[1], line)
        if name in self.ports:
            self.fail(line, f"port {name} is listed twice")
        self.ports[name] = direction
        load, _ = self.attributes(tokens[2:], line)
        if load is not None:
            self.port_loads[name] = load

    # fields

    def name(self, token, line):
        """The token with *NAME_MAP indices resolved, at the start and after the delimiter."""
        if isinstance(token, Quoted) or is_keyword(token):
            self.fail(line, f"{token!r} stands where a name must", self.net_name)
        delimiter = self.header.get("*DELIMITER")
        head, sep, tail = token.partition(delimiter) if delimiter else (token, "", "")
        parts = [head, tail] if sep else [head]
        for k, part in enumerate(parts):
            if INDEX.fullmatch(part):
                if part not in self.names:
                    self.fail(line, f"{part} is not in the *NAME_MAP", self.net_name)
                parts[k] = self.names[part]
        return sep.join(parts) if sep else parts[0]

    def value(self, token, line, what):
        """A number, or the middle of a triple, as written."""
        parts = token.split(":")
        if isinstance(token, Quoted) or len(parts) not in (1, 3) or \
                not all(NUMBER.fullmatch(part) for part in parts):
            self.fail(line, f"{what} {token!r} is not a number", self.net_name)
        return float(parts[len(parts) // 2])

    def direction(self, token, line):
        if token not in DIRECTIONS:
            self.fail(line, f"direction {token!r} is not I, O or B", self.net_name)
        return token

    def attributes(self, tokens, line):
        """Check *C, *L, *S and *D; returns the *L load in fF, or None, and the *D cell, or ""."""
        load, cell, seen, k = None, "", set(), 0
        while k < len(tokens):
            key = tokens[k]
            if key not in ATTRIBUTE_FIELDS:
                self.fail(line, f"{key!r} is not an attribute (*C, *L, *S or *D)", self.net_name)
            if key in seen:
                self.fail(line, f"second {key} on one line", self.net_name)
            seen.add(key)
            end = k + 1
            while end < len(tokens) and tokens[end] not in ATTRIBUTE_FIELDS:
                end += 1
            fields = tokens[k + 1:end]
            if len(fields) not in ATTRIBUTE_FIELDS[key]:
                counts = " or ".join(str(count) for count in ATTRIBUTE_FIELDS[key])
                self.fail(line, f"{key} takes {counts} fields, not {len(fields)}", self.net_name)
            if key == "*C":
                for text in fields:
                    if isinstance(text, Quoted) or not NUMBER.fullmatch(text):
                        self.fail(line, f"coordinate {text!r} is not a number", self.net_name)
            elif key == "*S":
                for text in fields:
                    self.value(text, line, "slew or threshold")
            elif key == "*L":
                load = self.value(fields[0], line, "load") * self.factor("*C_UNIT", line, self.net_name)
            else:
                cell = self.name(fields[0], line)
            k = end
        return load, cell

    # nets

    def begin(self, line, tokens):
        if len(tokens) < 3:
            self.fail(line, "*D_NET needs a net name and a total capacitance")
        name = self.name(tokens[1], line)
        self.need_header(line, name)
        if len(tokens) > 3:
            extra = tokens[3]
            self.fail(line, f"unknown or unsupported keyword {extra}" if is_keyword(extra)
                      else f"unexpected {extra!r} after the total capacitance", name)
        if name in self.drafts:
            self.fail(line, f"second *D_NET of this net, the first is line {self.drafts[name].line}", name)
        self.draft = Draft(name, line)
        self.drafts[name] = self.draft
        self.value(tokens[2], line, "total capacitance")
        self.section = None

    def connection(self, line, tokens):
        key, net = tokens[0], self.draft.name
        if key == "*N":
            if len(tokens) != 5 or tokens[2] != "*C":
                self.fail(line, "a *N line is a node and *C with two coordinates", net)
            self.attributes(tokens[2:], line)
            self.draft.placed.append((self.name(tokens[1], line), line))
            return
        if len(tokens) < 3:
            self.fail(line, f"{key} needs a name and a direction", net)
        node = self.name(tokens[1], line)
        direction = self.direction(tokens[2], line)
        load, cell = self.attributes(tokens[3:], line)
        if any(pin.node == node for pin in self.draft.pins):
            self.fail(line, f"pin {node} is listed twice", net)
        pin = Pin(node, direction, port=key == "*P", load=load or 0.0, cell=cell)
        self.draft.pins.append(pin)
        self.draft.lines[id(pin)] = line

    def element(self, line, tokens):
        net, kind = self.draft.name, self.section
        if kind == "*RES" and len(tokens) != 4:
            self.fail(line, "a *RES line is an id, two nodes and a value", net)
        if kind == "*CAP" and len(tokens) not in (3, 4):
            self.fail(line, "a *CAP line is an id, one or two nodes and a value", net)
        name = tokens[0]
        if isinstance(name, Quoted) or not DIGITS.fullmatch(name) or int(name) == 0:
            self.fail(line, f"id {name!r} is not a positive integer", net)
        nodes = [self.name(token, line) for token in tokens[1:-1]]
        if len(nodes) == 2 and nodes[0] == nodes[1]:
            self.fail(line, f"{'resistor' if kind == '*RES' else 'capacitor'} {name} joins {nodes[0]} to itself", net)
        if kind == "*RES":
            value = self.value(tokens[-1], line, "resistance") * self.units["*R_UNIT"].factor
            element = Resistor(name, nodes[0], nodes[1], value)
            self.draft.resistors.append(element)
        elif len(nodes) == 1:
            value = self.value(tokens[-1], line, "capacitance") * self.units["*C_UNIT"].factor
            element = Capacitor(name, nodes[0], value)
            self.draft.capacitors.append(element)
        else:
            value = self.value(tokens[-1], line, "capacitance") * self.units["*C_UNIT"].factor
            self.draft.couplings.append((name, nodes[0], nodes[1], value, line))
            return
        self.draft.lines[id(element)] = line

    def conn_entry(self, line, tokens):
        self.fail(line, f"a *CONN line starts with *P, *I or *N, not {tokens[0]!r}", self.draft.name)

    def on_net(self, draft, node):
        return own_node(node, draft.name, {pin.node for pin in draft.pins}, self.header["*DELIMITER"])

    def end(self, line):
        draft = self.draft
        for resistor in draft.resistors:
            for node in (resistor.a, resistor.b):
                if not self.on_net(draft, node):
                    self.fail(draft.lines[id(resistor)], f"resistor {resistor.name} joins {node}, "
                              "which is not a node of this net", draft.name)
        for capacitor in draft.capacitors:
            if not self.on_net(draft, capacitor.node):
                self.fail(draft.lines[id(capacitor)], f"capacitor {capacitor.name} is on {capacitor.node}, "
                          "which is not a node of this net", draft.name)
        for node, where in draft.placed:
            if not self.on_net(draft, node):
                self.fail(where, f"*N {node} is not a node of this net", draft.name)
        for name, a, b, value, where in draft.couplings:
            if not (self.on_net(draft, a) or self.on_net(draft, b)):
                self.fail(where, f"coupling capacitor {name} has neither end ({a}, {b}) on this net", draft.name)
        for pin in draft.pins:
            if pin.node in self.owners:
                self.fail(draft.lines[id(pin)], f"pin {pin.node} is also on net {self.owners[pin.node]}", draft.name)
            self.owners[pin.node] = draft.name
        self.draft = None
        self.section = None

    def build(self, draft):
        delimiter, pins = self.header["*DELIMITER"], {pin.node for pin in draft.pins}
        couplings = []
        for name, a, b, value, line in draft.couplings:
            node, other = (a, b) if own_node(a, draft.name, pins, delimiter) else (b, a)
            coupling = Coupling(name, node, other, far_net(other, draft.name, pins, self.owners, delimiter), value)
            draft.lines[id(coupling)] = line
            couplings.append(coupling)

        # a port's *L in *PORTS stands when its *CONN line gives none
        pins = []
        for pin in draft.pins:
            if pin.port and not pin.load and pin.node in self.port_loads:
                loaded = replace(pin, load=self.port_loads[pin.node])
                draft.lines[id(loaded)] = draft.lines[id(pin)]
                pin = loaded
            pins.append(pin)

        net = Net(draft.name, tuple(pins), tuple(draft.resistors), tuple(draft.capacitors), tuple(couplings))
        try:
            net.check()
        except NetError as error:
            message = str(error).removeprefix(f"net {draft.name}: ")
            self.fail(draft.lines.get(id(error.element), draft.line), message, draft.name)
        return net


SECTION_ENTRIES = {
    "*NAME_MAP": Reader.name_map_entry,
    "*PORTS": Reader.port_entry,
    "*POWER_NETS": lambda reader, line, tokens: reader.net_list(line, tokens),
    "*GROUND_NETS": lambda reader, line, tokens: reader.net_list(line, tokens),
    "*CONN": Reader.conn_entry,
    "*CAP": Reader.element,
    "*RES": Reader.element,
}


# writer

@dataclass(frozen=True)
class Units:
    time: str = "PS"
    capacitance: str = "FF"
    resistance: str = "KOHM"

    def __post_init__(self):
        for key, word in (("*T_UNIT", self.time), ("*C_UNIT", self.capacitance), ("*R_UNIT", self.resistance)):
            if word not in UNIT_WORDS[key]:
                raise SpefError(f"{key} unit {word!r} is not one of {', '.join(UNIT_WORDS[key])}")


def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def number(value, factor, what):
    if not math.isfinite(value):
        raise SpefError(f"{what} is {value}, not a finite number")
    return repr(float(value / factor))


def written_name(name, what):
    if not name or any(character.isspace() for character in name) or name.startswith("*") or \
            "//" in name or "/*" in name:
        raise SpefError(f"{what} {name!r} cannot be written as a SPEF name")
    return name


def check_nodes(nets, owners):
    """Refuse a node or far net that would read back otherwise."""
    for net in nets:
        pins = {pin.node for pin in net.pins}
        nodes = [node for resistor in net.resistors for node in (resistor.a, resistor.b)]
        nodes += [capacitor.node for capacitor in net.capacitors] + [coupling.node for coupling in net.couplings]
        for node in nodes:
            if not own_node(node, net.name, pins, ":"):
                raise SpefError(f"net {net.name}: node {node} is neither a pin of the net nor {net.name}:k")
        for coupling in net.couplings:
            far = far_net(coupling.other, net.name, pins, owners, ":")
            if far != coupling.net:
                raise SpefError(f"net {net.name}: coupling {coupling.name} to {coupling.other} would read back "
                                f"as one to net {far}, not {coupling.net}")


def dumps(nets, design, units=Units(), comment=None, pin_caps=False, output_caps=False):
    """The SPEF text of the nets (a list, or a dict of name -> Net).

    With `pin_caps` the header says that the capacitances include the input pins' own, as a net from
    `corner_net` or `reduced_net` does, and with `output_caps` too the driving output's own as well;
    OpenSTA still needs `read_spef -pin_cap_included` to take them so.
    """
    if not isinstance(units, Units):
        raise SpefError(f"units must be spef.Units, not {type(units).__name__}")
    nets = list(nets.values()) if isinstance(nets, dict) else list(nets)
    capacitance = UNIT_WORDS["*C_UNIT"][units.capacitance]
    resistance = UNIT_WORDS["*R_UNIT"][units.resistance]
    if isinstance(comment, str):
        comment = [comment]
    text = [f"// {line}".rstrip() for part in comment or () for line in str(part).splitlines()]
    text += [
        '*SPEF "IEEE 1481-1998"',
        f"*DESIGN {quoted(design)}",
        '*DATE "none"',
        '*VENDOR "arwire"',
        '*PROGRAM "arwire"',
        f"*VERSION {quoted(__version__)}",
        f'*DESIGN_FLOW "PIN_CAP {("INPUT_OUTPUT" if output_caps else "INPUT_ONLY") if pin_caps else "NONE"}"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT 1 {units.time}",
        f"*C_UNIT 1 {units.capacitance}",
        f"*R_UNIT 1 {units.resistance}",
        "*L_UNIT 1 HENRY",
    ]

    # ports and pin owners
    ports, owners, names = {}, {}, set()
    for net in nets:
        if net.name in names:
            raise SpefError(f"net {net.name} is given twice")
        names.add(net.name)
        for pin in net.pins:
            if pin.node in owners:
                raise SpefError(f"pin {pin.node} is on nets {owners[pin.node]} and {net.name}")
            owners[pin.node] = net.name
            if pin.port:
                ports[pin.node] = pin.direction
    check_nodes(nets, owners)
    if ports:
        text += ["", "*PORTS"]
        text += [f"{written_name(name, 'port')} {direction}" for name, direction in ports.items()]

    for net in nets:
        where = f"net {net.name}"
        text += ["", f"*D_NET {written_name(net.name, 'net')} "
                 f"{number(net.total_capacitance, capacitance, where + ' total capacitance')}", "*CONN"]
        for pin in net.pins:
            if pin.direction not in DIRECTIONS:
                raise SpefError(f"{where}: pin {pin.node} has direction {pin.direction!r}, not I, O or B")
            load = f" *L {number(pin.load, capacitance, where + ' load')}" if pin.load else ""
            cell = f" *D {written_name(pin.cell, 'cell')}" if pin.cell else ""
            text.append(f"{'*P' if pin.port else '*I'} {written_name(pin.node, 'pin')} {pin.direction}{load}{cell}")
        if net.capacitors or net.couplings:
            text.append("*CAP")
        count = 0
        for count, capacitor in enumerate(net.capacitors, 1):
            text.append(f"{count} {written_name(capacitor.node, 'node')} "
                        f"{number(capacitor.value, capacitance, where + ' capacitor ' + capacitor.name)}")
        for count, coupling in enumerate(net.couplings, count + 1):
            text.append(f"{count} {written_name(coupling.node, 'node')} {written_name(coupling.other, 'node')} "
                        f"{number(coupling.value, capacitance, where + ' coupling ' + coupling.name)}")
        if net.resistors:
            text.append("*RES")
        for count, resistor in enumerate(net.resistors, 1):
            text.append(f"{count} {written_name(resistor.a, 'node')} {written_name(resistor.b, 'node')} "
                        f"{number(resistor.value, resistance, where + ' resistor ' + resistor.name)}")
        text.append("*END")
    return "\n".join(text) + "\n"


def write(path, nets, design, units=Units(), comment=None, pin_caps=False, output_caps=False):
    return files.write_text(path, dumps(nets, design, units, comment, pin_caps, output_caps))


# views of a net at a corner

# The sink nodes carry no capacitance, so no current flows in this link and no admittance moment sees its value.
SINK_LINK = 1e-6  # kOhm, from the pi model's far node to each sink pin


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SpefError(f"{what} is {value!r}, not a finite number")
    return float(value)


def driver_capacitor(net, driver_load):
    """The driving pin's own capacitance as a grounded capacitor at the driver, or none for 0 fF."""
    if finite(driver_load, f"net {net.name}: the driver's own capacitance") < 0:
        raise SpefError(f"net {net.name}: the driver's own capacitance is {driver_load!r} fF, it must not be "
                        "negative")
    return (Capacitor(f"{net.driver.node} own", net.driver.node, float(driver_load)),) if driver_load else ()


def corner_net(net, rho, kappa, loads=None, driver_load=0.0):
    """The net at (rho, kappa) with each sink's pin load as a grounded capacitor, for -pin_cap_included.

    Resistors are scaled by rho. Each coupling to another net becomes a grounded capacitor at the net's
    own node, scaled by kappa, which is the net the MNA form stamps with aggressors at AC ground. A
    floating capacitor between two nodes of the net itself stays as it is, as `mna.assemble` puts it in
    Cg. `loads` maps sink nodes to fF in place of the pins' own loads. `driver_load` is the driving pin's
    own capacitance in fF (a three-state output's), which a timer adds to the net as it adds the sinks'.
    """
    net.check()
    rho, kappa = finite(rho, "rho"), finite(kappa, "kappa")
    if rho <= 0:
        raise SpefError(f"net {net.name}: rho is {rho!r}, it must be positive")
    if kappa < 0:
        raise SpefError(f"net {net.name}: kappa is {kappa!r}, it must not be negative")
    own = driver_capacitor(net, driver_load)
    if loads is not None and not isinstance(loads, Mapping):
        raise SpefError(f"net {net.name}: loads must map sink pins to fF, not {type(loads).__name__}")
    loads = dict(loads or {})
    sinks = {pin.node for pin in net.sinks}
    for node, load in loads.items():
        if node not in sinks:
            raise SpefError(f"net {net.name}: {node} is not a sink of the net, so it takes no load")
        if finite(load, f"net {net.name}: load of {node}") < 0:
            raise SpefError(f"net {net.name}: load of {node} is {load!r} fF, it must not be negative")

    pins, pin_loads = [], []
    for pin in net.pins:
        if pin.node in sinks:
            load = float(loads.get(pin.node, pin.load))
            if load:
                pin_loads.append(Capacitor(f"{pin.node} load", pin.node, load))
            pin = replace(pin, load=0.0)
        pins.append(pin)
    resistors = tuple(replace(resistor, value=resistor.value * rho) for resistor in net.resistors)

    # A file of this net alone cannot say which net an instance pin at a coupling's far end is on, so
    # couplings to other nets are written grounded; OpenSTA grounds them too when it reduces the net.
    grounded = tuple(Capacitor(f"{coupling.name} to {coupling.net}", coupling.node, coupling.value * kappa)
                     for coupling in net.couplings if coupling.net != net.name)
    capacitors = (*net.capacitors, *grounded, *pin_loads, *own)
    return Net(net.name, tuple(pins), resistors, capacitors, net.floating).check()


def matched(model, net):
    """The pi model of `model` as (c_near, r, c_far), once it is known to be the model of `net`."""
    if model.net != net.name:
        raise SpefError(f"the model of net {model.net} is given for net {net.name}")
    if model.driver != net.driver.node:
        raise SpefError(f"net {net.name}: the model is driven at {model.driver}, the net at {net.driver.node}")
    sinks = [pin.node for pin in net.sinks]
    if len(model.sinks) != len(sinks) or set(model.sinks) != set(sinks):
        raise SpefError(f"net {net.name}: the model's sinks ({', '.join(model.sinks)}) are not the net's "
                        f"({', '.join(sinks)})")
    try:
        pi = model.pi
    except ArwireError as error:
        raise SpefError(str(error)) from None
    return pi.c_near, pi.r, pi.c_far


def reduced_net(model, net, driver_load=0.0):
    """The pi model of a corner model as a small `Net` whose admittance moments are the pi model's.

    c_near sits at the driver pin, r runs to the far node <net>:1 with c_far, and each sink pin hangs off
    the far node through SINK_LINK. The sink loads are inside the model, so the pins carry none. The
    driving pin's own capacitance `driver_load` (fF) is a capacitor of its own at the driver pin.
    """
    c_near, r, c_far = matched(model, net)
    driver, far = net.driver.node, f"{net.name}:1"
    if any(pin.node == far for pin in net.pins):
        raise SpefError(f"net {net.name}: a pin is named {far}, the far node of the reduced net")
    capacitors = [Capacitor("near", driver, c_near)] if c_near else []
    capacitors += driver_capacitor(net, driver_load)
    capacitors.append(Capacitor("far", far, c_far))
    resistors = [Resistor("pi", driver, far, r)]
    resistors += [Resistor(f"link {pin.node}", far, pin.node, SINK_LINK) for pin in net.sinks]
    pins = tuple(pin if pin.drives else replace(pin, load=0.0) for pin in net.pins)
    return Net(net.name, pins, tuple(resistors), tuple(capacitors)).check()


def rnet_entry(entry, index):
    """(net, model, driver cell, driver's own capacitance in fF) of an `rnet_dumps` entry, whose last part may be
    left out for 0 fF."""
    try:
        net, model, cell, *rest = entry
    except (TypeError, ValueError):
        raise SpefError(f"entry {index} is not (net, model, driver cell)") from None
    if len(rest) > 1:
        raise SpefError(f"entry {index} is not (net, model, driver cell) or (net, model, driver cell, own fF)")
    own = driver_capacitor(net, rest[0]) if rest else ()
    return net, model, cell, own[0].value if own else 0.0


def rnet_dumps(entries, design, units=Units(), comment=None):
    """SPEF text with one *R_NET for each (net, corner model, driver cell) in `entries`.

    *C2_R1_C1 gives c_near first, as OpenSTA reads the first field as the driver-side capacitance. Each
    load has its Elmore delay and the model's poles and residues (*Q and *K, both per time unit). A sink's
    direct term d0 has no place in this form and is left out. An entry may give the driving pin's own
    capacitance in fF as a fourth part, which then counts in c_near and the total, as the sinks' pins do.
    """
    if not isinstance(units, Units):
        raise SpefError(f"units must be spef.Units, not {type(units).__name__}")
    entries = [rnet_entry(entry, index) for index, entry in enumerate(entries, 1)]
    if not entries:
        raise SpefError("no nets to write as *R_NET")
    time = UNIT_WORDS["*T_UNIT"][units.time]
    capacitance = UNIT_WORDS["*C_UNIT"][units.capacitance]
    resistance = UNIT_WORDS["*R_UNIT"][units.resistance]
    rate = 1.0 / time
    if isinstance(comment, str):
        comment = [comment]
    outputs = any(own for *_, own in entries)
    notes = [*(comment or ()), f"poles and residues in 1/{units.time.lower()}, Elmore delays in {units.time.lower()}",
             f"load pin capacitances{', and the driving pin capacitance where it has one,' if outputs else ''} "
             "are inside the pi models, for read_spef -pin_cap_included"]
    text = [dumps([], design, units, notes, pin_caps=True, output_caps=outputs).rstrip("\n")]

    names = set()
    for net, model, cell, own in entries:
        if net.name in names:
            raise SpefError(f"net {net.name} is given twice")
        names.add(net.name)
        where = f"net {net.name}"
        c_near, r, c_far = matched(model, net)
        c_near += own
        text += [
            "",
            f"*R_NET {written_name(net.name, 'net')} {number(model.admittance[0] + own, capacitance, where + ' y1')}",
            f"*DRIVER {written_name(net.driver.node, 'pin')}",
            f"*CELL {written_name(cell, 'cell')}",
            f"*C2_R1_C1 {number(c_near, capacitance, where + ' c_near')} {number(r, resistance, where + ' r')} "
            f"{number(c_far, capacitance, where + ' c_far')}",
            "*LOADS",
        ]
        count = len(model.poles)
        poles = " ".join(number(pole, rate, where + " pole") for pole in model.poles)
        for pin in net.sinks:
            row = model.sinks.index(pin.node)
            text.append(f"*RC {written_name(pin.node, 'pin')} "
                        f"{number(model.elmore[row], time, where + ' Elmore delay of ' + pin.node)}")
            if count:
                residues = " ".join(number(residue, rate, f"{where} residue at {pin.node}")
                                    for residue in model.residues[row])
                text += [f"*Q {count} {poles}", f"*K {count} {residues}"]
        text.append("*END")
    return "\n".join(text) + "\n"


def rnet_write(path, entries, design, units=Units(), comment=None):
    return files.write_text(path, rnet_dumps(entries, design, units, comment))


# reading back what was written

@dataclass(frozen=True)
class RLoad:
    elmore: float  # ps
    poles: tuple  # 1/ps
    residues: tuple  # 1/ps


@dataclass
class RNet:
    total: float  # fF
    driver: str = None
    cell: str = None
    pi: tuple = None  # (c_near fF, r kOhm, c_far fF)
    loads: dict = None  # pin -> RLoad


RNET_ORDER = ("*DRIVER", "*CELL", "*C2_R1_C1", "*LOADS")


class RNetReader:
    """Every *R_NET of a SPEF file as `rnet_dumps` writes them, in ps, fF and kOhm; any *D_NET is refused."""

    def __init__(self, source):
        self.source = source
        self.units, self.nets = {}, {}
        self.net = self.name = self.pending = None
        self.step = 0

    def fail(self, line, message):
        raise SpefError(f"{self.source}:{line}: {message}")

    def number(self, token, line, what):
        if isinstance(token, Quoted) or not NUMBER.fullmatch(token):
            self.fail(line, f"{what} {token!r} is not a number")
        return float(token)

    def need(self, count, tokens, line):
        if len(tokens) != count:
            self.fail(line, f"{tokens[0]} takes {count - 1} fields, not {len(tokens) - 1}")

    def finish_load(self, line):
        if self.pending:
            pin, elmore, poles, residues = self.pending
            if poles is not None and residues is None:
                self.fail(line, f"load {pin} has *Q but no *K")
            self.net.loads[pin] = RLoad(elmore, tuple(poles or ()), tuple(residues or ()))
            self.pending = None

    def run(self, text):
        for line, tokens in lines(text, self):
            self.statement(line, tokens)
        if self.net is not None:
            self.fail(max(1, text.count("\n")), f"*R_NET {self.name} has no *END")
        if not self.nets:
            self.fail(max(1, text.count("\n")), "no *R_NET in the file")
        return self.nets

    def statement(self, line, tokens):
        key, net = tokens[0], self.net
        if key in UNIT_WORDS:
            self.need(3, tokens, line)
            words = UNIT_WORDS[key]
            if tokens[2] not in words:
                self.fail(line, f"{key} unit {tokens[2]!r} is not one of {', '.join(words)}")
            self.units[key] = self.number(tokens[1], line, key) * words[tokens[2]]
        elif key == "*D_NET":
            self.fail(line, "a *D_NET, this reader takes only *R_NET")
        elif key == "*R_NET":
            if net is not None:
                self.fail(line, f"*R_NET inside the *R_NET of {self.name}")
            self.need(3, tokens, line)
            for unit in NEEDED_UNITS:
                if unit not in self.units:
                    self.fail(line, f"no {unit} before the first *R_NET")
            self.name = str(tokens[1])
            if self.name in self.nets:
                self.fail(line, f"second *R_NET of {self.name}")
            self.net = RNet(self.number(tokens[2], line, "total capacitance") * self.units["*C_UNIT"], loads={})
            self.step = 0
        elif net is None:
            if key not in (*QUOTED_LINES, *CHARACTER_LINES):
                self.fail(line, f"{key} outside an *R_NET")
        elif key in RNET_ORDER:
            self.ordered(line, tokens)
        elif key == "*RC":
            if self.step != len(RNET_ORDER):
                self.fail(line, "*RC before *LOADS")
            self.need(3, tokens, line)
            self.finish_load(line)
            pin = str(tokens[1])
            if pin in net.loads:
                self.fail(line, f"load {pin} is given twice")
            self.pending = [pin, self.number(tokens[2], line, "Elmore delay") * self.units["*T_UNIT"], None, None]
        elif key in ("*Q", "*K"):
            self.poles(line, tokens)
        elif key == "*END":
            self.need(1, tokens, line)
            if self.step != len(RNET_ORDER):
                self.fail(line, f"*END before the *LOADS of {self.name}")
            self.finish_load(line)
            if not net.loads:
                self.fail(line, f"*R_NET {self.name} has no loads")
            self.nets[self.name] = net
            self.net = None
        else:
            self.fail(line, f"{key} inside the *R_NET of {self.name}")

    def ordered(self, line, tokens):
        key, net = tokens[0], self.net
        if self.step >= len(RNET_ORDER) or key != RNET_ORDER[self.step]:
            expected = RNET_ORDER[self.step] if self.step < len(RNET_ORDER) else "*RC"
            self.fail(line, f"{key} where {expected} must stand")
        self.step += 1
        if key == "*DRIVER":
            self.need(2, tokens, line)
            net.driver = str(tokens[1])
        elif key == "*CELL":
            self.need(2, tokens, line)
            net.cell = str(tokens[1])
        elif key == "*C2_R1_C1":
            self.need(4, tokens, line)
            near, r, far = (self.number(token, line, "pi model value") for token in tokens[1:])
            net.pi = (near * self.units["*C_UNIT"], r * self.units["*R_UNIT"], far * self.units["*C_UNIT"])
        else:
            self.need(1, tokens, line)

    def poles(self, line, tokens):
        key, pending = tokens[0], self.pending
        if not pending or pending[2 if key == "*Q" else 3] is not None or (key == "*K" and pending[2] is None):
            self.fail(line, f"{key} out of place")
        if len(tokens) < 3 or not re.fullmatch(r"[1-9][0-9]*", tokens[1]):
            self.fail(line, f"{key} needs a count and values")
        count = int(tokens[1])
        if len(tokens) - 2 != count:
            self.fail(line, f"{key} says {count} values and gives {len(tokens) - 2}")
        if key == "*K" and count != len(pending[2]):
            self.fail(line, f"{count} residues for {len(pending[2])} poles")
        pending[2 if key == "*Q" else 3] = [self.number(token, line, "pole or residue") / self.units["*T_UNIT"]
                                            for token in tokens[2:]]


def rnet_reads(text, source="<text>"):
    return RNetReader(source).run(text)


def close(found, expected):
    """Whether two values written and read back agree within a unit conversion's rounding."""
    return math.isclose(found, expected, rel_tol=1e-12, abs_tol=1e-300)


def difference(back, net):
    """What of `net` did not come back as it went in `back`, or None."""
    if [(pin.node, pin.direction, pin.port) for pin in back.pins] != \
            [(pin.node, pin.direction, pin.port) for pin in net.pins]:
        return "other pins"
    parts = (("pin load", "pins", lambda pin: (pin.node,), lambda pin: pin.load),
             ("resistor", "resistors", lambda item: (item.a, item.b), lambda item: item.value),
             ("capacitor", "capacitors", lambda item: (item.node,), lambda item: item.value),
             ("coupling", "couplings", lambda item: (item.node, item.other, item.net), lambda item: item.value))
    for what, part, nodes, value in parts:
        found, expected = getattr(back, part), getattr(net, part)
        if len(found) != len(expected):
            return f"{len(found)} {part} where {len(expected)} were written"
        for ours, theirs in zip(found, expected):
            if nodes(ours) != nodes(theirs):
                return f"{what} on {', '.join(nodes(ours))} where one on {', '.join(nodes(theirs))} was written"
            if not close(value(ours), value(theirs)):
                return f"{what} on {', '.join(nodes(ours))} of {value(ours)!r} where {value(theirs)!r} was written"
    return None


def read_back(text, nets, source):
    """Read the *D_NETs of `text` and refuse it unless each of `nets` comes back as it was written."""
    nets = list(nets)
    found = reads(text, source).nets
    if list(found) != [net.name for net in nets]:
        raise SpefError(f"{source}: reads back as nets {', '.join(found)}, not "
                        f"{', '.join(net.name for net in nets)}")
    for net in nets:
        changed = difference(found[net.name], net)
        if changed:
            raise SpefError(f"{source}: net {net.name} reads back with {changed}")
    return found


def rnet_read_back(text, entries, source):
    """Read the *R_NETs of `text` and refuse it unless each (net, model, cell) of `entries` comes back."""
    entries = [rnet_entry(entry, index) for index, entry in enumerate(entries, 1)]
    found = rnet_reads(text, source)
    if list(found) != [net.name for net, *_ in entries]:
        raise SpefError(f"{source}: reads back as *R_NETs {', '.join(found)}, not "
                        f"{', '.join(net.name for net, *_ in entries)}")
    for net, model, cell, own in entries:
        back, where = found[net.name], f"{source}: *R_NET {net.name} reads back with"
        if (back.driver, back.cell) != (net.driver.node, cell):
            raise SpefError(f"{where} driver {back.driver} of cell {back.cell}, not {net.driver.node} of {cell}")
        c_near, r, c_far = matched(model, net)
        expected = (c_near + own, r, c_far)
        if not close(back.total, model.admittance[0] + own):
            raise SpefError(f"{where} total capacitance {back.total!r}, not {model.admittance[0] + own!r}")
        if not all(close(ours, theirs) for ours, theirs in zip(back.pi, expected)):
            raise SpefError(f"{where} pi model {back.pi}, not {expected}")
        if list(back.loads) != [pin.node for pin in net.sinks]:
            raise SpefError(f"{where} loads {', '.join(back.loads)}, not {', '.join(pin.node for pin in net.sinks)}")
        for pin in net.sinks:
            load, row = back.loads[pin.node], model.sinks.index(pin.node)
            written = [model.elmore[row], *model.poles, *model.residues[row]]
            if len(load.poles) != len(model.poles) or \
                    not all(close(ours, theirs) for ours, theirs in zip([load.elmore, *load.poles, *load.residues],
                                                                        written)):
                raise SpefError(f"{where} another Elmore delay, other poles or other residues at {pin.node}")
    return found
