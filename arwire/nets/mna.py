"""The MNA form of one net, and the parametric system that the reduction works on.

`assemble` stamps a net driven by an ideal voltage source at its driver pin into sparse matrices that
scale apart with the wire resistance scale rho and the coupling scale kappa. `expand` replaces 1/rho by a
truncated Taylor series in e = (rho - rho0)/rho0, so the system becomes linear in a list of parameter
groups (s, kappa, and the powers of e) that the reduction treats alike.
"""

import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from ..errors import ArwireError

SERIES_LIMIT = 0.01  # largest relative error of the truncated 1/rho series at a range end


class MnaError(ArwireError):
    pass


def number(value, what):
    """A real, finite float, or MnaError naming `what`."""
    if isinstance(value, bool):
        raise MnaError(f"{what} is {value!r}, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MnaError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MnaError(f"{what} is {value}, it must be finite")
    return value


def capacitance_value(value, what):
    value = number(value, what)
    if value < 0:
        raise MnaError(f"{what} is {value:g} fF, it must not be negative")
    return value


# Assembly

@dataclass(frozen=True, eq=False)
class Mna:
    """One net in MNA form, `(S + Gw/rho + s (Cg + kappa Cc)) x = b` with s in 1/ps.

    The unknowns are the node voltages in the order of `nodes` and, last, the current that flows from the
    driver node into the source, which is minus the current the source delivers to the net.
    """

    nodes: tuple
    Gw: sparse.csc_matrix  # kOhm^-1
    S: sparse.csc_matrix
    Cg: sparse.csc_matrix  # fF
    Cc: sparse.csc_matrix  # fF
    b: np.ndarray
    L: np.ndarray  # one column per sink voltage, then the source current
    outputs: tuple

    @property
    def size(self):
        return len(self.nodes) + 1


def assemble(net, loads=None):
    """The MNA form of `net`; `loads` maps sink pin nodes to fF that replace those pins' own loads."""
    net.check()
    nodes = net.nodes
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes) + 1
    source = size - 1
    sinks = net.sinks

    # sink loads
    if loads is None:
        loads = {}
    if not isinstance(loads, Mapping):
        raise MnaError(f"net {net.name}: loads must map sink pins to fF, not {type(loads).__name__}")
    sink_nodes = {pin.node for pin in sinks}
    for name in loads:
        if name not in sink_nodes:
            raise MnaError(f"net {net.name}: {name} is not a sink of the net, so it takes no load")
    pin_loads = []
    for pin in sinks:
        value = loads.get(pin.node, pin.load)
        pin_loads.append((pin.node, capacitance_value(value, f"net {net.name}: load of {pin.node}")))

    def pair(entries, a, b, value):
        i, j = index[a], index[b]
        entries += [(i, i, value), (j, j, value), (i, j, -value), (j, i, -value)]

    # resistors
    conductance = []
    for resistor in net.resistors:
        value = number(resistor.value, f"net {net.name}: resistor {resistor.name}")
        pair(conductance, resistor.a, resistor.b, 1.0 / value)

    # capacitors
    grounded = []
    for capacitor in net.capacitors:
        value = capacitance_value(capacitor.value, f"net {net.name}: capacitor {capacitor.name}")
        grounded.append((index[capacitor.node], index[capacitor.node], value))
    for node, value in pin_loads:
        grounded.append((index[node], index[node], value))
    coupled = []
    for coupling in net.couplings:
        value = capacitance_value(coupling.value, f"net {net.name}: capacitor {coupling.name}")
        if coupling.net == net.name:
            pair(grounded, coupling.node, coupling.other, value)
        else:
            coupled.append((index[coupling.node], index[coupling.node], value))

    # source, with PRIMA's sign
    driver = index[net.driver.node]
    stamp = [(driver, source, 1.0), (source, driver, -1.0)]
    b = np.zeros(size)
    b[source] = -1.0

    # outputs
    L = np.zeros((size, len(sinks) + 1))
    for column, pin in enumerate(sinks):
        L[index[pin.node], column] = 1.0
    L[source, -1] = 1.0
    outputs = (*(pin.node for pin in sinks), f"I({net.driver.node})")

    return Mna(nodes=nodes, Gw=sparse_matrix(conductance, size), S=sparse_matrix(stamp, size),
               Cg=sparse_matrix(grounded, size), Cc=sparse_matrix(coupled, size), b=b, L=L, outputs=outputs)


def sink_outputs(outputs):
    """Indices of the sink voltages among the outputs of `assemble`, leaving out the source current."""
    return [index for index, name in enumerate(outputs) if not name.startswith("I(")]


