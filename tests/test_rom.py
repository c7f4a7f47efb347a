"""The ROM file, its corner systems, and their poles, residues and settling."""

import dataclasses
import functools
import json
import re
from pathlib import Path

import numpy as np
import pytest

from arwire.errors import ArwireError
from arwire.nets import mna, spef
from arwire.nets.net import Capacitor, Net, Pin, Resistor
from arwire.reduction import reduce
from arwire.reduction.rom import (SETTLE_LIMIT, UNSEEN_KAPPA, UNSEEN_RHO, CornerSystem, DirectTerm, Poles, RomError,
                                  direct_terms, full_corner, full_direct_terms, load, net_record, widest)

NETS = Path(__file__).resolve().parent / "cases" / "nets"
CASES = sorted(path.stem for path in NETS.glob("*.spef"))
REDUCED = [name for name in CASES if not name.startswith("short_")]
METHODS = (2, 3)
R, C, C_DRIVER = 0.3, 7.0, 2.0  # kOhm, fF, fF


@functools.lru_cache(maxsize=None)
def case(name, method):
    net = next(iter(spef.read(NETS / f"{name}.spef").nets.values()))
    return reduce.build(net, method)


def single_rc(driver_capacitance=0.0):
    """The driver pin, one resistor R and the sink pin with C, as a dense corner system at (1, 1)."""
    capacitors = [Capacitor("1", "snk", C)]
    if driver_capacitance:
        capacitors.append(Capacitor("2", "drv", driver_capacitance))
    net = Net("rc", (Pin("drv", "O"), Pin("snk", "I")), (Resistor("1", "drv", "snk", R),), tuple(capacitors))
    system = mna.expand(mna.assemble(net))
    return CornerSystem(system.conductance(rho=1.0, kappa=1.0).toarray(),
                        system.capacitance(rho=1.0, kappa=1.0).toarray(), system.b, system.L, system.outputs, "rc")


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


# File

@pytest.mark.parametrize("method", METHODS)
def test_round_trip_keeps_every_bit(tmp_path, method):
    rom, _ = case("tree_05", method)
    copy = load(rom.save(tmp_path / "rom.npz"))

    for name in ("E0", "b", "L"):
        before, after = getattr(rom, name), getattr(copy, name)
        assert after.dtype == before.dtype and after.shape == before.shape
        assert after.tobytes() == before.tobytes(), name
    assert len(copy.groups) == len(rom.groups)
    for before, after in zip(rom.groups, copy.groups):
        assert type(after) is type(before)
        assert (after.name, after.capacitive, after.keyword, after.point, after.bounds) == \
            (before.name, before.capacitive, before.keyword, before.point, before.bounds)
        assert len(after.matrices) == len(before.matrices)
        for one, other in zip(before.matrices, after.matrices):
            assert other.tobytes() == np.asarray(one, dtype=float).tobytes()
    assert (copy.net, copy.size, copy.outputs) == (rom.net, rom.size, rom.outputs)
    assert copy.words == rom.words and copy.deflated == rom.deflated
    assert copy.settings == rom.settings and copy.counts == rom.counts
    assert (copy.orthogonality, copy.seconds) == (rom.orthogonality, rom.seconds)


def rewrite(source, target, header=None, arrays=None):
    """Copy a ROM file with its header and arrays edited by the given functions."""
    with np.load(source) as data:
        record = json.loads(str(data["header"]))
        content = {name: np.array(data[name]) for name in data.files if name != "header"}
    if header:
        header(record)
    if arrays:
        arrays(content)
    with open(target, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(record)), **content)
    return target


def poison(name, index=0):
    def edit(content):
        content[name].flat[index] = np.nan
    return edit


def set_field(*keys, value):
    def edit(record):
        place = record
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] = value
    return edit


@pytest.fixture(scope="module")
def saved(tmp_path_factory):
    rom, _ = case("ladder_050", 2)
    return rom.save(tmp_path_factory.mktemp("rom") / "ladder_050.npz")


@pytest.mark.parametrize("keep", [0, 10, 0.5, -22, -1])
def test_file_cut_short_is_refused(saved, tmp_path, keep):
    data = saved.read_bytes()
    keep = int(keep * len(data)) if isinstance(keep, float) else keep
    cut = tmp_path / "cut.npz"
    cut.write_bytes(data[:keep])
    with pytest.raises(RomError) as error:
        load(cut)
    assert str(cut) in one_line(error)


