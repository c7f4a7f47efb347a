"""Method 2 and Method 3 on hand-made and case nets: classes, column counts, refusals and kept moments."""

from pathlib import Path

import numpy as np
import pytest

from arwire.errors import ArwireError
from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Coupling, Net, Pin, Resistor
from arwire.reduction import proof, reduce

NETS = Path(__file__).parent / "cases" / "nets"
CASES = sorted(path.stem for path in NETS.glob("*.spef"))
REDUCED = [name for name in CASES if not name.startswith("short_")]
# the short nets by their topology, each of one to five resistors
SHORT = {"short_1": "ladder", "short_2": "ladder", "short_3": "tree", "short_4": "tree", "short_5": "ladder"}


def case(name):
    return spef.read(NETS / f"{name}.spef").nets[name]


def ladder(segments=12, couplings=True):
    """A chain from a driver pin to one sink, every resistor and capacitor different."""
    nodes = ["drv:Z", *(f"n:{k}" for k in range(1, segments)), "snk:A"]
    resistors = tuple(Resistor(str(k + 1), nodes[k], nodes[k + 1], 0.05 + 0.013 * k + 0.007 * (k % 3))
                      for k in range(segments))
    capacitors = tuple(Capacitor(str(100 + k), node, 1.0 + 0.31 * k + 0.17 * (k % 4)) for k, node in enumerate(nodes))
    coupled = tuple(Coupling(str(200 + k), nodes[k], f"agg:{k}", "agg", 0.4 + 0.09 * k)
                    for k in range(1, segments + 1, 2)) if couplings else ()
    return Net("victim", (Pin("drv:Z", "O"), Pin("snk:A", "I", load=1.7)), resistors, capacitors, coupled)


def via_tree():
    """Sink u1:A one 5 Ohm via from the driver, with coupling on it, and sink u2:B ten segments away."""
    far = ["drv:Z", *(f"m:{k}" for k in range(1, 10)), "u2:B"]
    resistors = [Resistor("1", "drv:Z", "u1:A", 0.005)]
    resistors += [Resistor(str(k + 2), far[k], far[k + 1], 0.11 + 0.017 * k + 0.009 * (k % 3)) for k in range(10)]
    capacitors = [Capacitor("20", "drv:Z", 1.3), Capacitor("21", "u1:A", 0.6)]
    capacitors += [Capacitor(str(22 + k), node, 1.2 + 0.23 * k + 0.11 * (k % 4)) for k, node in enumerate(far[1:])]
    couplings = (Coupling("40", "u1:A", "agg:1", "agg", 0.45), Coupling("41", "m:4", "agg:2", "agg", 0.8),
                 Coupling("42", "u2:B", "agg:3", "agg", 0.35))
    return Net("via", (Pin("drv:Z", "O"), Pin("u1:A", "I", load=1.1), Pin("u2:B", "I", load=2.2)),
               tuple(resistors), tuple(capacitors), couplings)


def system_of(net):
    return mna.expand(mna.assemble(net))


def word_moments(E0, matrices, b, L, word):
    """c^T M_t ... M_1 E0^-1 b for every output, by dense solves."""
    x = np.linalg.solve(E0, b)
    for name in word:
        x = -np.linalg.solve(E0, matrices[name] @ x)
    return L.T @ x


def full_word(system, word):
    matrices = {group.name: group.matrices[0].toarray() for group in system.groups}
    return word_moments(system.E0.toarray(), matrices, system.b, system.L, word)


def rom_word(rom, word):
    matrices = {group.name: group.matrices[0] for group in rom.groups}
    return word_moments(rom.E0, matrices, rom.b, rom.L, word)


def s_moments(system, count):
    """m_0 .. m_{count-1} of every output of the full system at the expansion point."""
    G = system.conductance(rho=1.0, kappa=1.0)
    C = system.capacitance(rho=1.0, kappa=1.0)
    return mna.moments(G, C, system.b, count) @ system.L


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# classes

