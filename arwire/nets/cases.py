"""The generated test nets: RC ladders, trees, a mesh and short nets of sky130 metal, each as SPEF and as a reference
subcircuit.

Resistance and capacitance per micron are read from the kit's technology LEF when the cases are
written. Each net is first laid out as a plain description (resistors, node capacitances and
couplings), and both files are written from that description, so the reference SPICE never passes
through our SPEF reader. One seeded generator draws every length and span, so a seed always writes
the same files.
"""

import re
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import __version__, files, kit
from ..cells.cells import cell as cell_named
from ..errors import ArwireError
from . import mna, spef
from .netlist import side_ties
from .net import Capacitor, Coupling, Net, Pin, Resistor

SEED = 1
FOLDER = Path("tests") / "cases" / "nets"

# A net is slow when its slowest sink's Elmore delay at the fastest corner, with no pin loads, is
# at least SLOW_PS. Scaling faults can only show on such nets, so the set must hold this share of them.
SLOW_PS = 10.0
FASTEST = {"rho": 0.7, "kappa": 0.0}
SLOWEST = {"rho": 1.4, "kappa": 2.0}
SLOW_SHARE = 0.5


class CaseError(ArwireError):
    pass


# technology

@dataclass(frozen=True)
class Layer:
    name: str
    width: float  # um
    sheet: float  # Ohm per square
    area: float  # pF/um^2
    edge: float  # pF/um, one edge

    def resistance(self, length):
        """kOhm of a minimum-width wire of this length in um."""
        return self.sheet * length / self.width / 1e3

    @property
    def area_ff(self):
        """fF/um of the bottom face at minimum width."""
        return self.area * self.width * 1e3

    @property
    def edge_ff(self):
        return self.edge * 1e3


@dataclass(frozen=True)
class Via:
    name: str
    ohms: float

    @property
    def resistance(self):
        return self.ohms / 1e3


