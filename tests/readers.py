"""A reader of our *R_NET files, used only by the tests."""

import re
from dataclasses import dataclass

from arwire import spef
from arwire.errors import ArwireError


class ReadError(ArwireError):
    pass


# *R_NET

@dataclass(frozen=True)
class Load:
    elmore: float  # ps
    poles: tuple  # 1/ps
    residues: tuple  # 1/ps


@dataclass
class RNet:
    total: float  # fF
    driver: str = None
    cell: str = None
    pi: tuple = None  # (c_near fF, r kOhm, c_far fF)
    loads: dict = None  # pin -> Load


class Failing:
    def fail(self, line, message):
        raise ReadError(f"line {line}: {message}")


RNET_ORDER = ("*DRIVER", "*CELL", "*C2_R1_C1", "*LOADS")


def read_rnet(text):
    """Every *R_NET of a SPEF file, in ps, fF and kOhm; any *D_NET is refused."""
    units, nets, net, name, pending = {}, {}, None, None, None

    def number(token, line, what):
        if isinstance(token, spef.Quoted) or not spef.NUMBER.fullmatch(token):
            raise ReadError(f"line {line}: {what} {token!r} is not a number")
        return float(token)

    def need(count, tokens, line):
        if len(tokens) != count:
            raise ReadError(f"line {line}: {tokens[0]} takes {count - 1} fields, not {len(tokens) - 1}")

    def finish_load(line):
        nonlocal pending
        if pending:
            pin, elmore, poles, residues = pending
            if poles is not None and residues is None:
                raise ReadError(f"line {line}: load {pin} has *Q but no *K")
            net.loads[pin] = Load(elmore, tuple(poles or ()), tuple(residues or ()))
            pending = None

    for line, tokens in spef.lines(text, Failing()):
        key = tokens[0]
        if key in spef.UNIT_WORDS:
            need(3, tokens, line)
            words = spef.UNIT_WORDS[key]
            if tokens[2] not in words:
                raise ReadError(f"line {line}: {key} unit {tokens[2]!r} is not one of {', '.join(words)}")
            units[key] = number(tokens[1], line, key) * words[tokens[2]]
        elif key == "*D_NET":
            raise ReadError(f"line {line}: a *D_NET, this reader takes only *R_NET")
        elif key == "*R_NET":
            if net is not None:
                raise ReadError(f"line {line}: *R_NET inside the *R_NET of {name}")
            need(3, tokens, line)
            for unit in spef.NEEDED_UNITS:
                if unit not in units:
                    raise ReadError(f"line {line}: no {unit} before the first *R_NET")
            name = str(tokens[1])
            if name in nets:
                raise ReadError(f"line {line}: second *R_NET of {name}")
            net = RNet(number(tokens[2], line, "total capacitance") * units["*C_UNIT"], loads={})
            step = 0
        elif net is None:
            if key not in (*spef.QUOTED_LINES, *spef.CHARACTER_LINES):
                raise ReadError(f"line {line}: {key} outside an *R_NET")
        elif key in RNET_ORDER:
            if step >= len(RNET_ORDER) or key != RNET_ORDER[step]:
                expected = RNET_ORDER[step] if step < len(RNET_ORDER) else "*RC"
                raise ReadError(f"line {line}: {key} where {expected} must stand")
            step += 1
            if key == "*DRIVER":
                need(2, tokens, line)
                net.driver = str(tokens[1])
            elif key == "*CELL":
                need(2, tokens, line)
                net.cell = str(tokens[1])
            elif key == "*C2_R1_C1":
                need(4, tokens, line)
                near, r, far = (number(token, line, "pi model value") for token in tokens[1:])
                net.pi = (near * units["*C_UNIT"], r * units["*R_UNIT"], far * units["*C_UNIT"])
            else:
                need(1, tokens, line)
        elif key == "*RC":
            if step != len(RNET_ORDER):
                raise ReadError(f"line {line}: *RC before *LOADS")
            need(3, tokens, line)
            finish_load(line)
            pin = str(tokens[1])
            if pin in net.loads:
                raise ReadError(f"line {line}: load {pin} is given twice")
            pending = [pin, number(tokens[2], line, "Elmore delay") * units["*T_UNIT"], None, None]
        elif key in ("*Q", "*K"):
            if not pending or pending[2 if key == "*Q" else 3] is not None or (key == "*K" and pending[2] is None):
                raise ReadError(f"line {line}: {key} out of place")
            if len(tokens) < 3 or not re.fullmatch(r"[1-9][0-9]*", tokens[1]):
                raise ReadError(f"line {line}: {key} needs a count and values")
            count = int(tokens[1])
            if len(tokens) - 2 != count:
                raise ReadError(f"line {line}: {key} says {count} values and gives {len(tokens) - 2}")
            if key == "*K" and count != len(pending[2]):
                raise ReadError(f"line {line}: {count} residues for {len(pending[2])} poles")
            pending[2 if key == "*Q" else 3] = [number(token, line, "pole or residue") / units["*T_UNIT"]
                                                for token in tokens[2:]]
        elif key == "*END":
            need(1, tokens, line)
            if step != len(RNET_ORDER):
                raise ReadError(f"line {line}: *END before the *LOADS of {name}")
            finish_load(line)
            if not net.loads:
                raise ReadError(f"line {line}: *R_NET {name} has no loads")
            nets[name] = net
            net = None
        else:
            raise ReadError(f"line {line}: {key} inside the *R_NET of {name}")
    if net is not None:
        raise ReadError(f"*R_NET {name} has no *END")
    if not nets:
        raise ReadError("no *R_NET in the file")
    return nets
