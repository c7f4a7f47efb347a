"""The reduced model of one net, its .npz file, and its evaluation at a corner.

A `ReducedModel` holds the projected matrix of every parameter group, so `at(rho, kappa)` evaluates the
truncated system exactly as the paper's linear parametric system does (`exact=True` uses 1/rho itself).
The result is a `CornerSystem` of small dense matrices whose last unknown is the source current. Its poles
come from the symmetric definite eigenproblem left once that current is eliminated through the constraint.
"""

import dataclasses
import json
import math
import zipfile
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse

from .. import files
from ..errors import ArwireError
from ..nets import mna
from ..nets.net import Capacitor, Coupling, Net, Pin, Resistor

FORMAT = "arwire-rom-1"
KINDS = {"s": mna.FrequencyGroup, "kappa": mna.CouplingGroup, "rho": mna.ResistanceGroup}
UNSEEN_RHO = (0.7, 0.85, 1.2, 1.4)
UNSEEN_KAPPA = (0.0, 0.5, 1.5, 2.0)
SETTLE_LIMIT = 1e-9  # a sink's step response must end within this of 1
INFINITE_POLE = 1e-12  # an eigenvalue of C against G below this share of the largest is a pole at infinity


class RomError(ArwireError):
    pass


def group_record(group, matrices):
    """A group of the parametric system with its matrices replaced by their projections."""
    return KINDS[group.name](group.name, tuple(np.asarray(matrix, dtype=float) for matrix in matrices),
                             tuple(group.capacitive), group.keyword, group.point,
                             None if group.bounds is None else tuple(group.bounds))


@dataclass(frozen=True, eq=False)
class ReducedModel(mna.Grouped):
    net: str
    size: int  # unknowns of the full system
    E0: np.ndarray
    groups: list
    b: np.ndarray
    L: np.ndarray
    outputs: tuple
    words: list  # words whose vectors were put into the basis
    deflated: list  # words whose vectors were already in their own sequence's span
    settings: dict
    counts: dict
    orthogonality: float
    seconds: float = 0.0
    unreduced: bool = False  # the full net's own matrices, kept because its basis would pass half of it
    source: str = ""  # the net as it was reduced, as JSON, for views of the full net at a corner

    @property
    def order(self):
        return self.E0.shape[0]

    @property
    def loads(self):
        """fF on each sink pin, inside the model, as the reduction was given them."""
        return dict(self.settings.get("loads", {}))

    def source_net(self):
        """The net the ROM was built from."""
        if not self.source:
            raise RomError(f"the ROM of net {self.net} carries no source net; build it again with arwire reduce")
        found = net_of_record(self.source, f"the source net of the ROM of {self.net}")
        if found.name != self.net:
            raise RomError(f"the ROM of net {self.net} carries the source of net {found.name}")
        return found

    def at(self, rho, kappa, exact=False):
        """The corner system at (rho, kappa): the truncated series, or exact 1/rho with `exact`.

        An unreduced model always takes exact 1/rho.
        """
        exact = exact or self.unreduced
        corner = {"rho": rho, "kappa": kappa}
        for keyword, value in corner.items():
            value = mna.number(value, keyword)
            low, high = self.ranges[keyword]
            if not low <= value <= high:
                raise RomError(f"{keyword} = {value!r} lies outside the ROM's range [{low:g}, {high:g}]")
        G = self.E0.copy()
        C = np.zeros_like(self.E0)
        for group in self.groups:
            for matrix, value, capacitive in zip(group.matrices, group.coefficients(exact, **corner),
                                                 group.capacitive):
                if capacitive:
                    C += value * matrix
                else:
                    G += value * matrix
        return CornerSystem(G, C, self.b.copy(), self.L.copy(), self.outputs, self.net, (float(rho), float(kappa)))

    def corners(self):
        """The unseen corners inside the ROM's ranges, then any of the four range corners not among them."""
        (rho_low, rho_high), (kappa_low, kappa_high) = self.ranges["rho"], self.ranges["kappa"]
        result = [(rho, kappa) for rho in UNSEEN_RHO for kappa in UNSEEN_KAPPA
                  if rho_low <= rho <= rho_high and kappa_low <= kappa <= kappa_high]
        for corner in [(rho, kappa) for rho in (rho_low, rho_high) for kappa in (kappa_low, kappa_high)]:
            if corner not in result:
                result.append(corner)
        return result

    # File

    def save(self, path):
        arrays = {"E0": self.E0, "b": self.b, "L": self.L}
        groups = []
        for index, group in enumerate(self.groups):
            arrays[f"group{index}"] = np.stack(group.matrices)
            groups.append({"name": group.name, "capacitive": list(group.capacitive), "keyword": group.keyword,
                           "point": group.point, "bounds": None if group.bounds is None else list(group.bounds)})
        header = {"format": FORMAT, "net": self.net, "size": self.size, "outputs": list(self.outputs),
                  "groups": groups, "words": [list(word) for word in self.words],
                  "deflated": [list(word) for word in self.deflated], "settings": self.settings,
                  "counts": self.counts, "orthogonality": self.orthogonality, "seconds": self.seconds,
                  "unreduced": self.unreduced}
        with files.replacing(path, "wb") as stream:
            np.savez(stream, header=np.array(json.dumps(header)), source=np.array(self.source), **arrays)
        return path