GARBLED = {
    "other format": dict(header=set_field("format", value="arwire-rom-2")),
    "no format": dict(header=lambda record: record.pop("format")),
    "no b": dict(arrays=lambda content: content.pop("b")),
    "short b": dict(arrays=lambda content: content.update(b=content["b"][:-1])),
    "group shape": dict(arrays=lambda content: content.update(group0=content["group0"][:, :-1, :-1])),
    "NaN in E0": dict(arrays=poison("E0", 4)),
    "NaN in a group": dict(arrays=poison("group2", 7)),
    "NaN in b": dict(arrays=poison("b")),
    "NaN in L": dict(arrays=poison("L", 3)),
    "NaN point": dict(header=set_field("groups", 2, "point", value=float("nan"))),
    "NaN bound": dict(header=set_field("groups", 1, "bounds", 1, value=float("nan"))),
    "unreduced flag not true or false": dict(header=set_field("unreduced", value="yes")),
    "unreduced, yet projected": dict(header=set_field("unreduced", value=True)),
}


@pytest.mark.parametrize("garble", GARBLED, ids=list(GARBLED))
def test_garbled_file_is_refused(saved, tmp_path, garble):
    path = rewrite(saved, tmp_path / "garbled.npz", **GARBLED[garble])
    with pytest.raises(RomError) as error:
        load(path)
    assert str(path) in one_line(error)


def test_unreduced_model_round_trip(tmp_path):
    model, _ = case("short_3", 3)
    copy = load(model.save(tmp_path / "short_3.npz"))
    assert copy.unreduced and model.unreduced and copy.order == copy.size == model.size
    assert copy.settings == model.settings and copy.E0.tobytes() == model.E0.tobytes()
    # its corners take exact 1/rho whatever is asked
    for exact in (False, True):
        assert np.array_equal(copy.at(1.4, 0.5, exact=exact).G, model.at(1.4, 0.5, exact=True).G)


def test_rewrite_alone_keeps_a_loadable_file(saved, tmp_path):
    copy = load(rewrite(saved, tmp_path / "copy.npz"))
    assert copy.E0.tobytes() == load(saved).E0.tobytes()


@pytest.mark.parametrize("kind", ["text", "npy"])
def test_file_of_another_kind_is_refused(tmp_path, kind):
    path = tmp_path / f"other.{kind}"
    if kind == "text":
        path.write_text("not a ROM\n")
    else:
        np.save(path, np.eye(3))
    with pytest.raises(RomError) as error:
        load(path)
    assert str(path) in one_line(error)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "absent.npz")


# Corners

@pytest.mark.parametrize("rho, kappa", [(1.4 + 1e-9, 1.0), (0.7 - 1e-9, 1.0), (1.0, -1e-9), (1.0, 2.0 + 1e-9)])
@pytest.mark.parametrize("exact", [False, True])
def test_corner_just_outside_is_refused(rho, kappa, exact):
    rom, _ = case("ladder_050", 2)
    with pytest.raises(RomError) as error:
        rom.at(rho, kappa, exact=exact)
    assert ("rho" if rho != 1.0 else "kappa") in one_line(error)


@pytest.mark.parametrize("rho, kappa", [(1.4, 1.0), (0.7, 1.0), (1.0, 0.0), (1.0, 2.0), (0.7, 0.0), (1.4, 2.0)])
def test_range_ends_are_accepted(rho, kappa):
    rom, _ = case("ladder_050", 2)
    for exact in (False, True):
        assert rom.at(rho, kappa, exact=exact).corner == (rho, kappa)


@pytest.mark.parametrize("value", ["x", None, True, float("nan"), float("inf"), [1.0]], ids=repr)
@pytest.mark.parametrize("keyword", ["rho", "kappa"])
def test_corner_that_is_not_a_number_is_refused(keyword, value):
    rom, _ = case("ladder_050", 2)
    corner = {"rho": 1.0, "kappa": 1.0, keyword: value}
    with pytest.raises(ArwireError) as error:
        rom.at(**corner)
    assert keyword in one_line(error)


