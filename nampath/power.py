"""Supply power averaged over a window."""

import math

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, current, volts, start, stop):
    """Mean power that a supply of this voltage delivers over [start, stop], in W.

    ngspice counts a source's current as positive when it flows into the + node, so a supply
    feeding the circuit shows a negative current and delivers -V*I.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise PowerError("need matching time and current vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and math.isfinite(volts)):
        raise PowerError("samples and voltage must be finite")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time must rise")
    # ngspice may end a hair before tstop
    slack = 1e-6 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise PowerError(f"samples from {time[0]:.6g} to {time[-1]:.6g} s do not cover [{start:.6g}, {stop:.6g}]")

    # window with interpolated edges
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, current)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate((edges[:1], current[inside], edges[1:]))

    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    return float(-volts * charge / (stop - start))


def total_mw(parts):
    """Sum of the supplies' powers in mW; a supply taking power back means a sign slip and raises."""
    parts = [float(part) for part in parts]
    if not parts or not all(math.isfinite(part) and part >= 0 for part in parts):
        raise PowerError(f"supply powers {parts} must be finite and not negative")
    return sum(parts)
