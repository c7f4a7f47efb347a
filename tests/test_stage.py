"""Stage runs of a driving cell on realised corner models and on the full reference net."""

import functools
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from arwire import kit
from arwire.cells import cells, characterize
from arwire.cells.run import RunError
from arwire.nets import spef
from arwire.reduction import corner, reduce
from arwire.timing import stage
from arwire.timing.stage import StageError

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
PIN_LOAD = 2.14263  # fF, nand2_1's A pin in our Liberty
SLEW = 40.0


@functools.lru_cache(maxsize=None)
def net_of(name):
    return spef.read(NETS / f"{name}.spef").nets[name]


def loads_of(name):
    return {pin.node: PIN_LOAD for pin in net_of(name).sinks}


@functools.lru_cache(maxsize=None)
def rom_of(name):
    return reduce.build(net_of(name), 2, loads=loads_of(name))[0]


def model_of(name, rho, kappa):
    return corner.of_rom(rom_of(name), rho, kappa)


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit.write_model_header(CORNER, tmp_path_factory.mktemp("models"))


def allowed(reference):
    return max(0.05 * abs(reference), 2.0)


def table(cell, quantity, slew, load):
    library = parse_liberty(LIBERTY.read_text())
    [group] = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell.name]
    [pin] = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == cell.output]
    [values] = [entry for timing in pin.get_groups("timing") for entry in timing.get_groups(quantity)]
    # Liberty holds ns and pF
    return 1e3 * characterize.bilinear(values.get_array("index_1")[0], values.get_array("index_2")[0],
                                       values.get_array("values"), slew * 1e-3, load * 1e-3)


def by_edge(figures):
    return {figure.edge: figure for figure in figures}


def differences(first, second):
    pairs = [(first.driver_delay, second.driver_delay), (first.driver_slew, second.driver_slew)]
    for one, other in zip(first.sinks, second.sinks):
        assert one.sink == other.sink
        pairs += [(one.wire_delay, other.wire_delay), (one.slew, other.slew), (one.stage_delay, other.stage_delay)]
    return max(abs(a - b) for a, b in pairs)


# second check

def test_rom_against_the_full_net(tmp_path, header):
    net, loads = net_of("tree_05"), loads_of("tree_05")
    model = model_of("tree_05", 1.2, 0.5)
    driver = cells.cell("inv_4")
    rom = by_edge(stage.rom_run([model], driver, SLEW, CORNER, tmp_path, header))
    full = by_edge(stage.net_run(NETS / "tree_05.sp", net, loads, 1.2, 0.5, driver, SLEW, CORNER, tmp_path, header))
    assert sorted(rom) == sorted(full) == ["fall", "rise"]

    # the sink with the largest Elmore delay
    sink = model.sinks[int(np.argmax(model.elmore))]
    for edge in ("rise", "fall"):
        ours, reference = rom[edge], full[edge]
        print(f"{edge}: driver pin delay {ours.driver_delay:.3f} / {reference.driver_delay:.3f} ps, "
              f"slew {ours.driver_slew:.3f} / {reference.driver_slew:.3f} ps (ROM / full net)")
        for one, other in zip(ours.sinks, reference.sinks):
            print(f"  {one.sink}: wire delay {one.wire_delay:.3f} / {other.wire_delay:.3f} ps, slew {one.slew:.3f} / "
                  f"{other.slew:.3f} ps, stage delay {one.stage_delay:.3f} / {other.stage_delay:.3f} ps")
        for quantity in ("wire_delay", "slew"):
            expected = getattr(reference.sink(sink), quantity)
            assert abs(getattr(ours.sink(sink), quantity) - expected) <= allowed(expected), (edge, quantity)
            # a factor of 2 would be caught
            assert expected > allowed(expected)

    # A swapped edge would be caught by the sink slew and by both driver pin figures, and the edges are named
    # right: each driver pin delay lies nearer its own Liberty table at y1 than the other edge's.
    rise, fall = full["rise"], full["fall"]
    assert abs(rise.sink(sink).slew - fall.sink(sink).slew) > allowed(fall.sink(sink).slew)
    assert abs(rise.driver_delay - fall.driver_delay) > allowed(fall.driver_delay)
    assert abs(rise.driver_slew - fall.driver_slew) > allowed(fall.driver_slew)
    load = model.admittance[0]
    tables = {edge: table(driver, f"cell_{edge}", SLEW, load) for edge in ("rise", "fall")}
    print(f"Liberty at {load:.1f} fF: cell_rise {tables['rise']:.3f} ps, cell_fall {tables['fall']:.3f} ps")
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        delay = full[edge].driver_delay
        assert abs(delay - tables[edge]) < abs(delay - tables[other])


