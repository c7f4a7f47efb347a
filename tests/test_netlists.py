"""Our cell netlists against the kit's, device by device."""

import math
from collections import namedtuple
from itertools import permutations
from pathlib import Path

import pytest

from arwire import kit
from arwire.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inv_1", "inv_4", "nand2_1", "nor2_1", "a21oi_1", "ebufn_1"]
LIBRARY = "sky130_fd_sc_hd"
KIT = Path("libs.ref") / LIBRARY / "spice" / f"{LIBRARY}.spice"
STANDARD_PMOS = "sky130_fd_pr__pfet_01v8"
INTERNAL_LIMIT = 6

Subcircuit = namedtuple("Subcircuit", "ports devices")
Device = namedtuple("Device", "model gate bulk ends width length")


class NetlistError(Exception):
    pass


# Reading

def kit_text():
    path = kit.pdk_root() / KIT
    if not path.is_file():
        raise NetlistError(f"no {KIT} under {kit.pdk_root()}")
    return path.read_text()


def lines(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def number(text):
    scale = 1e-6 if text.endswith("u") else 1.0
    try:
        value = float(text.removesuffix("u")) * scale
    except ValueError:
        raise NetlistError(f"garbled number {text!r}") from None
    if not value > 0:
        raise NetlistError(f"garbled number {text!r}")
    return value


def device(line):
    fields = line.split()
    nodes = [field for field in fields if "=" not in field]
    if len(nodes) != 6 or fields[:6] != nodes:
        raise NetlistError(f"garbled device line {line!r}")
    _, drain, gate, source, bulk, model = nodes

    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        parameters[key.lower()] = value
    if set(parameters) != {"w", "l"}:
        raise NetlistError(f"device wants exactly w and l: {line!r}")

    return Device(model, gate, bulk, frozenset((drain, source)), number(parameters["w"]), number(parameters["l"]))


def read(text, name):
    """The subcircuit `name` in a SPICE text."""
    body = None
    for line in lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if body is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
                ports = fields[2:]
                body = []
        elif keyword == ".ends":
            return Subcircuit(ports, [device(entry) for entry in body])
        else:
            body.append(line)
    if body is None:
        raise NetlistError(f"no .subckt {name}")
    raise NetlistError(f".subckt {name} has no .ends")


# Matching

def internal(subcircuit):
    nodes = set()
    for entry in subcircuit.devices:
        nodes |= {entry.gate, entry.bulk, *entry.ends}
    return sorted(nodes - set(subcircuit.ports))


def renamed(entry, names):
    model = STANDARD_PMOS if entry.model == STANDARD_PMOS + "_hvt" else entry.model
    return entry._replace(model=model, gate=names.get(entry.gate, entry.gate), bulk=names.get(entry.bulk, entry.bulk),
                          ends=frozenset(names.get(end, end) for end in entry.ends))


def same(kit, ours):
    return (kit.model, kit.gate, kit.bulk, kit.ends) == (ours.model, ours.gate, ours.bulk, ours.ends) \
        and math.isclose(kit.width, ours.width, rel_tol=1e-9) \
        and math.isclose(kit.length, ours.length, rel_tol=1e-9)


def unmatched(kit_devices, our_devices):
    left = list(our_devices)
    missing = []
    for entry in kit_devices:
        partner = next((ours for ours in left if same(entry, ours)), None)
        if partner is None:
            missing.append(entry)
        else:
            left.remove(partner)
    return missing


def compare(kit, ours):
    """Differences between a kit subcircuit and ours, empty when they match."""
    problems = []
    if kit.ports != ours.ports:
        problems.append(f"ports {ours.ports}, kit {kit.ports}")
    if len(kit.devices) != len(ours.devices):
        problems.append(f"{len(ours.devices)} devices, kit {len(kit.devices)}")

    kit_nodes, our_nodes = internal(kit), internal(ours)
    if len(kit_nodes) != len(our_nodes):
        problems.append(f"internal nodes {our_nodes}, kit {kit_nodes}")
        return problems
    # every renaming is tried, so the count must stay small
    if len(kit_nodes) > INTERNAL_LIMIT:
        raise NetlistError(f"{len(kit_nodes)} internal nodes, more than {INTERNAL_LIMIT} to try")

    best = None
    for order in permutations(our_nodes):
        names = dict(zip(kit_nodes, order))
        missing = unmatched([renamed(entry, names) for entry in kit.devices], ours.devices)
        if not missing and len(kit.devices) == len(ours.devices):
            return problems
        if best is None or len(missing) < len(best):
            best = missing
    if best:
        problems.append(f"no renaming of internal nodes matches, kit devices left over: {best}")
    return problems


# Our cells

@pytest.fixture(scope="module")
def kit_netlists():
    return kit_text()


def test_every_cell_listed():
    assert sorted(path.stem.removeprefix(f"{LIBRARY}__") for path in (ROOT / "cells").glob("*.spice")) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_kit(kit_netlists, cell):
    name = f"{LIBRARY}__{cell}"
    ours = read((ROOT / "cells" / f"{name}.spice").read_text(), name)
    assert compare(read(kit_netlists, name), ours) == []


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_text()


# Matcher cases

NAME = "sky130_fd_sc_hd__nand2_1"

KIT_NAND2 = f"""\
.subckt {NAME} A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

OUR_NAND2 = f"""\
* {NAME}
.subckt {NAME} A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 stack A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def differences(old="", new=""):
    return compare(read(KIT_NAND2, NAME), read(OUR_NAND2.replace(old, new), NAME))


def test_hvt_pmos_maps_to_standard():
    assert differences() == []


def test_wrapped_ports_and_reordered_ends():
    wrapped = KIT_NAND2.replace("VPB VPWR Y\n", "VPB\n+ VPWR Y\n")
    ours = OUR_NAND2.replace("X3 stack A Y", "X3 Y A stack")
    assert compare(read(wrapped, NAME), read(ours, NAME)) == []


def test_width_within_tolerance():
    assert differences("X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w=0.65",
                       f"X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w={0.65 * (1 + 5e-10)!r}") == []


@pytest.mark.parametrize("old, new, expected", [
    ("X3 stack A Y", "X3 A stack Y", "no renaming"),
    ("X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w=0.65", "X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w=0.715",
     "no renaming"),
    ("X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w=0.65",
     f"X2 VGND B stack VNB sky130_fd_pr__nfet_01v8 w={0.65 * (1 + 2e-9)!r}", "no renaming"),
    ("X3 stack A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
     "X3 stack A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
     "devices"),
    ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8", "X0 Y A VPWR VPB sky130_fd_pr__nfet_01v8", "no renaming"),
    ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8", "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "no renaming"),
    (f"{NAME} A B", f"{NAME} B A", "ports"),
    ("X2 VGND B stack", "X2 VGND B other", "internal nodes"),
], ids=["gate_drain_swapped", "width_10_percent", "width_past_tolerance", "extra_device", "nfet_for_pfet",
        "our_hvt", "port_order", "extra_internal_node"])
