"""MNA stamps, the Taylor-expanded system, and moments on hand-made nets."""

import numpy as np
import pytest

from arwire.errors import ArwireError
from arwire.nets import mna
from arwire.nets.net import Capacitor, Coupling, Net, NetError, Pin, Resistor

R1, R2, R3 = 0.1, 0.2, 0.3  # kOhm
C_DRIVER, C_FIRST, C_SECOND, C_SINK = 1.0, 2.0, 3.0, 4.0  # fF
LOAD = 2.5
COUPLED = 0.5  # to the aggressor, at n:1
FLOATING = 0.7  # between n:1 and the sink


def ladder(couplings=True, load=LOAD):
    """Three segments from a driver pin to one sink pin, with every value different."""
    return Net(
        name="victim",
        pins=(Pin("drv:Z", "O", load=9.0), Pin("snk:A", "I", load=load)),
        resistors=(Resistor("1", "drv:Z", "n:1", R1), Resistor("2", "n:1", "n:2", R2),
                   Resistor("3", "n:2", "snk:A", R3)),
        capacitors=(Capacitor("1", "drv:Z", C_DRIVER), Capacitor("2", "n:1", C_FIRST),
                    Capacitor("3", "n:2", C_SECOND), Capacitor("4", "snk:A", C_SINK)),
        couplings=(Coupling("5", "n:1", "agg:3", "aggressor", COUPLED),
                   Coupling("6", "n:1", "snk:A", "victim", FLOATING)) if couplings else (),
    )


def tree():
    """A driver, a branch point and two sinks behind unequal resistors."""
    return Net(
        name="fork",
        pins=(Pin("in", "I", port=True), Pin("u1:A", "I", load=1.5), Pin("u2:B", "I", load=0.5)),
        resistors=(Resistor("1", "in", "m", 0.4), Resistor("2", "m", "u1:A", 0.25), Resistor("3", "m", "p", 0.15),
                   Resistor("4", "p", "u2:B", 0.35)),
        capacitors=(Capacitor("1", "m", 3.0), Capacitor("2", "u1:A", 1.0), Capacitor("3", "p", 2.0),
                    Capacitor("4", "u2:B", 4.0)),
        couplings=(Coupling("5", "p", "x:1", "x", 0.8), Coupling("6", "u1:A", "y:1", "y", 0.3)),
    )


def dense(matrix):
    return np.asarray(matrix.todense())


# assembly

def test_ladder_stamps_by_hand():
    form = mna.assemble(ladder())
    assert form.nodes == ("drv:Z", "snk:A", "n:1", "n:2")
    g1, g2, g3 = 1 / R1, 1 / R2, 1 / R3
    # rows and columns: drv:Z, snk:A, n:1, n:2, source current
    assert np.allclose(dense(form.Gw), [
        [g1, 0, -g1, 0, 0],
        [0, g3, 0, -g3, 0],
        [-g1, 0, g1 + g2, -g2, 0],
        [0, -g3, -g2, g2 + g3, 0],
        [0, 0, 0, 0, 0],
    ], rtol=1e-15, atol=0)
    assert np.array_equal(dense(form.Cg), [
        [C_DRIVER, 0, 0, 0, 0],
        [0, C_SINK + LOAD + FLOATING, -FLOATING, 0, 0],
        [0, -FLOATING, C_FIRST + FLOATING, 0, 0],
        [0, 0, 0, C_SECOND, 0],
        [0, 0, 0, 0, 0],
    ])
    expected = np.zeros((5, 5))
    expected[2, 2] = COUPLED
    assert np.array_equal(dense(form.Cc), expected)
    expected = np.zeros((5, 5))
    expected[0, 4], expected[4, 0] = 1.0, -1.0
    assert np.array_equal(dense(form.S), expected)
    assert np.array_equal(form.b, [0, 0, 0, 0, -1])
    assert np.array_equal(form.L, [[0, 0], [1, 0], [0, 0], [0, 0], [0, 1]])
    assert form.outputs == ("snk:A", "I(drv:Z)")
    for matrix in (form.Gw, form.S, form.Cg, form.Cc):
        assert matrix.format == "csc" and matrix.shape == (5, 5)


