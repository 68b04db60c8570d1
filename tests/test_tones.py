import math
from pathlib import Path

import numpy as np
import pytest

from nampath import spice, tones

CASES = Path(__file__).parent / "cases"

STEP = 1e-12
START, STOP = 60e-9, 110e-9
TIME = np.arange(110001) * STEP


def cosine(amplitude, frequency, phase, time=TIME):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# known answers

def test_cosine_gives_amplitude_and_phase():
    value = cosine(0.3, 1940e6, 0.7) + cosine(0.05, 1980e6, -2.0) + 0.4
    assert tones.phasor(TIME, value, 1940e6, START, STOP) == pytest.approx(0.3 * np.exp(0.7j), rel=1e-9)
    assert tones.phasor(TIME, value, 1980e6, START, STOP) == pytest.approx(0.05 * np.exp(-2.0j), rel=1e-9)


def test_spice_sine_lags_by_a_quarter_cycle():
    value = 0.02 * np.sin(2 * np.pi * 1860e6 * TIME)
    assert tones.phasor(TIME, value, 1860e6, START, STOP) == pytest.approx(-0.02j, rel=1e-9)


def test_empty_bin_stays_empty():
    value = sum(cosine(0.01, frequency, 0.1) for frequency in (1780e6, 1860e6, 1900e6, 1940e6, 1980e6))
    assert abs(tones.phasor(TIME, value, 1960e6, START, STOP)) < 1e-12


def test_window_ignores_what_lies_outside():
    value = np.where(TIME < START, 5.0, 0.0) + cosine(0.1, 1900e6, 0.0)
    assert tones.phasor(TIME, value, 1900e6, START, STOP) == pytest.approx(0.1, rel=1e-9)


def test_ngspice_output(tmp_path):
    # nine-digit times from wrdata, sin() and a 90 degree sin() through a 50 ohm divider
    spice.run((CASES / "tones.sp").read_text(), "tones", tmp_path)
    time, voltage, current = spice.read_columns(tmp_path / "tone.dat", 3).T
    assert tones.phasor(time, voltage, 1940e6, START, STOP) == pytest.approx(-0.01j, rel=1e-3)
    assert tones.phasor(time, voltage, 1980e6, START, STOP) == pytest.approx(0.005, rel=1e-3)
    assert tones.phasor(time, current, 1940e6, START, STOP) == pytest.approx(0.0002j, rel=1e-3)
    assert abs(tones.phasor(time, voltage, 1960e6, START, STOP)) < 1e-8


def test_bench_tones_are_coherent():
    counts = tones.check_coherent((1780e6, 1860e6, 1900e6, 1940e6, 1980e6, 1960e6), START, STOP)
    assert counts == [89, 93, 95, 97, 99, 98]


def test_dbm():
    assert tones.dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert tones.dbm(0.01) == pytest.approx(-30.0, abs=1e-12)
    assert tones.dbm(1.0, resistance=100.0) == pytest.approx(10 * math.log10(5.0), abs=1e-12)


# garbled input

def test_incoherent_window_raises():
    with pytest.raises(tones.ToneError, match="whole number"):
        tones.check_coherent((1940e6,), START, START + 50.1e-9)
    with pytest.raises(tones.ToneError):
        tones.phasor(TIME, cosine(1.0, 1945e6, 0.0), 1945e6, START, STOP)


def test_swapped_or_empty_window_raises():
    with pytest.raises(tones.ToneError):
        tones.check_coherent((1940e6,), STOP, START)
    with pytest.raises(tones.ToneError):
        tones.check_coherent((0.0,), START, STOP)


def test_uncovered_window_raises():
    value = cosine(1.0, 1940e6, 0.0)
    with pytest.raises(tones.ToneError, match="cover"):
        tones.phasor(TIME[:100000], value[:100000], 1940e6, START, STOP)
    with pytest.raises(tones.ToneError, match="cover"):
        tones.phasor(TIME[70000:], value[70000:], 1940e6, START, STOP)


def test_window_off_the_grid_raises():
    value = cosine(1.0, 1940e6, 0.0)
    with pytest.raises(tones.ToneError, match="grid"):
        tones.phasor(TIME, value, 1940e6, START + 0.5e-12, STOP + 0.5e-12)


def test_uneven_step_raises():
    time = TIME.copy()
    time[70000] += 1e-3 * STEP
    with pytest.raises(tones.ToneError, match="uniform"):
        tones.phasor(time, cosine(1.0, 1940e6, 0.0), 1940e6, START, STOP)


def test_nan_and_mismatch_raise():
    value = cosine(1.0, 1940e6, 0.0)
    value[80000] = np.nan
    with pytest.raises(tones.ToneError, match="finite"):
        tones.phasor(TIME, value, 1940e6, START, STOP)
    with pytest.raises(tones.ToneError, match="matching"):
        tones.phasor(TIME, value[:-1], 1940e6, START, STOP)
    with pytest.raises(tones.ToneError):
        tones.phasor([], [], 1940e6, START, STOP)


def test_tone_above_half_the_sample_rate_raises():
    time = np.arange(1101) * 1e-10
    with pytest.raises(tones.ToneError, match="half"):
        tones.phasor(time, np.zeros(time.size), 6e9, START, STOP)


def test_dbm_of_nothing_raises():
    for amplitude in (0.0, -1.0, math.nan):
        with pytest.raises(tones.ToneError):
            tones.dbm(amplitude)
