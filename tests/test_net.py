"""The refusals of Net.check and the order of its nodes."""

import math

import pytest

from arwire.nets.net import Capacitor, Coupling, Net, NetError, Pin, Resistor

DRIVER = Pin("d:Y", "O")
SINK = Pin("s:A", "I", load=2.0)


def net(pins=(DRIVER, SINK), resistors=None, capacitors=(), couplings=()):
    resistors = resistors if resistors is not None else (Resistor("1", "d:Y", "n:1", 0.1), Resistor("2", "n:1", "s:A", 0.2))
    return Net("n", tuple(pins), tuple(resistors), tuple(capacitors), tuple(couplings))


def test_good_net_and_its_nodes():
    good = net(capacitors=[Capacitor("1", "n:1", 3.0)], couplings=[Coupling("2", "n:1", "s:A", "n", 0.5),
                                                                    Coupling("3", "n:1", "x:4", "x", 0.25)])
    assert good.check() is good
    assert good.nodes == ("d:Y", "s:A", "n:1")
    assert good.sinks == (SINK,)
    assert good.aggressors == ("x",)
    assert [c.name for c in good.floating] == ["2"]
    assert good.total_capacitance == pytest.approx(3.75)


def test_driver_found_after_sinks():
    assert net(pins=(SINK, DRIVER)).nodes[0] == "d:Y"


def test_input_port_drives_and_bidirectional_pin_is_a_sink():
    port = Pin("in", "I", port=True)
    both = Pin("s:A", "B")
    checked = net(pins=(both, port), resistors=[Resistor("1", "in", "s:A", 0.1)]).check()
    assert checked.driver == port and checked.sinks == (both,)


def test_no_driver():
    with pytest.raises(NetError, match="net n: no driver"):
        net(pins=(SINK,)).check()


def test_three_drivers_counted():
    pins = (DRIVER, Pin("e:Y", "O"), Pin("f:Y", "O"), SINK)
    resistors = [Resistor("1", "d:Y", "s:A", 0.1), Resistor("2", "e:Y", "s:A", 0.1), Resistor("3", "f:Y", "s:A", 0.1)]
    with pytest.raises(NetError, match="3 drivers, d:Y and e:Y") as caught:
        net(pins=pins, resistors=resistors).check()
    assert caught.value.element == pins[1]


@pytest.mark.parametrize("value", [0.0, -0.1, math.inf, math.nan])
def test_resistor_not_positive_and_finite(value):
    bad = Resistor("2", "n:1", "s:A", value)
    with pytest.raises(NetError, match="resistor 2 is") as caught:
        net(resistors=[Resistor("1", "d:Y", "n:1", 0.1), bad]).check()
    assert caught.value.element == bad


def test_smallest_resistor_accepted():
    net(resistors=[Resistor("1", "d:Y", "n:1", 1e-300), Resistor("2", "n:1", "s:A", 0.2)]).check()


def test_resistor_to_itself():
    with pytest.raises(NetError, match="joins n:1 to itself"):
        net(resistors=[Resistor("1", "d:Y", "n:1", 0.1), Resistor("2", "n:1", "s:A", 0.2),
                       Resistor("3", "n:1", "n:1", 0.2)]).check()


@pytest.mark.parametrize("value", [-1e-9, math.inf, math.nan])
def test_capacitor_negative_or_not_finite(value):
    with pytest.raises(NetError, match="capacitor 1 is"):
        net(capacitors=[Capacitor("1", "n:1", value)]).check()
    with pytest.raises(NetError, match="coupling capacitor 2 is"):
        net(couplings=[Coupling("2", "n:1", "x:1", "x", value)]).check()
    with pytest.raises(NetError, match="the load of pin s:A is"):
        net(pins=(DRIVER, Pin("s:A", "I", load=value))).check()


def test_zero_capacitor_accepted():
    net(capacitors=[Capacitor("1", "n:1", 0.0)]).check()


def test_node_not_joined():
    stray = Capacitor("1", "n:7", 1.0)
    with pytest.raises(NetError, match="node n:7 is not joined to the driver d:Y") as caught:
        net(capacitors=[stray]).check()
    assert caught.value.element == stray


def test_sink_not_joined():
    with pytest.raises(NetError, match="node s:A is not joined"):
        net(resistors=[Resistor("1", "d:Y", "n:1", 0.1)]).check()


def test_floating_far_end_must_be_joined_but_aggressor_end_need_not():
    net(couplings=[Coupling("1", "n:1", "x:9", "x", 0.1)]).check()
    with pytest.raises(NetError, match="node n:9 is not joined"):
        net(couplings=[Coupling("1", "n:1", "n:9", "n", 0.1)]).check()
