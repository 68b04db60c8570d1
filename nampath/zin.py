"""Input impedance of the 4-path filter from its block figures."""

import math
from dataclasses import dataclass

import numpy as np

PATHS = 4
SHUNT_FACTOR = 1 / (math.pi ** 2 / 8 - 1)

# Harmonics summed one by one, k = -64 .. 64 (n up to 257, 504 GHz), and the rest in closed form.
# Going on to 120 moves |R_sh| by under 0.05 % for R_SW 2.8 to 6.5 ohm and C_rf 0.65 to 0.85 pF.
HARMONICS = 64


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
    if value.shape != f.shape:
        raise EquationError(f"impedance came back in shape {value.shape}, not {f.shape}")
    value = np.where(f < 0, np.conj(value), value)
    if not np.all(np.isfinite(value)):
        raise EquationError("impedance is not finite")
    return value


def parallel(a, b):
    return a * b / (a + b)


def capacitor(capacitance):
    """Z(f) of an ideal capacitor; an infinite one is a short."""
    if not capacitance > 0:
        raise EquationError(f"capacitance {capacitance} F is not positive")
    if math.isinf(capacitance):
        return 0.0
    return lambda f: 1 / (2j * np.pi * np.asarray(f, dtype=float) * capacitance)


@dataclass(frozen=True)
class Blocks:
    """Block figures of one corner. Impedances are callables, tables or numbers."""

    r_sw: float
    z_bb: object
    z_cm: object
    c_rf: float
    z_dc: object
    y_plate: object
    r_th: float
    c_load: float = 0.0

    def __post_init__(self):
        for name in ("r_sw", "c_rf", "r_th", "c_load"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise EquationError(f"{name} = {value} must be a finite number, not negative")
        if self.r_th == 0:
            raise EquationError("R_th must be positive")

    @property
    def far(self):
        """Z_ext past the explicit harmonics: C_rf shorts it, or without C_rf the source is left."""
        return 0.0 if self.c_rf > 0 else self.r_th


def external(blocks, f):
    """What the switches see at f: C_rf beside C_dc in series with source, load and plate network."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * np.abs(f)
    rf_side = 1 / (1 / blocks.r_th + 1j * omega * blocks.c_load + evaluate(blocks.y_plate, np.abs(f)))
    branch = evaluate(blocks.z_dc, np.abs(f)) + rf_side
    value = 1 / (1j * omega * blocks.c_rf + 1 / branch)
    return np.where(f < 0, np.conj(value), value)


def check(f, f_lo):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not (np.all(np.isfinite(f)) and np.all(f > 0)):
        raise EquationError("need a vector of positive frequencies")
    if not (math.isfinite(f_lo) and f_lo > 0):
        raise EquationError(f"f_LO = {f_lo} is not positive")
    return f


def orders(harmonics=HARMONICS):
    """n = 1 + 4k for k = -harmonics .. harmonics, k not 0."""
    if not (isinstance(harmonics, int) and harmonics >= 1):
        raise EquationError(f"harmonic count {harmonics} must be a positive integer")
    k = np.concatenate([np.arange(-harmonics, 0), np.arange(1, harmonics + 1)])
    return 1 + 4 * k


def shunt(f, f_lo, r_sw, z_ext, far, harmonics=HARMONICS):
    """R_sh from 1/R_sh = sum of (1/n^2) / (R_SW + Z_ext(f - f_LO + n f_LO)) over n = 1 + 4k, k not 0.

    Past the explicit harmonics Z_ext is taken as far, and the rest of the sum is in closed form.
    """
    f = check(f, f_lo)
    far = complex(far)
    if not (math.isfinite(r_sw) and r_sw >= 0 and np.isfinite(far) and far.real >= 0):
        raise EquationError(f"R_SW = {r_sw} and Z_ext = {far} far out must be finite and not negative")
    n = orders(harmonics)

    # explicit harmonics
    frequencies = f[:, None] - f_lo + n[None, :] * f_lo
    denominator = r_sw + evaluate(z_ext, frequencies)
    if np.any(denominator == 0):
        raise EquationError("a harmonic sees no impedance at all")
    admittance = np.sum(1 / n ** 2 / denominator, axis=1)

    # the rest
    if r_sw + far == 0:
        raise EquationError("the far harmonics see no impedance at all")
    admittance += (math.pi ** 2 / 8 - 1 - np.sum(1.0 / n ** 2)) / (r_sw + far)
    return 1 / admittance


def harmonic_shunt(f, f_lo, blocks, harmonics=HARMONICS):
    """R_sh with the blocks' own Z_ext."""
    return shunt(f, f_lo, blocks.r_sw, lambda x: external(blocks, x), blocks.far, harmonics)


def switch_side(f, f_lo, blocks, r_sh):
    """Z_sw = R_SW + (0.203 Z_BB(f - f_LO) || R_sh) + 0.25 Z_cm(f) + 0.101 Z_cm(f - 2 f_LO)."""
    return (blocks.r_sw + parallel(weight(1) * evaluate(blocks.z_bb, f - f_lo), r_sh)
            + weight(0) * evaluate(blocks.z_cm, f) + weight(2) * evaluate(blocks.z_cm, f - 2 * f_lo))


def node(f, blocks, z_sw):
    """C_dc in series with [Z_sw || C_rf], the plate network beside the whole."""
    omega = 2 * np.pi * f
    z_node = z_sw / (1 + 1j * omega * blocks.c_rf * z_sw)
    z = z_node + evaluate(blocks.z_dc, f)
    return z / (1 + z * evaluate(blocks.y_plate, f))


def equation(f, f_lo, blocks, harmonics=HARMONICS):
    """Z_in at the rf pin."""
    f = check(f, f_lo)
    r_sh = harmonic_shunt(f, f_lo, blocks, harmonics)
    return node(f, blocks, switch_side(f, f_lo, blocks, r_sh))


def error_pct(measured, predicted):
    """Largest magnitude error over the tones, in percent of the prediction."""
    measured = np.asarray(measured)
    predicted = np.asarray(predicted)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != predicted.shape:
        raise EquationError("need one measured and one predicted impedance for each tone")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted)) and np.all(np.abs(predicted) > 0)):
        raise EquationError("impedances must be finite, predictions non-zero")
    return float(np.max(np.abs(np.abs(measured) - np.abs(predicted)) / np.abs(predicted)) * 100)