def test_loads_replace_pin_load():
    form = mna.assemble(ladder(), loads={"snk:A": 6.0})
    assert form.Cg[1, 1] == C_SINK + 6.0 + FLOATING
    assert form.Cg[0, 0] == C_DRIVER
    form = mna.assemble(ladder(), loads={"snk:A": 0.0})
    assert form.Cg[1, 1] == C_SINK + FLOATING
    assert form.Cg[0, 0] == C_DRIVER


def test_tree_outputs_follow_sinks():
    form = mna.assemble(tree())
    assert form.outputs == ("u1:A", "u2:B", "I(in)")
    assert [form.nodes[int(np.argmax(form.L[:-1, k]))] for k in range(2)] == ["u1:A", "u2:B"]


@pytest.mark.parametrize("loads", [{"drv:Z": 1.0}, {"n:1": 1.0}, {"nowhere": 1.0}])
def test_load_on_a_non_sink_refused(loads):
    with pytest.raises(mna.MnaError, match="is not a sink"):
        mna.assemble(ladder(), loads=loads)


@pytest.mark.parametrize("loads", [{"snk:A": -0.1}, {"snk:A": float("nan")}, {"snk:A": "2 fF"}, ["snk:A"]])
def test_garbled_load_refused(loads):
    with pytest.raises(mna.MnaError):
        mna.assemble(ladder(), loads=loads)


def test_negative_capacitor_refused():
    net = ladder()
    net = Net(net.name, net.pins, net.resistors, (*net.capacitors, Capacitor("9", "n:2", -0.01)), net.couplings)
    with pytest.raises(NetError, match="capacitor 9 is -0.01 fF"):
        mna.assemble(net)


def test_net_without_driver_refused():
    net = ladder()
    net = Net(net.name, (Pin("drv:Z", "I"), net.pins[1]), net.resistors, net.capacitors)
    with pytest.raises(NetError, match="no driver"):
        mna.assemble(net)


def test_no_coupling_gives_zero_cc_and_no_nan():
    form = mna.assemble(ladder(couplings=False))
    assert form.Cc.nnz == 0 and not dense(form.Cc).any()
    for matrix in (form.Gw, form.S, form.Cg):
        assert np.all(np.isfinite(dense(matrix)))
    system = mna.expand(form)
    for exact in (False, True):
        for corner in ({"rho": 0.7, "kappa": 0.0}, {"rho": 1.4, "kappa": 2.0}):
            G = system.conductance(exact=exact, **corner)
            C = system.capacitance(exact=exact, **corner)
            assert np.all(np.isfinite(dense(system.matrix(0.3, exact=exact, **corner))))
            assert np.all(np.isfinite(mna.moments(G, C, system.b, 4)))
    for group in system.groups:
        for matrix in group.matrices:
            assert np.all(np.isfinite(dense(matrix)))


# the expanded system

def test_expanded_matrices():
    form = mna.assemble(ladder())
    rho0, kappa0 = 1.1, 0.6
    system = mna.expand(form, rho0=rho0, kappa0=kappa0, order=4, rho_range=(0.8, 1.5))
    assert [group.name for group in system.groups] == ["s", "kappa", "rho"]
    assert system.point == {"kappa": kappa0, "rho": rho0}
    assert system.ranges == {"kappa": (0.0, 2.0), "rho": (0.8, 1.5)}
    assert np.allclose(dense(system.E0), dense(form.S) + dense(form.Gw) / rho0, rtol=1e-15, atol=0)
    (Es,) = system.group("s").matrices
    (Ek,) = system.group("kappa").matrices
    assert np.allclose(dense(Es), dense(form.Cg) + kappa0 * dense(form.Cc), rtol=1e-15, atol=0)
    assert np.array_equal(dense(Ek), dense(form.Cc))
    rho = system.group("rho").matrices
    assert len(rho) == 4
    for j, matrix in enumerate(rho, start=1):
        assert np.allclose(dense(matrix), (-1) ** j * dense(form.Gw) / rho0, rtol=1e-15, atol=0)