def load(path):
    """A ReducedModel from its .npz file; a file that is not one, or is cut short, is refused."""
    try:
        with open(path, "rb") as stream:
            magic = stream.read(6)
        if magic[:4] != b"PK\x03\x04" and magic != b"\x93NUMPY":
            raise RomError(f"{path}: not an arwire ROM (not an .npz archive)")
        data = np.load(path, allow_pickle=False)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise RomError(f"{path}: not an arwire ROM (a single array, not an .npz archive)")
        with data:
            header = json.loads(str(data["header"]))
            if not isinstance(header, dict) or header.get("format") != FORMAT:
                raise RomError(f"{path}: not an arwire ROM (format "
                               f"{header.get('format') if isinstance(header, dict) else None!r})")
            source = str(data["source"]) if "source" in data.files else ""
            arrays = {name: np.array(data[name], dtype=float) for name in data.files
                      if name not in ("header", "source")}
    except (RomError, FileNotFoundError):
        raise
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise RomError(f"{path}: not a readable ROM file ({type(error).__name__}: {error})") from None

    try:
        order = arrays["E0"].shape[0]
        groups = []
        for index, record in enumerate(header["groups"]):
            numbers = [record["point"]] if record["point"] is not None else []
            numbers += list(record["bounds"] or [])
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
                raise RomError(f"{path}: group {record['name']} has a point or range that is not a finite number")
            matrices = arrays[f"group{index}"]
            if matrices.shape != (len(record["capacitive"]), order, order):
                raise RomError(f"{path}: group {record['name']} has matrices of shape {matrices.shape}")
            groups.append(KINDS[record["name"]](record["name"], tuple(matrices), tuple(record["capacitive"]),
                                                record["keyword"], record["point"],
                                                None if record["bounds"] is None else tuple(record["bounds"])))
        model = ReducedModel(net=header["net"], size=int(header["size"]), E0=arrays["E0"], groups=groups,
                             b=arrays["b"], L=arrays["L"], outputs=tuple(header["outputs"]),
                             words=[tuple(word) for word in header["words"]],
                             deflated=[tuple(word) for word in header["deflated"]], settings=header["settings"],
                             counts=header["counts"], orthogonality=float(header["orthogonality"]),
                             seconds=float(header.get("seconds", 0.0)), unreduced=header.get("unreduced", False),
                             source=source)
    except (KeyError, TypeError, IndexError) as error:
        raise RomError(f"{path}: the ROM file lacks {error}") from None
    if not isinstance(model.unreduced, bool):
        raise RomError(f"{path}: the ROM's unreduced flag is {model.unreduced!r}, not true or false")
    if model.unreduced and model.order != model.size:
        raise RomError(f"{path}: an unreduced model of {model.size} unknowns has matrices of order {model.order}")
    if model.E0.shape != (order, order) or model.b.shape != (order,) or model.L.shape[0] != order \
            or model.L.shape[1] != len(model.outputs):
        raise RomError(f"{path}: the ROM's matrices do not agree in size")
    if not all(np.all(np.isfinite(array)) for array in arrays.values()):
        raise RomError(f"{path}: the ROM holds a value that is not finite")
    return model


