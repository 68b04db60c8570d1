"""Centre, Q and peak of a resonator from its impedance against frequency."""

import numpy as np


class ResonanceError(ValueError):
    pass


def peak(frequency, impedance):
    """f0, Q and the peak magnitude of a band-pass impedance.

    f0 is the peak of |Z|, refined by a parabola through the three points around it in log
    frequency. Q is f0 over the bandwidth between the two points 3 dB down, found by linear
    interpolation on each side.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if frequency.ndim != 1 or frequency.size != magnitude.size or frequency.size < 5:
        raise ResonanceError("need matching frequency and impedance vectors of five points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(np.diff(frequency) <= 0):
        raise ResonanceError("frequencies must be finite and rising, impedances finite")
    top = int(np.argmax(magnitude))
    if top in (0, frequency.size - 1):
        raise ResonanceError(f"the peak lies at the edge of the sweep, {frequency[top]:.4g} Hz")

    # parabola in log f through the top three points
    x = np.log(frequency[top - 1:top + 2])
    y = magnitude[top - 1:top + 2]
    a, b, c = np.polyfit(x, y, 2)
    centre = np.exp(-b / (2 * a)) if a < 0 else frequency[top]
    highest = max(magnitude[top], c - b * b / (4 * a)) if a < 0 else magnitude[top]

    level = highest / np.sqrt(2)
    below = np.nonzero(magnitude[:top] < level)[0]
    above = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ResonanceError("the sweep does not reach 3 dB down on both sides of the peak")
    low_index = below[-1]
    high_index = top + above[0]
    low = np.interp(level, magnitude[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(level, magnitude[high_index - 1:high_index + 1][::-1], frequency[high_index - 1:high_index + 1][::-1])
    return float(centre), float(centre / (high - low)), float(highest)


def best_code(centres, target=20e6):
    """The code whose centre lies nearest the target; ties go to the lower code."""
    if not centres:
        raise ResonanceError("no codes to choose from")
    if not all(np.isfinite(centre) for centre in centres.values()):
        raise ResonanceError(f"a centre is not a number: {centres}")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))


def magnitude_at(frequency, impedance, target):
    """|Z| at one frequency inside the sweep, interpolated linearly in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if frequency.ndim != 1 or frequency.size != magnitude.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ResonanceError("need rising frequencies and one impedance for each")
    if not frequency[0] <= target <= frequency[-1]:
        raise ResonanceError(f"{target:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), magnitude))
