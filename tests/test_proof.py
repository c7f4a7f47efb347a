"""The long-double solve, the kept-moment proof on every case net, and what it must refuse or catch."""

import dataclasses
import functools
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.reduction import proof, reduce
from arwire.reduction.proof import LIMIT, Proof, ProofError, Row, factorise
from arwire.reduction.rom import group_record

NETS = Path(__file__).resolve().parent / "cases" / "nets"
CASES = sorted(path.stem for path in NETS.glob("*.spef"))
# the short nets are kept whole, so there is nothing projected to prove
REDUCED = [name for name in CASES if not name.startswith("short_")]
METHODS = (2, 3)


@functools.lru_cache(maxsize=None)
def read(name):
    return next(iter(spef.read(NETS / f"{name}.spef").nets.values()))


@functools.lru_cache(maxsize=None)
def case(name, method):
    return reduce.build(read(name), method)


@functools.lru_cache(maxsize=None)
def proved(name, method):
    return proof.prove(*case(name, method))


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


def scaled(rom, name, factor):
    """A copy of `rom` with every matrix of group `name` scaled."""
    groups = [group_record(group, [matrix * factor for matrix in group.matrices]) if group.name == name else group
              for group in rom.groups]
    return dataclasses.replace(rom, groups=groups)


# Long-double elimination

def test_three_by_three_by_hand():
    # column 0: pivot 4, no swap, multipliers -1/2 and 1/4
    #   row 1: [-2, 4, -2] + 1/2 [4, -2, 1] = [0, 3, -3/2], b 1: -16 + 11/2 = -21/2
    #   row 2: [1, -2, 4] - 1/4 [4, -2, 1] = [0, -3/2, 15/4], b 2: 17 - 11/4 = 57/4
    # column 1: pivot 3, no swap, multiplier -1/2
    #   row 2: 15/4 - 3/4 = 3, b 2: 57/4 - 21/4 = 9
    # back: x2 = 9/3 = 3, x1 = (-21/2 + 3/2 * 3)/3 = -2, x0 = (11 + 2 * -2 - 3)/4 = 1
    A = [[4, -2, 1], [-2, 4, -2], [1, -2, 4]]
    factor = factorise(A)
    assert list(factor.pivots) == [0, 1, 2]
    assert np.array_equal(factor.lu, [[4, -2, 1], [-0.5, 3, -1.5], [0.25, -0.5, 3]])
    x = factor.solve([11, -16, 17])
    assert x.dtype == np.longdouble
    assert np.array_equal(x, [1, -2, 3])


@pytest.mark.parametrize("A, pivots", [
    ([[1, 2, 0], [4, 1, 1], [2, 0, 3]], [1, 1, 2]),  # the largest of column 0 is in row 1
    ([[4, 1, 2], [2, 0.5, 3], [1, 3, 1]], [0, 2, 2]),  # column 1 is left with 0 in row 1
], ids=["first column", "later column"])
def test_row_swaps(A, pivots):
    factor = factorise(A)
    assert list(factor.pivots) == pivots
    truth = np.array([1.0, -2.0, 3.0])
    b = np.array(A) @ truth
    assert np.allclose(np.array(factor.solve(b), dtype=float), truth, rtol=1e-15, atol=0)


@pytest.mark.parametrize("A, column", [
    ([[0, 1, 2], [0, 3, 4], [0, 5, 7]], 0),
    ([[2, 4], [1, 2]], 1),
    ([[1, 2, 3], [2, 4, 7], [4, 8, 1]], 1),
])
def test_singular_matrix_is_refused(A, column):
    with pytest.raises(ProofError) as error:
        factorise(A)
    assert f"singular at column {column}" in one_line(error)


@pytest.mark.parametrize("A", [
    np.ones((2, 3)), np.ones(3), np.ones((2, 2, 2)),
    [[1.0, np.nan], [0.0, 1.0]], [[1.0, 0.0], [np.inf, 1.0]],
], ids=["2x3", "vector", "cube", "NaN", "inf"])
def test_matrix_that_cannot_be_factorised_is_refused(A):
    with pytest.raises(ProofError) as error:
        factorise(A)
    one_line(error)


def test_long_double_solve_of_a_large_system():
    rng = np.random.default_rng(7)
    A = rng.standard_normal((200, 200)) + 30 * np.eye(200)
    b = rng.standard_normal(200)
    x = factorise(A).solve(b)
    reference = np.linalg.solve(A, b)
    assert np.max(np.abs(np.array(x, dtype=float) - reference)) <= 1e-12 * np.max(np.abs(reference))

    # float64 leaves about 1e-15 here, long double about 1e-19
    wide = np.array(A, dtype=np.longdouble)
    residual = np.array(b, dtype=np.longdouble) - wide @ x
    relative = float(np.max(np.abs(residual)) / (np.max(np.abs(wide)) * np.max(np.abs(x))))
    assert relative < 1e-17, relative


