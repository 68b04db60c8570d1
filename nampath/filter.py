"""Gains, suppressions, input impedance and image rejection from the whole-filter transient."""

import math

import numpy as np

from nampath import tones

R_SOURCE = 50.0
R_LOAD = 50.0
C_LOAD = 0.2e-12
R_THEVENIN = R_SOURCE * R_LOAD / (R_SOURCE + R_LOAD)
PASSBAND = (1940e6, 1980e6)
STOPBAND = (1860e6, 1780e6)


class FigureError(ValueError):
    pass


def source_amplitude(available_dbm, resistance=R_SOURCE):
    """Open-circuit peak amplitude of a source that offers this power to a matched load."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (available_dbm / 10.0))


def reference(frequencies):
    """The source driving the LNA load directly: Z_L / (Z_L + R_s)."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    load = R_LOAD / (1 + 1j * omega * R_LOAD * C_LOAD)
    return load / (load + R_SOURCE)


def gains_db(phasors_rf, source_amplitude, frequencies):
    """Gain of each tone at rf against the reference, in dB (negative is a loss)."""
    phasors_rf = np.asarray(phasors_rf)
    frequencies = np.asarray(frequencies, dtype=float)
    if phasors_rf.ndim != 1 or phasors_rf.size == 0 or phasors_rf.shape != frequencies.shape:
        raise FigureError("need one rf phasor for each tone")
    if not (np.all(np.isfinite(phasors_rf)) and np.all(np.abs(phasors_rf) > 0)):
        raise FigureError("rf phasors must be finite and non-zero")
    if not (math.isfinite(source_amplitude) and source_amplitude > 0):
        raise FigureError(f"source amplitude {source_amplitude} is not positive")
    return 20 * np.log10(np.abs(phasors_rf / source_amplitude / reference(frequencies)))


def gain_at(gains, frequency):
    matches = [gain for tone, gain in gains.items() if abs(tone - frequency) < 1.0]
    if len(matches) != 1 or not math.isfinite(matches[0]):
        raise FigureError(f"no single finite gain at {frequency / 1e6:.0f} MHz")
    return float(matches[0])


def figures(gains):
    """Passband losses and stopband suppressions from {frequency: gain_db}.

    Suppression is taken against the weaker of the two passbands.
    """
    low, high = (gain_at(gains, frequency) for frequency in PASSBAND)
    result = {f"loss_{frequency / 1e6:.0f}_db": -gain for frequency, gain in zip(PASSBAND, (low, high))}
    for frequency in STOPBAND:
        result[f"supp_{frequency / 1e6:.0f}_db"] = min(low, high) - gain_at(gains, frequency)
    return result


def zin(phasor_v, phasor_i):
    """V/I for each tone, with I the current into the rf pin of the IP."""
    phasor_v = np.asarray(phasor_v)
    phasor_i = np.asarray(phasor_i)
    if phasor_v.ndim != 1 or phasor_v.size == 0 or phasor_v.shape != phasor_i.shape:
        raise FigureError("need one voltage and one current phasor for each tone")
    if not (np.all(np.isfinite(phasor_v)) and np.all(np.isfinite(phasor_i)) and np.all(np.abs(phasor_i) > 0)):
        raise FigureError("phasors must be finite, currents non-zero")
    return phasor_v / phasor_i


def image_frequency(tone, lo):
    """The tone mirrored about the LO."""
    if not (math.isfinite(tone) and math.isfinite(lo) and 0 < tone < 2 * lo and tone != lo):
        raise FigureError(f"{tone} Hz has no image about an LO at {lo} Hz")
    return 2 * lo - tone


def image_levels(time, value, tone, lo, start, stop):
    """Levels of the tone and of its image bin in dBm (50 ohm), and the tone over the image in dB.

    The window must hold whole cycles of the tone, its image and the LO.
    """
    image = image_frequency(tone, lo)
    tones.check_coherent((tone, image, lo), start, stop)
    tone_dbm, image_dbm = (tones.dbm(abs(tones.phasor(time, value, frequency, start, stop)))
                           for frequency in (tone, image))
    return {"tone_dbm": tone_dbm, "image_dbm": image_dbm, "rejection_db": tone_dbm - image_dbm}
