import dataclasses
import math

import numpy as np
import pytest

from nampath import split, zin

F_LO = 1960e6
PASSBAND = np.array([1940e6, 1980e6])
CORNER = 1 / (2 * np.pi * 50 * 0.2e-12)


def tank(f):
    """1 kOhm, 20 MHz, Q 10 across x."""
    f = np.asarray(f, dtype=float)
    return 1000 / (1 + 10j * (f / 20e6 - 20e6 / np.maximum(f, 1.0)))


def corner(r_sw=3.7):
    plate = lambda f: 2j * np.pi * np.asarray(f) * 0.15e-12 + 3e-4
    return zin.Blocks(r_sw=r_sw, z_bb=tank, z_cm=0.5, c_rf=0.85e-12, z_dc=zin.capacitor(30e-12), y_plate=plate,
                      r_th=25.0, c_load=0.2e-12)


# loss of a shunt, by hand

def test_resistive_shunt_at_low_frequency():
    # 25 ohm beside 50 ohm halves the node's voltage against 50 ohm alone
    assert split.loss_db([25.0], [1e3])[0] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_resistive_shunt_at_the_load_corner():
    # Z_th = 50 || (25 - 25j) = 20 - 10j, so 50 / (70 - 10j) has magnitude 1/sqrt(2)
    assert split.loss_db([50.0], [CORNER])[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_open_shunt_costs_nothing():
    assert split.loss_db([1e12, 1e12], PASSBAND) == pytest.approx([0, 0], abs=1e-6)


# steps

def test_steps_make_the_measured_loss():
    measured = np.array([3.2, 3.4])
    added = split.steps(PASSBAND, F_LO, corner(), measured)
    assert tuple(added) == split.STEPS
    assert sum(added.values()) == pytest.approx(measured, abs=1e-9)
    equation = zin.equation(PASSBAND, F_LO, corner())
    whole = sum(added[step] for step in split.STEPS[:-1])
    assert whole == pytest.approx(split.loss_db(equation, PASSBAND), abs=1e-9)
    assert added["switching"] == pytest.approx(measured - split.loss_db(equation, PASSBAND), abs=1e-9)


def test_first_steps_by_hand():
    added = split.steps(PASSBAND, F_LO, corner(r_sw=4.0), [3.0, 3.0])
    first = split.loss_db(np.full(2, zin.SHUNT_FACTOR * 25.0), PASSBAND)
    second = split.loss_db(np.full(2, 4.0 + zin.SHUNT_FACTOR * 29.0), PASSBAND)
    assert added["rsh"] == pytest.approx(first, abs=1e-9)
    assert added["rsw"] == pytest.approx(second - first, abs=1e-9)
    # 107 ohm beside the load costs about 1.7 dB; R_SW adds series and shunt resistance, which lowers it a little
    assert np.all((added["rsh"] > 1.5) & (added["rsh"] < 2.0))
    assert np.all((added["rsw"] < 0) & (added["rsw"] > -0.3))
    assert np.all(added["harmonics"] > 0.3)


def test_higher_switch_resistance_takes_more_back():
    low = split.steps(PASSBAND, F_LO, corner(r_sw=3.0), [3.0, 3.0])["rsw"]
    high = split.steps(PASSBAND, F_LO, corner(r_sw=6.0), [3.0, 3.0])["rsw"]
    assert np.all(high < low)


# garbled input

def test_garbled_loss_input_raises():
    for z_in, frequencies in (([25.0], [1e3, 2e3]), ([np.nan], [1e3]), ([-5.0 + 1j], [1e3]), ([0.0], [1e3]),
                              ([25.0], [-1e3]), ([], [])):
        with pytest.raises(split.SplitError):
            split.loss_db(z_in, frequencies)


def test_garbled_steps_input_raises():
    with pytest.raises(split.SplitError):
        split.steps(PASSBAND, F_LO, corner(), [3.0])
    with pytest.raises(split.SplitError):
        split.steps(PASSBAND, F_LO, corner(), [3.0, math.nan])
    with pytest.raises(zin.EquationError):
        split.steps(PASSBAND, F_LO, dataclasses.replace(corner(), r_th=0.0), [3.0, 3.0])
    with pytest.raises(zin.EquationError):
        split.steps(PASSBAND, -F_LO, corner(), [3.0, 3.0])
    with pytest.raises(zin.EquationError):
        split.steps([[1940e6, 1980e6]], F_LO, corner(), [3.0, 3.0])