# Proof on the case nets

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name", REDUCED)
def test_proof_passes_on_every_case(name, method):
    rom, _ = case(name, method)
    result = proved(name, method)
    worst = result.worst
    summary = f"{name} method {method}: worst ratio {worst.ratio:.3g} at {proof.text(worst.word)}, {worst.output}"
    assert len(result.rows) == (len(rom.words) + len(rom.deflated)) * len(rom.outputs)
    assert result.passed and not result.misses, summary
    assert worst.ratio < 1, summary


def one_word(name):
    """A ROM of E0^-1 b and M_s E0^-1 b alone, so its only s word has power 1."""
    system = mna.expand(mna.assemble(read(name)))
    rom = reduce.method2(system, {"s": 1}, net=name)
    assert rom.words == [(), ("s",)]
    return rom, system


@pytest.mark.parametrize("name", ["ladder_050", "tree_05"])
@pytest.mark.parametrize("sign", [1, -1])
def test_scaled_s_matrix_just_past_the_limit_misses(name, sign):
    rom, system = one_word(name)
    result = proof.prove(scaled(rom, "s", 1 + sign * 2e-9), system)
    assert not result.passed
    assert {row.word for row in result.misses} == {("s",)}
    assert 1 < result.worst.ratio < 3


@pytest.mark.parametrize("name", ["ladder_050", "tree_05"])
@pytest.mark.parametrize("sign", [1, -1])
def test_scaled_s_matrix_just_inside_the_limit_passes(name, sign):
    rom, system = one_word(name)
    result = proof.prove(scaled(rom, "s", 1 + sign * 0.5e-9), system)
    assert result.passed, result.worst
    assert 0.4 < result.worst.ratio < 0.6


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("sign", [1, -1])
def test_scaled_s_matrix_misses_on_a_default_rom(method, sign):
    # M_s^k scales by (1 + 2e-9)^k, so a word of power k misses by up to 2k; the single s word by 2
    rom, system = case("tree_05", method)
    result = proof.prove(scaled(rom, "s", 1 + sign * 2e-9), system)
    assert not result.passed
    single = [row for row in result.misses if row.word == ("s",)]
    assert single and all(1 < row.ratio < 3 for row in single)


# Bound

@pytest.mark.parametrize("word, power", [
    ((), 0), (("rho",), 0), (("s",), 1), (("kappa",), 1), (("s", "kappa"), 2), (("s", "rho", "kappa"), 2),
    (("kappa", "s", "s", "rho"), 3),
])
def test_power_counts_s_and_kappa(word, power):
    assert proof.power(word) == power


def test_every_bound_takes_the_floor_of_its_power():
    result = proved("tree_05", 3)
    for row in result.rows:
        assert row.bound == LIMIT * max(abs(row.full), result.tau ** proof.power(row.word)), row


def test_floor_carries_the_vanishing_current_moment():
    # the stored conductance rows sum to rounding rather than zero, so the reference is not exactly 0
    _, system = case("ladder_050", 2)
    result = proved("ladder_050", 2)
    row = next(row for row in result.rows if row.word == () and row.output.startswith("I("))
    assert abs(row.full) < 1e-14 * abs(system.E0).max()
    assert row.bound == LIMIT
    assert row.error > LIMIT * abs(row.full) and row.passed


def test_floor_carries_a_sink_next_to_the_driver():
    # tree_05_ld1:A is 4.5 Ohm from the driver and holds no capacitance, so it follows the driver exactly
    result = proved("tree_05", 2)
    rows = [row for row in result.rows if row.output == "tree_05_ld1:A" and row.word]
    assert {row.word for row in rows} >= {("s",), ("kappa",), ("kappa", "kappa")}
    for row in rows:
        power = sum(1 for name in row.word if name != "rho")
        assert abs(row.full) < 1e-12 * result.tau ** power
        assert row.bound == LIMIT * result.tau ** power and row.passed


def fork(near_first):
    """Two sinks, one 2 Ohm from the driver and one behind two segments, listed in either order."""
    near, far = Pin("near:A", "I", load=1.0), Pin("far:A", "I", load=2.0)
    return Net("fork", (Pin("drv", "O"), *((near, far) if near_first else (far, near))),
               (Resistor("1", "drv", "near:A", 0.002), Resistor("2", "drv", "m", 0.5),
                Resistor("3", "m", "far:A", 0.25)),
               (Capacitor("1", "near:A", 3.0), Capacitor("2", "m", 4.0), Capacitor("3", "far:A", 1.0)))


@pytest.mark.parametrize("near_first", [True, False])
def test_tau_is_the_largest_elmore_delay(near_first):
    system = mna.expand(mna.assemble(fork(near_first)))
    near = 0.002 * (3.0 + 1.0)
    far = 0.5 * (4.0 + 1.0 + 2.0) + 0.25 * (1.0 + 2.0)
    assert proof.elmore(system, proof.full_words(system)) == pytest.approx(max(near, far), rel=1e-15)


