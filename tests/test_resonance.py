import math

import numpy as np
import pytest

from nampath import resonance


def parallel_rlc(frequency, resistance, centre, quality):
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * centre
    inductance = resistance / (omega0 * quality)
    capacitance = quality / (omega0 * resistance)
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


SWEEP = np.logspace(6, 8, 201)


# known answers

@pytest.mark.parametrize("resistance, centre, quality", [(1000.0, 20e6, 10.0), (900.0, 18.3e6, 7.0)])
def test_parallel_rlc(resistance, centre, quality):
    f0, q, top = resonance.peak(SWEEP, parallel_rlc(SWEEP, resistance, centre, quality))
    assert f0 == pytest.approx(centre, rel=2e-3)
    assert q == pytest.approx(quality, rel=0.02)
    assert top == pytest.approx(resistance, rel=5e-3)


def test_fine_sweep_is_accurate():
    sweep = np.linspace(15e6, 25e6, 2001)
    f0, q, top = resonance.peak(sweep, parallel_rlc(sweep, 1000.0, 20.01e6, 8.0))
    assert f0 == pytest.approx(20.01e6, rel=1e-5)
    assert q == pytest.approx(8.0, rel=1e-3)
    assert top == pytest.approx(1000.0, rel=1e-5)


# best code, both orders and ties

def test_best_code_is_nearest():
    assert resonance.best_code({0: 22e6, 1: 21e6, 2: 19.5e6, 3: 18e6}) == 2
    assert resonance.best_code({3: 18e6, 2: 19.5e6, 1: 21e6, 0: 22e6}) == 2
    assert resonance.best_code({0: 22e6, 1: 20.2e6, 2: 19.5e6}) == 1


def test_tie_goes_to_the_lower_code():
    assert resonance.best_code({4: 19e6, 5: 21e6}) == 4
    assert resonance.best_code({5: 21e6, 4: 19e6}) == 4


# garbled input

def test_peak_at_the_edge_raises():
    sweep = np.logspace(math.log10(20e6), 8, 101)
    with pytest.raises(resonance.ResonanceError, match="edge"):
        resonance.peak(sweep, parallel_rlc(sweep, 1000.0, 19e6, 10.0))


def test_sweep_short_of_3_db_raises():
    sweep = np.linspace(19.5e6, 20.5e6, 11)
    with pytest.raises(resonance.ResonanceError, match="3 dB"):
        resonance.peak(sweep, parallel_rlc(sweep, 1000.0, 20e6, 10.0))


def test_garbled_sweep_raises():
    z = parallel_rlc(SWEEP, 1000.0, 20e6, 10.0)
    bad = z.copy()
    bad[50] = np.nan
    for frequency, impedance in ((SWEEP, bad), (SWEEP[::-1], z), (SWEEP[:4], z[:4]), (SWEEP, z[:-1])):
        with pytest.raises(resonance.ResonanceError):
            resonance.peak(frequency, impedance)


def test_bad_centres_raise():
    with pytest.raises(resonance.ResonanceError):
        resonance.best_code({})
    with pytest.raises(resonance.ResonanceError):
        resonance.best_code({0: math.nan, 1: 20e6})
