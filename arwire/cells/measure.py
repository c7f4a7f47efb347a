"""Threshold crossings, delays and slews on written waveforms, by linear interpolation."""

import numpy as np

from ..errors import ArwireError


class MeasureError(ArwireError):
    pass


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and voltage differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossing(t, v, level, rising, after=None):
    """Time of the first crossing of `level` in the given sense at or after `after`."""
    t, v = check_waveform(t, v)
    start = 0 if after is None else int(np.searchsorted(t, after, side="left"))
    if start > 0:
        start -= 1
    seg_t, seg_v = t[start:], v[start:]
    if rising:
        hits = np.nonzero((seg_v[:-1] < level) & (seg_v[1:] >= level))[0]
    else:
        hits = np.nonzero((seg_v[:-1] > level) & (seg_v[1:] <= level))[0]
    for k in hits:
        v0, v1 = seg_v[k], seg_v[k + 1]
        time = seg_t[k] + (level - v0) * (seg_t[k + 1] - seg_t[k]) / (v1 - v0)
        if after is None or time >= after:
            return float(time)
    sense = "rising" if rising else "falling"
    lowest, highest = float(np.min(seg_v)), float(np.max(seg_v))
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after} (waveform spans {lowest:.4g} to {highest:.4g} V)")


def settled(t, v, at, target, swing, tolerance=0.01):
    """Fail unless the waveform lies within `tolerance` of the swing from `target` at time `at`."""
    t, v = check_waveform(t, v)
    # the deck's stop time is written with 7 digits, so its last point may fall a hair short of `at`
    slack = 1e-6 * (t[-1] - t[0])
    if not t[0] - slack <= at <= t[-1] + slack:
        raise MeasureError(f"{at:.4g} lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g})")
    value = float(np.interp(at, t, v))
    if abs(value - target) > tolerance * swing:
        raise MeasureError(f"not settled at {at:.4g}: {value:.4g} V against {target:.4g} V")


def edge(t, vin, vout, vdd, start, input_rising, output_rising, header):
    """Delay and slew of one output edge caused by the input edge that starts at `start`.

    Times are in the waveform's own unit. The slew is the time between the header's slew thresholds
    divided by its derate, which is how Liberty's transition values are defined.
    """
    in_level = (header.input_rise if input_rising else header.input_fall) * vdd
    out_level = (header.delay_rise if output_rising else header.delay_fall) * vdd
    t_in = crossing(t, vin, in_level, input_rising, after=start)
    t_out = crossing(t, vout, out_level, output_rising, after=start)

    if output_rising:
        lower, upper = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
        t_first = crossing(t, vout, lower, True, after=start)
        t_second = crossing(t, vout, upper, True, after=t_first)
    else:
        lower, upper = header.slew_lower_fall * vdd, header.slew_upper_fall * vdd
        t_first = crossing(t, vout, upper, False, after=start)
        t_second = crossing(t, vout, lower, False, after=t_first)
    return t_out - t_in, (t_second - t_first) / header.slew_derate


def charge(t, i, start, stop):
    """Charge delivered by a current between two times, by the trapezoidal rule on the samples."""
    t, i = check_waveform(t, i)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} is outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.trapezoid(values, times))


# A disabled output stage is taken as off once its current has fallen to this share of its on value.
OFF_SHARE = 0.1


def turn_off(t, vin, current, vdd, start, output_rising, header):
    """Delay and transition of an output stage turning off after a rising input edge, from its current.

    The on value is the current at `start`, before the edge. The delay runs from the input's threshold
    crossing to the current's fall through a tenth of the on value. The transition is the time between
    its falls through the upper and the lower slew thresholds, as shares of the on value, divided by
    the derate, with the thresholds of the output edge that Liberty names (rise for 0 to Z).
    """
    t, current = check_waveform(t, current)
    on = float(np.interp(start, t, current))
    if abs(on) < 1e-12:
        raise MeasureError(f"no output-stage current before the edge ({on:.3g} A)")
    share = current / on
    t_in = crossing(t, vin, header.input_rise * vdd, True, after=start)
    t_off = crossing(t, share, OFF_SHARE, False, after=start)
    if output_rising:
        lower, upper = header.slew_lower_rise, header.slew_upper_rise
    else:
        lower, upper = header.slew_lower_fall, header.slew_upper_fall
    t_first = crossing(t, share, upper, False, after=start)
    t_second = crossing(t, share, lower, False, after=t_first)
    return t_off - t_in, (t_second - t_first) / header.slew_derate
