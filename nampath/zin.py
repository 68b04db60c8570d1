"""Input impedance of the 4-path filter from its block figures."""

import math

import numpy as np

PATHS = 4
SHUNT_FACTOR = 4.3


class EquationError(ValueError):
    pass


def weight(harmonic, paths=PATHS):
    """Share of a node impedance seen at RF through LO harmonic n: N sin^2(pi n/N) / (pi n)^2."""
    if harmonic == 0:
        return 1.0 / paths
    return paths * math.sin(math.pi * harmonic / paths) ** 2 / (math.pi * harmonic) ** 2


def interpolate(frequency, impedance):
    """A callable Z(f) from an .ac table, linear in f; a frequency outside the table raises."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != impedance.shape:
        raise EquationError("need matching frequency and impedance vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(np.diff(frequency) <= 0):
        raise EquationError("table frequencies must be finite and rising, impedances finite")

    def table(f):
        f = np.asarray(f, dtype=float)
        if np.any(f < frequency[0]) or np.any(f > frequency[-1]):
            raise EquationError(f"{f} Hz lies outside the table, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
        return np.interp(f, frequency, impedance.real) + 1j * np.interp(f, frequency, impedance.imag)

    return table


def evaluate(impedance, f):
    """Z at any frequency, by conjugation below zero; impedance is a callable, a table or a number."""
    f = np.asarray(f, dtype=float)
    if isinstance(impedance, tuple):
        impedance = interpolate(*impedance)
    if callable(impedance):
        value = np.asarray(impedance(np.abs(f)), dtype=complex)
    else:
        value = np.full(f.shape, complex(impedance))
    value = np.where(f < 0, np.conj(value), value)
    if not np.all(np.isfinite(value)):
        raise EquationError("impedance is not finite")
    return value


def parallel(a, b):
    return a * b / (a + b)


def equation(f, f_lo, r_sw, z_bb, z_cm, c_rf, c_dc, r_th):
    """Z_in at the rf pin: C_dc in series with [Z_sw || C_rf]."""
    f = np.asarray(f, dtype=float)
    if not (np.all(f > 0) and f_lo > 0 and r_sw >= 0 and r_th >= 0 and c_rf >= 0 and c_dc > 0):
        raise EquationError("frequencies, C_dc and f_LO must be positive, R_SW, R_th and C_rf not negative")
    omega = 2 * np.pi * f
    r_sh = SHUNT_FACTOR * (r_th + r_sw)

    # switch side
    z_sw = (r_sw + parallel(weight(1) * evaluate(z_bb, f - f_lo), r_sh)
            + weight(0) * evaluate(z_cm, f) + weight(2) * evaluate(z_cm, f - 2 * f_lo))

    # RF node capacitance, then the series capacitor
    z_node = z_sw / (1 + 1j * omega * c_rf * z_sw)
    return z_node - 1j / (omega * c_dc)


def error_pct(measured, predicted):
    """Largest magnitude error over the tones, in percent of the prediction."""
    measured = np.asarray(measured)
    predicted = np.asarray(predicted)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != predicted.shape:
        raise EquationError("need one measured and one predicted impedance for each tone")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted)) and np.all(np.abs(predicted) > 0)):
        raise EquationError("impedances must be finite, predictions non-zero")
    return float(np.max(np.abs(np.abs(measured) - np.abs(predicted)) / np.abs(predicted)) * 100)