def read_technology(path):
    """Routing layers and cuts of a technology LEF, by name."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: technology LEF not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise CaseError(f"{path}: not a text file ({error.reason} at byte {error.start}), "
                        f"so it does not read as a technology LEF") from None
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens += [(word, number) for word in line.split("#", 1)[0].replace(";", " ; ").split()]

    # LEF statements end in ';'; a block opens with a line such as LAYER met1 and closes with END met1
    found, units, block, statement = {}, {}, None, []
    index = 0
    while index < len(tokens):
        word, number = tokens[index]
        following = tokens[index + 1][0] if index + 1 < len(tokens) else ""
        index += 1
        if not statement and block is None and word in ("UNITS", "PROPERTYDEFINITIONS"):
            block = word
            continue
        if not statement and block is None and word in ("LAYER", "SITE", "VIA", "VIARULE", "MACRO", "NONDEFAULTRULE"):
            block = following
            if word == "LAYER":
                found[block] = {"line": number}
            index += 1
            continue
        if not statement and word == "END" and (block is None or following == block):
            block = None
            index += 1
            continue
        if word != ";":
            statement.append((word, number))
            continue
        keys = [w for w, _ in statement if not _is_number(w)]
        values = [w for w, _ in statement if _is_number(w)]
        line = statement[0][1] if statement else number
        statement = []
        if block == "UNITS" and keys[:1] in (["CAPACITANCE"], ["RESISTANCE"]):
            units[keys[0]] = (keys[1:] + values, line)
        elif block in found:
            key = " ".join(keys)
            if key in ("WIDTH", "RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE", "RESISTANCE"):
                if len(values) != 1:
                    raise CaseError(f"{path}:{line}: garbled {keys[0]} statement")
                found[block][key] = (float(values[0]), line)
            elif keys[:1] == ["TYPE"] and len(keys) == 2:
                found[block]["TYPE"] = (keys[1], line)
            elif keys[:1] in (["WIDTH"], ["EDGECAPACITANCE"], ["RESISTANCE"], ["CAPACITANCE"]):
                raise CaseError(f"{path}:{line}: garbled {keys[0]} statement")
    if block is not None or statement:
        raise CaseError(f"{path}: ends inside {block or 'a statement'}, so it does not read as a technology LEF")

    for unit, word in (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS")):
        if unit not in units:
            raise CaseError(f"{path}: no {unit} statement in UNITS")
        given, line = units[unit]
        if given != [word, "1"]:
            raise CaseError(f"{path}:{line}: {unit} unit {' '.join(given)}, expected {word} 1")

    technology = {}
    for name, values in found.items():
        kind = values.get("TYPE", ("", 0))[0]
        if kind == "ROUTING" and "RESISTANCE RPERSQ" in values:
            needed = ("WIDTH", "RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE")
            missing = [key for key in needed if key not in values]
            if missing:
                raise CaseError(f"{path}:{values['line']}: layer {name} has no {', '.join(missing)}")
            technology[name] = Layer(name, *(values[key][0] for key in needed))
        elif kind == "CUT" and "RESISTANCE" in values:
            technology[name] = Via(name, values["RESISTANCE"][0])
    return technology


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# descriptions

@dataclass
class Case:
    """One net as the generator lays it out, in kOhm and fF."""
    name: str
    kind: str
    units: spef.Units
    layers: str
    driver: str = ""
    sinks: list = field(default_factory=list)
    resistors: list = field(default_factory=list)  # (a, b, kOhm)
    ground: dict = field(default_factory=lambda: defaultdict(float))  # node -> fF
    coupled: dict = field(default_factory=lambda: defaultdict(float))  # (node, aggressor) -> fF
    floating: dict = field(default_factory=lambda: defaultdict(float))  # (a, b) -> fF
    count: int = 0

    @property
    def aggressors(self):
        return (f"{self.name}_agg1", f"{self.name}_agg2")

    def node(self):
        self.count += 1
        return f"{self.name}:{self.count}"

    def wire(self, a, b, layer, length, sides=(None, None)):
        """A straight piece of wire as one resistor with its capacitance split between its ends.

        Each side is None when the edge faces nothing (its fringe goes to ground), an aggressor's
        index (0 or 1) when that aggressor runs alongside, or "own" when another part of this net
        does; the caller stamps those floating capacitors itself.
        """
        self.resistors.append((a, b, layer.resistance(length)))
        free = sum(side is None for side in sides)
        for node in (a, b):
            self.ground[node] += 0.5 * length * (layer.area_ff + free * layer.edge_ff)
            for side in sides:
                if side in (0, 1):
                    self.coupled[node, self.aggressors[side]] += 0.5 * length * layer.edge_ff

    def net(self):
        numbers = defaultdict(int)
        couplings = []
        for index, ((node, aggressor), value) in enumerate(self.coupled.items(), 1):
            numbers[aggressor] += 1
            couplings.append(Coupling(f"c{index}", node, f"{aggressor}:{numbers[aggressor]}", aggressor, value))
        for index, ((a, b), value) in enumerate(self.floating.items(), len(couplings) + 1):
            couplings.append(Coupling(f"c{index}", a, b, self.name, value))
        pins = (Pin(self.driver, "O"),) + tuple(Pin(sink, "I") for sink in self.sinks)
        resistors = tuple(Resistor(f"r{index}", a, b, value) for index, (a, b, value) in enumerate(self.resistors, 1))
        capacitors = tuple(Capacitor(f"g{index}", node, value)
                           for index, (node, value) in enumerate(self.ground.items(), 1))
        return Net(self.name, pins, resistors, capacitors, tuple(couplings)).check()

    def reference(self, command):
        """The full net as an ngspice subcircuit in ohm and farad, with rho on every resistor and kappa on every
        capacitor to an aggressor."""
        ports = {self.driver: "drv"}
        ports.update({sink: f"ld{index}" for index, sink in enumerate(self.sinks, 1)})

        def spice(node):
            return ports.get(node) or "n" + node.rsplit(":", 1)[1]

        aggressor_ports = {name: f"agg{index}" for index, name in enumerate(self.aggressors, 1)}
        lines = [
            f"* {self.name}: reference subcircuit of the full {self.kind} net, in ohm and farad",
            f"* written by {command}",
            f"* rho scales every resistor and kappa every capacitor to an aggressor; {self.layers}",
            "* ports: " + ", ".join(f"{port} ({node})" for node, port in ports.items())
            + ", " + ", ".join(f"{port} (net {name})" for name, port in aggressor_ports.items()),
            ".param rho=1 kappa=1",
            f".subckt {self.name} {' '.join(ports.values())} {' '.join(aggressor_ports.values())}",
        ]
        for index, (a, b, value) in enumerate(self.resistors, 1):
            lines.append(f"R{index} {spice(a)} {spice(b)} {{{value * 1e3:.12g}*rho}}")
        for index, (node, value) in enumerate(self.ground.items(), 1):
            lines.append(f"C{index} {spice(node)} 0 {value * 1e-15:.12g}")
        for index, ((node, aggressor), value) in enumerate(self.coupled.items(), 1):
            lines.append(f"CC{index} {spice(node)} {aggressor_ports[aggressor]} {{{value * 1e-15:.12g}*kappa}}")
        for index, ((a, b), value) in enumerate(self.floating.items(), 1):
            lines.append(f"CF{index} {spice(a)} {spice(b)} {value * 1e-15:.12g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def pin(case, instance, name):
    return f"{case.name}_{instance}:{name}"


def spans(rng, length, near=False):
    """The stretch (start, end, in um) that each aggressor runs alongside."""
    if near:
        return ((0.0, 0.2 * length), (0.0, 0.2 * length))
    result = []
    for _ in range(2):
        start = rng.uniform(0.0, 0.4) * length
        result.append((start, start + rng.uniform(0.4, 0.6) * length))
    return tuple(result)


def beside(position, stretch):
    return stretch[0] <= position < stretch[1]


def ladder(name, units, technology, layer, segments, length, rng, uniform=False, near=False):
    """A straight wire in `segments` pieces from one driver to one sink."""
    case = Case(name, "ladder", units, _layer_note(technology, layer))
    metal = technology[layer]
    pieces = np.full(segments, length / segments) if uniform else _unequal(rng, segments, length)
    stretches = spans(rng, length, near)
    case.driver = pin(case, "drv", "Y")
    case.sinks = [pin(case, "ld1", "A")]
    position, node = 0.0, case.driver
    for index, piece in enumerate(pieces):
        middle = position + piece / 2
        next_node = case.sinks[0] if index == segments - 1 else case.node()
        sides = tuple(k if beside(middle, stretch) else None for k, stretch in enumerate(stretches))
        case.wire(node, next_node, metal, piece, sides)
        position, node = position + piece, next_node
    return case


def folded(name, units, technology, layer, segments, length, rng):
    """A wire that runs out and comes back beside itself, so its two halves couple to each other."""
    case = Case(name, "ladder", units, _layer_note(technology, layer) + ", folded back on itself")
    metal = technology[layer]
    half = segments // 2
    pieces = _unequal(rng, half, length / 2)
    case.driver = pin(case, "drv", "Y")
    case.sinks = [pin(case, "ld1", "A")]
    out = [case.driver] + [case.node() for _ in range(half)]
    back = [case.node() for _ in range(half - 1)] + [case.sinks[0]]
    for index, piece in enumerate(pieces):
        case.wire(out[index], out[index + 1], metal, piece, (0, "own"))
    turn = [out[-1]] + back
    for index, piece in enumerate(reversed(pieces)):
        case.wire(turn[index], turn[index + 1], metal, piece, (1, "own"))

    # the two halves face each other piece by piece; the return half runs back over the same pieces
    returned = list(reversed(turn))
    for index, piece in enumerate(pieces):
        for a, b in ((out[index], returned[index]), (out[index + 1], returned[index + 1])):
            if a != b:
                case.floating[a, b] += 0.5 * piece * metal.edge_ff
    return case


def tree(name, units, technology, sinks, nodes, rng, via_sink=False):
    """A met2 trunk with met1 branches to the sinks, each branch joined through a via."""
    case = Case(name, "tree", units, _layer_note(technology, "met2") + "; " + _layer_note(technology, "met1")
                + f"; {technology['via'].name} {technology['via'].ohms:g} ohm")
    trunk_metal, branch_metal, via = technology["met2"], technology["met1"], technology["via"]
    case.driver = pin(case, "drv", "Y")
    case.sinks = [pin(case, f"ld{index}", "A") for index in range(1, sinks + 1)]

    direct = 1 if via_sink else 0
    branches = sinks - direct
    trunk_count = max(4, (nodes - 1 - sinks) // 3)
    # every branch has a landing node and at least one piece, so the node count comes out exact
    spare = nodes - 1 - direct - trunk_count - 2 * branches
    branch_counts = rng.multinomial(spare, np.ones(branches) / branches) + 1

    trunk = [case.driver] + [case.node() for _ in range(trunk_count)]
    trunk_pieces = _unequal(rng, trunk_count, 12.0 * trunk_count)
    stretches = spans(rng, trunk_pieces.sum())
    position = 0.0
    for index, piece in enumerate(trunk_pieces):
        middle = position + piece / 2
        case.wire(trunk[index], trunk[index + 1], trunk_metal, piece, (0 if beside(middle, stretches[0]) else None, None))
        position += piece

    if via_sink:
        # a sink one via from the driver, where moments are close to vanishing
        case.resistors.append((case.driver, case.sinks[0], via.resistance))
    for number, (sink, count) in enumerate(zip(case.sinks[direct:], branch_counts)):
        start = trunk[rng.integers(1, len(trunk))]
        landing = case.node()
        case.resistors.append((start, landing, via.resistance))
        pieces = _unequal(rng, count, 10.0 * count)
        # the first branch always runs beside the second aggressor, so every tree couples to both
        coupled = number == 0 or rng.random() < 0.5
        node = landing
        for index, piece in enumerate(pieces):
            next_node = sink if index == count - 1 else case.node()
            case.wire(node, next_node, branch_metal, piece, (1 if coupled else None, None))
            node = next_node
    return case


def mesh(name, units, technology, rows, columns, pitch, sink_points):
    """A grid with met1 rows and met2 columns, a via at every crossing, driven at one corner."""
    case = Case(name, "mesh", units, _layer_note(technology, "met1") + "; " + _layer_note(technology, "met2")
                + f"; {technology['via'].name} {technology['via'].ohms:g} ohm in every column piece")
    row_metal, column_metal, via = technology["met1"], technology["met2"], technology["via"]
    case.driver = pin(case, "drv", "Y")
    case.sinks = [pin(case, f"ld{index}", "A") for index in range(1, len(sink_points) + 1)]
    named = {(0, 0): case.driver}
    named.update(dict(zip(sink_points, case.sinks)))
    grid = {(r, c): named.get((r, c)) or case.node() for r in range(rows) for c in range(columns)}
    for r in range(rows):
        for c in range(columns):
            if c + 1 < columns:
                case.wire(grid[r, c], grid[r, c + 1], row_metal, pitch, (0 if r == 0 else None, None))
            if r + 1 < rows:
                case.wire(grid[r, c], grid[r + 1, c], column_metal, pitch, (1 if c == 0 else None, None))
                a, b, value = case.resistors[-1]
                case.resistors[-1] = (a, b, value + via.resistance)
    return case


def short(name, units, technology, rng, route):
    """A few pieces of local routing, as between neighbouring cells of a placed design.

    Each step of `route` is (a, b, "via") for one cut, or (a, b, layer, shortest, longest) with an optional
    sides tuple as for Case.wire, for a piece whose length in um is drawn between the two. Node "drv" is the
    driver pin, "ld1" and "ld2" are sinks and any other name is an inner node.
    """
    case = Case(name, "short", units, _route_note(technology, route))
    case.driver = pin(case, "drv", "Y")
    labels = sorted({label for step in route for label in step[:2] if label.startswith("ld")})
    case.sinks = [pin(case, label, "A") for label in labels]
    lay(case, route, dict(zip(["drv", *labels], [case.driver, *case.sinks])), technology, rng)
    return case


def lay(case, route, nodes, technology, rng):
    """Put the steps of a route (as for `short`) into the case, where `nodes` maps labels to nodes and any
    other label becomes an inner node; returns each piece's length in um and layer by its two labels."""
    lengths = {}
    for a, b, layer, *piece in route:
        for label in (a, b):
            if label not in nodes:
                nodes[label] = case.node()
        if layer == "via":
            case.resistors.append((nodes[a], nodes[b], technology[layer].resistance))
        else:
            shortest, longest, *sides = piece
            length = rng.uniform(shortest, longest)
            case.wire(nodes[a], nodes[b], technology[layer], length, *sides)
            lengths[a, b] = (length, technology[layer])
    return lengths