@pytest.mark.parametrize("method", METHODS)
def test_exact_differs_only_in_conductance(method):
    rom, _ = case("tree_03", method)
    truncated, exact = rom.at(1.4, 0.5), rom.at(1.4, 0.5, exact=True)
    for name in ("C", "b", "L"):
        assert np.array_equal(getattr(exact, name), getattr(truncated, name)), name
    assert exact.outputs == truncated.outputs and exact.corner == truncated.corner
    assert not np.array_equal(exact.G, truncated.G)

    # Gw/rho itself, with Gw/rho0 projected as minus the first rho matrix
    wire = -rom.group("rho").matrices[0]
    assert np.allclose(exact.G, rom.E0 + (1 / 1.4 - 1) * wire, rtol=0, atol=1e-12 * np.abs(rom.E0).max())

    # at rho0 the two are the same system
    for name in ("G", "C"):
        assert np.array_equal(getattr(rom.at(1.0, 0.5, exact=True), name), getattr(rom.at(1.0, 0.5), name))


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name", ["ladder_050", "ladder_100"])
def test_elmore_exact_and_truncated_at_rho_high(name, method):
    rom, system = case(name, method)
    corner = {"rho": 1.4, "kappa": 1.0}
    G, Cfull = system.conductance(exact=True, **corner), system.capacitance(exact=True, **corner)
    full = -(system.L.T @ mna.moments(G, Cfull, system.b, 2)[1])[0]
    exact = -rom.at(1.4, 1.0, exact=True).moments(2)[1, 0]
    truncated = -rom.at(1.4, 1.0).moments(2)[1, 0]

    assert exact == pytest.approx(full, rel=1e-9, abs=0)
    # the series sums to (1 - 0.4^6)/1.4, so every time constant grows by 1/(1 - 0.4^6)
    assert truncated / exact - 1 == pytest.approx(1 / (1 - 0.4 ** 6) - 1, rel=0, abs=1e-6)


# Poles

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name", CASES)
def test_every_corner_has_real_negative_poles_and_settles(name, method):
    rom, _ = case(name, method)
    corners = rom.corners()
    unseen = [(rho, kappa) for rho in UNSEEN_RHO for kappa in UNSEEN_KAPPA]
    ends = [(rho, kappa) for rho in (0.7, 1.4) for kappa in (0.0, 2.0)]
    assert set(unseen) <= set(corners) and set(ends) <= set(corners) and len(corners) == len(set(corners))

    for rho, kappa in corners:
        for exact in (False, True):
            system = rom.at(rho, kappa, exact=exact)
            poles = system.poles()
            assert np.isrealobj(poles.poles) and len(poles.poles) > 0
            assert np.all(np.isfinite(poles.poles)) and np.all(poles.poles < 0), (rho, kappa, exact, poles.poles.max())
            assert system.settle(poles) <= SETTLE_LIMIT


@pytest.mark.parametrize("driver", [0.0, C_DRIVER])
def test_single_rc_by_hand(driver):
    # the sink follows 1/(1 + sRC) and the current into the source is
    # -s C_driver - sC/(1 + sRC) = -1/R - s C_driver + (1/(R^2 C)) / (s + 1/(RC))
    poles = single_rc(driver).poles()
    assert poles.infinite == 0
    assert poles.poles == pytest.approx([-1 / (R * C)], rel=1e-12)
    assert poles.residues[:, 0] == pytest.approx([1 / (R * C), 1 / (R * R * C)], rel=1e-12)
    assert poles.d0 == pytest.approx([0.0, -1 / R], rel=1e-12, abs=1e-14)
    assert poles.d1 == pytest.approx([0.0, -driver], rel=1e-12, abs=1e-14)
    assert poles.dc() == pytest.approx([1.0, 0.0], rel=1e-12, abs=1e-14)

    # m1 of the current is minus the total capacitance, m1 of the sink minus RC
    assert poles.moments(2)[1] == pytest.approx([-R * C, -(C + driver)], rel=1e-12)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name", ["ladder_050", "tree_05"])
@pytest.mark.parametrize("corner", [(1.0, 1.0), (0.7, 0.0), (1.4, 2.0)])
def test_pole_moments_match_recursive_moments(name, method, corner):
    system = case(name, method)[0].at(*corner)
    poles = system.poles()
    count = 5
    reference = system.moments(count)
    moments = poles.moments(count)

    # moments that vanish in exact arithmetic (the current's m0, a sink joined to the driver with no
    # capacitance of its own) are held to the largest Elmore delay tau, as the kept-moment proof does
    sinks = slice(0, len(system.outputs) - 1)
    tau = np.max(-reference[1, sinks])
    total = -reference[1, -1]
    scale = np.array([[tau ** j] * (len(system.outputs) - 1) + [total * tau ** (j - 1)] for j in range(count)])
    assert np.all(np.abs(moments - reference) <= 1e-9 * np.maximum(np.abs(reference), scale))

    # the step at 0 is d0 and, once every mode has died, the DC gain
    assert np.allclose(poles.step(0.0)[:, 0], poles.d0, rtol=0, atol=1e-12)
    late = 1e3 / np.min(np.abs(poles.poles))
    assert np.array_equal(poles.step(late)[:, 0], poles.dc())
    assert np.allclose(poles.dc(), reference[0], rtol=0, atol=1e-9)


