"""The generated nets: the technology LEF reader, the set's rules, the committed files and the reference SPICE."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from arwire import kit
from arwire.cells import measure
from arwire.cells.run import Run, execute, read_columns
from arwire.nets import cases, mna, spef

NETS = Path(__file__).resolve().parent / "cases" / "nets"
PATHS = NETS.parent / "paths"


@pytest.fixture(scope="module")
def technology():
    return cases.read_technology(kit.technology_lef())


@pytest.fixture(scope="module")
def generated(technology):
    built = cases.generate(technology)
    return {case.name: (case, case.net()) for case in built}


# technology LEF

def test_met1_values_as_in_the_lef(technology):
    met1 = technology["met1"]
    # WIDTH 0.14, RPERSQ 0.125, CPERSQDIST 25.7784e-6 pF/um^2, EDGECAPACITANCE 40.567e-6 pF/um
    assert met1.resistance(10.0) == pytest.approx(0.125 * 10.0 / 0.14 / 1e3, rel=1e-12)
    assert met1.area_ff == pytest.approx(25.7784e-6 * 0.14 * 1e3, rel=1e-12)
    assert met1.edge_ff == pytest.approx(40.567e-3, rel=1e-12)
    assert technology["via"].resistance == pytest.approx(4.5e-3)


LEF = """UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS
LAYER m1
  TYPE ROUTING ;
  WIDTH 0.2 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 20E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END m1
"""


def test_small_lef_reads(tmp_path):
    path = tmp_path / "t.lef"
    path.write_text(LEF)
    layer = cases.read_technology(path)["m1"]
    assert (layer.width, layer.sheet, layer.area, layer.edge) == (0.2, 0.1, 20e-6, 40e-6)


@pytest.mark.parametrize("old, new, says", [
    ("WIDTH 0.2 ;", "WIDTH x ;", "t.lef:7: garbled WIDTH"),
    ("  WIDTH 0.2 ;\n", "", "t.lef:5: layer m1 has no WIDTH"),
    ("PICOFARADS 1", "PICOFARADS 10", "t.lef:2: CAPACITANCE unit PICOFARADS 10"),
    ("  RESISTANCE OHMS 1 ;\n", "", "no RESISTANCE statement in UNITS"),
])
def test_garbled_lef_refused(tmp_path, old, new, says):
    path = tmp_path / "t.lef"
    path.write_text(LEF.replace(old, new))
    with pytest.raises(cases.CaseError, match=says):
        cases.read_technology(path)


def test_missing_lef_refused(tmp_path):
    with pytest.raises(cases.CaseError, match="not found"):
        cases.read_technology(tmp_path / "none.lef")


# the set

def test_classes_and_sizes(generated):
    kinds = {}
    for case, net in generated.values():
        kinds.setdefault(case.kind, []).append(net)
        if case.kind != "short":
            assert len(net.aggressors) == 2, case.name
    assert all(20 <= len(net.resistors) <= 200 for net in kinds["ladder"])
    assert {len(net.resistors) for net in kinds["ladder"]} >= {20, 200}
    assert all(3 <= len(net.sinks) <= 12 and len(net.nodes) <= 300 for net in kinds["tree"])
    assert {len(net.sinks) for net in kinds["tree"]} >= {3, 12}
    assert len(kinds["mesh"]) == 1 and 200 <= len(kinds["mesh"][0].nodes) <= 400
    units = {(case.units.resistance, case.units.capacitance) for case, _ in generated.values()}
    assert units == {("OHM", "FF"), ("KOHM", "FF"), ("OHM", "PF"), ("KOHM", "PF")}


def test_short_nets(generated):
    short = {name: (case, net) for name, (case, net) in generated.items() if case.kind == "short"}
    assert list(short) == [f"short_{count}" for count in range(1, 6)]
    assert list(generated)[-5:] == list(short)
    for count, (case, net) in enumerate(short.values(), 1):
        assert len(net.resistors) == count, case.name
        assert len(net.nodes) == count + 1 and len(net.sinks) in (1, 2), case.name
    assert {len(net.sinks) for _, net in short.values()} == {1, 2}
    assert {len(net.aggressors) for _, net in short.values()} == {0, 1, 2}
    units = {(case.units.resistance, case.units.capacitance) for case, _ in short.values()}
    assert units == {("OHM", "FF"), ("KOHM", "FF"), ("OHM", "PF"), ("KOHM", "PF")}


def test_short_net_with_nothing_on_its_driver_node(technology):
    """short_2's driver pin reaches its met1 through one via, so the driver node has no capacitance at all."""
    net = spef.read(NETS / "short_2.spef").nets["short_2"]
    driver = net.driver.node
    assert not [c for c in net.capacitors if c.node == driver]
    assert not [c for c in net.couplings if driver in (c.node, c.other)]
    assert all(pin.load == 0.0 for pin in net.pins if pin.node == driver)
    assert [r.value for r in net.resistors if driver in (r.a, r.b)] == [technology["via"].resistance]

    system = mna.assemble(net)
    capacitance = (system.Cg + system.Cc).toarray()
    assert not capacitance[0].any() and not capacitance[:, 0].any()