def test_corners_in_one_deck_match_each_alone(tmp_path, header):
    # (0.7, 1.5) has the deck's own window, since y1 does not depend on rho; (1.2, 0) alone has a shorter one
    driver = cells.cell("nand2_1")
    corners = [(0.7, 1.5), (1.4, 1.5), (1.2, 0.0)]
    models = [model_of("tree_05", *point) for point in corners]
    together = stage.rom_run(models, driver, SLEW, CORNER, tmp_path, header)
    assert [(figure.corner, figure.edge) for figure in together] == [
        (point, edge) for point in corners for edge in ("rise", "fall")]

    same = stage.rom_run([models[0]], driver, SLEW, CORNER, tmp_path, header)
    shorter = stage.rom_run([models[2]], driver, SLEW, CORNER, tmp_path, header)
    worst_same = max(differences(one, other) for one, other in zip(together[:2], same))
    worst_shorter = max(differences(one, other) for one, other in zip(together[4:], shorter))
    neighbour = min(differences(one, other) for one, other in zip(together[2:4], same))
    print(f"one deck against alone: {worst_same:.2g} ps with the same window, {worst_shorter:.2g} ps with a shorter "
          f"one; the next corner differs by {neighbour:.3g} ps")
    assert worst_same <= 2e-3
    # a shorter window has a finer largest step
    assert worst_shorter <= 0.05
    assert neighbour > 1.0


def test_window_takes_the_slowest_model_in_either_order():
    liberty = kit.read_header(CORNER)
    small, large = model_of("tree_05", 0.7, 0.0), model_of("tree_05", 1.4, 2.0)
    assert small.admittance[0] < large.admittance[0]
    alone = stage.rom_window(liberty, SLEW, [large])
    assert stage.rom_window(liberty, SLEW, [small, large]) == alone
    assert stage.rom_window(liberty, SLEW, [large, small]) == alone
    assert stage.rom_window(liberty, SLEW, [small]).stop < alone.stop


def test_full_net_at_kappa_zero(tmp_path, header):
    net = net_of("tree_05")
    figures = by_edge(stage.net_run(NETS / "tree_05.sp", net, loads_of("tree_05"), 0.7, 0.0, cells.cell("inv_1"),
                                    SLEW, CORNER, tmp_path, header))
    assert figures["rise"].corner == (0.7, 0.0)
    assert all(sink.wire_delay > 0 for sink in figures["fall"].sinks[1:])


# refusals

def test_no_model(tmp_path):
    with pytest.raises(StageError, match="no corner model"):
        stage.rom_run([], cells.cell("inv_4"), SLEW, CORNER, tmp_path)


def test_one_model_not_in_a_list(tmp_path):
    with pytest.raises(StageError, match="list"):
        stage.rom_run(model_of("tree_05", 1.0, 1.0), cells.cell("inv_4"), SLEW, CORNER, tmp_path)


def test_models_of_two_nets(tmp_path):
    models = [model_of("tree_05", 1.0, 1.0), model_of("tree_03", 1.0, 1.0)]
    with pytest.raises(StageError, match="tree_05 and net tree_03"):
        stage.rom_run(models, cells.cell("inv_4"), SLEW, CORNER, tmp_path)


@pytest.mark.parametrize("slew", [0.0, -1.0, float("inf"), float("nan"), True, "40"])
def test_slew_that_is_not_positive(tmp_path, slew):
    with pytest.raises(StageError, match="input slew"):
        stage.rom_run([model_of("tree_05", 1.0, 1.0)], cells.cell("inv_4"), slew, CORNER, tmp_path)


def test_smallest_slew_is_taken():
    assert stage.check_slew(1e-9) == 1e-9


