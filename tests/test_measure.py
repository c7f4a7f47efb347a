"""Crossings, edges, settling and charge on hand-made waveforms."""

from dataclasses import replace

import numpy as np
import pytest

from arwire import kit
from arwire.cells import characterize, measure

VDD = 1.8

HEADER = kit.Header(
    corner="tt_025C_1v80", time_unit="1ns", cap_unit=(1.0, "pf"), voltage=VDD, temperature=25.0, process=1.0,
    delay_rise=0.5, delay_fall=0.5, input_rise=0.5, input_fall=0.5,
    slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8,
    slew_derate=1.0, max_transition_ns=1.5, voltage_map=(),
)

# Every threshold differs between rise and fall, so a swap or a derate applied the wrong way
# gives a different number.
LOPSIDED = replace(
    HEADER, input_rise=0.4, input_fall=0.6, delay_rise=0.3, delay_fall=0.7,
    slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3, slew_upper_fall=0.7, slew_derate=0.5,
)

TIME = np.linspace(0.0, 500.0, 501)


def ramp(begin, end, rising):
    """A full-swing ramp between two times, sampled on TIME."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(TIME, [begin, end], [low, high])


# crossing

def test_crossing_just_past_level():
    assert measure.crossing([0, 10], [0, 0.9001], 0.9, True) == pytest.approx(10 * 0.9 / 0.9001, abs=1e-12)


def test_crossing_just_short_of_level():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 10], [0, 0.8999], 0.9, True)


def test_crossing_interpolates_both_senses():
    assert measure.crossing([0, 1, 2, 3], [0, 0.4, 0.9, 1.0], 0.5, True) == pytest.approx(1.2)
    assert measure.crossing([0, 4], [1.8, 0], 0.45, False) == pytest.approx(3.0)


def test_crossing_wrong_sense_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 4], [1.8, 0], 0.9, True)


def test_crossing_after_skips_earlier_edge():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1, 0, 0, 1, 1]
    assert measure.crossing(t, v, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(t, v, 0.5, True, after=1.0) == pytest.approx(3.5)


def test_flat_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0.9, 0.9, 0.9], 0.9, True)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 0.5, 1]),
    ([0, 1, 1], [0, 0.5, 1]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
], ids=["nan", "backwards", "repeated", "lengths", "one_point"])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, v, 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.settled(t, v, 0.5, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.charge(t, v, 0.0, 0.5)


# edge

def test_edge_inverter_falling_output():
    # input 50% at 150, output 50% at 230, output 20-80% spans 0.6 of 200
    delay, slew = measure.edge(TIME, ramp(100, 200, True), ramp(130, 330, False), VDD, 50, True, False, HEADER)
    assert delay == pytest.approx(80.0, abs=1e-9)
    assert slew == pytest.approx(120.0, abs=1e-9)


def test_edge_lopsided_rise():
    # input 40% at 140, output 30% at 210, output 10-90% spans 160, over derate 0.5
    delay, slew = measure.edge(TIME, ramp(100, 200, True), ramp(150, 350, True), VDD, 50, True, True, LOPSIDED)
    assert delay == pytest.approx(70.0, abs=1e-9)
    assert slew == pytest.approx(320.0, abs=1e-9)


def test_edge_lopsided_fall():
    # input 60% at 140, output 70% at 210, output 70-30% spans 80, over derate 0.5
    delay, slew = measure.edge(TIME, ramp(100, 200, False), ramp(150, 350, False), VDD, 50, False, False, LOPSIDED)
    assert delay == pytest.approx(70.0, abs=1e-9)
    assert slew == pytest.approx(160.0, abs=1e-9)


def test_edge_lopsided_inverter():
    # input 60% at 140, output 30% at 150 + 0.3 * 100
    delay, slew = measure.edge(TIME, ramp(100, 200, False), ramp(150, 250, True), VDD, 50, False, True, LOPSIDED)
    assert delay == pytest.approx(40.0, abs=1e-9)
    assert slew == pytest.approx(160.0, abs=1e-9)


def test_edge_without_output_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.edge(TIME, ramp(100, 200, True), np.full_like(TIME, VDD), VDD, 50, True, False, HEADER)


# settling and charge

def test_settled():
    measure.settled([0, 10], [0.0, 1.8], 10, 1.8, 1.8)
    measure.settled([0, 10], [0.0, 1.79], 10, 1.8, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.settled([0, 10], [0.0, 1.7], 10, 1.8, 1.8)


def test_settled_outside_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.settled([0, 10], [0.0, 1.8], 50, 1.8, 1.8)


def test_charge():
    assert measure.charge([0, 4], [2.0, 2.0], 1.0, 3.0) == pytest.approx(4.0)
    assert measure.charge([0, 2, 4], [0.0, 2.0, 0.0], 1.0, 3.0) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.charge([0, 4], [2.0, 2.0], 3.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.charge([0, 4], [2.0, 2.0], 3.0, 1.0)


# stimulus

@pytest.mark.parametrize("header", [HEADER, LOPSIDED], ids=["plain", "lopsided"])
def test_timing_ramps_measure_back_as_slew(header):
    times = characterize.timing(header, 100.0, 5.0)
    rising = ramp(100, 100 + times.rise_ramp, True)
    falling = ramp(100, 100 + times.fall_ramp, False)
    assert measure.edge(TIME, rising, rising, VDD, 50, True, True, header)[1] == pytest.approx(100.0)
    assert measure.edge(TIME, falling, falling, VDD, 50, False, False, header)[1] == pytest.approx(100.0)


# output stage turning off

def current(begin, end, on):
    """A current that falls linearly from `on` to nothing between two times."""
    return np.interp(TIME, [begin, end], [on, 0.0])


@pytest.mark.parametrize("on", [2e-4, -1e-4], ids=["sourcing", "sinking"])
def test_turn_off_by_hand(on):
    # input 50% at 150; the current reaches 10% at 200 + 0.9 * 100 and falls 80% to 20% in 60
    delay, transition = measure.turn_off(TIME, ramp(100, 200, True), current(200, 300, on), VDD, 50, True, HEADER)
    assert delay == pytest.approx(140.0, abs=1e-9)
    assert transition == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("output_rising, transition", [(True, 160.0), (False, 80.0)], ids=["zero_to_z", "one_to_z"])
def test_turn_off_lopsided(output_rising, transition):
    # input 40% at 140; 0 to Z takes the rise thresholds (90% to 10%), 1 to Z the fall ones (70% to 30%),
    # each over derate 0.5
    delay, slew = measure.turn_off(TIME, ramp(100, 200, True), current(200, 300, 1e-4), VDD, 50, output_rising,
                                   LOPSIDED)
    assert delay == pytest.approx(150.0, abs=1e-9)
    assert slew == pytest.approx(transition, abs=1e-9)


def test_turn_off_just_short_of_a_tenth_fails():
    # the current stops at 10.5% of its on value, so the stage is never off
    flow = np.interp(TIME, [200, 300], [1e-4, 1.05e-5])
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.turn_off(TIME, ramp(100, 200, True), flow, VDD, 50, True, HEADER)


def test_turn_off_just_past_a_tenth():
    flow = np.interp(TIME, [200, 300], [1e-4, 0.95e-5])
    delay, _ = measure.turn_off(TIME, ramp(100, 200, True), flow, VDD, 50, True, HEADER)
    assert 140.0 < delay < 150.0


def test_turn_off_without_current_fails():
    with pytest.raises(measure.MeasureError, match="no output-stage current"):
        measure.turn_off(TIME, ramp(100, 200, True), np.zeros_like(TIME), VDD, 50, True, HEADER)


def test_turn_off_garbled_current_fails():
    flow = current(200, 300, 1e-4)
    flow[250] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.turn_off(TIME, ramp(100, 200, True), flow, VDD, 50, True, HEADER)