def test_near_ladder_couples_on_its_first_fifth_only(generated):
    case, net = generated["ladder_near"]
    distance = {net.driver.node: 0.0}
    for resistor in net.resistors:
        distance[resistor.b] = distance[resistor.a] + resistor.value
    total = max(distance.values())
    coupled = [distance[coupling.node] / total for coupling in net.couplings]
    assert max(coupled) <= 0.2 + 0.01
    assert {coupling.net for coupling in net.couplings} == set(case.aggressors)


def test_ladders_have_unequal_resistors_but_one(generated):
    spread = {name: np.ptp([r.value for r in net.resistors]) for name, (case, net) in generated.items()
              if case.kind == "ladder"}
    assert spread.pop("ladder_uniform") == pytest.approx(0.0, abs=1e-15)
    assert all(value > 0 for value in spread.values())


def test_floating_and_via_sink_cases(generated):
    assert generated["ladder_folded"][1].floating
    net = generated["tree_05"][1]
    sink = net.sinks[0].node
    assert [r for r in net.resistors if {r.a, r.b} == {net.driver.node, sink}]


def summary(name, units, fastest, kind="ladder"):
    return cases.Summary(name, kind, 10, 9, 1, units, fastest, 2 * fastest)


def test_slow_share_just_met_and_just_missed():
    half = [summary("a", "KOHM FF", 10.0), summary("b", "OHM FF", 9.99)]
    assert [item.name for item in cases.check_set(half)] == ["a"]
    with pytest.raises(cases.CaseError, match="1 of 3 nets reach 10 ps"):
        cases.check_set(half + [summary("c", "OHM FF", 9.99)])


def test_slow_net_in_kohm_needed():
    with pytest.raises(cases.CaseError, match="no net in KOHM"):
        cases.check_set([summary("a", "OHM FF", 12.0), summary("b", "KOHM PF", 9.99)])


def test_short_nets_left_out_of_the_slow_share():
    half = [summary("a", "KOHM FF", 10.0), summary("b", "OHM FF", 9.99)]
    fast = summary("s", "OHM FF", 0.01, kind="short")
    slow = summary("t", "KOHM FF", 12.0, kind="short")
    assert [item.name for item in cases.check_set(half + 3 * [fast])] == ["a"]
    with pytest.raises(cases.CaseError, match="1 of 3 nets reach 10 ps"):
        cases.check_set(half + [summary("c", "OHM FF", 9.99)] + 2 * [slow])
    with pytest.raises(cases.CaseError, match="no net in KOHM"):
        cases.check_set([summary("a", "OHM FF", 12.0), slow])


def test_set_as_written_holds_its_rules(generated):
    summaries = [cases.summarise(case, net) for case, net in generated.values()]
    slow = cases.check_set(summaries)
    assert "ladder_200" in {item.name for item in slow}
    assert len(slow) == 7 and sum(item.units.startswith("KOHM") for item in slow) == 4
    assert not [item for item in summaries if item.kind == "short" and item.slow]


# committed files

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def same_text(written, committed):
    """True when two texts differ only in numbers that lie within 1e-12 of each other.

    A net's *D_NET total is a sum of up to 472 capacitances written to 17 digits, and Python 3.12 and later sum
    floats with compensation, so mesh_300's total reads 0.9192185264 there and 0.919218526399998 under 3.11. Two
    orders of such a sum stay within about 1e-13 of each other, while a changed wire value moves a number far more.
    """
    if written == committed:
        return True
    if NUMBER.split(written) != NUMBER.split(committed):
        return False
    return all(math.isclose(float(ours), float(theirs), rel_tol=1e-12, abs_tol=0.0)
               for ours, theirs in zip(NUMBER.findall(written), NUMBER.findall(committed)))