def test_chain_with_one_sink_is_a_ladder():
    assert reduce.classify(ladder()) == "ladder"
    assert reduce.classify(ladder(1)) == "ladder"


@pytest.mark.parametrize("reverse", [False, True])
def test_branching_net_is_a_tree(reverse):
    net = via_tree()
    resistors = net.resistors[::-1] if reverse else net.resistors
    assert reduce.classify(Net(net.name, net.pins, resistors, net.capacitors, net.couplings)) == "tree"


def test_chain_with_a_sink_midway_is_a_tree():
    net = ladder(4)
    net = Net(net.name, (*net.pins, Pin("n:2", "I", load=0.4)), net.resistors, net.capacitors, net.couplings)
    assert reduce.classify(net) == "tree"


@pytest.mark.parametrize("closing", [Resistor("90", "n:3", "drv:Z", 0.31), Resistor("90", "n:2", "n:3", 0.29)])
def test_one_resistor_more_than_a_tree_is_a_mesh(closing):
    # a loop through the driver, or a second resistor in parallel
    net = ladder(6)
    assert len(net.resistors) == len(net.nodes) - 1
    net = Net(net.name, net.pins, (*net.resistors, closing), net.capacitors, net.couplings)
    assert reduce.classify(net) == "mesh"


@pytest.mark.parametrize("name", CASES)
def test_case_nets_classify_as_named(name):
    assert reduce.classify(case(name)) == SHORT.get(name, name.split("_")[0])


def test_short_nets_are_the_cases_of_one_to_five_resistors():
    assert sorted(SHORT) == [name for name in CASES if name not in REDUCED]
    assert sorted(len(case(name).resistors) for name in SHORT) == [1, 2, 3, 4, 5]


# Method 2

@pytest.mark.parametrize("q_s, q_kappa", [(6, 2), (3, 1)])
def test_method2_groups_add_their_counts(q_s, q_kappa):
    rom = reduce.method2(system_of(case("ladder_100")), {"s": q_s, "kappa": q_kappa, "rho": 1})
    assert rom.order == 1 + q_s + q_kappa + 1
    assert rom.words == [(), *(("s",) * j for j in range(1, q_s + 1)),
                         *(("kappa",) * j for j in range(1, q_kappa + 1))]
    assert rom.counts == {"formed": 1 + q_s + q_kappa, "deflated": 0, "merged": 0, "structural": 1}


@pytest.mark.parametrize("method, moments", [(2, {"s": 2, "kappa": 2, "rho": 1}),
                                             (3, {"s": 2, "rho": 1, "kappa": 1})])
def test_no_coupling_gives_no_kappa_column_and_no_nan(method, moments):
    system = system_of(ladder(couplings=False))
    if method == 2:
        rom = reduce.method2(system, moments)
        assert rom.deflated == [("kappa",)] and rom.counts["deflated"] == 1
        assert rom.order == 1 + 2 + 1
    else:
        rom = reduce.method3(system, moments, columns={"s": 2, "rho": 1})
        assert ("kappa",) in rom.deflated
    assert not any("kappa" in word for word in rom.words)
    assert rom.counts["structural"] == 1
    for matrix in (rom.E0, rom.b, rom.L, *(m for group in rom.groups for m in group.matrices)):
        assert np.all(np.isfinite(matrix))
    assert not np.any(rom.group("kappa").matrices[0])
    assert np.all(np.isfinite(rom.at(1.0, 2.0).moments(4)))


# Method 3 column counts