def test_elmore_of_a_three_segment_ladder_by_hand():
    R1, R2, R3 = 0.1, 0.2, 0.3
    net = Net("victim", (Pin("drv:Z", "O", load=9.0), Pin("snk:A", "I", load=2.5)),
              (Resistor("1", "drv:Z", "n:1", R1), Resistor("2", "n:1", "n:2", R2), Resistor("3", "n:2", "snk:A", R3)),
              (Capacitor("1", "drv:Z", 1.0), Capacitor("2", "n:1", 2.0), Capacitor("3", "n:2", 3.0),
               Capacitor("4", "snk:A", 4.0)),
              (Coupling("5", "n:1", "agg:3", "aggressor", 0.5), Coupling("6", "n:1", "snk:A", "victim", 0.7)))
    system = mna.expand(mna.assemble(net))

    # each R times the grounded capacitance behind it, the coupling at kappa0 = 1; the floating
    # capacitor joins two nodes that are both at 1 V at DC, so it carries no charge and adds nothing
    downstream = [2.0 + 0.5 + 3.0 + 4.0 + 2.5, 3.0 + 4.0 + 2.5, 4.0 + 2.5]
    hand = R1 * downstream[0] + R2 * downstream[1] + R3 * downstream[2]
    assert proof.elmore(system, proof.full_words(system)) == pytest.approx(hand, rel=1e-15)


def test_tau_of_the_proof_is_the_elmore_of_its_system():
    rom, system = case("tree_03", 2)
    assert proved("tree_03", 2).tau == proof.elmore(system, proof.full_words(system))


# Garbled input

def test_rom_of_another_net_is_refused():
    rom, _ = case("tree_03", 2)
    _, other = case("tree_05", 2)
    with pytest.raises(ProofError) as error:
        proof.prove(rom, other)
    assert "tree_03" in one_line(error)


def test_rom_of_another_size_is_refused():
    rom, system = case("tree_03", 2)
    with pytest.raises(ProofError) as error:
        proof.prove(dataclasses.replace(rom, size=rom.size + 1), system)
    one_line(error)


def test_rom_of_another_expansion_misses():
    rom, _ = case("ladder_050", 2)
    other = mna.expand(mna.assemble(read("ladder_050")), kappa0=0.5)
    assert not proof.prove(rom, other).passed


def test_rom_with_no_words_is_refused():
    rom, system = case("tree_03", 2)
    with pytest.raises(ProofError) as error:
        proof.prove(dataclasses.replace(rom, words=[]), system)
    assert "no kept words" in one_line(error)


@pytest.mark.parametrize("field", ["words", "deflated"])
@pytest.mark.parametrize("word", [("w",), ("s", "S"), ("s", "")])
def test_word_of_an_unknown_group_is_refused(field, word):
    rom, system = case("tree_03", 2)
    garbled = dataclasses.replace(rom, **{field: [*getattr(rom, field), word]})
    with pytest.raises(ProofError) as error:
        proof.prove(garbled, system)
    assert "names no group" in one_line(error)


# Worst row

def row(ratio, word=("s",)):
    return Row(word, "snk", ratio, 0.0, 1.0, False)


def test_worst_is_the_largest_ratio_in_either_order():
    small, large = row(0.5), row(2.0, ("kappa",))
    for rows in ([small, large], [large, small]):
        assert Proof("toy", 1.0, rows).worst is large
    infinite = Row(("s",), "snk", 1e-30, 0.0, 0.0, False)
    for rows in ([small, infinite], [infinite, small]):
        assert Proof("toy", 1.0, rows).worst is infinite


def test_worst_is_a_miss_whenever_there_is_one():
    garbled, small = row(float("nan")), row(0.5)
    for rows in ([small, garbled], [garbled, small]):
        result = Proof("toy", 1.0, rows)
        assert result.misses == [garbled] and not result.passed
        assert not result.worst.passed


def test_row_at_the_bound_passes_and_just_past_misses():
    assert Row(("s",), "snk", 1.0, 0.0, 1.0, False).passed
    assert not Row(("s",), "snk", np.nextafter(1.0, 2.0), 0.0, 1.0, False).passed


# planted fault

FAULT = Path(__file__).resolve().parent / "cases" / "faults" / "method2_shared_sequence.patch"
PACKAGE = Path(proof.__file__).resolve().parents[1]
FAULT_RUN = """
import json, arwire
from arwire.nets import spef
from arwire.reduction import proof, reduce
net = spef.read(NET).nets["ladder_200"]
result = proof.prove(*reduce.build(net, 2))
worst = result.worst
print(json.dumps({"package": arwire.__file__, "misses": len(result.misses), "ratio": worst.ratio,
                  "word": list(worst.word), "output": worst.output}))
"""


def test_proof_catches_sequences_continued_against_the_shared_basis(tmp_path):
    shutil.copytree(PACKAGE, tmp_path / "arwire", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    assert "shared" in (tmp_path / "arwire" / "reduction" / "reduce.py").read_text()

    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}
    script = f"NET = {str(NETS / 'ladder_200.spef')!r}\n" + FAULT_RUN
    run = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                         check=True, cwd=tmp_path)
    result = json.loads(run.stdout)
    assert Path(result["package"]).resolve().is_relative_to(tmp_path.resolve())
    assert result["misses"] >= 1
    assert result["ratio"] > 100, result
    assert "kappa" in result["word"]

