import math

import numpy as np
import pytest

from nampath import zin

F_LO = 1960e6


def constant(value):
    return lambda f: np.full(np.shape(f), value, dtype=complex)


def bare(f, z_bb, r_sw=5.0, r_th=25.0, z_cm=0.0, c_rf=0.0, c_dc=math.inf):
    return zin.equation(np.atleast_1d(f), F_LO, r_sw, z_bb, z_cm, c_rf, c_dc, r_th)


# weights

def test_weights():
    assert zin.weight(1) == pytest.approx(2 / math.pi ** 2, rel=1e-12)
    assert round(zin.weight(1), 3) == 0.203
    assert zin.weight(0) == 0.25
    assert zin.weight(2) == pytest.approx(1 / math.pi ** 2, rel=1e-12)


# the bare equation

def test_bare_equation_is_exact():
    r_sh = 4.3 * (25 + 5)
    expected = 5 + 1 / (1 / (1000 * 2 / math.pi ** 2) + 1 / r_sh)
    assert bare(1980e6, constant(1000.0))[0] == pytest.approx(expected, rel=1e-12)


def test_inductive_baseband_turns_capacitive_below_the_lo():
    inductor = lambda f: 2j * np.pi * np.asarray(f) * 1e-6
    upper, lower = bare([F_LO + 20e6, F_LO - 20e6], inductor)
    assert upper.imag > 0 > lower.imag
    assert lower == pytest.approx(np.conj(upper), rel=1e-12)
    z = 2 / math.pi ** 2 * 2j * np.pi * 20e6 * 1e-6
    assert upper == pytest.approx(5 + z * 129 / (z + 129), rel=1e-12)


# each term alone, so a factor of 2 in any shows

def test_shunt_caps_a_large_baseband():
    assert bare(1940e6, constant(1e15))[0] == pytest.approx(5 + 129, rel=1e-9)
    assert bare(1940e6, constant(1e15), r_th=50.0)[0] == pytest.approx(5 + 4.3 * 55, rel=1e-9)


def test_common_mode_at_the_tone():
    z_cm = lambda f: np.where(np.asarray(f) < 1960e6, 4.0, 0.0)
    assert bare(1940e6, 0.0, r_sw=0.0, z_cm=z_cm)[0] == pytest.approx(1.0, rel=1e-12)


def test_common_mode_at_twice_the_lo():
    # 1980 MHz folds from 2 f_LO - 1980 MHz = 1940 MHz
    z_cm = lambda f: np.where(np.asarray(f) < 1960e6, math.pi ** 2 * (1 + 1j), 0.0)
    assert bare(1980e6, 0.0, r_sw=0.0, z_cm=z_cm)[0] == pytest.approx(1 - 1j, rel=1e-12)


def test_rf_node_capacitance():
    f = 1940e6
    c_rf = 1 / (2 * np.pi * f * 50)
    assert bare(f, 0.0, r_sw=50.0, c_rf=c_rf)[0] == pytest.approx(25 - 25j, rel=1e-12)


def test_series_capacitor():
    f = 1860e6
    c_dc = 1 / (2 * np.pi * f * 10)
    assert bare(f, 0.0, r_sw=50.0, c_dc=c_dc)[0] == pytest.approx(50 - 10j, rel=1e-12)


def test_switch_resistance():
    assert bare(1860e6, 0.0, r_sw=8.0)[0] == pytest.approx(8.0, rel=1e-12)


# tables

def test_table_interpolates_and_conjugates():
    frequency = np.array([10e6, 20e6, 30e6])
    table = (frequency, 100 + 1j * frequency / 1e6)
    assert zin.evaluate(table, [15e6, -25e6]) == pytest.approx([100 + 15j, 100 - 25j], rel=1e-12)


def test_table_refuses_to_extrapolate():
    function = zin.interpolate([10e6, 30e6], [1.0, 2.0])
    for f in (9.9e6, 30.1e6):
        with pytest.raises(zin.EquationError, match="outside"):
            function(f)
    with pytest.raises(zin.EquationError, match="outside"):
        bare(1780e6, ([10e6, 100e6], [1.0, 2.0]))


def test_garbled_table_raises():
    for frequency, impedance in (([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, np.nan]),
                                 ([1.0, 2.0, 3.0], [1.0, 1.0])):
        with pytest.raises(zin.EquationError):
            zin.interpolate(frequency, impedance)


def test_bad_arguments_raise():
    with pytest.raises(zin.EquationError):
        bare(1940e6, 0.0, c_dc=0.0)
    with pytest.raises(zin.EquationError):
        bare(-1940e6, 0.0)
    with pytest.raises(zin.EquationError):
        bare(1940e6, constant(np.nan))


# error_pct, largest first and last

def test_error_takes_the_largest():
    predicted = np.array([100.0, 100.0, 100.0])
    assert zin.error_pct([110.0, 102.0, 99.0], predicted) == pytest.approx(10.0)
    assert zin.error_pct([99.0, 102.0, 110.0], predicted) == pytest.approx(10.0)
    assert zin.error_pct([100.0, 80.0, 105.0], predicted) == pytest.approx(20.0)


def test_error_is_against_the_prediction():
    assert zin.error_pct([100.0], [50.0]) == pytest.approx(100.0)
    assert zin.error_pct([50.0], [100.0]) == pytest.approx(50.0)
    assert zin.error_pct([100j], [100.0]) == pytest.approx(0.0)


def test_error_of_garbled_input_raises():
    for measured, predicted in (([1.0], [0.0]), ([np.nan], [1.0]), ([1.0, 2.0], [1.0]), ([], [])):
        with pytest.raises(zin.EquationError):
            zin.error_pct(measured, predicted)