# Words are in the order the operators are applied, so ("kappa", "s") is M_s M_kappa E0^-1 b.
#
# Counts s 2, rho 1, kappa 1, nesting s, rho, kappa, column limits s 2 and rho 1:
#   kappa block on E0^-1 b                          (), (kappa)                        2
#   rho level 1 feeds (); M_rho E0^-1 b vanishes, so the rho levels stop     1 structural
#   s level 1 feeds (), (kappa)
#     kappa block on (s), (kappa s)                 + (s kappa), (kappa s kappa)       4
#     rho level 1 feeds (s); kappa block on (s rho) + (s rho kappa)                    2
#   s level 2 feeds the first two of level 1, (s), (kappa s), and repeats it with
#   one more s                                                                         6
#   formed 14, none deflated
# M_rho is minus the identity on a vector whose driver voltage is zero, which is every vector but
# E0^-1 b, so the four rho words repeat (s), (s kappa), (s s), (s s kappa) and merge: order 14 - 4 + 1.
#
# Limit s 1: each s level feeds only its first vector, (), then (s), so each level forms 4
# and the total is 2 + 4 + 4 = 10, order 10 - 4 + 1 = 7.
#
# No s limit: level 1 is as above (6). Level 2 feeds all six; in its kappa block (s rho s) and
# (s rho kappa s) are minus (s s) and (s kappa s) and deflate, the other four are kept and give four
# kappa images (4 + 2 + 4 = 10), and its rho level adds (s s rho), (s s rho kappa). 2 + 6 + 10 + 2 = 20
# formed, 2 deflated, 18 kept, order 18 - 4 + 1 = 15.

LEVEL_ONE = [("s",), ("kappa", "s"), ("s", "kappa"), ("kappa", "s", "kappa"), ("s", "rho"), ("s", "rho", "kappa")]
LEVEL_TWO = [("s", "s"), ("kappa", "s", "s"), ("s", "s", "kappa"), ("kappa", "s", "s", "kappa"), ("s", "s", "rho"),
             ("s", "s", "rho", "kappa")]


def method3_ladder(columns):
    return reduce.method3(system_of(case("ladder_100")), {"s": 2, "rho": 1, "kappa": 1}, columns=columns)


def test_method3_counts_at_the_ladder_defaults():
    rom = method3_ladder({"s": 2, "rho": 1})
    assert rom.words == [(), ("kappa",), *LEVEL_ONE, *LEVEL_TWO]
    assert rom.counts == {"formed": 14, "deflated": 0, "merged": 4, "structural": 1}
    assert rom.order == 11


def test_method3_column_limit_of_one():
    rom = method3_ladder({"s": 1, "rho": 1})
    assert rom.words == [(), ("kappa",), ("s",), ("s", "kappa"), ("s", "rho"), ("s", "rho", "kappa"),
                         ("s", "s"), ("s", "s", "kappa"), ("s", "s", "rho"), ("s", "s", "rho", "kappa")]
    assert rom.counts == {"formed": 10, "deflated": 0, "merged": 4, "structural": 1}
    assert rom.order == 7


def test_method3_without_an_s_limit():
    rom = method3_ladder({"rho": 1})
    assert rom.deflated == [("s", "rho", "s"), ("s", "rho", "kappa", "s")]
    assert len(rom.words) == 18
    assert rom.counts == {"formed": 20, "deflated": 2, "merged": 4, "structural": 1}
    assert rom.order == 15


# A 12-segment ladder has 14 unknowns; nesting s, kappa with counts s 2 and kappa 1 and an s
# limit of 1 keeps (), (kappa), (s), (s kappa), (s s), (s s kappa), so the order is 7.

@pytest.mark.parametrize("segments, refused", [(12, False), (11, True)])
def test_basis_over_half_the_unknowns_refused(segments, refused):
    system = system_of(ladder(segments))
    settings = dict(moments={"s": 2, "kappa": 1}, nesting=("s", "kappa"), columns={"s": 1})
    if refused:
        with pytest.raises(reduce.ReduceError, match="basis of 7 columns is more than half of the net's 13"):
            reduce.method3(system, **settings)
    else:
        assert reduce.method3(system, **settings).order == 7


