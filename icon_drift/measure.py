import math

import numpy as np

from .spice import MeasureError


def crossing(time, wave, level, after, direction):
    """First time after `after` at which wave crosses level going up (+1) or down (-1).

    The crossing is interpolated linearly between the two time points around it."""
    start = np.searchsorted(time, after, side="right")
    if start == 0:
        start = 1
    above = wave[start - 1:] >= level if direction > 0 else wave[start - 1:] <= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    for hit in hits:
        index = start - 1 + hit
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        found = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if found >= after:
            return found
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V "
                       f"after {after:.4g} s")


def edge(time, wave, after, direction, vdd, thresholds):
    """Delay point and transition of one output edge, by the library's thresholds."""
    low, middle, high = (vdd * thresholds[k] for k in ("slew_lower", "delay", "slew_upper"))
    t_middle = crossing(time, wave, middle, after, direction)
    if direction > 0:
        t_low = crossing(time, wave, low, after, direction)
        t_high = crossing(time, wave, high, t_low, direction)
    else:
        t_high = crossing(time, wave, high, after, direction)
        t_low = crossing(time, wave, low, t_high, direction)
    return t_middle, abs(t_high - t_low)


def settled(time, wave, at, level, vdd, what):
    """The wave sits within 1 % of the rail at `at`; anything else is an error."""
    value = float(np.interp(at, time, wave))
    if abs(value - level) > 0.01 * vdd:
        raise MeasureError(f"{what} has not settled: {value:.4f} V at {at:.4g} s, rail {level:.3g} V")
    return value


def energy(time, power, start, stop):
    """Trapezoidal integral of power between start and stop, both inside the run."""
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"energy window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(p, t))


def finite(value, what):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value}")
    return value