def test_group_parameters_and_matrix():
    form = mna.assemble(ladder())
    rho0, kappa0 = 1.1, 0.6
    system = mna.expand(form, rho0=rho0, kappa0=kappa0, rho_range=(0.8, 1.5))
    s, rho, kappa = 0.02 + 0.5j, 1.3, 1.7
    e = (rho - rho0) / rho0
    assert system.group("s").parameters(s, rho=rho, kappa=kappa) == (s,)
    assert system.group("kappa").parameters(s, rho=rho, kappa=kappa) == pytest.approx((s * (kappa - kappa0),))
    assert system.group("rho").parameters(s, rho=rho, kappa=kappa) == pytest.approx([e ** j for j in range(1, 6)])

    paper = dense(system.E0).astype(complex)
    for group in system.groups:
        for value, matrix in zip(group.parameters(s, rho=rho, kappa=kappa), group.matrices):
            paper += value * dense(matrix)
    assert np.allclose(dense(system.matrix(s, rho=rho, kappa=kappa)), paper, rtol=0, atol=1e-12)

    exact = dense(form.S) + dense(form.Gw) / rho + s * (dense(form.Cg) + kappa * dense(form.Cc))
    assert np.allclose(dense(system.matrix(s, exact=True, rho=rho, kappa=kappa)), exact, rtol=0, atol=1e-12)
    G = system.conductance(exact=True, rho=rho, kappa=kappa)
    C = system.capacitance(exact=True, rho=rho, kappa=kappa)
    assert np.allclose(dense(G), dense(form.S) + dense(form.Gw) / rho, rtol=0, atol=1e-12)
    assert np.allclose(dense(C), dense(form.Cg) + kappa * dense(form.Cc), rtol=0, atol=1e-15)


def test_dc_solution_is_all_ones():
    system = mna.expand(mna.assemble(ladder()), rho0=1.1)
    (x,) = mna.moments(system.E0, system.E0 * 0, system.b, 1)
    assert np.allclose(x, [1, 1, 1, 1, 0], rtol=0, atol=1e-14)


@pytest.mark.parametrize("exact", [False, True])
@pytest.mark.parametrize("rho", [0.7, 1.4])
@pytest.mark.parametrize("kappa", [0.0, 2.0])
def test_symmetric_parts_semidefinite(exact, rho, kappa):
    system = mna.expand(mna.assemble(ladder()))
    for part in (system.conductance(exact=exact, rho=rho, kappa=kappa),
                 system.capacitance(exact=exact, rho=rho, kappa=kappa)):
        eigenvalues = np.linalg.eigvalsh(dense(part + part.T))
        assert eigenvalues[0] >= -1e-12 * eigenvalues[-1]
        assert eigenvalues[-1] > 0


# corners

def test_corner_range_ends_accepted():
    system = mna.expand(mna.assemble(ladder()))
    for rho in (0.7, 1.4):
        for kappa in (0.0, 2.0):
            assert system.matrix(0.1, rho=rho, kappa=kappa).shape == (5, 5)


@pytest.mark.parametrize("corner", [
    {"rho": 0.6999, "kappa": 1.0}, {"rho": 1.4001, "kappa": 1.0},
    {"rho": 1.0, "kappa": -0.0001}, {"rho": 1.0, "kappa": 2.0001},
])
def test_corner_outside_range_refused(corner):
    system = mna.expand(mna.assemble(ladder()))
    with pytest.raises(mna.MnaError, match="outside the range"):
        system.matrix(0.1, **corner)
    with pytest.raises(mna.MnaError, match="outside the range"):
        system.conductance(**corner)


def test_exact_takes_any_physical_corner():
    system = mna.expand(mna.assemble(ladder()))
    assert np.all(np.isfinite(dense(system.matrix(0.1, exact=True, rho=3.0, kappa=5.0))))
    assert np.all(np.isfinite(dense(system.matrix(0.1, exact=True, rho=0.2, kappa=0.0))))
    with pytest.raises(mna.MnaError, match="not positive"):
        system.matrix(0.1, exact=True, rho=0.0, kappa=1.0)
    with pytest.raises(mna.MnaError, match="negative"):
        system.matrix(0.1, exact=True, rho=1.0, kappa=-0.1)


