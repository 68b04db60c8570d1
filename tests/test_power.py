import math
from pathlib import Path

import numpy as np
import pytest

from nampath import power, spice

CASES = Path(__file__).parent / "cases"

TIME = np.arange(11) * 1e-9


# ngspice sign convention

def test_supply_feeding_the_circuit_delivers_power():
    current = np.full(TIME.size, -10e-3)
    assert power.average_power(TIME, current, 1.2, 0.0, 10e-9) == pytest.approx(12e-3, rel=1e-12)


def test_supply_taking_current_back_delivers_negative_power():
    current = np.full(TIME.size, 10e-3)
    assert power.average_power(TIME, current, 1.2, 0.0, 10e-9) == pytest.approx(-12e-3, rel=1e-12)


def test_ngspice_supply_current_is_negative(tmp_path):
    spice.run((CASES / "supply.sp").read_text(), "supply", tmp_path)
    time, current = spice.read_columns(tmp_path / "supply.dat", 2).T
    assert power.average_power(time, current, 1.2, 2e-9, 10e-9) == pytest.approx(1.44e-3, rel=1e-9)


# known waveforms

def test_ramp_averages_to_its_middle():
    current = -20e-3 * TIME / TIME[-1]
    assert power.average_power(TIME, current, 1.2, 0.0, 10e-9) == pytest.approx(12e-3, rel=1e-12)
    assert power.average_power(TIME, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(12e-3, rel=1e-12)
    assert power.average_power(TIME, current, 1.2, 0.0, 5e-9) == pytest.approx(6e-3, rel=1e-12)


def test_ripple_averages_out():
    time = np.arange(1001) * 1e-12
    current = -5e-3 - 3e-3 * np.sin(2 * np.pi * 2e9 * time)
    assert power.average_power(time, current, 1.08, 0.0, 1e-9) == pytest.approx(5.4e-3, rel=1e-9)


def test_total():
    assert power.total_mw([17.0, 5.0, 0.024]) == pytest.approx(22.024)


# garbled input

def test_uncovered_window_raises():
    current = np.full(TIME.size, -1e-3)
    for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)):
        with pytest.raises(power.PowerError):
            power.average_power(TIME, current, 1.2, start, stop)


def test_bad_samples_raise():
    current = np.full(TIME.size, -1e-3)
    with pytest.raises(power.PowerError):
        power.average_power(TIME, current[:-1], 1.2, 0.0, 5e-9)
    with pytest.raises(power.PowerError):
        power.average_power(TIME[::-1], current, 1.2, 0.0, 5e-9)
    current[3] = np.nan
    with pytest.raises(power.PowerError):
        power.average_power(TIME, current, 1.2, 0.0, 5e-9)
    with pytest.raises(power.PowerError):
        power.average_power(TIME, np.full(TIME.size, -1e-3), math.nan, 0.0, 5e-9)


def test_bad_parts_raise():
    for parts in ([], [17.0, -0.5], [17.0, math.nan]):
        with pytest.raises(power.PowerError):
            power.total_mw(parts)
