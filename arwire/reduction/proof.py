"""The kept-moment proof: every word a ROM's construction put into its basis, checked at every output.

The reference moments come from the full system in numpy.longdouble, by our own Gaussian elimination with
partial pivoting, so that their own error is far below the bound. A word's moment passes when
|m_rom - m_full| <= 1e-9 max(|m_full|, tau^n), with n the word's power of s (s and kappa operators alike)
and tau the net's largest Elmore delay at the expansion point, in ps.
"""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from ..errors import ArwireError
from ..nets import mna

LIMIT = 1e-9
POWERS_OF_S = ("s", "kappa")


class ProofError(ArwireError):
    pass


# Gaussian elimination in long double

@dataclass(frozen=True, eq=False)
class Factor:
    lu: np.ndarray
    pivots: np.ndarray

    def solve(self, b):
        x = np.array(b, dtype=np.longdouble)
        n = len(x)
        # the rows of L were swapped with the rest, so every swap comes first
        for k in range(n):
            x[[k, self.pivots[k]]] = x[[self.pivots[k], k]]
        for k in range(n):
            x[k + 1:] -= self.lu[k + 1:, k] * x[k]
        for k in range(n - 1, -1, -1):
            x[k] = (x[k] - self.lu[k, k + 1:] @ x[k + 1:]) / self.lu[k, k]
        return x


def factorise(matrix):
    """LU with partial pivoting in long double; a zero pivot is refused as a singular matrix."""
    a = np.array(matrix, dtype=np.longdouble)
    if a.ndim != 2 or a.shape[0] != a.shape[1]:
        raise ProofError(f"a matrix of shape {a.shape} is not square")
    if not np.all(np.isfinite(a)):
        raise ProofError("the matrix holds a value that is not finite")
    n = a.shape[0]
    pivots = np.zeros(n, dtype=int)
    for k in range(n):
        pivot = k + int(np.argmax(np.abs(a[k:, k])))
        if a[pivot, k] == 0:
            raise ProofError(f"the matrix is singular at column {k}")
        pivots[k] = pivot
        if pivot != k:
            a[[k, pivot]] = a[[pivot, k]]
        a[k + 1:, k] /= a[k, k]
        a[k + 1:, k + 1:] -= np.outer(a[k + 1:, k], a[k, k + 1:])
    return Factor(a, pivots)


# Word vectors

class Words:
    """x_w = M_t ... M_1 E0^-1 b for words w, each M = -E0^-1 E of its group's first matrix, cached by prefix."""

    def __init__(self, solve, matrices, b):
        self.solve = solve
        self.matrices = matrices
        self.cache = {(): solve(b)}

    def vector(self, word):
        word = tuple(word)
        if word not in self.cache:
            name = word[-1]
            if name not in self.matrices:
                raise ProofError(f"the word {text(word)} names no group of the system")
            self.cache[word] = -self.solve(self.matrices[name] @ self.vector(word[:-1]))
        return self.cache[word]


def full_words(system):
    factor = factorise(system.E0.toarray())
    matrices = {group.name: np.array(group.matrices[0].toarray(), dtype=np.longdouble) for group in system.groups}
    return Words(factor.solve, matrices, np.array(system.b, dtype=np.longdouble))


def rom_words(rom):
    factor = scipy.linalg.lu_factor(rom.E0)
    matrices = {group.name: group.matrices[0] for group in rom.groups}
    return Words(lambda b: scipy.linalg.lu_solve(factor, b), matrices, rom.b)


def text(word):
    return "E0^-1 b" if not word else "".join(f"M_{name} " for name in reversed(word)) + "E0^-1 b"


def power(word):
    return sum(1 for name in word if name in POWERS_OF_S)


# Proof

@dataclass(frozen=True)
class Row:
    word: tuple
    output: str
    rom: float
    full: float
    bound: float
    deflated: bool

    @property
    def error(self):
        return abs(self.rom - self.full)

    @property
    def ratio(self):
        return self.error / self.bound if self.bound > 0 else float("inf")

    @property
    def passed(self):
        return self.error <= self.bound


@dataclass(frozen=True)
class Proof:
    net: str
    tau: float
    rows: list

    @property
    def passed(self):
        return all(row.passed for row in self.rows)

    @property
    def misses(self):
        return [row for row in self.rows if not row.passed]

    @property
    def worst(self):
        # a row whose ratio is NaN counts as worse than any number
        def badness(row):
            return math.inf if math.isnan(row.ratio) else row.ratio

        worst = None
        for row in self.rows:
            if worst is None or badness(row) > badness(worst):
                worst = row
        return worst


def elmore(system, full):
    """The largest Elmore delay of the sinks at the expansion point, in ps: minus the first s moment."""
    first = np.array(system.L, dtype=np.longdouble).T @ full.vector(("s",))
    sinks = mna.sink_outputs(system.outputs)
    if not sinks:
        raise ProofError("the system has no sink output")
    return float(max(-first[index] for index in sinks))


def prove(rom, system, limit=LIMIT):
    """Compare every kept and deflated word of `rom` with the full `system` at every output."""
    if tuple(rom.outputs) != tuple(system.outputs) or rom.size != system.E0.shape[0]:
        raise ProofError(f"the ROM of net {rom.net} was not built from this system")
    if not rom.words:
        raise ProofError(f"the ROM of net {rom.net} records no kept words")
    full = full_words(system)
    reduced = rom_words(rom)
    tau = elmore(system, full)
    L = np.array(system.L, dtype=np.longdouble)
    rows = []
    for word, deflated in [(word, False) for word in rom.words] + [(word, True) for word in rom.deflated]:
        reference = L.T @ full.vector(word)
        moment = rom.L.T @ reduced.vector(word)
        floor = tau ** power(word)
        for index, output in enumerate(rom.outputs):
            bound = limit * max(abs(float(reference[index])), floor)
            rows.append(Row(word, output, float(moment[index]), float(reference[index]), bound, deflated))
    return Proof(rom.net, tau, rows)
