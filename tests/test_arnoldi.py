"""Orthogonalisation, deflation, norm estimates and the merged basis of the Arnoldi processes."""

from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.reduction import arnoldi, reduce

NETS = Path(__file__).parent / "cases" / "nets"


def case(name):
    return spef.read(NETS / f"{name}.spef").nets[name]


def ladder(uniform):
    """Ten segments to one sink; with `uniform` every resistor is equal, else every value differs."""
    nodes = ["drv:Z", *(f"n:{k}" for k in range(1, 10)), "snk:A"]
    resistors, capacitors = [], []
    for k in range(10):
        value = 0.1 if uniform else 0.05 + 0.013 * k + 0.007 * (k % 3)
        resistors.append(Resistor(str(k + 1), nodes[k], nodes[k + 1], value))
    for k, node in enumerate(nodes):
        capacitors.append(Capacitor(str(20 + k), node, 1.0 + 0.31 * k + 0.17 * (k % 4)))
    couplings = (Coupling("40", "n:3", "agg:1", "agg", 0.55), Coupling("41", "n:7", "agg:2", "agg", 0.85))
    return Net("victim", (Pin("drv:Z", "O"), Pin("snk:A", "I", load=1.7)), tuple(resistors), tuple(capacitors),
               couplings)


def rho_operator(net):
    """The rho operator of a net and E0^-1 b normalised, as the construction forms them."""
    system = mna.expand(mna.assemble(net))
    factor = splu(sparse.csc_matrix(system.E0))
    size = system.E0.shape[0]
    operator = arnoldi.operator("rho", factor, system.group("rho").matrices[0], size)
    start = factor.solve(np.asarray(system.b, dtype=float))
    return operator, start / np.linalg.norm(start)


def unit(size, index):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


# orthogonalise

def test_zero_norm_left_deflates():
    assert arnoldi.orthogonalise(3.0 * unit(4, 0), [unit(4, 0)]) is None
    assert arnoldi.orthogonalise(np.zeros(4), []) is None


@pytest.mark.parametrize("share, kept", [(0.99e-10, False), (1.01e-10, True)])
def test_relative_floor(share, kept):
    # the norm before is 1.0 in float64 and the norm left is exactly `share`
    vector = unit(4, 0) + share * unit(4, 2)
    result = arnoldi.orthogonalise(vector, [unit(4, 0)])
    if kept:
        assert np.array_equal(result, unit(4, 2))
    else:
        assert result is None


@pytest.mark.parametrize("factor, kept", [(1.01, False), (1.0, True), (0.99, True)])
def test_absolute_floor(factor, kept):
    vector = np.array([0.3, -1.7, 0.9, 2.2, -0.4])
    left = vector - (unit(5, 1) @ vector) * unit(5, 1)
    floor = factor * np.linalg.norm(left)
    result = arnoldi.orthogonalise(vector, [unit(5, 1)], floor)
    if kept:
        assert np.allclose(result, left / np.linalg.norm(left), rtol=0, atol=1e-15)
    else:
        assert result is None


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_vector_not_finite_refused(value):
    vector = np.array([1.0, 2.0, value, 4.0])
    with pytest.raises(arnoldi.ArnoldiError, match="not finite"):
        arnoldi.orthogonalise(vector, [])


def test_two_passes_against_a_nearly_parallel_basis():
    rng = np.random.default_rng(3)
    basis, _ = np.linalg.qr(rng.standard_normal((40, 3)))
    vector = basis @ np.array([0.6, -1.3, 0.8]) + 1e-8 * rng.standard_normal(40)
    result = arnoldi.orthogonalise(vector, list(basis.T))
    assert np.max(np.abs(basis.T @ result)) <= 1e-15
    assert abs(np.linalg.norm(result) - 1.0) <= 1e-15

    # one pass alone leaves about 1e-8
    once = vector.copy()
    for q in basis.T:
        once -= (q @ once) * q
    assert np.max(np.abs(basis.T @ once)) / np.linalg.norm(once) > 1e-10


@pytest.mark.parametrize("scale", [1e-160, 1e200])
def test_finite_vector_far_from_one_gives_a_unit_vector_or_a_refusal(scale):
    # the norm underflows to subnormal or overflows to inf although every entry is finite
    vector = scale * np.array([1.0, 2.0, 3.0])
    try:
        result = arnoldi.orthogonalise(vector, [])
    except arnoldi.ArnoldiError:
        return
    assert result is None or abs(np.linalg.norm(result) - 1.0) <= 1e-15