def test_committed_files_are_the_generators(tmp_path):
    cases.write(tmp_path / "nets")
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    committed = [path for folder in (NETS, PATHS) for path in folder.rglob("*") if path.is_file()]
    assert written == sorted(str(path.relative_to(NETS.parent)) for path in committed)
    assert f"nets/{cases.DESIGN}/{cases.DESIGN}.spef" in written and f"nets/{cases.DESIGN}/{cases.DESIGN}.v" in written
    assert {name for name, _, _ in cases.PATHS} == {path.name for path in PATHS.iterdir()}
    for name in written:
        assert same_text((tmp_path / name).read_text(), (NETS.parent / name).read_text()), name


def test_paths_written_where_asked(tmp_path):
    cases.write(tmp_path / "nets", paths=tmp_path / "elsewhere")
    assert sorted(path.name for path in (tmp_path / "elsewhere").iterdir()) == sorted(name for name, _, _ in cases.PATHS)
    assert not (tmp_path / "paths").exists()


def test_path_pins_renamed_and_slowest_sink_on_the_path(technology):
    built = {case.name: case for case in cases.generate(technology)}
    renamed, instances = cases.path_cases((("inv_1", "tree_03"), ("nor2_1", "short_3")), built)
    tree = renamed[0]
    slowest = int(np.argmax(cases.elmore(built["tree_03"].net(), 1.0, 1.0)))
    assert tree.driver == "u1:Y" and tree.sinks[slowest] == "u2:A"
    assert sorted(tree.sinks) == ["load1_1:A", "load1_2:A", "u2:A"]
    # only the pins are renamed: the values and the inner nodes stay as they were
    assert [value for _, _, value in tree.resistors] == [value for _, _, value in built["tree_03"].resistors]
    assert sum(tree.ground.values()) == sum(built["tree_03"].ground.values())
    assert [name for name, _, _ in instances] == ["u1", "u2", "u3", "load1_1", "load1_2", "load2_1"]
    assert instances[2][2] == {"A": "short_3", "Y": "out"}


def test_path_of_a_net_not_in_the_set_refused(technology):
    built = {case.name: case for case in cases.generate(technology)}
    with pytest.raises(cases.CaseError, match="no case net tree_99"):
        cases.path_cases((("inv_1", "tree_99"),), built)


def test_committed_spef_reads_as_generated(generated):
    for name, (case, net) in generated.items():
        read = spef.read(NETS / f"{name}.spef").nets[name]
        assert read.pins == net.pins
        assert [(r.a, r.b) for r in read.resistors] == [(r.a, r.b) for r in net.resistors]
        assert np.allclose([r.value for r in read.resistors], [r.value for r in net.resistors], rtol=1e-12, atol=0)
        assert np.allclose([c.value for c in read.capacitors], [c.value for c in net.capacitors], rtol=1e-12, atol=0)
        assert [(c.node, c.other, c.net) for c in read.couplings] == [(c.node, c.other, c.net) for c in net.couplings]