@pytest.mark.parametrize("corner, message", [
    ({"rho": 1.0}, "gives no kappa"), ({"kappa": 1.0}, "gives no rho"),
    ({"rho": 1.0, "kappa": 1.0, "kapa": 1.0}, "unknown corner parameter kapa"),
    ({"rho": "fast", "kappa": 1.0}, "not a number"), ({"rho": float("nan"), "kappa": 1.0}, "finite"),
])
def test_garbled_corner_refused(corner, message):
    system = mna.expand(mna.assemble(ladder()))
    with pytest.raises(mna.MnaError, match=message):
        system.matrix(0.1, **corner)


# Taylor truncation

@pytest.mark.parametrize("rho0", [1.0, 1.1])
def test_truncation_error_closed_form(rho0):
    form = mna.assemble(ladder())
    order = 5
    system = mna.expand(form, rho0=rho0, order=order)
    wire = dense(form.Gw) / rho0
    mask = wire != 0
    for rho in (0.7, 1.4):
        e = (rho - rho0) / rho0
        difference = (dense(system.conductance(rho=rho, kappa=1.0))
                      - dense(system.conductance(exact=True, rho=rho, kappa=1.0)))
        # in units of Gw/rho0, the truncated series minus 1/(1 + e) is -(-e)^(K+1)/(1 + e)
        assert np.allclose(difference[mask] / wire[mask], -(-e) ** (order + 1) / (1 + e), rtol=1e-9, atol=0)
        assert np.allclose(np.abs(difference[mask] / wire[mask]), abs(e) ** (order + 1) / (1 + e), rtol=1e-9, atol=0)
        relative = np.abs(difference[mask]) / np.abs(dense(form.Gw)[mask] / rho)
        assert np.allclose(relative, abs(e) ** (order + 1), rtol=1e-9, atol=0)
        assert not difference[~mask].any()


def test_defaults_within_limit():
    form = mna.assemble(ladder())
    system = mna.expand(form)
    mask = dense(form.Gw) != 0
    for rho, below in ((1.4, 0.004096), (0.7, 0.000729)):
        truncated = dense(system.conductance(rho=rho, kappa=1.0))[mask]
        exact = dense(system.conductance(exact=True, rho=rho, kappa=1.0))[mask]
        assert np.allclose(truncated / exact - 1, -below, rtol=1e-9, atol=0)


def test_diverging_range_refused():
    with pytest.raises(mna.MnaError) as caught:
        mna.expand(mna.assemble(ladder()), rho_range=(0.5, 2.0), order=5)
    text = str(caught.value)
    assert "rho range [0.5, 2]" in text and "K = 5" in text and "no K serves" in text and "100%" in text
    assert "\n" not in text


@pytest.mark.parametrize("rho_range", [(1.0, 1.4640), (0.5360, 1.0)])
def test_range_just_inside_limit_accepted(rho_range):
    mna.expand(mna.assemble(ladder()), rho_range=rho_range, order=5)


@pytest.mark.parametrize("rho_range", [(1.0, 1.4645), (0.5355, 1.0)])
def test_range_just_past_limit_refused(rho_range):
    with pytest.raises(mna.MnaError, match=r"over the 1% limit; K = 6 would serve"):
        mna.expand(mna.assemble(ladder()), rho_range=rho_range, order=5)


@pytest.mark.parametrize("rho_range, rho", [((0.5, 1.45), "0.5"), ((0.55, 1.5), "1.5")])
def test_worst_range_end_named(rho_range, rho):
    # |e| is 0.5 at one end and 0.45 at the other, in both orders
    with pytest.raises(mna.MnaError, match=rf"1\.56% off at rho = {rho}, over the 1% limit; K = 6 would serve"):
        mna.expand(mna.assemble(ladder()), rho_range=rho_range, order=5)


@pytest.mark.parametrize("rho_range, serves", [((0.5, 1.0), 6), ((1.0, 1.8), 20), ((0.95, 1.05), 1)])
def test_named_order_is_the_least_that_serves(rho_range, serves):
    form = mna.assemble(ladder())
    mna.expand(form, rho_range=rho_range, order=serves)
    if serves > 1:
        with pytest.raises(mna.MnaError, match=rf"K = {serves} would serve"):
            mna.expand(form, rho_range=rho_range, order=serves - 1)