def response(system, s):
    """Every output at one s, by a dense solve."""
    return system.L.T @ np.linalg.solve(system.G + s * system.C, system.b)


def test_poles_reproduce_the_transfer():
    system = case("tree_05", 3)[0].at(1.2, 0.5)
    poles = system.poles()
    for s in (1e-3, 0.1, 1.0, 10.0):
        direct = response(system, s)
        form = poles.d0 + poles.d1 * s + poles.residues @ (1 / (s - poles.poles))
        assert np.allclose(form, direct, rtol=1e-11, atol=1e-12), s


# Refusals

def edited(system, matrix, row, column, value):
    changed = getattr(system, matrix).copy()
    changed[row, column] = value
    return dataclasses.replace(system, **{matrix: changed})


@pytest.mark.parametrize("matrix, row, column, value", [
    ("G", 2, 0, -0.5),  # constraint row other than minus the driver column
    ("G", 0, 2, 0.5),
    ("G", 2, 2, 1e-3),
    ("C", 2, 1, 1e-3),
    ("C", 1, 2, 1e-3),
], ids=["constraint row", "driver column", "G corner", "C row", "C column"])
def test_source_rows_out_of_form_are_refused(matrix, row, column, value):
    with pytest.raises(RomError) as error:
        edited(single_rc(), matrix, row, column, value).poles()
    assert "constraint" in one_line(error)


def test_negative_capacitance_is_refused_naming_the_pole():
    system = single_rc()
    with pytest.raises(RomError) as error:
        edited(system, "C", 1, 1, -C).poles()
    assert f"{1 / (R * C):+.4g}/ps" in one_line(error)


def star(capacitance):
    """Two sinks each 1 kOhm from the driver, 1 fF on one; the other takes `capacitance` set by hand."""
    net = Net("star", (Pin("drv", "O"), Pin("a", "I"), Pin("b", "I")),
              (Resistor("1", "drv", "a", 1.0), Resistor("2", "drv", "b", 1.0)), (Capacitor("1", "a", 1.0),))
    system = mna.expand(mna.assemble(net))
    C = system.capacitance(rho=1.0, kappa=1.0).toarray()
    C[system.nodes.index("b"), system.nodes.index("b")] = capacitance
    return CornerSystem(system.conductance(rho=1.0, kappa=1.0).toarray(), C, system.b, system.L, system.outputs)


@pytest.mark.parametrize("capacitance, finite", [(-0.5e-12, 1), (0.5e-12, 1), (2e-12, 2)])
def test_small_capacitance_is_a_pole_at_infinity(capacitance, finite):
    poles = star(capacitance).poles()
    assert len(poles.poles) + poles.infinite == 2
    assert len(poles.poles) == finite and poles.poles.max() == pytest.approx(-1.0, rel=1e-12)


def test_negative_capacitance_just_past_the_floor_is_refused():
    with pytest.raises(RomError) as error:
        star(-2e-12).poles()
    assert "+5e+11/ps is not negative" in one_line(error)


def settling(*gains):
    """A corner system with sinks a, b and the current, and poles that end at the given sink gains."""
    outputs = ("a", "b", "I(drv)")
    system = CornerSystem(np.eye(3), np.zeros((3, 3)), np.zeros(3), np.zeros((3, 3)), outputs, "toy")
    poles = Poles(np.array([-1.0]), np.zeros((3, 1)), np.array([*gains, 0.0]), np.zeros(3), 0)
    return system, poles


@pytest.mark.parametrize("gains, sink", [
    ((1 + 2e-9, 1.0), "a"), ((1 - 2e-9, 1.0), "a"), ((1.0, 1 + 2e-9), "b"),
    ((float("nan"), 1.0), "a"), ((1.0, float("nan")), "b"),
], ids=["above", "below", "second", "NaN first", "NaN second"])
def test_settle_just_past_the_limit_is_refused(gains, sink):
    system, poles = settling(*gains)
    with pytest.raises(RomError) as error:
        system.settle(poles)
    assert f"at {sink} settles" in one_line(error)