@pytest.mark.parametrize("segments, unreduced", [(12, False), (11, True)])
def test_build_keeps_the_net_whole_one_column_past_half(segments, unreduced):
    settings = dict(moments={"s": 2, "kappa": 1}, nesting=("s", "kappa"), columns={"s": 1})
    built, system = reduce.build(ladder(segments), 3, **settings)
    assert built.unreduced == unreduced and built.size == segments + 2
    if unreduced:
        assert built.order == built.size and built.settings["basis"] == 7 and not built.words
        assert np.array_equal(built.E0, system.E0.toarray()) and built.settings["taylor"] == 5
    else:
        assert built.order == 7 and "basis" not in built.settings


def one_resistor():
    return Net("one", (Pin("in", "I", port=True), Pin("out", "I", load=0.8)), (Resistor("1", "in", "out", 0.3),),
               (Capacitor("1", "in", 1.1), Capacitor("2", "out", 2.4)), (Coupling("3", "out", "agg:1", "agg", 0.6),))


# On one resistor (3 unknowns, limit 60 vectors) nesting s, kappa with kappa 0 forms E0^-1 b and
# one vector for each of the n s levels, n + 1 in all. Any basis of that net is over half of it.

@pytest.mark.parametrize("levels, message", [(59, "more than half"), (60, "formed 61 vectors, over 20 times")])
def test_vector_limit(levels, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.method3(system_of(one_resistor()), {"s": levels}, nesting=("s", "kappa"))


@pytest.mark.parametrize("settings, message", [
    (dict(moments={"sigma": 1}), "no parameter group 'sigma'"),
    (dict(moments={"s": 1}, nesting=("s", "kappa", "sigma")), "no parameter group 'sigma' in the nesting"),
    (dict(moments={"s": 1}, nesting=("s", "kappa", "s")), "names a group twice"),
    (dict(moments={"s": 1}, nesting=()), "names a group twice or none"),
    (dict(moments={"rho": 1}, nesting=("s", "kappa")), "group rho has a count but is not in the nesting"),
    (dict(moments={"s": 1}, columns={"kappa": 1}), "kappa is not one of s,rho"),
    (dict(moments={"s": 1}, columns={"s": 0}), "column limit of s must be at least 1"),
    (dict(moments={"s": -1}), "count of s must be a whole number"),
    (dict(moments={"s": 1.5}), "count of s must be a whole number"),
    (dict(moments={"s": 2.0}), "count of s must be a whole number"),
    (dict(moments={"s": True}), "count of s must be a whole number"),
    (dict(moments={"s": "2"}), "count of s must be a whole number"),
    (dict(moments={"s": None}), "count of s must be a whole number"),
    (dict(moments={"s": 1}, columns={"s": -1}), "count of s must be a whole number"),
    (dict(moments={"s": 1}, columns={"s": 1.5}), "count of s must be a whole number"),
])
def test_method3_bad_settings_refused(settings, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.method3(system_of(ladder()), **settings)


def test_method3_column_limit_of_one_accepted_on_every_outer_group():
    rom = reduce.method3(system_of(ladder()), {"s": 1, "rho": 1, "kappa": 1}, columns={"s": 1, "rho": 1})
    assert rom.settings["columns"] == {"s": 1, "rho": 1}


@pytest.mark.parametrize("moments", [{"sigma": 1}, {"s": -1}, {"kappa": 0.5}])
def test_method2_bad_counts_refused(moments):
    with pytest.raises(reduce.ReduceError):
        reduce.method2(system_of(ladder()), moments)


@pytest.mark.parametrize("method", [2, 3])
@pytest.mark.parametrize("moments", [{"s": 0, "kappa": 1, "rho": 1}, {"kappa": 1}])
def test_no_s_moment_refused(method, moments):
    build = reduce.method2 if method == 2 else reduce.method3
    with pytest.raises(reduce.ReduceError, match="at least one s moment"):
        build(system_of(ladder()), moments)


@pytest.mark.parametrize("method", [2, 3])
def test_one_s_moment_accepted(method):
    build = reduce.method2 if method == 2 else reduce.method3
    rom = build(system_of(ladder()), {"s": 1, "kappa": 0, "rho": 0})
    assert rom.words == [(), ("s",)] and rom.order == 3


# ladder() is a ladder: Method 3 counts s=2 rho=1 kappa=1 and limits s=2 rho=1
@pytest.mark.parametrize("given, moments, columns", [
    (dict(moments={"kappa": 0}), {"s": 2, "rho": 1, "kappa": 0}, {"s": 2, "rho": 1}),
    (dict(columns={"s": 1}), {"s": 2, "rho": 1, "kappa": 1}, {"s": 1, "rho": 1}),
    (dict(moments={"s": 2, "kappa": 0}, columns={"rho": None}), {"s": 2, "rho": 1, "kappa": 0}, {"s": 2}),
    (dict(moments={"s": 1}, columns={"s": None, "rho": 1}), {"s": 1, "rho": 1, "kappa": 1}, {"rho": 1}),
])
def test_build_fills_what_is_not_given_from_the_class(given, moments, columns):
    rom, _ = reduce.build(ladder(), 3, **given)
    assert rom.settings["moments"] == moments and rom.settings["columns"] == columns


@pytest.mark.parametrize("method, columns", [(3, {"kappa": None}), (3, {"q": None}), (2, {"s": None})])
def test_build_lifts_only_an_outer_limit(method, columns):
    with pytest.raises(reduce.ReduceError, match="column limit to lift"):
        reduce.build(ladder(), method, columns=columns)


@pytest.mark.parametrize("given", [dict(moments="s=2"), dict(moments=[("s", 2)]), dict(columns=5)])
def test_build_refuses_garbled_counts(given):
    with pytest.raises(reduce.ReduceError, match="must map group names"):
        reduce.build(ladder(), 3, **given)


@pytest.mark.parametrize("settings", [
    dict(moments="s=2"),
    dict(moments=5),
    dict(moments={"s": 1}, nesting=("s", 2)),
    dict(moments={"s": 1}, columns=["s"]),
])
def test_garbled_settings_refused_as_arwire_errors(settings):
    with pytest.raises(ArwireError):
        reduce.method3(system_of(ladder()), **settings)


@pytest.mark.parametrize("method", [1, 4, "2", None])
def test_build_refuses_an_unknown_method(method):
    with pytest.raises(reduce.ReduceError, match="is not 2 or 3"):
        reduce.build(ladder(), method)


# kept moments on a hand-sized ladder

SINK, CURRENT = 0, 1


def test_method2_keeps_three_s_moments():
    system = system_of(ladder())
    rom = reduce.method2(system, {"s": 2})
    assert rom.words == [(), ("s",), ("s", "s")]
    full, reduced = s_moments(system, 7), rom.at(1.0, 1.0).moments(7)

    # atol only for the source current at DC, which is zero
    np.testing.assert_allclose(reduced[:3], full[:3], rtol=1e-9, atol=1e-12)
    assert relative(reduced[3, SINK], full[3, SINK]) > 1e-6  # 7.3e-4 measured

    # The source current is the input's own port, so the congruence keeps twice as many of its moments.
    np.testing.assert_allclose(reduced[:6, CURRENT], full[:6, CURRENT], rtol=1e-9, atol=1e-12)
    assert relative(reduced[6, CURRENT], full[6, CURRENT]) > 1e-6  # 1.2e-5 measured


def test_method3_keeps_its_mixed_words():
    system = system_of(ladder())
    rom = reduce.method3(system, {"s": 2, "kappa": 1}, nesting=("s", "kappa"), columns={"s": 1})
    assert rom.words == [(), ("kappa",), ("s",), ("s", "kappa"), ("s", "s"), ("s", "s", "kappa")]
    full, reduced = s_moments(system, 4), rom.at(1.0, 1.0).moments(4)
    np.testing.assert_allclose(reduced[:3], full[:3], rtol=1e-9, atol=1e-12)
    assert relative(reduced[3, SINK], full[3, SINK]) > 1e-6  # 1.2e-4 measured

    for word in rom.words:
        np.testing.assert_allclose(rom_word(rom, word), full_word(system, word), rtol=1e-9, atol=1e-12)

    # M_s M_kappa E0^-1 b was never formed
    left_out = ("kappa", "s")
    assert relative(rom_word(rom, left_out)[SINK], full_word(system, left_out)[SINK]) > 1e-6  # 2.7e-4 measured


# a sink one via from the driver

VIA_SETTINGS = {2: dict(moments={"s": 2, "kappa": 2, "rho": 1}),
                3: dict(moments={"s": 1, "rho": 1, "kappa": 2}, columns={"s": 1, "rho": 1})}


def via_proof(method):
    rom, system = reduce.build(via_tree(), method, **VIA_SETTINGS[method])
    return proof.prove(rom, system)


@pytest.mark.parametrize("method", [2, 3])
def test_proof_passes_with_a_sink_one_via_from_the_driver(method):
    result = via_proof(method)
    assert result.passed
    assert any(row.output == "u1:A" and "kappa" in row.word for row in result.rows)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "design review finding R9 did not reproduce: its 131x miss does not show here, since counting only s operators "
    "the worst kappa word at the via sink is 7.7e-6 (Method 2) and 3.9e-6 (Method 3) of its bound"))