def _route_note(technology, route):
    used = dict.fromkeys(step[2] for step in route)
    return "; ".join(f"{technology[layer].name} {technology[layer].ohms:g} ohm" if layer == "via"
                     else _layer_note(technology, layer) for layer in used)


def _unequal(rng, count, length):
    pieces = rng.uniform(0.5, 1.5, count)
    return pieces * (length / pieces.sum())


def _layer_note(technology, name):
    layer = technology[name]
    return (f"{name} {layer.resistance(1.0) * 1e3:.4g} ohm/um, {layer.area_ff:.4g} fF/um area "
            f"and {layer.edge_ff:.4g} fF/um each edge")


# the set

UNITS = (
    spef.Units("PS", "FF", "OHM"),
    spef.Units("PS", "FF", "KOHM"),
    spef.Units("NS", "PF", "OHM"),
    spef.Units("NS", "PF", "KOHM"),
)


def generate(technology, seed=SEED):
    """Every case of the set, in a fixed order."""
    rng = np.random.default_rng(seed)
    ohm_ff, kohm_ff, ohm_pf, kohm_pf = UNITS
    return [
        ladder("ladder_uniform", ohm_ff, technology, "met1", 20, 200.0, rng, uniform=True),
        ladder("ladder_050", ohm_pf, technology, "met1", 50, 500.0, rng),
        ladder("ladder_100", kohm_ff, technology, "met1", 100, 1000.0, rng),
        folded("ladder_folded", kohm_pf, technology, "met2", 150, 1500.0, rng),
        ladder("ladder_200", kohm_ff, technology, "met1", 200, 1000.0, rng),
        ladder("ladder_near", ohm_ff, technology, "met1", 200, 1000.0, rng, near=True),
        tree("tree_03", ohm_ff, technology, 3, 60, rng),
        tree("tree_05", kohm_pf, technology, 5, 120, rng, via_sink=True),
        tree("tree_08", ohm_pf, technology, 8, 200, rng),
        tree("tree_12", kohm_ff, technology, 12, 300, rng),
        mesh("mesh_300", ohm_pf, technology, 15, 20, 20.0, [(14, 19), (0, 19), (14, 0), (7, 10), (3, 15), (11, 4)]),

        # short nets come last, so the draws of the nets above stay as they were
        short("short_1", ohm_ff, technology, rng, [("drv", "ld1", "met1", 4.0, 30.0)]),
        short("short_2", kohm_pf, technology, rng, [("drv", "a", "via"), ("a", "ld1", "met1", 10.0, 40.0)]),
        short("short_3", ohm_pf, technology, rng, [
            ("drv", "a", "met1", 2.0, 8.0), ("a", "ld1", "met1", 5.0, 25.0), ("a", "ld2", "met1", 5.0, 25.0)]),
        short("short_4", kohm_ff, technology, rng, [
            ("drv", "a", "met1", 3.0, 10.0), ("a", "ld1", "met1", 5.0, 20.0), ("a", "b", "via"),
            ("b", "ld2", "met2", 20.0, 60.0, (0, None))]),
        short("short_5", ohm_ff, technology, rng, [
            ("drv", "a", "met1", 2.0, 6.0), ("a", "b", "via"), ("b", "c", "met2", 30.0, 80.0, (0, 1)),
            ("c", "d", "via"), ("d", "ld1", "met1", 2.0, 6.0)]),
    ]