def sparse_matrix(entries, size):
    rows = np.array([entry[0] for entry in entries], dtype=int)
    columns = np.array([entry[1] for entry in entries], dtype=int)
    values = np.array([entry[2] for entry in entries], dtype=float)
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    matrix.sum_duplicates()
    return matrix


# Parameter groups

@dataclass(frozen=True, eq=False)
class Group:
    """Matrices that share one parameter, and the scalar each is multiplied by at a corner.

    `keyword` names the corner argument the group reads (None for s itself). A capacitive matrix has its
    scalar multiplied by s, so the paper's parameter of the kappa matrix is s (kappa - kappa0).
    """

    name: str
    matrices: tuple
    capacitive: tuple  # one flag a matrix
    keyword: str = None
    point: float = None  # expansion point
    bounds: tuple = None  # range of the truncated system

    def coefficients(self, exact=False, **corner):
        """The scalar of each matrix at the corner, without the factor s of a capacitive one."""
        return self.scalars(self.read(corner, exact), exact)

    def parameters(self, s, exact=False, **corner):
        """The parameter of each matrix at (s, corner); with `exact` the scalars that give exact 1/rho."""
        coefficients = self.coefficients(exact, **corner)
        return tuple(s * value if capacitive else value for value, capacitive in zip(coefficients, self.capacitive))

    def read(self, corner, exact):
        if self.keyword is None:
            return None
        if self.keyword not in corner:
            raise MnaError(f"the corner gives no {self.keyword}")
        value = number(corner[self.keyword], self.keyword)
        if exact:
            self.admit(value)
        else:
            low, high = self.bounds
            if not low <= value <= high:
                raise MnaError(f"{self.keyword} = {value!r} lies outside the range [{low:g}, {high:g}] "
                               "of the truncated system")
        return value

    def admit(self, value):
        pass

    def scalars(self, value, exact):
        raise NotImplementedError


class FrequencyGroup(Group):
    def scalars(self, value, exact):
        return (1.0,)


class CouplingGroup(Group):
    def admit(self, value):
        if value < 0:
            raise MnaError(f"kappa = {value:g} is negative")

    def scalars(self, value, exact):
        return (value - self.point,)


class ResistanceGroup(Group):
    def admit(self, value):
        if not value > 0:
            raise MnaError(f"rho = {value:g} is not positive")

    def scalars(self, value, exact):
        e = (value - self.point) / self.point
        if exact:
            # E1 carries -Gw/rho0, and Gw/rho0 - Gw/rho0 * e/(1 + e) is Gw/rho
            return ((value - self.point) / value, *(0.0,) * (len(self.matrices) - 1))
        return tuple(e ** power for power in range(1, len(self.matrices) + 1))


# Parametric system

class Grouped:
    """Lookups shared by every system that holds a list of parameter groups."""

    @property
    def point(self):
        return {group.keyword: group.point for group in self.groups if group.keyword}

    @property
    def ranges(self):
        return {group.keyword: group.bounds for group in self.groups if group.keyword}

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise MnaError(f"no parameter group {name}; the system has {', '.join(g.name for g in self.groups)}")


@dataclass(frozen=True, eq=False)
class ParametricSystem(Grouped):
    """`E0 + sum over groups of parameter times matrix`, evaluated at a corner given by keywords.

    A corner names every group's keyword, for example `matrix(s, rho=1.2, kappa=0.5)`. The truncated
    system refuses a corner outside the ranges. With `exact=True` it uses 1/rho itself and takes any
    rho > 0 and kappa >= 0.
    """

    E0: sparse.csc_matrix
    b: np.ndarray
    L: np.ndarray
    outputs: tuple
    nodes: tuple
    order: int  # K, the last power of e
    groups: list

    def conductance(self, exact=False, **corner):
        return self.part(False, exact, corner)

    def capacitance(self, exact=False, **corner):
        return self.part(True, exact, corner)

    def matrix(self, s, exact=False, **corner):
        if not np.isfinite(s):
            raise MnaError(f"s = {s} is not finite")
        return sparse.csc_matrix(self.conductance(exact, **corner) + s * self.capacitance(exact, **corner))

    def part(self, capacitive, exact, corner):
        unknown = [name for name in corner if name not in self.point]
        if unknown:
            raise MnaError(f"unknown corner parameter {unknown[0]}; the system takes {', '.join(self.point)}")
        total = sparse.csc_matrix(self.E0.shape) if capacitive else self.E0.copy()
        for group in self.groups:
            for matrix, value, kind in zip(group.matrices, group.coefficients(exact, **corner), group.capacitive):
                if kind == capacitive and value != 0:
                    total = total + value * matrix
        return sparse.csc_matrix(total)