def test_uniform_ladder_by_hand():
    """20 pieces of 10 um of met1: 8.929 ohm a piece, and 0.4418 fF at an inner node with no neighbour."""
    net = spef.read(NETS / "ladder_uniform.spef").nets["ladder_uniform"]
    assert all(r.value == pytest.approx(0.125 * 10 / 0.14 / 1e3, rel=1e-9) for r in net.resistors)
    ground = {c.node: c.value for c in net.capacitors}
    coupled = {c.node for c in net.couplings}
    free = [node for node in ground if node not in coupled and node != net.driver.node and node not in
            {sink.node for sink in net.sinks}]
    assert free
    assert ground[free[0]] == pytest.approx(10 * (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e3, rel=1e-9)


# the reference SPICE against a dense solve of the assembled system

def dense_step(net, sink, rho, kappa, times):
    """Sink voltage after an ideal unit step at the driver, from the eigenvectors of the assembled matrices."""
    system = mna.assemble(net)
    n = len(system.nodes)
    conductance = (system.Gw / rho).toarray()[:n, :n]
    capacitance = (system.Cg + kappa * system.Cc).toarray()[:n, :n]
    rest = np.arange(1, n)
    g = conductance[np.ix_(rest, rest)]
    c = capacitance[np.ix_(rest, rest)]
    start = -np.linalg.solve(c, capacitance[rest, 0]) - 1.0  # charge sharing at the step, less the final value
    rates, modes = scipy.linalg.eigh(g, c)
    weights = modes.T @ c @ start
    row = system.nodes.index(sink) - 1
    return 1.0 + (modes[row] * weights) @ np.exp(-np.outer(rates, times))


def test_reference_against_the_assembled_system(tmp_path):
    rho, kappa = 1.2, 0.5
    net = spef.read(NETS / "ladder_100.spef").nets["ladder_100"]
    deck = "\n".join([
        "* ideal step on the reference ladder",
        f'.include "{NETS / "ladder_100.sp"}"',
        f".param rho={rho} kappa={kappa}",
        "vin drv 0 pwl(0 0 1e-18 1)",
        "x1 drv ld1 0 0 ladder_100",
        ".control",
        "tran 0.01p 100p",
        "wrdata step.txt v(ld1)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = execute(Run(tmp_path / "step", deck, ["step.txt"]))
    time, voltage = read_columns(folder / "step.txt", 1)
    simulated = measure.crossing(time * 1e12, voltage, 0.5, True)

    times = np.linspace(0.0, 100.0, 100001)
    solved = measure.crossing(times, dense_step(net, net.sinks[0].node, rho, kappa, times), 0.5, True)
    assert solved > 10.0
    print(f"ngspice {simulated:.4f} ps, dense solve {solved:.4f} ps")
    assert simulated == pytest.approx(solved, rel=0.02)


def dense_transfer(net, rho, kappa, frequency):
    """Each sink's voltage for a unit AC source at the driver, frequency in Hz, from a dense solve of the system."""
    system = mna.assemble(net)
    s = 2j * np.pi * frequency * 1e-12
    matrix = (system.S + system.Gw / rho + s * (system.Cg + kappa * system.Cc)).toarray()
    solved = np.linalg.solve(matrix, system.b)
    return np.array([solved[system.nodes.index(sink.node)] for sink in net.sinks])


@pytest.mark.parametrize("name", [f"short_{count}" for count in range(1, 6)])
def test_short_reference_against_the_assembled_system(tmp_path, name):
    """The short nets settle in under a picosecond, far below a transient's resolution, so they are compared in AC.

    The three frequencies straddle 1/(2 pi tau) for the slowest sink's Elmore delay tau, where the sink
    is well off the driver's voltage.
    """
    rho, kappa = 1.2, 0.5
    net = spef.read(NETS / f"{name}.spef").nets[name]
    sinks = [f"ld{index}" for index in range(1, len(net.sinks) + 1)]
    corner = 1 / (2 * np.pi * cases.elmore(net, rho, kappa).max() * 1e-12)
    deck = "\n".join([
        f"* unit AC source on the reference {name}",
        f'.include "{NETS / f"{name}.sp"}"',
        f".param rho={rho} kappa={kappa}",
        "vin drv 0 dc 0 ac 1",
        f"x1 drv {' '.join(sinks)} 0 0 {name}",
        ".control",
        "set wr_singlescale",
        f"ac lin 3 {0.5 * corner:.6e} {2 * corner:.6e}",
        "wrdata ac.txt " + " ".join(f"real(v({sink})) imag(v({sink}))" for sink in sinks),
        ".endc",
        ".end",
    ]) + "\n"
    folder = execute(Run(tmp_path / "ac", deck, ["ac.txt"]))
    frequency, *parts = read_columns(folder / "ac.txt", 2 * len(sinks))
    simulated = np.array(parts[0::2]) + 1j * np.array(parts[1::2])
    solved = np.array([dense_transfer(net, rho, kappa, f) for f in frequency]).T
    assert len(frequency) == 3 and np.abs(solved).min() < 0.9
    print(f"{name}: largest difference {np.abs(simulated / solved - 1).max():.2g}")
    assert np.allclose(simulated, solved, rtol=1e-6, atol=0)
