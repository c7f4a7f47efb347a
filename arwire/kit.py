"""The sky130 kit as arwire uses it: corners, the model header, the Liberty header and cell areas.

Everything here is read from $PDK_ROOT at run time. The model header is the corner's section of the
combined model library written out as plain includes, because `.lib` on that file costs about 6 s a
run where the includes cost 0.4 s.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import ArwireError

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(ArwireError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.8, 25.0),
        Corner("ss_100C_1v60", "ss", 1.6, 100.0),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
    )
}


# the corner whose delays the Verilog models carry
TYPICAL = "tt_025C_1v80"


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def combined_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_liberty(corner_name):
    corner(corner_name)
    return pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner_name}.lib"


def kit_lef():
    return pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"


def technology_lef():
    return pdk_root() / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__nom.tlef"


# model header

def model_header(corner_name):
    """Text of the model header for one corner: the section's own lines with every include made absolute."""
    process = corner(corner_name).process
    path = combined_library()
    if not path.is_file():
        raise KitError(f"model library not found: {path}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(f".lib {process}")
        end = lines.index(f".endl {process}", start)
    except ValueError:
        raise KitError(f"{path}: no section {process!r}") from None

    out = [f"* sky130 models, corner {corner_name}, from the {process} section of {path.name}"]
    for line in lines[start + 1:end]:
        text = line.strip()
        if text.startswith(".include"):
            target = path.parent / text.split(None, 1)[1].strip().strip('"')
            if not target.is_file():
                raise KitError(f"{path}: include not found: {target}")
            out.append(f'.include "{target}"')
        elif text.startswith(".param"):
            out.append(text)
    if not any(line.startswith(".include") for line in out):
        raise KitError(f"{path}: section {process!r} has no includes")
    out.append(f".temp {corner(corner_name).temp:g}")
    return "\n".join(out) + "\n"


def write_model_header(corner_name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"models_{corner_name}.spice"
    path.write_text(model_header(corner_name))
    return path


# Liberty header

@dataclass(frozen=True)
class Header:
    corner: str
    time_unit: str
    cap_unit: tuple
    voltage: float
    temperature: float
    process: float
    delay_rise: float
    delay_fall: float
    input_rise: float
    input_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    max_transition_ns: float
    voltage_map: tuple

    @property
    def time_unit_ns(self):
        return TIME_UNITS_NS[self.time_unit]

    @property
    def cap_unit_pf(self):
        return self.cap_unit[0] * CAP_UNITS_PF[self.cap_unit[1]]


TIME_UNITS_NS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}
CAP_UNITS_PF = {"ff": 1e-3, "pf": 1.0}


def _text(value):
    return str(value).strip().strip('"')


def header_text(path):
    """The library group of a Liberty file up to its first cell, closed so that it parses alone."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file not found: {path}")
    lines = []
    with path.open() as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
        else:
            raise KitError(f"{path}: no cell group, so no header end")
    return "".join(lines) + "}\n"


def read_header(corner_name, path=None):
    corner(corner_name)
    path = Path(path) if path else kit_liberty(corner_name)
    # liberty-parser takes half a second to import, so only the commands that read a header load it
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from None

    def number(name):
        value = library.get(name)
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {name} is not a number: {value}") from None

    time_unit = _text(library.get("time_unit", ""))
    if time_unit not in TIME_UNITS_NS:
        raise KitError(f"{path}: unknown time_unit {time_unit!r}")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: header has no capacitive_load_unit")
    unit = _text(load_unit[1]).lower()
    if unit not in CAP_UNITS_PF:
        raise KitError(f"{path}: unknown capacitive_load_unit {unit!r}")

    conditions = [group for group in library.get_groups("operating_conditions") if _text(group.args[0]) == corner_name]
    if not conditions:
        raise KitError(f"{path}: no operating_conditions {corner_name}")
    condition = conditions[0]

    maps = tuple((_text(name), float(value)) for name, value in library.get_attributes("voltage_map"))

    header = Header(
        corner=corner_name,
        time_unit=time_unit,
        cap_unit=(float(load_unit[0]), unit),
        voltage=float(condition["voltage"]),
        temperature=float(condition["temperature"]),
        process=float(condition["process"]),
        delay_rise=number("output_threshold_pct_rise") / 100,
        delay_fall=number("output_threshold_pct_fall") / 100,
        input_rise=number("input_threshold_pct_rise") / 100,
        input_fall=number("input_threshold_pct_fall") / 100,
        slew_lower_rise=number("slew_lower_threshold_pct_rise") / 100,
        slew_upper_rise=number("slew_upper_threshold_pct_rise") / 100,
        slew_lower_fall=number("slew_lower_threshold_pct_fall") / 100,
        slew_upper_fall=number("slew_upper_threshold_pct_fall") / 100,
        slew_derate=number("slew_derate_from_library"),
        max_transition_ns=number("default_max_transition"),
        voltage_map=maps,
    )
    for edge in ("rise", "fall"):
        lower, upper = getattr(header, f"slew_lower_{edge}"), getattr(header, f"slew_upper_{edge}")
        middle = (getattr(header, f"delay_{edge}"), getattr(header, f"input_{edge}"))
        if not (0 < lower < upper < 1 and all(0 < value < 1 for value in middle)):
            raise KitError(f"{path}: {edge} thresholds out of order ({lower}, {upper}, {middle})")
    if header.slew_derate <= 0:
        raise KitError(f"{path}: slew_derate_from_library is {header.slew_derate}")
    return header


# cell area from the kit's LEF

def cell_area(cell, path=None):
    path = Path(path) if path else kit_lef()
    if not path.is_file():
        raise KitError(f"LEF not found: {path}")
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{path}:{number}: garbled SIZE line")
            try:
                return float(words[1]) * float(words[3])
            except ValueError:
                raise KitError(f"{path}:{number}: garbled SIZE line") from None
        elif inside and words[:2] == ["END", cell]:
            break
    raise KitError(f"{path}: no SIZE for {cell}")


def liberty_corner(path):
    """The corner a Liberty file was written for, from its default_operating_conditions."""
    path = Path(path)
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {' '.join(str(error).split())[:200]}") from None
    name = _text(library.get("default_operating_conditions", ""))
    if name not in CORNERS:
        raise KitError(f"{path}: default_operating_conditions {name!r} is not a corner of {KIT} "
                       f"({', '.join(CORNERS)})")
    return name
