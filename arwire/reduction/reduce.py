"""Method 2 and Method 3 of *Parameter independent model order reduction* on a net's parametric system.

Method 2 runs one Krylov sequence for each parameter group from M_g E0^-1 b, where M_g = -E0^-1 E_g, and
merges them with E0^-1 b into one basis. Method 3 nests the groups, outer first: the innermost group's
Krylov space is built on a start block, and each level of an outer group feeds the next nested space with
M_outer applied to the first n columns of the level before. The node-voltage parts of every vector are
merged into one orthonormal basis Vv, and the source current keeps its own unit column, V = diag(Vv, 1).
"""

import dataclasses
import time
from collections.abc import Mapping

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from ..errors import ArwireError
from ..nets import mna
from . import arnoldi
from .rom import ReducedModel, full_model, group_record, net_record

GROUPS = ("s", "kappa", "rho")
NESTING = ("s", "rho", "kappa")
VECTOR_LIMIT = 20  # refuse a construction that forms this many times the net's unknowns

# Default counts and Method 3 column limits per net class, outer group first in the nesting
DEFAULTS = {
    2: {
        "ladder": {"moments": {"s": 6, "kappa": 2, "rho": 1}},
        "tree": {"moments": {"s": 8, "kappa": 3, "rho": 1}},
        "mesh": {"moments": {"s": 8, "kappa": 3, "rho": 1}},
    },
    3: {
        "ladder": {"moments": {"s": 2, "rho": 1, "kappa": 1}, "columns": {"s": 2, "rho": 1}},
        "tree": {"moments": {"s": 3, "rho": 1, "kappa": 2}, "columns": {"s": 2, "rho": 1}},
        "mesh": {"moments": {"s": 3, "rho": 1, "kappa": 2}, "columns": {"s": 2, "rho": 1}},
    },
}


class ReduceError(ArwireError):
    pass


class NotReduced(ReduceError):
    """The basis would hold more than half of the net's unknowns."""

    def __init__(self, message, columns, settings):
        super().__init__(message)
        self.columns = columns
        self.settings = settings


def classify(net):
    """ladder (a chain with one sink), tree (no resistor loop) or mesh (at least one loop)."""
    nodes = len(net.nodes)
    if len(net.resistors) > nodes - 1:
        return "mesh"
    degree = {}
    for resistor in net.resistors:
        degree[resistor.a] = degree.get(resistor.a, 0) + 1
        degree[resistor.b] = degree.get(resistor.b, 0) + 1
    if len(net.sinks) == 1 and max(degree.values(), default=0) <= 2:
        return "ladder"
    return "tree"


def defaults(method, kind):
    settings = DEFAULTS[method][kind]
    return dict(settings["moments"]), dict(settings.get("columns", {}))


def counts(moments, allowed=GROUPS):
    """Moment counts by group name, each a whole number of at least 0."""
    if not isinstance(moments, Mapping):
        raise ReduceError(f"counts must map group names to whole numbers, not {moments!r}")
    result = {}
    for name, value in moments.items():
        if name not in allowed:
            raise ReduceError(f"no parameter group {name!r}; the groups are {', '.join(allowed)}")
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ReduceError(f"the count of {name} must be a whole number, not {value!r}")
        result[name] = int(value)
    return result


def some_s(moments):
    # without an s moment the basis holds E0^-1 b alone and the ROM has no finite pole
    if moments.get("s", 0) < 1:
        raise ReduceError("a ROM needs at least one s moment, so the count of s must be at least 1")