def elmore(net, rho, kappa):
    """Elmore delay in ps of every sink, in Net.sinks order, with no pin loads."""
    system = mna.assemble(net)
    conductance = system.S + system.Gw / rho
    capacitance = system.Cg + kappa * system.Cc
    first = mna.moments(conductance, capacitance, system.b, 2)[1]
    rows = [system.nodes.index(sink.node) for sink in net.sinks]
    return -first[rows]


@dataclass(frozen=True)
class Summary:
    name: str
    kind: str
    nodes: int
    resistors: int
    sinks: int
    units: str
    fastest_ps: float
    slowest_ps: float

    @property
    def slow(self):
        return self.fastest_ps >= SLOW_PS


def summarise(case, net):
    return Summary(
        case.name, case.kind, len(net.nodes), len(net.resistors), len(net.sinks),
        f"{case.units.resistance} {case.units.capacitance}",
        float(elmore(net, **FASTEST).max()), float(elmore(net, **SLOWEST).max()),
    )


def check_set(summaries):
    """The set must hold the slow share, with a slow net written in kOhm."""
    # short nets are left out of the share, since they stay under the 2 ps floor and the default counts keep them whole
    counted = [summary for summary in summaries if summary.kind != "short"]
    slow = [summary for summary in counted if summary.slow]
    share = len(slow) / len(counted) if counted else 0.0
    if share < SLOW_SHARE:
        raise CaseError(f"{len(slow)} of {len(counted)} nets reach {SLOW_PS:g} ps at rho {FASTEST['rho']}, "
                        f"kappa {FASTEST['kappa']}; at least {SLOW_SHARE:.0%} of the nets other than short ones must")
    if not any(summary.units.startswith("KOHM") for summary in slow):
        raise CaseError(f"no net in KOHM reaches {SLOW_PS:g} ps at rho {FASTEST['rho']}, kappa {FASTEST['kappa']}")
    return slow