@pytest.mark.parametrize("arguments, message", [
    ({"kappa_range": (2.0, 0.0)}, "runs backwards"),
    ({"kappa_range": (-0.1, 2.0)}, "negative kappa"),
    ({"kappa0": -0.5}, "kappa0 = -0.5 is negative"),
    ({"rho0": 0.0}, "rho0 = 0 is not positive"),
    ({"rho0": -1.0}, "rho0 = -1 is not positive"),
    ({"order": 0}, "at least 1"),
    ({"order": 2.5}, "at least 1"),
    ({"rho_range": (1.4, 0.7)}, "runs backwards"),
    ({"rho_range": 1.4}, "not a pair"),
])
def test_bad_expansion_refused(arguments, message):
    with pytest.raises(mna.MnaError, match=message):
        mna.expand(mna.assemble(ladder()), **arguments)


def test_refusals_are_arwire_errors():
    assert issubclass(mna.MnaError, ArwireError)


# moments and Elmore delay

def elmore_ladder(rho, kappa):
    # the floating capacitor adds nothing, because both its ends sit at 1 in m_0
    return rho * (R1 * (C_FIRST + kappa * COUPLED) + (R1 + R2) * C_SECOND + (R1 + R2 + R3) * (C_SINK + LOAD))


def test_elmore_ladder():
    rho, kappa = 1.3, 1.6
    system = mna.expand(mna.assemble(ladder()))
    values = mna.moments(system.conductance(exact=True, rho=rho, kappa=kappa),
                         system.capacitance(exact=True, rho=rho, kappa=kappa), system.b, 2)
    assert np.allclose(values[0], [1, 1, 1, 1, 0], rtol=0, atol=1e-14)
    sink = system.nodes.index("snk:A")
    assert -values[1][sink] == pytest.approx(elmore_ladder(rho, kappa), rel=1e-12)
    # the source current's first moment is minus the capacitance to ground
    total = C_DRIVER + C_FIRST + C_SECOND + C_SINK + LOAD + kappa * COUPLED
    assert values[1][-1] == pytest.approx(-total, rel=1e-12)

    # the truncated series divides every conductance by the same factor
    e = (rho - 1.0) / 1.0
    series = sum((-e) ** k for k in range(6))
    values = mna.moments(system.conductance(rho=rho, kappa=kappa), system.capacitance(rho=rho, kappa=kappa),
                         system.b, 2)
    assert -values[1][sink] == pytest.approx(elmore_ladder(1.0, kappa) / series, rel=1e-12)


def test_elmore_tree():
    rho, kappa = 0.8, 0.4
    system = mna.expand(mna.assemble(tree()))
    values = mna.moments(system.conductance(exact=True, rho=rho, kappa=kappa),
                         system.capacitance(exact=True, rho=rho, kappa=kappa), system.b, 2)
    assert np.allclose(values[0][:-1], 1.0, rtol=0, atol=1e-14) and abs(values[0][-1]) < 1e-14
    downstream = 3.0 + (1.0 + 1.5 + kappa * 0.3) + (2.0 + kappa * 0.8) + (4.0 + 0.5)
    first = rho * (0.4 * downstream + 0.25 * (1.0 + 1.5 + kappa * 0.3))
    second = rho * (0.4 * downstream + 0.15 * (2.0 + kappa * 0.8 + 4.0 + 0.5) + 0.35 * (4.0 + 0.5))
    assert -values[1][system.nodes.index("u1:A")] == pytest.approx(first, rel=1e-12)
    assert -values[1][system.nodes.index("u2:B")] == pytest.approx(second, rel=1e-12)
    assert first != pytest.approx(second)


def test_moment_count_refused():
    system = mna.expand(mna.assemble(ladder()))
    with pytest.raises(mna.MnaError, match="at least 1"):
        mna.moments(system.E0, system.capacitance(rho=1.0, kappa=1.0), system.b, 0)


# the least K that would serve, against counting up from 1, and at once near |e| = 1
@pytest.mark.parametrize("deviation", [0.1, 0.3, 0.5, 0.7, 0.9, 0.99])
def test_least_order_against_counting(deviation):
    order = 1
    while deviation ** (order + 1) > mna.SERIES_LIMIT:
        order += 1
    assert mna.least_order(deviation) == order


def test_least_order_near_one():
    order = mna.least_order(1 - 1e-9)
    assert (1 - 1e-9) ** (order + 1) <= mna.SERIES_LIMIT < (1 - 1e-9) ** order
