"""OpenSTA runs of the Tcl scripts in sta/, and the reports we read back from their logs.

A script takes its inputs from ARWIRE_* environment variables. A run that OpenSTA did not finish, or
whose log holds a warning or an error, is refused, and so is a report section that is missing or
does not parse.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import processes
from ..errors import ArwireError
from ..reduction.corner import PiModel

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"
PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.M)
ERROR = re.compile(r"^\s*Error\b", re.M)
WARNING = re.compile(r"^\s*Warning\b.*$", re.M)


class StaError(ArwireError):
    pass


def run(script, folder, keep_warnings=False, **variables):
    """Run one script with ARWIRE_<NAME> set from each keyword; returns the log's text.

    With `keep_warnings` a warning is left in the log for the caller to judge (see `warnings`), and only an
    error refuses the run.
    """
    binary = shutil.which("sta")
    if not binary:
        raise StaError("OpenSTA (sta) is not on PATH")
    script = Path(script) if Path(script).is_absolute() else SCRIPTS / script
    if not script.is_file():
        raise StaError(f"no OpenSTA script {script}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    environment = {key: value for key, value in os.environ.items() if not key.startswith("ARWIRE_")}
    for name, value in variables.items():
        environment[f"ARWIRE_{name.upper()}"] = " ".join(map(str, value)) if isinstance(value, (list, tuple)) else str(value)
    result = processes.run([binary, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{script.stem}.log"
    log.write_text(result.stdout)
    problem = (ERROR if keep_warnings else PROBLEM).search(result.stdout)
    if problem:
        line = result.stdout[problem.start():].splitlines()[0].strip()
        raise StaError(f"{log}: OpenSTA says: {line}")
    if result.returncode != 0:
        raise StaError(f"{log}: OpenSTA exited {result.returncode}")
    return result.stdout


def warnings(log):
    """Every warning line of a log, stripped."""
    return [line.strip() for line in WARNING.findall(log)]


# report_parasitic_annotation -report_unannotated

@dataclass(frozen=True)
class Annotation:
    unannotated: tuple  # driver pins and ports with no parasitics
    partial: tuple


def annotation(log):
    sections = {}
    lines = log.splitlines()
    for index, line in enumerate(lines):
        found = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if not found:
            continue
        count = int(found.group(1))
        listed = lines[index + 1:index + 1 + count]
        if len(listed) != count or not all(text.startswith(" ") and text.strip() for text in listed):
            raise StaError(f"annotation report lists fewer than its {count} {found.group(2)} drivers")
        sections[found.group(2)] = tuple(text.strip() for text in listed)
    for kind in ("unannotated", "partially unannotated"):
        if kind not in sections:
            raise StaError(f"no '{kind}' count in the annotation report")
    return Annotation(sections["unannotated"], sections["partially unannotated"])


# report_net -digits 4

def wire_capacitance(log):
    """Wire capacitance of each reported net, in the Liberty's capacitance unit."""
    found, net = {}, None
    for line in log.splitlines():
        heading = re.fullmatch(r"Net (\S+)", line.strip())
        if heading:
            if net:
                raise StaError(f"net {net}: report_net gives no wire capacitance")
            net = heading.group(1)
            continue
        value = re.fullmatch(r"Wire capacitance: (\S+)", line.strip())
        if value and net:
            low = value.group(1).split("-")[0]
            try:
                found[net] = float(low)
            except ValueError:
                raise StaError(f"net {net}: wire capacitance {value.group(1)!r} is not a number") from None
            net = None
    if net:
        raise StaError(f"net {net}: report_net gives no wire capacitance")
    if not found:
        raise StaError("no report_net section in the log")
    return found


# the wire lines that read_spef.tcl and dcalc.tcl print

@dataclass(frozen=True)
class Wire:
    net: str
    driver: str
    load: str
    rise: float
    fall: float


def wires(log):
    result = []
    for line in log.splitlines():
        if not line.startswith("wire "):
            continue
        words = line.split()
        if len(words) != 6:
            raise StaError(f"garbled wire line: {line.strip()}")
        try:
            rise, fall = float(words[4]), float(words[5])
        except ValueError:
            raise StaError(f"garbled wire line: {line.strip()}") from None
        result.append(Wire(words[1], words[2], words[3], rise, fall))
    if not result:
        raise StaError("no wire lines in the log")
    return result


# the report_dcalc sections that dcalc.tcl prints

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}  # powers of ten
ARC = re.compile(r"\S+ ([\^v]) -> \S+ ([\^v])")
EDGES = {"^": "rise", "v": "fall"}
PI = re.compile(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)")


