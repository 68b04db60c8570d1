"""Passband loss split among the terms of the Z_in equation, added one at a time."""

import numpy as np

from nampath import filter as figures
from nampath import zin

STEPS = ("rsh", "rsw", "harmonics", "baseband", "node", "switching")


class SplitError(ValueError):
    pass


def loss_db(z_in, frequencies):
    """Loss of a shunt Z_in at rf between the source and the LNA load, against the source driving the load."""
    z_in = np.asarray(z_in, dtype=complex)
    frequencies = np.asarray(frequencies, dtype=float)
    if z_in.ndim != 1 or z_in.size == 0 or z_in.shape != frequencies.shape:
        raise SplitError("need one Z_in for each frequency")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise SplitError("Z_in must be finite and frequencies positive")
    if np.any(z_in.real < 0) or np.any(z_in == 0):
        raise SplitError("a passive Z_in has no negative resistance and is no short")
    omega = 2 * np.pi * frequencies
    load = figures.R_LOAD / (1 + 1j * omega * figures.R_LOAD * figures.C_LOAD)
    node = zin.parallel(load, z_in)
    gain = node / (node + figures.R_SOURCE) / figures.reference(frequencies)
    return -20 * np.log10(np.abs(gain))


def steps(frequencies, f_lo, blocks, measured_db, harmonics=zin.HARMONICS):
    """dB that each term adds to the loss, in the order of STEPS; together they make the measured loss."""
    frequencies = zin.check(frequencies, f_lo)
    measured_db = np.asarray(measured_db, dtype=float)
    if measured_db.shape != frequencies.shape or not np.all(np.isfinite(measured_db)):
        raise SplitError("need one finite measured loss for each frequency")
    r_sw = np.full(frequencies.shape, blocks.r_sw, dtype=complex)

    # R_sh of the source alone, then R_SW, then R_sh's harmonics
    impedances = [np.full(frequencies.shape, zin.SHUNT_FACTOR * blocks.r_th, dtype=complex),
                  r_sw + zin.SHUNT_FACTOR * (blocks.r_th + r_sw)]
    r_sh = zin.harmonic_shunt(frequencies, f_lo, blocks, harmonics)
    impedances.append(r_sw + r_sh)

    # Z_BB and the common mode, then the RF node and the DC block
    impedances.append(zin.switch_side(frequencies, f_lo, blocks, r_sh))
    impedances.append(zin.equation(frequencies, f_lo, blocks, harmonics))

    losses = [np.zeros(frequencies.shape)] + [loss_db(z, frequencies) for z in impedances] + [measured_db]
    return dict(zip(STEPS, np.diff(losses, axis=0)))