@pytest.mark.parametrize("gain", [1 + 0.5e-9, 1 - 0.5e-9])
def test_settle_just_inside_the_limit_is_accepted(gain):
    system, poles = settling(gain, 1.0)
    assert system.settle(poles) == pytest.approx(0.5e-9, rel=1e-6)


def test_settle_names_the_worst_sink_in_either_order():
    for gains, worst in (((1 + 2e-9, 1 - 5e-9), "b"), ((1 - 5e-9, 1 + 2e-9), "a")):
        system, poles = settling(*gains)
        with pytest.raises(RomError) as error:
            system.settle(poles)
        assert f"at {worst} settles" in one_line(error)
    for gains in ((1 + 0.3e-9, 1 - 0.8e-9), (1 - 0.8e-9, 1 + 0.3e-9)):
        system, poles = settling(*gains)
        assert system.settle(poles) == pytest.approx(0.8e-9, rel=1e-6)


# Direct terms

UNSEEN = [(rho, kappa) for rho in UNSEEN_RHO for kappa in UNSEEN_KAPPA]
REDUCTION_DOC = Path(__file__).resolve().parents[1] / "doc" / "reduction.rst"


@functools.lru_cache(maxsize=None)
def full_terms(name):
    _, system = case(name, 2)
    return full_direct_terms(system, UNSEEN, name)


def documented_direct_terms():
    """The rows of the direct-term table in the reduction document, by (net, method)."""
    text = REDUCTION_DOC.read_text()
    start = text.index(".. direct-term-table")
    lines = text[start:].splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("====")]
    rows = {}
    for line in lines[rules[1] + 1:rules[2]]:
        net, method, order, sink, kappa, reduced, full, gap = line.split()
        rows[net, int(method)] = (int(order), sink, float(kappa), float(reduced), float(full), float(gap))
    return rows


@pytest.mark.parametrize("name", REDUCED)
def test_direct_term_table(name):
    # d0 does not move with rho, so the table gives the kappa of the worst row only
    table = documented_direct_terms()
    for method in METHODS:
        model, _ = case(name, method)
        rows = direct_terms(model, full_terms(name))
        for output in {row.output for row in rows}:
            for kappa in UNSEEN_KAPPA:
                same = [row for row in rows if row.output == output and row.corner[1] == kappa]
                for values in ([row.reduced for row in same], [row.full for row in same]):
                    assert max(values) - min(values) < 1e-11, (output, kappa)
        worst = widest(rows)
        order, sink, kappa, reduced, full, gap = table[name, method]
        assert (order, sink, kappa) == (model.order, worst.output.removeprefix(f"{name}_").removesuffix(":A"),
                                        worst.corner[1])
        for documented, computed in ((reduced, worst.reduced), (full, worst.full), (gap, worst.gap)):
            assert documented == pytest.approx(computed, abs=6e-4)


def test_direct_term_table_holds_every_reduced_case_net():
    assert sorted(documented_direct_terms()) == sorted((name, method) for name in REDUCED for method in METHODS)


@pytest.mark.parametrize("name", sorted(set(CASES) - set(REDUCED)))
def test_short_nets_have_the_full_nets_direct_term(name):
    for method in METHODS:
        model, _ = case(name, method)
        assert model.unreduced
        rows = direct_terms(model, full_terms(name))
        assert widest(rows).gap < 1e-12


# The second calculation: the transfer at s = 1e9/ps, where every pole's term is below 1e-8.
@pytest.mark.parametrize("name, method, corner, sink", [
    ("tree_12", 3, (0.7, 0.0), "tree_12_ld4:A"),
    ("ladder_folded", 2, (0.85, 0.0), "ladder_folded_ld1:A"),
])
def test_direct_term_of_the_rom_by_a_dense_solve(name, method, corner, sink):
    model, _ = case(name, method)
    system = model.at(*corner)
    index = model.outputs.index(sink)
    d0 = system.poles().d0[index]
    assert abs(d0) > 0.1
    assert d0 == pytest.approx(response(system, 1e9)[index], abs=1e-6)