def least_order(deviation):
    """The smallest K whose truncated series is within the limit at |e| = deviation, 0 < deviation < 1."""
    # from deviation^(K + 1) <= limit; a count up from 1 would take billions of steps near deviation 1
    order = max(1, math.ceil(math.log(SERIES_LIMIT) / math.log(deviation)) - 1)
    while deviation ** (order + 1) > SERIES_LIMIT:
        order += 1
    while order > 1 and deviation ** order <= SERIES_LIMIT:
        order -= 1
    return order


def check_series(rho0, order, low, high):
    ends = [(rho, (rho - rho0) / rho0) for rho in (low, high)]
    rho, e = max(ends, key=lambda end: abs(end[1]))
    worst = abs(e) ** (order + 1)
    text = f"rho range [{low:g}, {high:g}] about rho0 = {rho0:g} at K = {order}"
    if abs(e) >= 1:
        raise MnaError(f"{text}: e = {e:.4g} at rho = {rho:g}, so the 1/rho series diverges "
                       f"(off by {100 * worst:.3g}%) and no K serves")
    if worst > SERIES_LIMIT:
        raise MnaError(f"{text}: the truncated 1/rho series is {100 * worst:.3g}% off at rho = {rho:g}, "
                       f"over the {100 * SERIES_LIMIT:g}% limit; K = {least_order(abs(e))} would serve")


def span(bounds, name):
    try:
        low, high = bounds
    except (TypeError, ValueError):
        raise MnaError(f"{name} range {bounds!r} is not a pair") from None
    low, high = number(low, f"{name} range start"), number(high, f"{name} range end")
    if low > high:
        raise MnaError(f"{name} range [{low:g}, {high:g}] runs backwards")
    return low, high


RHO_RANGE, KAPPA_RANGE = (0.7, 1.4), (0.0, 2.0)  # the default ranges of a parametric system


def expand(mna, rho0=1.0, kappa0=1.0, order=5, rho_range=RHO_RANGE, kappa_range=KAPPA_RANGE):
    """The parametric system `E0 + e E1 + ... + e^K EK + s Es + s (kappa - kappa0) Ek` of an assembled net."""
    rho0 = number(rho0, "rho0")
    if rho0 <= 0:
        raise MnaError(f"rho0 = {rho0:g} is not positive")
    kappa0 = number(kappa0, "kappa0")
    if kappa0 < 0:
        raise MnaError(f"kappa0 = {kappa0:g} is negative")
    if isinstance(order, bool) or not isinstance(order, Integral) or order < 1:
        raise MnaError(f"Taylor order {order!r} must be a whole number of at least 1")
    order = int(order)
    rho_low, rho_high = span(rho_range, "rho")
    kappa_low, kappa_high = span(kappa_range, "kappa")
    if rho_low <= 0:
        raise MnaError(f"rho range [{rho_low:g}, {rho_high:g}] holds rho of {rho_low:g}; rho scales the wire "
                       f"resistance and must be more than 0")
    if kappa_low < 0:
        raise MnaError(f"kappa range [{kappa_low:g}, {kappa_high:g}] holds negative kappa")
    check_series(rho0, order, rho_low, rho_high)

    wire = sparse.csc_matrix(mna.Gw / rho0)
    groups = [
        FrequencyGroup("s", (sparse.csc_matrix(mna.Cg + kappa0 * mna.Cc),), (True,)),
        CouplingGroup("kappa", (mna.Cc.copy(),), (True,), "kappa", kappa0, (kappa_low, kappa_high)),
        ResistanceGroup("rho", tuple((-1) ** power * wire for power in range(1, order + 1)), (False,) * order,
                        "rho", rho0, (rho_low, rho_high)),
    ]
    return ParametricSystem(E0=sparse.csc_matrix(mna.S + wire), b=mna.b.copy(), L=mna.L.copy(),
                            outputs=mna.outputs, nodes=mna.nodes, order=order, groups=groups)


# Moments

def moments(G, C, b, count):
    """Rows m_0 .. m_{count-1} of x(s) = (G + sC)^-1 b = sum of s^k m_k, from one LU of G."""
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
        raise MnaError(f"moment count {count!r} must be a whole number of at least 1")
    try:
        factor = splu(sparse.csc_matrix(G))
    except RuntimeError as error:
        raise MnaError(f"G cannot be factorised ({error})") from None
    b = np.asarray(b)
    result = np.empty((count, len(b)), dtype=np.result_type(G.dtype, C.dtype, b.dtype, float))
    result[0] = factor.solve(b.astype(result.dtype))
    for k in range(1, count):
        result[k] = -factor.solve(C @ result[k - 1])
    return result
