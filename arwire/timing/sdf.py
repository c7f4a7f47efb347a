"""SDF 3.0 INTERCONNECT delays of one design, for one driver, input slew and corner.

An SDF file holds one delay per edge, which is only right for the driver and input slew it was measured
with, so both go into the file's opening comment lines with rho, kappa and the library corner. OpenSTA
3.1.0 reads those `//` lines without a warning. The library corner is also written as the PROCESS entry.
`read` takes such a file back, so that the unseen-corner check judges the values as written.
"""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from .. import __version__, files
from ..errors import ArwireError

DIVIDER = "/"
DELIMITER = ":"  # between instance and pin in our SPEF names
BUS_BIT = re.compile(r"\[[0-9]+\]$")


class SdfError(ArwireError):
    pass


@dataclass(frozen=True)
class Interconnect:
    source: str  # driver pin as our SPEF names it (inst:pin), or a port
    load: str
    rise: float  # ps, driver pin 50% to load pin 50%, the load pin rising
    fall: float


# names

def identifier(part, name, bit=False):
    """One level of a path with every character but letters, digits and _ escaped.

    With `bit` a bus bit at the end ([3]) stays as it is, as SDF writes a bit of a bus port or pin. In an
    instance name a bracket is escaped like any other character: OpenSTA's SPEF reader takes ld[2]:A for
    the instance named ld[2], and its SDF reader finds that instance only as ld\\[2\\]/A. A leading digit
    is escaped too, since OpenSTA would read a number there.
    """
    if not part:
        raise SdfError(f"name {name!r} has an empty part, so it cannot be written to SDF")
    found = BUS_BIT.search(part) if bit else None
    body, tail = (part[:found.start()], found.group()) if found and found.start() else (part, "")
    text = ""
    for index, character in enumerate(body):
        plain = character.isascii() and (character.isalnum() or character == "_")
        text += character if plain and not (index == 0 and character.isdigit()) else "\\" + character
    return text + tail


def spef_parts(text):
    """The levels of a SPEF path, split at each `/` that SPEF does not escape, with SPEF's escapes taken off."""
    parts, part, k = [], "", 0
    while k < len(text):
        if text[k] == "\\" and k + 1 < len(text):
            part += text[k + 1]
            k += 2
            continue
        if text[k] == DIVIDER:
            parts.append(part)
            part = ""
        else:
            part += text[k]
        k += 1
    return parts + [part]


def pin_path(name, flat=False):
    """Our pin name in SDF form; an unescaped `/` in the instance part is the hierarchy divider, and an escaped
    one (x\\/y, one instance of a flat netlist) stays part of its level.

    With `flat` the whole instance path is one escaped name (u_core\\/_103_/Y), for a flattened netlist whose
    instance is named u_core/_103_ although the SPEF writes that name with the divider unescaped.
    """
    if not isinstance(name, str) or not name:
        raise SdfError(f"pin name {name!r} is not a name")
    if any(not (character.isascii() and character.isprintable()) or character.isspace() for character in name):
        raise SdfError(f"pin name {name!r} holds whitespace or a character SDF cannot carry")
    instance, delimiter, pin = name.rpartition(DELIMITER)
    if not delimiter:
        return identifier(re.sub(r"\\(.)", r"\1", name), name, bit=True)
    parts = spef_parts(instance)
    if flat:
        parts = [DIVIDER.join(parts)]
    return DIVIDER.join(identifier(part, name) for part in parts) + DIVIDER + identifier(pin, name, bit=True)


# values

def value(number, what):
    if isinstance(number, bool) or not isinstance(number, numbers.Real):
        raise SdfError(f"{what} is {number!r}, not a number")
    number = float(number)
    if not math.isfinite(number) or number < 0:
        raise SdfError(f"{what} is {number!r}, it must be zero or more and finite")
    text = repr(number)
    # OpenSTA 3.1.0 refuses an exponent after a mantissa without a fraction (1e-05) as a syntax error
    if "e" in text and "." not in text:
        text = text.replace("e", ".0e")
    return text