def write(folder=FOLDER, seed=SEED, technology_path=None, paths=None):
    """Write every case's SPEF and reference SPICE, the routed design into routed/, the summary table and the
    path designs (into `paths`, by default paths/ beside `folder`); returns the summaries of the cases and of the
    design's nets."""
    technology_path = Path(technology_path) if technology_path else kit.technology_lef()
    technology = read_technology(technology_path)
    for name in ("met1", "met2", "via"):
        if name not in technology:
            raise CaseError(f"{technology_path}: no layer {name}")
    command = f"arwire cases --seed {seed}"
    source = f"wire values from {kit.KIT} {technology_path.name}"

    # every folder is made before the first file, so a plain file in the way stops the run before it writes one
    folder = Path(folder)
    paths = Path(paths) if paths else folder.parent / PATH_FOLDER.name
    for place in [folder, folder / DESIGN, paths, *(paths / name for name, _, _ in PATHS)]:
        files.writable_folder(place)

    cases = generate(technology, seed)
    nets = [case.net() for case in cases]
    summaries = [summarise(case, net) for case, net in zip(cases, nets)]
    check_set(summaries)

    # the design draws from a generator of its own, so the nets above keep their draws
    routed = routed_nets(technology, np.random.default_rng([seed, 1]))
    design = {name: routed_net(item) for name, item in routed.items()}
    design_summaries = [summarise(routed[name].case, net) for name, net in design.items()]

    for case, net in zip(cases, nets):
        spef.write(folder / f"{case.name}.spef", [net], case.name, case.units,
                   comment=[f"written by {command}", f"{case.kind} {case.name}; {case.layers}; {source}"])
        files.write_text(folder / f"{case.name}.sp", case.reference(f"{command}; {source}"))
    files.write_text(folder / DESIGN / f"{DESIGN}.spef", routed_spef(design, f"{command}; {source}"))
    files.write_text(folder / DESIGN / f"{DESIGN}.v", routed_verilog(command))
    write_paths(paths, {case.name: case for case in cases}, f"{command}; {source}")

    lines = [
        f"# written by {command}; {source}",
        f"# Elmore delays of the slowest sink in ps, wire alone: fastest at rho {FASTEST['rho']}, kappa "
        f"{FASTEST['kappa']}, slowest at rho {SLOWEST['rho']}, kappa {SLOWEST['kappa']}",
        f"{'net':16} {'class':6} {'nodes':>5} {'res':>5} {'sinks':>5} {'units':9} {'fastest':>8} {'slowest':>8}",
    ]
    for index, item in enumerate(summaries + design_summaries):
        if index == len(summaries):
            lines.append(f"# the nets of {DESIGN}/{DESIGN}.spef, which gives their values to six digits")
        lines.append(f"{item.name:16} {item.kind:6} {item.nodes:5d} {item.resistors:5d} {item.sinks:5d} "
                     f"{item.units:9} {item.fastest_ps:8.2f} {item.slowest_ps:8.2f}")
    files.write_text(folder / "cases.txt", "\n".join(lines) + "\n")
    return summaries, design_summaries


# a placed and routed design, in the form a router's extractor writes

DESIGN = "routed"
CORE = "u_core"  # the one level of hierarchy, module routed_core

# instance, our cell and pin -> net; an instance under u_core/ sits in routed_core
INSTANCES = (
    ("u_core/_101_", "inv_4", {"A": "in1", "Y": "u_core/_0007_"}),
    ("u_core/_102_", "nand2_1", {"A": "u_core/_0007_", "B": "in2", "Y": "net12"}),
    ("u_core/_103_", "nor2_1", {"A": "_0031_", "B": "u_core/_0007_", "Y": "u_core/_0009_"}),
    ("u_core/_104_", "a21oi_1", {"A1": "u_core/_0007_", "A2": "u_core/_0009_", "B1": "net12", "Y": "out1"}),
    ("_120_", "inv_1", {"A": "in2", "Y": "_0031_"}),
    ("_121_", "nand2_1", {"A": "net12", "B": "_0031_", "Y": "out2"}),
)
PORTS = {"in1": "I", "in2": "I", "out1": "O", "out2": "O"}


