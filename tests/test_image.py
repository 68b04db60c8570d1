import math
from pathlib import Path

import numpy as np
import pytest

from nampath import filter as figures
from nampath import spice, tones

CASES = Path(__file__).parent / "cases"

F_LO = 1960e6
START, STOP = 60e-9, 110e-9
TIME = np.arange(110001) * 1e-12


def cosine(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


# known answers

def test_image_mirrors_about_the_lo():
    assert figures.image_frequency(1980e6, F_LO) == pytest.approx(1940e6)
    assert figures.image_frequency(1940e6, F_LO) == pytest.approx(1980e6)


def test_tone_over_its_image():
    value = cosine(0.01, 1980e6, 0.4) + cosine(0.0002, 1940e6, -1.1) + cosine(0.003, F_LO)
    levels = figures.image_levels(TIME, value, 1980e6, F_LO, START, STOP)
    assert levels["tone_dbm"] == pytest.approx(-30.0, abs=1e-6)
    assert levels["image_dbm"] == pytest.approx(-30.0 - 20 * math.log10(50), abs=1e-6)
    assert levels["rejection_db"] == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_image_stronger_than_the_tone_is_negative():
    value = cosine(0.0002, 1980e6) + cosine(0.01, 1940e6)
    assert figures.image_levels(TIME, value, 1980e6, F_LO, START, STOP)["rejection_db"] == pytest.approx(
        -20 * math.log10(50), abs=1e-6)


def test_tone_below_the_lo():
    value = cosine(0.01, 1940e6) + cosine(0.001, 1980e6)
    assert figures.image_levels(TIME, value, 1940e6, F_LO, START, STOP)["rejection_db"] == pytest.approx(
        20.0, abs=1e-6)


def test_ngspice_output(tmp_path):
    spice.run((CASES / "image.sp").read_text(), "image", tmp_path)
    time, value = spice.read_columns(tmp_path / "image.dat", 2).T
    levels = figures.image_levels(time, value, 1980e6, F_LO, START, STOP)
    assert levels["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert levels["rejection_db"] == pytest.approx(20 * math.log10(50), abs=0.01)


# garbled input

def test_no_image_raises():
    for tone, lo in ((1960e6, F_LO), (4000e6, F_LO), (-1980e6, F_LO), (math.nan, F_LO), (1980e6, math.inf)):
        with pytest.raises(figures.FigureError):
            figures.image_frequency(tone, lo)


def test_window_incoherent_with_the_lo_raises():
    value = cosine(0.01, 1980e6) + cosine(0.0002, 1940e6)
    with pytest.raises(tones.ToneError, match="whole number"):
        figures.image_levels(TIME, value, 1980e6, 1965e6, START, STOP)
    with pytest.raises(tones.ToneError, match="whole number"):
        figures.image_levels(TIME, value, 1980e6, F_LO, START, START + 25e-9)


def test_silent_record_raises():
    with pytest.raises(tones.ToneError, match="dBm"):
        figures.image_levels(TIME, np.zeros(TIME.size), 1980e6, F_LO, START, STOP)


def test_short_or_broken_record_raises():
    value = cosine(0.01, 1980e6) + cosine(0.0002, 1940e6)
    with pytest.raises(tones.ToneError, match="cover"):
        figures.image_levels(TIME[:100000], value[:100000], 1980e6, F_LO, START, STOP)
    value[90000] = np.nan
    with pytest.raises(tones.ToneError, match="finite"):
        figures.image_levels(TIME, value, 1980e6, F_LO, START, STOP)