def test_driver_that_is_not_a_cell(tmp_path):
    with pytest.raises(StageError, match="cell"):
        stage.rom_run([model_of("tree_05", 1.0, 1.0)], "inv_4", SLEW, CORNER, tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        stage.rom_run([model_of("tree_05", 1.0, 1.0)], cells.cell("inv_4"), SLEW, "nokit", tmp_path)


def test_run_that_cannot_settle(tmp_path, header, monkeypatch):
    monkeypatch.setattr(characterize, "SETTLE_TAUS", 1e-3)
    monkeypatch.setattr(characterize, "SETTLE_FLOOR_PS", 0.0)
    with pytest.raises(StageError, match=r"rho 1.2, kappa 0.5: settling of driver pin drv_1 before the second edge"):
        stage.rom_run([model_of("tree_05", 1.2, 0.5)], cells.cell("inv_4"), SLEW, CORNER, tmp_path, header)


def test_run_that_fails(tmp_path, header, monkeypatch):
    def failing(run):
        raise RunError(f"{run.deck_path}: ngspice exited 1")

    monkeypatch.setattr(stage, "execute", failing)
    with pytest.raises(StageError, match="net tree_05 at 1 corner: the run failed"):
        stage.rom_run([model_of("tree_05", 1.0, 1.0)], cells.cell("inv_4"), SLEW, CORNER, tmp_path, header)


def test_missing_model_header(tmp_path):
    with pytest.raises(StageError, match="model header not found"):
        stage.rom_run([model_of("tree_05", 1.0, 1.0)], cells.cell("inv_4"), SLEW, CORNER, tmp_path,
                      tmp_path / "none.spice")


def net_arguments(tmp_path, reference, **changes):
    arguments = {"reference": reference, "net": net_of("tree_05"), "loads": loads_of("tree_05"), "rho": 1.0,
                 "kappa": 1.0, "driver": cells.cell("inv_4"), "slew": SLEW, "corner_name": CORNER,
                 "folder": tmp_path}
    arguments.update(changes)
    return arguments


def edited(tmp_path, change):
    path = tmp_path / "tree_05.sp"
    path.write_text(change((NETS / "tree_05.sp").read_text()))
    return path


def test_missing_reference(tmp_path):
    with pytest.raises(StageError, match="reference not found"):
        stage.net_run(**net_arguments(tmp_path, tmp_path / "tree_05.sp"))


def test_reference_of_another_net(tmp_path):
    with pytest.raises(StageError, match="ports drv ld1 ld2 ld3 agg1 agg2 are not drv, ld1 to ld5"):
        stage.net_run(**net_arguments(tmp_path, NETS / "tree_03.sp"))


def test_reference_with_sinks_out_of_order(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("ld1 (tree_05_ld1:A), ld2 (tree_05_ld2:A)",
                                                      "ld1 (tree_05_ld2:A), ld2 (tree_05_ld1:A)"))
    with pytest.raises(StageError, match="ports are on"):
        stage.net_run(**net_arguments(tmp_path, path))


def test_reference_without_ports_comment(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("* ports:", "* pins:"))
    with pytest.raises(StageError, match="0 ports comment lines"):
        stage.net_run(**net_arguments(tmp_path, path))


def test_reference_with_an_unscaled_resistor(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("R2 n1 n2 {8.88130838177*rho}", "R2 n1 n2 8.88130838177"))
    with pytest.raises(StageError, match="R2 is scaled by nothing, not rho"):
        stage.net_run(**net_arguments(tmp_path, path))


def test_reference_with_a_garbled_value(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("{8.88130838177*rho}", "{8.8813x*rho}"))
    with pytest.raises(StageError, match="is not a number"):
        stage.net_run(**net_arguments(tmp_path, path))


def test_reference_whose_own_parameters_win(tmp_path, header):
    # rho and kappa set inside the subcircuit shadow the deck's, and the read-back sees it
    def local(text):
        text = text.replace(".param rho=1 kappa=1\n", "")
        return text.replace("agg1 agg2\n", "agg1 agg2\n.param rho=1 kappa=1\n", 1)

    path = edited(tmp_path, local)
    with pytest.raises(StageError, match=r"@r.xnet1.r1\[resistance\] is 14.03"):
        stage.net_run(**net_arguments(tmp_path, path, rho=1.2, kappa=0.5, header=header))


@pytest.mark.parametrize("change, message", [
    ({"rho": 0.0}, "rho of 0.0"),
    ({"rho": float("nan")}, "rho of nan"),
    ({"kappa": -1e-12}, "kappa of -1e-12"),
    ({"loads": {"tree_05_ld9:A": 1.0}}, "tree_05_ld9:A, which are not sinks"),
    ({"loads": {"tree_05_ld1:A": -1e-12}}, "load of tree_05_ld1:A is -1e-12"),
    ({"loads": [1.0]}, "loads must map"),
    ({"slew": 0.0}, "input slew"),
])
def test_net_run_refusals(tmp_path, change, message):
    with pytest.raises(StageError, match=message):
        stage.net_run(**net_arguments(tmp_path, NETS / "tree_05.sp", **change))


def test_sink_not_named_keeps_its_own_load():
    net = net_of("tree_05")
    loads = stage.net_loads(net, {"tree_05_ld2:A": 3.0})
    assert list(loads) == [pin.node for pin in net.sinks]
    assert loads["tree_05_ld2:A"] == 3.0 and loads["tree_05_ld1:A"] == net.sinks[0].load


def test_unknown_sink_in_figures():
    figures = stage.StageFigures((1.0, 1.0), "rise", 1.0, 1.0, (stage.SinkFigures("a", 1.0, 1.0, 2.0),))
    assert figures.sink("a").stage_delay == 2.0
    with pytest.raises(StageError, match="no sink b"):
        figures.sink("b")
