import math

import numpy as np
import pytest

from nampath import filter as figures
from nampath import tones

TONES = (1780e6, 1860e6, 1900e6, 1940e6, 1980e6)


# reference and gains

def test_reference_source_and_load():
    # R_s = R_L = 50 ohm, so H_ref = 1 / (2 + j w R C)
    assert figures.R_THEVENIN == 25.0
    assert figures.reference([1.0])[0] == pytest.approx(0.5, rel=1e-9)
    corner = 1 / (2 * np.pi * 50 * 0.2e-12)
    assert figures.reference([corner])[0] == pytest.approx(1 / (2 + 1j), rel=1e-9)


def test_source_amplitude_of_minus_30_dbm():
    amplitude = figures.source_amplitude(-30.0)
    assert amplitude == pytest.approx(0.02, rel=1e-12)
    assert tones.dbm(amplitude / 2) == pytest.approx(-30.0, abs=1e-9)


def test_half_the_source_gains_the_load_capacitance():
    frequency = np.array([1940e6, 1 / (2 * np.pi * 50 * 0.2e-12)])
    gains = figures.gains_db(np.array([0.01, -0.01j]), 0.02, frequency)
    x = 2 * np.pi * frequency * 50 * 0.2e-12
    assert gains == pytest.approx(10 * np.log10(1 + (x / 2) ** 2), abs=1e-9)
    assert gains[1] == pytest.approx(10 * math.log10(1.25), abs=1e-9)


def test_loss_is_negative_gain():
    reference = figures.reference(TONES)
    gains = figures.gains_db(0.02 * reference * [1, 0.5, 1, 2, 0.25], 0.02, TONES)
    assert gains == pytest.approx([0, -6.0206, 0, 6.0206, -12.0412], abs=1e-4)


def test_gains_of_a_known_shunt():
    # source into load || 100 ohm, measured through the phasors of a synthetic transient
    time = np.arange(110001) * 1e-12
    omega = 2 * np.pi * np.array(TONES)
    load = 1 / (1 / 50 + 1j * omega * 0.2e-12 + 1 / 100)
    rf = 0.02 * load / (load + 50) * np.exp(0.3j)
    voltage = sum(np.real(a * np.exp(1j * w * time)) for a, w in zip(rf, omega))
    current = voltage / 100
    v = np.array([tones.phasor(time, voltage, f, 60e-9, 110e-9) for f in TONES])
    i = np.array([tones.phasor(time, current, f, 60e-9, 110e-9) for f in TONES])
    expected = 20 * np.log10(np.abs(load / (load + 50) / figures.reference(TONES)))
    assert figures.gains_db(v, 0.02, TONES) == pytest.approx(expected, abs=1e-9)
    assert figures.zin(v, i) == pytest.approx(np.full(5, 100.0), rel=1e-9)


# figures, both orders of the passband

def test_figures_take_the_weaker_passband():
    gains = {1780e6: -12.0, 1860e6: -9.0, 1900e6: -5.0, 1940e6: -2.0, 1980e6: -3.0}
    assert figures.figures(gains) == pytest.approx(
        {"loss_1940_db": 2.0, "loss_1980_db": 3.0, "supp_1860_db": 6.0, "supp_1780_db": 9.0})


def test_figures_take_the_weaker_passband_swapped():
    gains = {1780e6: -12.0, 1860e6: -9.0, 1900e6: -5.0, 1940e6: -3.0, 1980e6: -2.0}
    assert figures.figures(gains) == pytest.approx(
        {"loss_1940_db": 3.0, "loss_1980_db": 2.0, "supp_1860_db": 6.0, "supp_1780_db": 9.0})


def test_figures_ignore_key_order():
    gains = {1980e6: -3.0, 1940e6: -2.0, 1900e6: -5.0, 1860e6: -9.0, 1780e6: -12.5}
    assert figures.figures(gains)["supp_1780_db"] == pytest.approx(9.5)


# zin

def test_zin_of_a_capacitor():
    z = figures.zin([1.0 + 0j], [2j * np.pi * 1e9 * 1e-12])
    assert z[0] == pytest.approx(-1j / (2 * np.pi * 1e9 * 1e-12), rel=1e-12)


# garbled input

def test_missing_tone_raises():
    with pytest.raises(figures.FigureError, match="1860"):
        figures.figures({1780e6: -12.0, 1940e6: -2.0, 1980e6: -3.0})


def test_nan_gain_raises():
    with pytest.raises(figures.FigureError):
        figures.figures({1780e6: -12.0, 1860e6: math.nan, 1940e6: -2.0, 1980e6: -3.0})


def test_bad_phasors_raise():
    with pytest.raises(figures.FigureError):
        figures.gains_db([0.01, 0.01], 0.02, TONES)
    with pytest.raises(figures.FigureError):
        figures.gains_db([0.01, np.nan], 0.02, TONES[:2])
    with pytest.raises(figures.FigureError):
        figures.gains_db([0.01, 0.0], 0.02, TONES[:2])
    with pytest.raises(figures.FigureError):
        figures.gains_db([0.01], 0.0, TONES[:1])


def test_bad_currents_raise():
    with pytest.raises(figures.FigureError):
        figures.zin([1.0, 1.0], [0.01, 0.0])
    with pytest.raises(figures.FigureError):
        figures.zin([1.0, np.nan], [0.01, 0.01])
    with pytest.raises(figures.FigureError):
        figures.zin([1.0], [0.01, 0.01])
    with pytest.raises(figures.FigureError):
        figures.zin([], [])
