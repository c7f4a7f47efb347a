"""Explicit and block Arnoldi on the operators of a parametric system, and the merge into one basis.

Every Krylov sequence (and every Method 3 level) keeps its own orthonormal vectors: a new vector is
orthogonalised by modified Gram-Schmidt against the earlier vectors of its own sequence, twice. Each vector
carries the word of operators that produced it, so the kept-moment proof knows exactly what the span holds.
The sequences are merged into one orthonormal basis afterwards, again by modified Gram-Schmidt twice.
"""

from dataclasses import dataclass, field

import numpy as np

from ..errors import ArwireError

RELATIVE_FLOOR = 1e-10  # deflate below this share of the norm before orthogonalisation
ABSOLUTE_FLOOR = 1e-12  # deflate below this times ||M|| ||v||
POWER_STEPS = 5
ORTHOGONALITY_LIMIT = 1e-12
SEED = 1


class ArnoldiError(ArwireError):
    pass


@dataclass(frozen=True, eq=False)
class Operator:
    """x -> -E0^-1 E x for the first matrix E of one parameter group, with its norm estimated."""

    name: str
    apply: object
    norm: float


def operator(name, factor, matrix, size):
    def apply(vector):
        return -factor.solve(matrix @ vector)

    return Operator(name, apply, estimate_norm(apply, size))


def estimate_norm(apply, size, steps=POWER_STEPS):
    # a few power steps from a fixed random vector; a zero operator gives exactly 0
    vector = np.random.default_rng(SEED).standard_normal(size)
    vector /= np.linalg.norm(vector)
    estimate = 0.0
    for _ in range(steps):
        image = apply(vector)
        estimate = float(np.linalg.norm(image))
        if estimate == 0.0 or not np.isfinite(estimate):
            return estimate
        vector = image / estimate
    return estimate


@dataclass
class Block:
    """The orthonormal vectors of one sequence or level, each with the word that produced it.

    A word is a tuple of group names in the order the operators were applied to E0^-1 b, so ("s", "kappa")
    stands for M_kappa M_s E0^-1 b and () for E0^-1 b itself. `deflated` holds the words whose vectors were
    found in the span of the block's earlier vectors, and `structural` those never formed because they are
    zero by structure.
    """

    name: str
    vectors: list = field(default_factory=list)
    words: list = field(default_factory=list)
    deflated: list = field(default_factory=list)
    structural: list = field(default_factory=list)

    def matrix(self, count=None):
        vectors = self.vectors if count is None else self.vectors[:count]
        return np.column_stack(vectors) if vectors else np.zeros((0, 0))

    def add(self, vector, word, floor=0.0):
        """Orthogonalise `vector` against the block twice and keep it unless it deflates; True if kept."""
        kept = orthogonalise(vector, self.vectors, floor)
        if kept is None:
            self.deflated.append(word)
            return False
        self.vectors.append(kept)
        self.words.append(word)
        return True


def orthogonalise(vector, basis, floor=0.0):
    """The unit vector of `vector` with `basis` removed, by modified Gram-Schmidt twice, or None if it deflates.

    It deflates when the norm left is zero, below RELATIVE_FLOOR of the norm before, or below `floor`.
    """
    vector = np.array(vector, dtype=float)
    if not np.all(np.isfinite(vector)):
        raise ArnoldiError("a Krylov vector is not finite; the system is singular or badly scaled")

    # scaled by its largest entry first, so that no norm overflows or falls into subnormals
    scale = float(np.max(np.abs(vector))) if len(vector) else 0.0
    if scale == 0.0:
        return None
    vector /= scale
    before = np.linalg.norm(vector)
    for _ in range(2):
        for q in basis:
            vector -= (q @ vector) * q
    after = np.linalg.norm(vector)
    if after == 0.0 or after < RELATIVE_FLOOR * before or after * scale < floor:
        return None
    return vector / after


def arnoldi(operator, start, word, steps, name=None):
    """The explicit Arnoldi process: K_{steps+1}(M, start) as a block of one column a step."""
    return block_arnoldi(operator, [(start, word, 0.0)], steps, name)


def block_arnoldi(operator, start, steps, name=None, vanishes=None):
    """Block Arnoldi on K_{steps+1}(M, B) for a start block B given as (vector, word, floor) columns.

    Each step applies M to the columns the step before kept, so the span grows by the words M w for every
    kept column of word w. Where `vanishes(name, word)` says that M w is zero by structure, M is not
    applied and the word goes to the block's `structural` list.
    """
    block = Block(name or operator.name)
    latest = []
    for vector, column_word, floor in start:
        if block.add(vector, column_word, floor):
            latest.append(len(block.vectors) - 1)
    for _ in range(steps):
        added = []
        for index in latest:
            word = (*block.words[index], operator.name)
            if vanishes is not None and vanishes(operator.name, block.words[index]):
                block.structural.append(word)
                continue
            image = operator.apply(block.vectors[index])
            if block.add(image, word, ABSOLUTE_FLOOR * operator.norm):
                added.append(len(block.vectors) - 1)
        latest = added
        if not latest:
            break
    return block


@dataclass(frozen=True, eq=False)
class Basis:
    """The merged orthonormal basis of the node voltages, and how many vectors the merge deflated."""

    matrix: np.ndarray
    merged: int
    orthogonality: float


def merge(vectors, nodes):
    """One orthonormal basis of the first `nodes` entries of every vector, in order, by MGS twice."""
    basis = []
    merged = 0
    for vector in vectors:
        kept = orthogonalise(np.asarray(vector)[:nodes], basis)
        if kept is None:
            merged += 1
        else:
            basis.append(kept)
    if not basis:
        raise ArnoldiError("the basis is empty")
    matrix = np.column_stack(basis)
    error = float(np.linalg.norm(matrix.T @ matrix - np.eye(matrix.shape[1]), 2))
    if error > ORTHOGONALITY_LIMIT:
        raise ArnoldiError(f"the merged basis is {error:.3g} from orthonormal, over {ORTHOGONALITY_LIMIT:g}")
    return Basis(matrix, merged, error)