def trunk_route():
    """The long net: a met2 trunk of 24 pieces and three met1 branches of five, each down one via."""
    steps = [("u_core/_101_:Y", "t1", "via")]
    steps += [(f"t{k}", f"t{k + 1}", "met2", 12.0, 24.0) for k in range(1, 25)]
    for branch, (start, sink) in enumerate((("t9", "u_core/_102_:A"), ("t17", "u_core/_103_:B"),
                                            ("t25", "u_core/_104_:A1")), 1):
        labels = [start, f"b{branch}v"] + [f"b{branch}_{k}" for k in range(1, 5)] + [sink]
        steps.append((labels[0], labels[1], "via"))
        steps += [(a, b, "met1", 6.0, 14.0) for a, b in zip(labels[1:], labels[2:])]
    return steps


# each net's route, in the steps of `short`, with any label that is no pin an inner node
ROUTES = {
    "u_core/_0007_": trunk_route(),
    "in1": [("in1", "a", "met2", 20.0, 40.0), ("a", "b", "via"), ("b", "u_core/_101_:A", "met1", 2.0, 6.0)],
    "in2": [("in2", "a", "met2", 30.0, 50.0), ("a", "b", "met2", 20.0, 30.0), ("b", "c", "via"),
            ("c", "_120_:A", "met1", 2.0, 6.0), ("b", "d", "via"), ("d", "u_core/_102_:B", "met1", 10.0, 20.0)],
    "net12": [("u_core/_102_:Y", "a", "via"), ("a", "b", "met2", 30.0, 60.0), ("b", "c", "met2", 30.0, 60.0),
              ("c", "d", "via"), ("d", "u_core/_104_:B1", "met1", 20.0, 40.0), ("b", "e", "via"),
              ("e", "f", "met1", 20.0, 40.0), ("f", "_121_:A", "met1", 20.0, 40.0)],
    "_0031_": [("_120_:Y", "a", "met1", 10.0, 20.0), ("a", "b", "via"), ("b", "c", "met2", 40.0, 80.0),
               ("c", "d", "met2", 40.0, 80.0), ("d", "e", "via"), ("e", "u_core/_103_:A", "met1", 4.0, 10.0),
               ("c", "f", "via"), ("f", "_121_:B", "met1", 10.0, 20.0)],
    "u_core/_0009_": [("u_core/_103_:Y", "a", "met1", 6.0, 12.0), ("a", "u_core/_104_:A2", "met1", 6.0, 12.0)],
    "out1": [("u_core/_104_:Y", "a", "via"), ("a", "b", "met2", 30.0, 60.0), ("b", "out1", "met2", 30.0, 60.0)],
    "out2": [("_121_:Y", "a", "via"), ("a", "b", "met2", 30.0, 60.0), ("b", "out2", "met2", 30.0, 60.0)],
}

# Pieces that run side by side, as (net, a, b) twice. One edge of each faces the other, so its fringe
# capacitance is coupling and not ground. The far ends are numbered nodes, instance pins on the other
# net's *CONN, and a port.
BESIDE = (
    (("u_core/_0007_", "t3", "t4"), ("_0031_", "b", "c")),
    (("u_core/_0007_", "t4", "t5"), ("_0031_", "c", "d")),
    (("u_core/_0007_", "b3_4", "u_core/_104_:A1"), ("net12", "d", "u_core/_104_:B1")),
    (("u_core/_0007_", "b2_4", "u_core/_103_:B"), ("_0031_", "e", "u_core/_103_:A")),
    (("u_core/_0007_", "t12", "t13"), ("in2", "in2", "a")),
    (("u_core/_0009_", "a", "u_core/_104_:A2"), ("net12", "e", "f")),
    (("out1", "a", "b"), ("out2", "a", "b")),
    (("out1", "b", "out1"), ("out2", "b", "out2")),
)


@dataclass
class Routed:
    """One net of the routed design: its description, the nodes its labels stand for and its couplings."""
    case: Case
    nodes: dict  # label -> node
    lengths: dict  # (a, b) labels -> um, with the piece's layer
    couplings: dict = field(default_factory=lambda: defaultdict(float))  # (node, far node, far net) -> fF


def routed_nets(technology, rng):
    """Every net of the routed design, in a fixed order, with the couplings of the pieces that face."""
    drivers, sinks = {}, defaultdict(list)
    for instance, _, pins in INSTANCES:
        for pin_name, net in pins.items():
            node = f"{instance}:{pin_name}"
            if pin_name == "Y":
                drivers[net] = node
            else:
                sinks[net].append(node)
    for port, direction in PORTS.items():
        if direction == "I":
            drivers[port] = port
        else:
            sinks[port].append(port)

    built = {}
    for name, route in ROUTES.items():
        case = Case(name, "routed", spef.Units("NS", "PF", "OHM"), _route_note(technology, route))
        case.driver, case.sinks = drivers[name], sinks[name]
        nodes = {pin: pin for pin in [case.driver, *case.sinks]}
        built[name] = Routed(case, nodes, lay(case, route, nodes, technology, rng))

    # facing pieces give one edge's fringe to the other net, half at each end
    for (first, a1, b1), (second, a2, b2) in BESIDE:
        one, other = built[first], built[second]
        (length, layer), (other_length, other_layer) = one.lengths[a1, b1], other.lengths[a2, b2]
        if layer != other_layer:
            raise CaseError(f"{first} {a1}-{b1} is on {layer.name} and faces {second} {a2}-{b2} on {other_layer.name}")
        length, edge = min(length, other_length), layer.edge_ff
        for net, (a, b) in ((one, (a1, b1)), (other, (a2, b2))):
            for label in (a, b):
                net.case.ground[net.nodes[label]] -= 0.5 * length * edge
        for near, far in ((a1, a2), (b1, b2)):
            value = 0.5 * length * edge
            one.couplings[one.nodes[near], other.nodes[far], second] += value
            other.couplings[other.nodes[far], one.nodes[near], first] += value
    return built