@dataclass(frozen=True)
class DriverDelay:
    delay: float  # ps
    slew: float  # ps, the driver waveform's slew at the output pin
    pi: PiModel  # fF and kOhm, C2 as c_near and C1 as c_far; None where report_dcalc prints no pi model


def report_unit(log, quantity, symbol, power):
    """Units of 10**power symbol per `quantity` unit of the report, from report_units."""
    for line in log.splitlines():
        found = re.fullmatch(rf"{quantity} (\S+)", line.strip())
        if found:
            unit = re.fullmatch(rf"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)?([fpnumkM]?){symbol}", found.group(1))
            if not unit or float(unit.group(1) or 1) <= 0:
                raise StaError(f"{quantity} unit {found.group(1)!r} is not one arwire knows")
            return float(unit.group(1) or 1) * 10.0 ** (PREFIXES[unit.group(2)] - power)
    raise StaError(f"no {quantity} unit in the log (report_units)")


def time_unit(log):
    """ps per time unit of the report, from report_units."""
    return report_unit(log, "time", "s", -12)


def capacitance_unit(log):
    """fF per capacitance unit of the report, from report_units."""
    return report_unit(log, "capacitance", "F", -15)


def resistance_unit(log):
    """kOhm per resistance unit of the report, from report_units."""
    return report_unit(log, "resistance", "ohm", 3)


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def report_value(line, key, where):
    value = number(line.split("=", 1)[1]) if "=" in line else math.nan
    if not math.isfinite(value):
        raise StaError(f"{where}: garbled {key} line: {line.strip()}")
    return value


def dcalc_arc(lines, where):
    """(delay, slew, pi) of one arc's part of a report_dcalc section, in the report's units; pi is (C2, Rpi, C1)."""
    delay = slew = pi = None
    for line in lines:
        text = line.strip()
        if text.startswith("Pi model"):
            if pi is not None:
                raise StaError(f"{where}: two Pi model lines")
            found = PI.fullmatch(text)
            values = [number(value) for value in found.groups()] if found else [math.nan]
            if not all(math.isfinite(value) for value in values):
                raise StaError(f"{where}: garbled Pi model line: {text}")
            pi = tuple(values[:3])
        elif text.startswith("Delay ="):
            if delay is not None:
                raise StaError(f"{where}: two Delay lines")
            delay = report_value(text, "Delay", where)
        elif text.startswith("Driver waveform slew ="):
            if slew is not None:
                raise StaError(f"{where}: two Driver waveform slew lines")
            slew = report_value(text, "Driver waveform slew", where)
    if delay is None or slew is None:
        raise StaError(f"{where}: no {'Delay' if delay is None else 'Driver waveform slew'} line")
    return delay, slew, pi


def driver_delays(log):
    """{(instance, edge): DriverDelay} from the report_dcalc sections; edge is the output's, rise or fall."""
    scale = time_unit(log)
    capacitance, resistance = capacitance_unit(log), resistance_unit(log)
    found = {}
    lines = log.splitlines()
    index = 0
    sections = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0] != "dcalc":
            continue
        if len(words) != 4:
            raise StaError(f"garbled dcalc line: {lines[index - 1].strip()}")
        instance = words[1]
        sections += 1
        body = []
        while index < len(lines) and lines[index].strip() != f"end dcalc {instance}":
            if lines[index].split()[:1] == ["dcalc"]:
                break
            body.append(lines[index])
            index += 1
        if index >= len(lines) or lines[index].strip() != f"end dcalc {instance}":
            raise StaError(f"driver {instance}: report_dcalc section does not end")
        index += 1

        # one part per arc, each opening with its arc line
        starts = [k for k, line in enumerate(body) if ARC.fullmatch(line.strip())]
        if not starts:
            raise StaError(f"driver {instance}: report_dcalc gives no arc")
        for k, start in enumerate(starts):
            edge = EDGES[ARC.fullmatch(body[start].strip()).group(2)]
            where = f"driver {instance} {edge}"
            if (instance, edge) in found:
                raise StaError(f"{where}: report_dcalc gives two arcs to this edge")
            stop = starts[k + 1] if k + 1 < len(starts) else len(body)
            delay, slew, pi = dcalc_arc(body[start + 1:stop], where)
            if pi is not None:
                pi = PiModel(pi[0] * capacitance, pi[1] * resistance, pi[2] * capacitance)
            found[instance, edge] = DriverDelay(delay * scale, slew * scale, pi)
        for edge in EDGES.values():
            if (instance, edge) not in found:
                raise StaError(f"driver {instance}: report_dcalc gives no {edge} arc")
    if not sections:
        raise StaError("no dcalc section in the log")
    return found