@pytest.mark.parametrize("method", [2, 3])
def test_floor_counting_only_s_would_miss_a_kappa_word(method):
    result = via_proof(method)
    ratios = []
    for row in result.rows:
        if "kappa" in row.word:
            bound = proof.LIMIT * max(abs(row.full), result.tau ** row.word.count("s"))
            ratios.append(row.error / bound)
    assert max(ratios) > 1.0, f"the worst kappa word is {max(ratios):.3g} of the bound counting only s"


# class defaults

@pytest.mark.parametrize("name", ["ladder_100", "tree_03", "mesh_300"])
@pytest.mark.parametrize("method", [2, 3])
def test_build_takes_the_class_defaults(name, method):
    net = case(name)
    kind = reduce.classify(net)
    rom, system = reduce.build(net, method)
    settings = reduce.DEFAULTS[method][kind]
    assert {group: count for group, count in rom.settings["moments"].items() if count} == settings["moments"]
    if method == 2:
        explicit = reduce.method2(system, settings["moments"])
    else:
        assert rom.settings["columns"] == settings["columns"]
        assert rom.settings["nesting"] == list(reduce.NESTING)
        explicit = reduce.method3(system, settings["moments"], reduce.NESTING, settings["columns"])
    assert rom.words == explicit.words and rom.order == explicit.order


@pytest.mark.parametrize("name", SHORT)
@pytest.mark.parametrize("method", [2, 3])
def test_every_short_net_is_kept_whole_with_the_defaults(name, method):
    rom, system = reduce.build(case(name), method)
    assert rom.unreduced and rom.order == rom.size == system.E0.shape[0] <= 7
    assert 2 * rom.settings["basis"] > rom.size and rom.settings["method"] == method


@pytest.mark.parametrize("name", REDUCED)
@pytest.mark.parametrize("method", [2, 3])
def test_every_case_net_reduces_with_the_defaults(name, method):
    rom, system = reduce.build(case(name), method)
    assert 2 * rom.order <= system.E0.shape[0]
    assert rom.order == len(rom.words) - rom.counts["merged"] + 1
    assert rom.counts["formed"] == len(rom.words) + len(rom.deflated)
    assert rom.counts["structural"] == 1
    assert rom.orthogonality <= 1e-12