def quoted(text, what):
    text = str(text)
    if not text or not text.isprintable() or "\n" in text:
        raise SdfError(f"{what} {text!r} cannot be written as an SDF string")
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def comment(text, what):
    text = str(text)
    if not text.isprintable():
        raise SdfError(f"{what} {text!r} does not fit on a comment line")
    return text


def cell_name(driver):
    if not isinstance(driver, str) or not re.fullmatch(r"[A-Za-z0-9_]+", driver):
        raise SdfError(f"driver cell {driver!r} is not a cell name")
    return driver


def dumps(design, entries, *, library_corner, corner, command, driver=None, slew=None, stages=None, named=None,
          flat=False):
    """The text of a DELAYFILE; `corner` is (rho, kappa), `slew` the driver's input slew in ps.

    A file of a path's nets gives `stages` in place of one driver and slew: (net, driver cell, input slew of
    the rise values, input slew of the fall values) for each net, each written on a comment line. `named` is
    the cell that the SPEF's *D gives the driver pin, where that is not `driver`. With `flat` each instance
    path is written as one escaped name (see `pin_path`).
    """
    entries = list(entries)
    if not entries:
        raise SdfError("no INTERCONNECT entries to write")
    try:
        rho, kappa = corner
    except (TypeError, ValueError):
        raise SdfError(f"corner {corner!r} is not a pair (rho, kappa)") from None
    rho_text, kappa_text = value(rho, "rho"), value(kappa, "kappa")
    if not float(rho) > 0:
        raise SdfError(f"rho is {rho!r}, it must be positive")
    if (stages is None) == (driver is None and slew is None):
        raise SdfError("give one driver and input slew, or the stages of a path, not both or neither")
    where = f"rho {rho_text}, kappa {kappa_text}, library corner {comment(library_corner, 'library corner')}"
    if stages is None:
        drivers = [f"// driver {cell_name(driver)}, input slew {value(slew, 'the input slew')} ps, {where}"]
        if named is not None:
            drivers.append(f"// the SPEF's *D names {cell_name(named)} at the driver pin, and these delays are "
                           f"timed with {driver}")
    else:
        if named is not None:
            raise SdfError("the SPEF's driver cell goes with one driver, not with the stages of a path")
        drivers = [f"// a path at {where}"]
        for stage in stages:
            try:
                net, cell, rise, fall = stage
            except (TypeError, ValueError):
                raise SdfError(f"stage {stage!r} is not (net, driver cell, rise slew, fall slew)") from None
            drivers.append(f"// net {comment(net, 'net')}: driver {cell_name(cell)}, rise values at an input slew of "
                           f"{value(rise, 'the input slew')} ps, fall values at {value(fall, 'the input slew')} ps")

    if flat:
        drivers.append("// each instance path is one escaped name, for a flat netlist")
    lines = [
        f"// written by {comment(command, 'command')}",
        *drivers,
        "// wire delays from the driver pin's 50% crossing to each load pin's, rise and fall at the load pin",
        "(DELAYFILE",
        ' (SDFVERSION "3.0")',
        f" (DESIGN {quoted(design, 'design')})",
        ' (VENDOR "arwire")',
        ' (PROGRAM "arwire")',
        f" (VERSION {quoted(__version__, 'version')})",
        f" (DIVIDER {DIVIDER})",
        f" (PROCESS {quoted(library_corner, 'library corner')})",
        " (TIMESCALE 1ps)",
        " (CELL",
        f"  (CELLTYPE {quoted(design, 'design')})",
        "  (INSTANCE)",
        "  (DELAY",
        "   (ABSOLUTE",
    ]
    seen = set()
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, Interconnect):
            raise SdfError(f"entry {index} is a {type(entry).__name__}, not an sdf.Interconnect")
        pair = (entry.source, entry.load)
        if pair in seen:
            raise SdfError(f"pins {entry.source} to {entry.load} are given twice")
        seen.add(pair)
        if entry.source == entry.load:
            raise SdfError(f"pin {entry.source} is both the source and the load")
        where = f"delay {entry.source} to {entry.load}"
        rise, fall = value(entry.rise, where + " rise"), value(entry.fall, where + " fall")
        lines.append(f"    (INTERCONNECT {pin_path(entry.source, flat)} {pin_path(entry.load, flat)} "
                     f"({rise}:{rise}:{rise}) ({fall}:{fall}:{fall}))")
    lines += ["   )", "  )", " )", ")"]
    return "\n".join(lines) + "\n"