# Source net

PARTS = {"pins": Pin, "resistors": Resistor, "capacitors": Capacitor, "couplings": Coupling}


def net_record(net):
    return json.dumps({"name": net.name, **{part: [dataclasses.astuple(item) for item in getattr(net, part)]
                                            for part in PARTS}})


def net_of_record(text, what):
    try:
        record = json.loads(text)
        found = Net(str(record["name"]), *(tuple(kind(*item) for item in record[part]) for part, kind in PARTS.items()))
        return found.check()
    except (ValueError, TypeError, KeyError, ArwireError) as error:
        raise RomError(f"{what} does not read back: {error}") from None


# Corner system and poles

@dataclass(frozen=True, eq=False)
class Poles:
    """Each output as d0 + d1 s + sum of residues[o, k] / (s - poles[k])."""

    poles: np.ndarray  # 1/ps, real and negative
    residues: np.ndarray  # outputs x poles
    d0: np.ndarray
    d1: np.ndarray
    infinite: int  # eigenvalues dropped as poles at infinity

    def dc(self):
        return self.d0 - self.residues @ (1.0 / self.poles)

    def moments(self, count):
        """m_0 .. m_{count-1} of every output, from the pole and residue form."""
        result = np.zeros((count, len(self.d0)))
        for j in range(count):
            result[j] = -self.residues @ (self.poles ** (-(j + 1)))
        result[0] += self.d0
        if count > 1:
            result[1] += self.d1
        return result

    def step(self, t):
        """The step response of every output at times t (ps), outputs x times."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        decay = np.exp(np.outer(self.poles, t))
        return self.dc()[:, None] + (self.residues / self.poles) @ decay


@dataclass(frozen=True, eq=False)
class CornerSystem:
    """(G + sC) x = b at one corner; the last unknown is the current from the driver node into the source."""

    G: np.ndarray
    C: np.ndarray
    b: np.ndarray
    L: np.ndarray
    outputs: tuple
    net: str = ""
    corner: tuple = None

    def name(self):
        corner = "" if self.corner is None else f" at rho {self.corner[0]:g}, kappa {self.corner[1]:g}"
        return f"net {self.net}{corner}" if self.net else f"the corner system{corner}"

    def moments(self, count):
        """m_0 .. m_{count-1} of every output by recursive solves, count x outputs."""
        return mna.moments(scipy.sparse.csc_matrix(self.G), self.C, self.b, count) @ self.L

    def poles(self):
        """Poles and residues of every output; a pole that is not real and negative is refused."""
        n = self.G.shape[0] - 1
        A, d = self.G[:n, :n], self.G[:n, n]
        C = self.C[:n, :n]
        if np.any(self.G[n, :n] != -d) or self.G[n, n] != 0 or np.any(self.C[n, :] != 0) \
                or np.any(self.C[:, n] != 0):
            raise RomError(f"{self.name()}: the source rows do not have the constraint's form")

        # DC solution and the null space of the constraint d^T z = 1
        x0 = np.linalg.solve(self.G, self.b)
        z0, i0 = x0[:n], x0[n]
        N = scipy.linalg.null_space(d[None, :])
        Gn = N.T @ A @ N
        Cn = N.T @ C @ N
        Gn, Cn = (Gn + Gn.T) / 2, (Cn + Cn.T) / 2
        try:
            mu, W = scipy.linalg.eigh(Cn, Gn)
        except np.linalg.LinAlgError as error:
            raise RomError(f"{self.name()}: the conductance left with the driver held is not definite ({error})") \
                from None
        largest = max(float(np.max(np.abs(mu))), 0.0) if len(mu) else 0.0
        if len(mu) and np.min(mu) < -INFINITE_POLE * largest:
            worst = float(np.min(mu))
            raise RomError(f"{self.name()}: a pole at {-1 / worst:+.4g}/ps is not negative")
        finite = mu > INFINITE_POLE * largest
        mu, W = mu[finite], W[:, finite]

        # per mode: alpha for each output's node part, beta for the charge drawn from z0
        beta = W.T @ (N.T @ (C @ z0))
        cz, ci = self.L[:n, :], self.L[n, :]
        alpha = (N @ W).T @ cz  # modes x outputs
        total = z0 @ C @ z0
        residues = (alpha * (beta / mu ** 2)[:, None] + np.outer(beta ** 2 / mu ** 3, ci)).T
        d0 = cz.T @ z0 - alpha.T @ (beta / mu) + ci * i0 - ci * np.sum(beta ** 2 / mu ** 2)
        d1 = ci * (-total + np.sum(beta ** 2 / mu))
        poles = -1.0 / mu
        result = Poles(poles, residues, d0, d1, int(np.count_nonzero(~finite)))
        if not np.all(np.isfinite(poles)) or not np.all(np.isfinite(residues)):
            raise RomError(f"{self.name()}: the poles or residues are not finite")
        return result

    def settle(self, poles=None):
        """Check that every sink's step response settles to 1; the worst deviation is returned."""
        poles = poles or self.poles()
        sinks = mna.sink_outputs(self.outputs)
        worst, where, value = 0.0, None, 1.0
        for index in sinks:
            final = poles.dc()[index]
            deviation = abs(final - 1.0)
            if not math.isfinite(deviation):
                raise RomError(f"{self.name()}: the step response at {self.outputs[index]} settles at {final}")
            if deviation > worst:
                worst, where, value = deviation, self.outputs[index], final
        if worst > SETTLE_LIMIT:
            raise RomError(f"{self.name()}: the step response at {where} settles at {value:.12g}, not 1")
        return worst