# The full ladder_folded has poles out to -6.6e4/ps, so its terms fall below 1e-7 only at s = 1e10/ps
@pytest.mark.parametrize("name, corner, sink, jump", [
    ("tree_05", (1.0, 1.0), "tree_05_ld1:A", 1.0),
    ("ladder_folded", (0.7, 0.0), "ladder_folded_ld1:A", 0.94),
    ("ladder_folded", (1.2, 0.5), "ladder_folded_ld1:A", 0.64),
    ("ladder_folded", (0.85, 1.5), "ladder_folded_ld1:A", 0.39),
    ("ladder_folded", (1.4, 2.0), "ladder_folded_ld1:A", 0.33),
])
def test_direct_term_of_the_full_net_by_a_dense_solve(name, corner, sink, jump):
    _, system = case(name, 2)
    full = full_corner(system, *corner, net=name)
    index = full.outputs.index(sink)
    d0 = full.poles().d0[index]
    assert d0 == pytest.approx(jump, abs=0.005)
    assert d0 == pytest.approx(response(full, 1e10)[index], abs=1e-6)


def test_fastest_pole_of_the_full_ladder_folded():
    _, system = case("ladder_folded", 2)
    assert full_corner(system, 0.7, 0.0).poles().poles.min() == pytest.approx(-6.6e4, rel=0.01)


def term(output, reduced, full):
    return DirectTerm((1.0, 1.0), output, reduced, full)


@pytest.mark.parametrize("rows, output", [
    ([term("a", 0.1, 0.0), term("b", 0.0, 0.3)], "b"),
    ([term("b", 0.0, 0.3), term("a", 0.1, 0.0)], "b"),
    ([term("a", -0.2, 0.0), term("b", 0.1, 0.0)], "a"),
    ([term("b", 0.1, 0.0), term("a", -0.2, 0.0)], "a"),
    ([term("a", 0.5, 0.25), term("b", 0.25, 0.0)], "a"),
])
def test_widest_picks_the_largest_gap_in_either_order(rows, output):
    assert widest(rows).output == output


@pytest.mark.parametrize("rows, message", [
    ([], "no direct terms"),
    ([term("a", 0.1, 0.0), term("b", float("nan"), 0.0)], "at b is nan"),
    ([term("a", 0.1, float("inf"))], "at a is 0.1 in the ROM and inf"),
])
def test_widest_refuses_what_it_cannot_compare(rows, message):
    with pytest.raises(RomError, match=message):
        widest(rows)


def test_direct_terms_cover_every_sink_at_every_corner():
    model, _ = case("tree_03", 2)
    rows = direct_terms(model, full_terms("tree_03"))
    sinks = [model.outputs[index] for index in mna.sink_outputs(model.outputs)]
    assert [(row.corner, row.output) for row in rows] == [(corner, sink) for corner in UNSEEN for sink in sinks]


@pytest.mark.parametrize("method", METHODS)
def test_first_sink_of_tree_05_settles_by_its_direct_term(method):
    # without d0 the residues alone would leave this sink at 0
    model, _ = case("tree_05", method)
    poles = model.at(1.0, 1.0).poles()
    index = model.outputs.index("tree_05_ld1:A")
    assert poles.d0[index] == pytest.approx(1.0, abs=1e-9)
    assert poles.dc()[index] - poles.d0[index] == pytest.approx(0.0, abs=1e-9)


# Source net and sink loads

def test_source_net_and_loads_round_trip(tmp_path):
    net = next(iter(spef.read(NETS / "tree_03.spef").nets.values()))
    loads = {pin.node: 1.0 + k for k, pin in enumerate(net.sinks)}
    model, _ = reduce.build(net, 2, loads=loads)
    copy = load(model.save(tmp_path / "rom.npz"))
    assert copy.source == model.source and copy.loads == loads
    assert copy.source_net() == net


def test_source_net_missing_refused(tmp_path):
    model, _ = case("ladder_050", 2)
    bare = dataclasses.replace(model, source="")
    with pytest.raises(RomError, match="carries no source net"):
        load(bare.save(tmp_path / "bare.npz")).source_net()


@pytest.mark.parametrize("source, named", [
    ("*SPEF garbage", "the source net of the ROM of ladder_050 does not read back"),
    ('{"name": "ladder_050", "pins": [["a", "O", false, 0.0]], "resistors": [["1", "a"]], "capacitors": [], '
     '"couplings": []}', "does not read back"),
    ('{"name": "ladder_050", "pins": [["a", "I", false, 0.0]], "resistors": [], "capacitors": [], '
     '"couplings": []}', "does not read back: net ladder_050: no driver"),
    (net_record(next(iter(spef.read(NETS / "tree_03.spef").nets.values()))), "the source of net tree_03"),
])
def test_source_net_garbled_refused(tmp_path, source, named):
    model, _ = case("ladder_050", 2)
    with pytest.raises(RomError, match=re.escape(named)):
        dataclasses.replace(model, source=source).source_net()