def write(path, design, entries, *, library_corner, corner, command, driver=None, slew=None, stages=None, named=None,
          flat=False):
    return files.write_text(path, dumps(design, entries, library_corner=library_corner, corner=corner, driver=driver,
                                        slew=slew, command=command, stages=stages, named=named, flat=flat))


# reading back

SDF_TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[^\S\n]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<open>\()
  | (?P<close>\))
  | (?P<quoted>"(?:[^"\\\n]|\\.)*")
  | (?P<word>(?:\\[!-~]|[^\s()"\\])+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)
SDF_NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
TIMESCALES = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
          "TEMPERATURE", "TIMESCALE")


@dataclass
class DelayFile:
    header: dict  # keyword -> text, quotes taken off
    comments: list  # the text of each // line, in order
    cell: str
    instance: str  # "" for the design itself
    entries: list  # Interconnect, pins in our SPEF form and delays in ps


class Word(str):
    def __new__(cls, text, line):
        word = super().__new__(cls, text)
        word.line = line
        return word


class Quoted(Word):
    pass


def sdf_tree(text):
    """Nested lists of words, one list for each pair of parentheses, and the // comments."""
    stack, comments, line = [[]], [], 1
    for match in SDF_TOKEN.finditer(text):
        kind, token = match.lastgroup, match.group()
        if kind == "newline":
            line += 1
        elif kind == "comment":
            comments.append(token[2:].strip())
        elif kind == "block":
            line += token.count("\n")
        elif kind == "open":
            stack.append([])
        elif kind == "close":
            if len(stack) == 1:
                raise SdfError(f"line {line}: ')' closes nothing")
            done = stack.pop()
            stack[-1].append(done)
        elif kind == "quoted":
            stack[-1].append(Quoted(re.sub(r"\\(.)", r"\1", token[1:-1]), line))
        elif kind == "word":
            stack[-1].append(Word(token, line))
        elif kind == "other":
            raise SdfError(f"line {line}: unexpected {token!r}")
    if len(stack) != 1:
        raise SdfError(f"line {line}: the file ends with {len(stack) - 1} '(' not closed")
    return stack[0], comments


def keyword(group):
    if not isinstance(group, list) or not group or not isinstance(group[0], Word) or isinstance(group[0], Quoted):
        raise SdfError(f"group {group!r} does not start with a keyword")
    return str(group[0])


def sdf_name(word, divider):
    """An SDF path back in our form: the last divider becomes ':' and escapes are taken off."""
    if isinstance(word, Quoted) or SDF_NUMBER.fullmatch(word):
        raise SdfError(f"line {word.line}: {word!r} is not a pin path")
    parts, part, k = [], "", 0
    while k < len(word):
        if word[k] == "\\":
            if k + 1 == len(word):
                raise SdfError(f"line {word.line}: {word!r} ends in an escape")
            part += word[k + 1]
            k += 2
            continue
        if word[k] == divider:
            parts.append(part)
            part = ""
        else:
            if not (word[k].isalnum() or word[k] in "_[]"):
                raise SdfError(f"line {word.line}: {word[k]!r} in {word!r} is not escaped")
            part += word[k]
        k += 1
    parts.append(part)
    if not all(parts):
        raise SdfError(f"line {word.line}: {word!r} has an empty part")
    if len(parts) == 1:
        return parts[0]
    # a divider inside one level of an instance is escaped in our SPEF form, as SPEF escapes it
    return divider.join(part.replace(divider, "\\" + divider) for part in parts[:-1]) + ":" + parts[-1]


def sdf_delay(group, scale, line):
    """One (min:typ:max) or (value) in ps; our files write the three equal."""
    if not isinstance(group, list) or len(group) != 1 or isinstance(group[0], (list, Quoted)):
        raise SdfError(f"line {line}: delay {group!r} is not one value or triple")
    parts = group[0].split(":")
    if len(parts) not in (1, 3) or not all(SDF_NUMBER.fullmatch(part) for part in parts):
        raise SdfError(f"line {line}: delay {str(group[0])!r} is not a number or a triple of numbers")
    values = {float(part) for part in parts}
    if len(values) != 1:
        raise SdfError(f"line {line}: delay {str(group[0])!r} has unequal min, typ and max")
    return values.pop() * scale


def read(text):
    """Header, comments and INTERCONNECT entries of a DELAYFILE with one CELL."""
    tree, comments = sdf_tree(text)
    if len(tree) != 1 or keyword(tree[0]) != "DELAYFILE":
        raise SdfError("the file is not one (DELAYFILE ...) group")
    header, cells = {}, []
    for group in tree[0][1:]:
        name = keyword(group)
        if name == "CELL":
            cells.append(group)
            continue
        if name not in HEADER:
            raise SdfError(f"line {group[0].line}: unknown header entry {name}")
        if cells:
            raise SdfError(f"line {group[0].line}: {name} after a CELL")
        if name in header:
            raise SdfError(f"line {group[0].line}: second {name}")
        if any(isinstance(item, list) for item in group[1:]):
            raise SdfError(f"line {group[0].line}: {name} holds a group")
        header[name] = " ".join(group[1:])
    for name in ("SDFVERSION", "DIVIDER", "TIMESCALE"):
        if name not in header:
            raise SdfError(f"no {name} in the header")
    if header["DIVIDER"] not in ("/", "."):
        raise SdfError(f"DIVIDER {header['DIVIDER']!r} is not / or .")
    found = re.fullmatch(r"(1|10|100)\s*(fs|ps|ns|us)", header["TIMESCALE"])
    if not found:
        raise SdfError(f"TIMESCALE {header['TIMESCALE']!r} is not 1, 10 or 100 of fs, ps, ns or us")
    scale = float(found.group(1)) * TIMESCALES[found.group(2)]
    if len(cells) != 1:
        raise SdfError(f"{len(cells)} CELL groups, not one")

    cell = cells[0]
    if len(cell) < 3 or keyword(cell[1]) != "CELLTYPE" or keyword(cell[2]) != "INSTANCE":
        raise SdfError(f"line {cell[0].line}: CELL needs CELLTYPE then INSTANCE")
    if len(cell[1]) != 2 or not isinstance(cell[1][1], Quoted) or len(cell[2]) > 2:
        raise SdfError(f"line {cell[0].line}: garbled CELLTYPE or INSTANCE")
    entries, seen = [], set()
    for delay in cell[3:]:
        if keyword(delay) != "DELAY":
            raise SdfError(f"line {delay[0].line}: {keyword(delay)} where DELAY must stand")
        for absolute in delay[1:]:
            if keyword(absolute) != "ABSOLUTE":
                raise SdfError(f"line {absolute[0].line}: {keyword(absolute)} where ABSOLUTE must stand")
            for entry in absolute[1:]:
                line = entry[0].line if entry and isinstance(entry[0], Word) else None
                if keyword(entry) != "INTERCONNECT" or len(entry) != 5:
                    raise SdfError(f"line {line}: {keyword(entry)} with {len(entry) - 1} fields is not an "
                                    "INTERCONNECT of two pins and two delays")
                for word in entry[1:3]:
                    if not isinstance(word, Word):
                        raise SdfError(f"line {line}: {word!r} is not a pin path")
                source, load = (sdf_name(word, header["DIVIDER"]) for word in entry[1:3])
                if (source, load) in seen:
                    raise SdfError(f"line {line}: {source} to {load} is given twice")
                seen.add((source, load))
                entries.append(Interconnect(source, load, sdf_delay(entry[3], scale, line),
                                            sdf_delay(entry[4], scale, line)))
    if not entries:
        raise SdfError("no INTERCONNECT entries")
    instance = cell[2][1] if len(cell[2]) == 2 else ""
    return DelayFile(header, comments, str(cell[1][1]), str(instance), entries)