# norm estimate

@pytest.mark.parametrize("size", [1, 7])
def test_zero_operator_norm_is_zero(size):
    estimate = arnoldi.estimate_norm(lambda vector: 0.0 * vector, size)
    assert estimate == 0.0 and np.isfinite(estimate)


@pytest.mark.parametrize("diagonal, low", [
    # five steps reach 0.894 and 0.881 of the largest on closely spaced entries
    (np.arange(1.0, 11.0), 0.85),
    (np.arange(10.0, 0.0, -1.0), 0.85),
    # and 0.99992, 0.99992 and 0.99957 with the largest well apart
    (np.array([1.5, 10.0, 2.5, 3.0]), 0.999),
    (np.array([3.0, 2.5, 1.5, 10.0]), 0.999),
    (np.array([10.0, 1.5, 2.5, 3.0]), 0.999),
])
def test_diagonal_norm_estimate(diagonal, low):
    estimate = arnoldi.estimate_norm(lambda vector: diagonal * vector, len(diagonal))
    largest = float(np.max(diagonal))
    assert low * largest <= estimate <= largest * (1 + 1e-15)


# deflation of the rho operator on E0^-1 b

def test_uniform_ladder_rho_word_is_zero_to_rounding():
    # E0^-1 b is the all-ones node vector and Gw has zero row sums, so the image is zero in exact arithmetic.
    # What is left is the solve's rounding of the unit start vector, which differs by host and library version
    # (exact zeros on one host, entries of 3.2e-16 on another, about 1.1e-15 in norm). It is held a hundred
    # times under the absolute floor that deflates it, as the unequal ladder's noise is; a wrong stamp gives O(1).
    for net in (ladder(uniform=True), case("ladder_uniform")):
        operator, start = rho_operator(net)
        image = operator.apply(start)
        assert np.linalg.norm(image) <= 0.01 * arnoldi.ABSOLUTE_FLOOR * operator.norm * np.linalg.norm(start)

        block = arnoldi.Block("rho")
        assert not block.add(image, ("rho",), arnoldi.ABSOLUTE_FLOOR * operator.norm)
        assert block.vectors == [] and block.deflated == [("rho",)]


@pytest.mark.parametrize("method", [2, 3])
def test_uniform_ladder_rho_word_not_formed(method):
    # the construction never applies the rho operator to E0^-1 b, whatever the solve's rounding
    net = case("ladder_uniform")
    system = mna.expand(mna.assemble(net))
    _, start = rho_operator(net)
    applied = []
    original = arnoldi.operator

    def counted(name, factor, matrix, size):
        made = original(name, factor, matrix, size)
        if name != "rho":
            return made

        def apply(vector):
            applied.append(vector)
            return made.apply(vector)

        return arnoldi.Operator(name, apply, made.norm)

    try:
        arnoldi.operator = counted
        if method == 2:
            rom = reduce.method2(system, {"s": 3, "kappa": 1, "rho": 2})
        else:
            rom = reduce.method3(system, {"s": 2, "rho": 2, "kappa": 1}, columns={"s": 1, "rho": 1})
    finally:
        arnoldi.operator = original
    assert all(abs(vector @ start) < 0.99 * np.linalg.norm(vector) for vector in applied)
    assert rom.counts["structural"] >= 1
    assert not any(word and all(item == "rho" for item in word) for word in rom.words + rom.deflated)


def test_unequal_ladder_rho_word_is_noise_under_the_absolute_floor():
    operator, start = rho_operator(ladder(uniform=False))
    image = operator.apply(start)
    noise = np.linalg.norm(image)
    assert noise > 0.0
    assert noise < 0.01 * arnoldi.ABSOLUTE_FLOOR * operator.norm  # 1.5e-15 against 1.0 measured

    # the relative floor alone keeps it, the absolute floor does not
    assert arnoldi.orthogonalise(image, [], 0.0) is not None
    assert arnoldi.orthogonalise(image, [], arnoldi.ABSOLUTE_FLOOR * operator.norm) is None
    block = arnoldi.arnoldi(operator, start, (), 3)
    assert block.words == [()] and block.deflated == [("rho",)]


# block Arnoldi