def test_mismatch_fails(old, new, expected):
    problems = differences(old, new)
    assert problems and expected in " ".join(problems)


@pytest.mark.parametrize("old, new, expected", [
    (f".subckt {NAME}", ".subckt sky130_fd_sc_hd__nand2_2", "no .subckt"),
    ("", "", "no .subckt"),
    (".ends", "", "no .ends"),
    ("X2 VGND B stack VNB", "X2 VGND B stack", "garbled device"),
    ("w=0.65 l=0.15\nX3", "l=0.15\nX3", "exactly w and l"),
    ("w=0.65 l=0.15\nX3", "w=0.65 l=0.15 m=2\nX3", "exactly w and l"),
    ("w=0.65 l=0.15\nX3", "w=0.65x l=0.15\nX3", "garbled number"),
    ("w=0.65 l=0.15\nX3", "w=-0.65 l=0.15\nX3", "garbled number"),
], ids=["other_cell", "empty", "no_ends", "too_few_fields", "no_width", "extra_parameter", "bad_width",
        "negative_width"])
def test_garbled_netlist_raises(old, new, expected):
    text = OUR_NAND2.replace(old, new) if old else ""
    with pytest.raises(NetlistError, match=expected):
        read(text, NAME)


def stack(count):
    """An NMOS stack with `count` internal nodes."""
    nodes = ["VGND", *(f"n{k}" for k in range(count)), "Y"]
    devices = "".join(f"X{k} {nodes[k]} A {nodes[k + 1]} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                      for k in range(count + 1))
    return read(f".subckt {NAME} A VGND VNB Y\n{devices}.ends\n", NAME)


def test_internal_node_limit():
    assert compare(stack(INTERNAL_LIMIT), stack(INTERNAL_LIMIT)) == []
    with pytest.raises(NetlistError, match="internal nodes"):
        compare(stack(INTERNAL_LIMIT + 1), stack(INTERNAL_LIMIT + 1))
