"""Tones in a uniformly sampled transient."""

import math

import numpy as np

TOLERANCE = 1e-6


class ToneError(ValueError):
    pass


def check_coherent(frequencies, start, stop):
    """Whole cycles of every frequency in [start, stop); returns the cycle counts."""
    window = stop - start
    if not (math.isfinite(window) and window > 0):
        raise ToneError(f"window [{start}, {stop}) is empty")
    counts = []
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise ToneError(f"tone frequency {frequency} is not positive")
        cycles = frequency * window
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > TOLERANCE:
            raise ToneError(f"{frequency:.6g} Hz makes {cycles:.9g} cycles in {window:.6g} s, not a whole number")
        counts.append(whole)
    return counts


def window_samples(time, value, start, stop):
    """The samples of [start, stop) from a uniform time step; a gap, jitter or short record raises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ToneError("need matching time and value vectors of three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("samples must be finite")

    # uniform step
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > TOLERANCE * step:
        raise ToneError("time step is not uniform; linearize the vectors before wrdata")

    # window on the sample grid
    window = stop - start
    count = round(window / step)
    first = round((start - time[0]) / step)
    if count < 2 or abs(count * step - window) > TOLERANCE * window:
        raise ToneError(f"window {window:.6g} s is not a whole number of {step:.6g} s steps")
    if first < 0 or first + count > time.size:
        raise ToneError(f"samples from {time[0]:.6g} to {time[-1]:.6g} s do not cover [{start:.6g}, {stop:.6g})")
    if abs(time[first] - start) > TOLERANCE * window:
        raise ToneError(f"window start {start:.6g} s is not on the sample grid")
    return time[first:first + count], value[first:first + count], step


def phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of one tone over [start, stop): A cos(wt + p) gives A exp(jp)."""
    check_coherent((frequency,), start, stop)
    time, value, step = window_samples(time, value, start, stop)
    if frequency >= 0.5 / step:
        raise ToneError(f"{frequency:.6g} Hz is above half the sample rate")
    return complex(2.0 * np.mean(value * np.exp(-2j * np.pi * frequency * time)))


def dbm(amplitude, resistance=50.0):
    """Power of a sinusoid of this peak amplitude in the resistance, in dBm."""
    if not (math.isfinite(amplitude) and amplitude > 0 and resistance > 0):
        raise ToneError(f"no power in dBm for amplitude {amplitude} across {resistance} ohm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)