class Construction:
    """The operators of one system, from one LU of E0, and the blocks built with them."""

    def __init__(self, system):
        self.system = system
        self.size = system.E0.shape[0]
        self.nodes = self.size - 1
        try:
            self.factor = splu(sparse.csc_matrix(system.E0))
        except RuntimeError as error:
            raise ReduceError(f"E0 cannot be factorised ({error})") from None
        self.operators = {}
        for group in system.groups:
            self.operators[group.name] = arnoldi.operator(group.name, self.factor, group.matrices[0], self.size)
        start = self.factor.solve(np.asarray(system.b, dtype=float))
        self.start = start / np.linalg.norm(start)
        self.blocks = []
        self.structural = []
        self.formed = 0

    def floor(self, name):
        return arnoldi.ABSOLUTE_FLOOR * self.operators[name].norm

    def vanishes(self, name, word):
        # the rho operator on E0^-1 b gives zero, because Gw has zero row sums
        return name == "rho" and all(item == "rho" for item in word)

    def keep(self, block):
        self.blocks.append(block)
        self.formed += len(block.vectors) + len(block.deflated)
        if self.formed > VECTOR_LIMIT * self.size:
            raise ReduceError(f"the construction formed {self.formed} vectors, over {VECTOR_LIMIT} times the net's "
                              f"{self.size} unknowns; give smaller counts or column limits")
        return block


def method2(system, moments, net=None):
    """One Krylov sequence per group, K_{q+1}(M_g, E0^-1 b), merged into one basis."""
    started = time.perf_counter()
    moments = counts(moments)
    some_s(moments)
    build = Construction(system)
    build.keep(arnoldi.Block("start", [build.start], [()]))
    for name in GROUPS:
        count = moments.get(name, 0)
        if count == 0:
            continue
        if build.vanishes(name, ()):
            build.structural.append((name,))
            continue
        operator = build.operators[name]
        image = operator.apply(build.start)
        build.keep(arnoldi.block_arnoldi(operator, [(image, (name,), build.floor(name))], count - 1,
                                         vanishes=build.vanishes))
    settings = {"method": 2, "moments": {name: moments.get(name, 0) for name in GROUPS}}
    return finish(build, settings, net, started)


def method3(system, moments, nesting=NESTING, columns=None, net=None):
    """The nested spaces of Method 3, outer group first, with a column limit for each outer group's cross term."""
    started = time.perf_counter()
    if isinstance(nesting, str) or not all(isinstance(name, str) for name in nesting):
        raise ReduceError(f"the nesting order {nesting!r} must be a sequence of group names")
    nesting = tuple(nesting)
    if len(nesting) != len(set(nesting)) or not nesting:
        raise ReduceError(f"the nesting order {','.join(nesting)} names a group twice or none")
    for name in nesting:
        if name not in GROUPS:
            raise ReduceError(f"no parameter group {name!r} in the nesting order; the groups are {', '.join(GROUPS)}")
    moments = counts(moments)
    for name in moments:
        if name not in nesting:
            raise ReduceError(f"group {name} has a count but is not in the nesting order {','.join(nesting)}")
    some_s(moments)
    columns = counts(columns or {})
    for name, limit in columns.items():
        if name not in nesting[:-1]:
            raise ReduceError(f"a column limit applies to an outer group, and {name} is not one of "
                              f"{','.join(nesting[:-1]) or 'none'}")
        if limit < 1:
            raise ReduceError(f"the column limit of {name} must be at least 1")

    build = Construction(system)
    nest(build, nesting, [(build.start, (), 0.0)], moments, columns)
    settings = {"method": 3, "moments": {name: moments.get(name, 0) for name in nesting},
                "nesting": list(nesting), "columns": {name: columns[name] for name in nesting if name in columns}}
    return finish(build, settings, net, started)


def nest(build, nesting, start, moments, columns):
    """Build the levels of nesting[0] on the start block; return their vectors and words in construction order."""
    name, inner = nesting[0], nesting[1:]
    count = moments.get(name, 0)
    operator = build.operators[name]
    if not inner:
        block = build.keep(arnoldi.block_arnoldi(operator, start, count, name=name, vanishes=build.vanishes))
        return list(zip(block.vectors, block.words))

    level = nest(build, inner, start, moments, columns)
    every = list(level)
    for _ in range(count):
        feed = level[:columns[name]] if name in columns else level
        cross = []
        for vector, word in feed:
            if build.vanishes(name, word):
                build.structural.append((*word, name))
            else:
                cross.append((operator.apply(vector), (*word, name), build.floor(name)))
        if not cross:
            break
        level = nest(build, inner, cross, moments, columns)
        every += level
    return every