def full_model(system, net, settings):
    """The parametric system itself as an unreduced model, for a net whose basis would pass half of it."""
    groups = [group_record(group, [matrix.toarray() for matrix in group.matrices]) for group in system.groups]
    size = system.E0.shape[0]
    return ReducedModel(net=net, size=size, E0=system.E0.toarray(), groups=groups,
                        b=np.asarray(system.b, dtype=float).copy(), L=np.asarray(system.L, dtype=float).copy(),
                        outputs=tuple(system.outputs), words=[], deflated=[], settings=settings,
                        counts={"formed": 0, "deflated": 0, "merged": 0, "structural": 0}, orthogonality=0.0,
                        unreduced=True)


def full_corner(system, rho, kappa, exact=False, net=""):
    """The unreduced parametric system at (rho, kappa), as a dense `CornerSystem`."""
    G = system.conductance(exact, rho=rho, kappa=kappa).toarray()
    C = system.capacitance(exact, rho=rho, kappa=kappa).toarray()
    return CornerSystem(G, C, np.asarray(system.b, dtype=float).copy(), np.asarray(system.L, dtype=float).copy(),
                        tuple(system.outputs), net, (float(rho), float(kappa)))


# Direct terms

@dataclass(frozen=True)
class DirectTerm:
    """The jump at t = 0+ of one sink's step response, in the ROM and in the full net."""

    corner: tuple
    output: str
    reduced: float
    full: float

    @property
    def gap(self):
        return abs(self.reduced - self.full)


def full_direct_terms(system, corners, net=""):
    """d0 of every output of the full net at each corner, by corner."""
    return {corner: full_corner(system, *corner, net=net).poles().d0 for corner in corners}


def direct_terms(model, full):
    """A `DirectTerm` for every sink at every corner of `full` (as from `full_direct_terms`)."""
    rows = []
    for corner, full_d0 in full.items():
        reduced = model.at(*corner).poles().d0
        rows += [DirectTerm(corner, model.outputs[index], float(reduced[index]), float(full_d0[index]))
                 for index in mna.sink_outputs(model.outputs)]
    return rows


def widest(rows):
    """The row whose ROM direct term lies furthest from the full net's, the first of equal ones."""
    if not rows:
        raise RomError("no direct terms to compare")
    for row in rows:
        if not math.isfinite(row.gap):
            raise RomError(f"the direct term at {row.output} is {row.reduced} in the ROM and {row.full} "
                           f"in the full net")
    return max(rows, key=lambda row: row.gap)