def counting(name, matrix, norm=1.0):
    calls = []

    def apply(vector):
        calls.append(vector)
        return matrix @ vector

    return arnoldi.Operator(name, apply, norm), calls


def test_arnoldi_words_and_orthonormal_vectors():
    matrix = np.diag([1.0, 2.0, 3.5, 5.0, 7.5, 11.0]) + 0.1 * np.ones((6, 6))
    operator, calls = counting("s", matrix)
    block = arnoldi.arnoldi(operator, np.ones(6), (), 3)
    assert block.words == [(), ("s",), ("s", "s"), ("s", "s", "s")]
    assert len(calls) == 3
    vectors = block.matrix()
    assert np.linalg.norm(vectors.T @ vectors - np.eye(4), 2) <= 1e-15
    assert block.matrix(2).shape == (6, 2)


def test_sequence_stops_once_its_vectors_deflate():
    # a quarter turn in the first two coordinates returns to the start's span after two steps
    matrix = np.zeros((4, 4))
    matrix[0, 1], matrix[1, 0] = -1.0, 1.0
    operator, calls = counting("s", matrix)
    block = arnoldi.arnoldi(operator, unit(4, 0), (), 6)
    assert block.words == [(), ("s",)]
    assert block.deflated == [("s", "s")]
    assert len(calls) == 2


def test_block_arnoldi_leaves_a_vanishing_word_unformed():
    operator, calls = counting("rho", np.diag([2.0, 3.0, 5.0]))
    start = [(unit(3, 0), (), 0.0), (np.array([0.0, 1.0, 1.0]), ("s",), 0.0)]
    block = arnoldi.block_arnoldi(operator, start, 1, vanishes=lambda name, word: word == ())
    assert block.structural == [("rho",)]
    assert block.words == [(), ("s",), ("s", "rho")]
    assert len(calls) == 1


# merge

def test_merge_drops_dependent_node_parts():
    # the last entry is the source current, which the merge leaves out
    vectors = [np.array([1.0, 0.0, 0.0, 5.0]), np.array([2.0, 0.0, 0.0, -3.0]), np.array([0.0, 3.0, 4.0, 1.0])]
    basis = arnoldi.merge(vectors, 3)
    assert basis.merged == 1
    assert np.allclose(basis.matrix, [[1, 0], [0, 0.6], [0, 0.8]], rtol=0, atol=1e-16)


@pytest.mark.parametrize("vectors", [[], [np.zeros(4)]])
def test_merge_of_nothing_refused(vectors):
    with pytest.raises(arnoldi.ArnoldiError, match="empty"):
        arnoldi.merge(vectors, 3)


@pytest.mark.parametrize("offset, refused", [(0.9e-12, False), (1.1e-12, True)])
def test_merge_orthogonality_limit(monkeypatch, offset, refused):
    # a pass-through orthogonalisation lets two unit vectors `offset` apart reach the check
    monkeypatch.setattr(arnoldi, "orthogonalise", lambda vector, basis, floor=0.0: np.array(vector, dtype=float))
    vectors = [unit(3, 0), np.array([offset, np.sqrt(1.0 - offset ** 2), 0.0])]
    if refused:
        with pytest.raises(arnoldi.ArnoldiError, match="from orthonormal"):
            arnoldi.merge(vectors, 3)
    else:
        assert arnoldi.merge(vectors, 3).orthogonality <= 1e-12


def test_merge_keeps_a_vector_whose_norm_would_underflow():
    # entries are scaled by the largest before the norm is taken
    basis = arnoldi.merge([unit(3, 0), 1e-160 * np.array([1.0, 2.0, 3.0])], 3)
    assert basis.matrix.shape == (3, 2)
    assert basis.orthogonality <= 1e-15


@pytest.mark.parametrize("method", [2, 3])
def test_mesh_basis_is_orthonormal(monkeypatch, method):
    merged = []
    merge = arnoldi.merge

    def spy(vectors, nodes):
        merged.append(merge(vectors, nodes))
        return merged[-1]

    monkeypatch.setattr(arnoldi, "merge", spy)
    rom, _ = reduce.build(case("mesh_300"), method)
    (basis,) = merged
    error = np.linalg.norm(basis.matrix.T @ basis.matrix - np.eye(basis.matrix.shape[1]), 2)
    assert error <= 1e-12 and rom.orthogonality <= 1e-12
    assert basis.matrix.shape == (300, rom.order - 1)