def finish(build, settings, net, started):
    system = build.system
    vectors = [vector for block in build.blocks for vector in block.vectors]
    basis = arnoldi.merge(vectors, build.nodes)
    order = basis.matrix.shape[1] + 1
    settings = {**settings, "taylor": system.order, "rho0": system.group("rho").point,
                "kappa0": system.group("kappa").point}
    if 2 * order > build.size:
        raise NotReduced(f"{'net ' + net + ': ' if net else ''}the basis of {order} columns is more than half "
                         f"of the net's {build.size} unknowns, so the net is not reduced", order, settings)

    # V = diag(Vv, 1)
    V = np.zeros((build.size, order))
    V[:build.nodes, :order - 1] = basis.matrix
    V[-1, -1] = 1.0

    def project(matrix):
        return V.T @ (sparse.csc_matrix(matrix) @ V)

    groups = [group_record(group, [project(matrix) for matrix in group.matrices]) for group in system.groups]
    words = [word for block in build.blocks for word in block.words]
    deflated = [word for block in build.blocks for word in block.deflated]
    structural = build.structural + [word for block in build.blocks for word in block.structural]
    tally = {"formed": build.formed, "deflated": len(deflated), "merged": basis.merged,
             "structural": len(structural)}
    return ReducedModel(net=net or "", size=build.size, E0=project(system.E0), groups=groups,
                        b=V.T @ np.asarray(system.b, dtype=float), L=V.T @ np.asarray(system.L, dtype=float),
                        outputs=tuple(system.outputs), words=words, deflated=deflated, settings=settings,
                        counts=tally, orthogonality=basis.orthogonality, seconds=time.perf_counter() - started)


def build(net, method, moments=None, nesting=NESTING, columns=None, loads=None, **expansion):
    """Assemble, expand and reduce one net; a count or column limit not given comes from its class.

    With Method 3 the class's counts are kept for the groups that the nesting holds, and its limits for
    the groups that are outer in it. A column limit given as None lifts the class's limit of that group.
    `loads` maps sink pins to the fF that replace their own loads, as `mna.assemble` takes them; the load of
    every sink goes into the settings as "loads", and the net itself into the ROM as its source.
    `expansion` passes rho0, kappa0, order (K), rho_range and kappa_range to `mna.expand`.
    A net whose basis would hold more than half of its unknowns is kept whole (`rom.full_model`), and the
    columns its basis would have had are in its settings as "basis".
    Returns the ROM and the parametric system it was built from.
    """
    kind = classify(net)
    if isinstance(method, bool) or not isinstance(method, int) or method not in DEFAULTS:
        raise ReduceError(f"method {method!r} is not 2 or 3")
    for name, given in (("counts", moments), ("column limits", columns)):
        if given is not None and not isinstance(given, Mapping):
            raise ReduceError(f"{name} must map group names to whole numbers, not {given!r}")
    default_moments, default_columns = defaults(method, kind)
    if method == 3:
        nesting = tuple(nesting)
        default_moments = {name: count for name, count in default_moments.items() if name in nesting}
        default_columns = {name: limit for name, limit in default_columns.items() if name in nesting[:-1]}
    moments = {**default_moments, **(moments or {})}
    columns = {**default_columns, **(columns or {})}
    for name, limit in columns.items():
        if limit is None and (method == 2 or name not in nesting[:-1]):
            raise ReduceError(f"only an outer group of a Method 3 nesting has a column limit to lift, and {name} "
                              f"is not one")
    columns = {name: limit for name, limit in columns.items() if limit is not None}

    system = mna.expand(mna.assemble(net, loads), **expansion)
    try:
        if method == 2:
            rom = method2(system, moments, net=net.name)
        else:
            rom = method3(system, moments, nesting, columns, net=net.name)
    except NotReduced as refusal:
        rom = full_model(system, net.name, {**refusal.settings, "basis": refusal.columns})
    pin_loads = {pin.node: float((loads or {}).get(pin.node, pin.load)) for pin in net.sinks}
    rom = dataclasses.replace(rom, settings={**rom.settings, "loads": pin_loads}, source=net_record(net))
    return rom, system