def routed_net(routed):
    net = routed.case.net()
    # an input port drives its net and an output port is a sink, as SPEF gives their directions
    cells = {instance: cell_named(cell).name for instance, cell, _ in INSTANCES}
    pins = tuple(Pin(pin.node, PORTS[pin.node], port=True) if pin.node in PORTS
                 else replace(pin, cell=cells[pin.node.rpartition(":")[0]]) for pin in net.pins)
    couplings = tuple(Coupling(f"c{index}", node, other, far, value)
                      for index, ((node, other, far), value) in enumerate(routed.couplings.items(), 1))
    return replace(net, pins=pins, couplings=couplings).check()


def routed_spef(nets, command):
    """The design's SPEF text as a router's extractor writes it: NS, PF and OHM, every net and instance
    name through *NAME_MAP, instance pins with their cells (*D) and couplings named on both nets."""
    index = {}
    for name in [*nets, *(instance for instance, _, _ in INSTANCES)]:
        index[name] = f"*{len(index) + 1}"

    # a port keeps its name, as its net's *CONN and every capacitor on it write it
    def mapped(node):
        head, colon, tail = node.rpartition(":")
        return f"{index[head]}:{tail}" if colon else node

    lines = [f"// written by {command}", f"// {DESIGN}: {len(nets)} nets of our cells, routed in met1 and met2",
             '*SPEF "ieee 1481-1999"', f'*DESIGN "{DESIGN}"', '*DATE "none"', '*VENDOR "arwire"',
             '*PROGRAM "arwire cases"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"{short} {name}" for name, short in index.items()]
    lines += ["", "*PORTS"] + [f"{port} {direction}" for port, direction in PORTS.items()]
    for name, net in nets.items():
        lines += ["", f"*D_NET {index[name]} {net.total_capacitance * 1e-3:.6g}", "*CONN"]
        for pin in net.pins:
            if pin.port:
                lines.append(f"*P {pin.node} {pin.direction}")
            else:
                lines.append(f"*I {mapped(pin.node)} {pin.direction} *D {pin.cell}")
        lines.append("*CAP")
        count = 0
        for count, capacitor in enumerate(net.capacitors, 1):
            lines.append(f"{count} {mapped(capacitor.node)} {capacitor.value * 1e-3:.6g}")
        # a coupling at a port names the far node first, as a coupling at any node may
        for count, coupling in enumerate(net.couplings, count + 1):
            ends = [mapped(coupling.node), mapped(coupling.other)]
            if coupling.node in PORTS:
                ends.reverse()
            lines.append(f"{count} {ends[0]} {ends[1]} {coupling.value * 1e-3:.6g}")
        lines.append("*RES")
        for count, resistor in enumerate(net.resistors, 1):
            lines.append(f"{count} {mapped(resistor.a)} {mapped(resistor.b)} {resistor.value * 1e3:.6g}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


def routed_verilog(command):
    """The design's netlist: routed_core holds every instance under u_core/, and each net that crosses its
    edge is one of its ports, an output where its driver is inside."""
    inside = [(instance.removeprefix(f"{CORE}/"), cell, pins) for instance, cell, pins in INSTANCES
              if instance.startswith(f"{CORE}/")]
    outside = [item for item in INSTANCES if not item[0].startswith(f"{CORE}/")]
    home = {}  # net -> where its pins are: inside, outside or both
    for instance, _, pins in INSTANCES:
        for net in pins.values():
            home.setdefault(net, set()).add(instance.startswith(f"{CORE}/"))
    for port in PORTS:
        home.setdefault(port, set()).add(False)
    driven_inside = {pins["Y"] for _, _, pins in inside}
    crossing = [net for net in home if home[net] == {True, False}]

    def local(net):
        return net.removeprefix(f"{CORE}/")

    def instance_line(name, cell, pins):
        joined = ", ".join(f".{pin}({local(net)})" for pin, net in pins.items())
        return f"  {cell_named(cell).name} {name} ({joined});"

    lines = [f"// written by {command}", f"module {DESIGN}_core ({', '.join(crossing)});"]
    lines += [f"  {'output' if net in driven_inside else 'input'} {net};" for net in crossing]
    lines += [f"  wire {local(net)};" for net in home if home[net] == {True}]
    lines += [instance_line(*item) for item in inside]
    lines += ["endmodule", "", f"module {DESIGN} ({', '.join(PORTS)});"]
    lines += [f"  {'input' if direction == 'I' else 'output'} {port};" for port, direction in PORTS.items()]
    lines += [f"  wire {net};" for net in home if False in home[net] and net not in PORTS]
    lines.append(f"  {DESIGN}_core {CORE} ({', '.join(f'.{net}({net})' for net in crossing)});")
    lines += [instance_line(*item) for item in outside]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# path designs: two to four stages of our cells, each stage's output on a case net

PATH_FOLDER = Path("tests") / "cases" / "paths"
END_CELL = "nand2_1"  # the path's last sink, whose output is the port out
LOAD_CELL = "nand2_1"  # every sink off the path, on its A pin

# name, the units of its SPEF file, and each stage as (cell, the case net it drives); every stage keeps within its
# driver's max_capacitance at rho 1.4, kappa 2 but path_overload's, whose nor2_1 drives tree_08 with 2.5 times
# its limit and which the path check refuses
PATHS = (
    ("path_folded", spef.Units("PS", "PF", "KOHM"), (("inv_1", "ladder_folded"), ("nand2_1", "tree_05"))),
    ("path_wires", spef.Units("PS", "FF", "KOHM"), (("inv_4", "tree_12"), ("inv_4", "ladder_100"))),
    ("path_three", spef.Units("PS", "FF", "OHM"),
     (("inv_1", "tree_03"), ("nor2_1", "short_3"), ("a21oi_1", "ladder_050"))),
    ("path_four", spef.Units("NS", "PF", "OHM"),
     (("inv_4", "tree_08"), ("inv_1", "short_5"), ("nand2_1", "ladder_near"), ("nor2_1", "short_4"))),
    ("path_overload", spef.Units("NS", "PF", "OHM"),
     (("inv_4", "mesh_300"), ("inv_1", "short_5"), ("nand2_1", "ladder_050"), ("nor2_1", "tree_08"))),
)


def renamed(case, names):
    """The case with its pins renamed by `names` (old node -> new node); inner nodes keep their names."""
    def node(old):
        return names.get(old, old)

    return replace(case, driver=node(case.driver), sinks=[node(sink) for sink in case.sinks],
                   resistors=[(node(a), node(b), value) for a, b, value in case.resistors],
                   ground=defaultdict(float, {node(key): value for key, value in case.ground.items()}),
                   coupled=defaultdict(float, {(node(key), aggressor): value
                                               for (key, aggressor), value in case.coupled.items()}),
                   floating=defaultdict(float, {(node(a), node(b)): value for (a, b), value in case.floating.items()}))


def path_cases(stages, cases):
    """Each stage's case with the path's pin names, and the instances of the path as (name, cell, pins).

    Stage k's cell is uk with its first input on the net before it (the port in for u1). The sink of each
    net with the largest Elmore delay at (1, 1) is the next stage's first input, and the last net's is the
    first input of the end cell, whose output is the port out. The other sinks are loadK_J.
    """
    renamed_cases, instances = [], []
    before = "in"
    for index, (cell_name, net_name) in enumerate(stages, 1):
        if net_name not in cases:
            raise CaseError(f"no case net {net_name} for a path")
        case = cases[net_name]
        cell = cell_named(cell_name)
        elmore_delays = elmore(case.net(), 1.0, 1.0)
        slowest = int(np.argmax(elmore_delays))
        following = cell_named(stages[index][0] if index < len(stages) else END_CELL)
        names = {case.driver: f"u{index}:{cell.output}", case.sinks[slowest]: f"u{index + 1}:{following.inputs[0]}"}
        loads = [sink for position, sink in enumerate(case.sinks) if position != slowest]
        load_cell = cell_named(LOAD_CELL)
        for number, sink in enumerate(loads, 1):
            names[sink] = f"load{index}_{number}:{load_cell.inputs[0]}"
            instances.append((f"load{index}_{number}", load_cell, {load_cell.inputs[0]: net_name}))
        renamed_cases.append(renamed(case, names))
        instances.insert(index - 1, (f"u{index}", cell, {cell.inputs[0]: before, cell.output: net_name}))
        before = net_name
    end = cell_named(END_CELL)
    instances.insert(len(stages), (f"u{len(stages) + 1}", end, {end.inputs[0]: before, end.output: "out"}))
    return renamed_cases, instances


def path_verilog(name, nets, instances, command):
    """Module `name` with ports in and out; each side input is tied as the stage run ties it, and each load's
    output is left open."""
    lines = [f"// written by {command}", f"module {name} (in, out);", "  input in;", "  output out;"]
    lines += [f"  wire {net};" for net in nets]
    lines.append("")
    for instance, cell, pins in instances:
        related = cell.inputs[0]
        output = pins.get(cell.output, "")
        joined = ", ".join([f".{related}({pins[related]})", *side_ties(cell, related),
                            f".{cell.output}({output})"])
        lines.append(f"  {cell.name} {instance} ({joined});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_paths(folder, cases, command):
    """Each path's netlist, the SPEF file of its nets and each net's reference subcircuit, in folder/<path>/."""
    folder = Path(folder)
    for name, units, stages in PATHS:
        renamed_cases, instances = path_cases(stages, cases)
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        described = ", ".join(f"{cell} on {net}" for cell, net in stages)
        nets = [case.net() for case in renamed_cases]
        spef.write(where / f"{name}.spef", nets, name, units,
                   comment=[f"written by {command}", f"path {name}: {described}, then {END_CELL}"])
        files.write_text(where / f"{name}.v", path_verilog(name, [net.name for net in nets], instances, command))
        for case in renamed_cases:
            files.write_text(where / f"{case.name}.sp", case.reference(f"{command}; path {name}"))
