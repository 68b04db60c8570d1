import math

import numpy as np
import pytest

from nampath import zin

F_LO = 1960e6


def constant(value):
    return lambda f: np.full(np.shape(f), value, dtype=complex)


# exactly 4.28 (R_th + R_SW) with no capacitance
PLAIN = 1 / (math.pi ** 2 / 8 - 1)


def blocks(z_bb=0.0, r_sw=5.0, r_th=25.0, z_cm=0.0, c_rf=0.0, c_dc=math.inf, y_plate=0.0, c_load=0.0):
    return zin.Blocks(r_sw=r_sw, z_bb=z_bb, z_cm=z_cm, c_rf=c_rf, z_dc=zin.capacitor(c_dc), y_plate=y_plate,
                      r_th=r_th, c_load=c_load)


def bare(f, z_bb, **values):
    return zin.equation(np.atleast_1d(f), F_LO, blocks(z_bb, **values))


# weights

def test_weights():
    assert zin.weight(1) == pytest.approx(2 / math.pi ** 2, rel=1e-12)
    assert round(zin.weight(1), 3) == 0.203
    assert zin.weight(0) == 0.25
    assert zin.weight(2) == pytest.approx(1 / math.pi ** 2, rel=1e-12)


# the bare equation

def test_bare_equation_is_exact():
    r_sh = PLAIN * (25 + 5)
    expected = 5 + 1 / (1 / (1000 * 2 / math.pi ** 2) + 1 / r_sh)
    assert bare(1980e6, constant(1000.0))[0] == pytest.approx(expected, rel=1e-12)


def test_inductive_baseband_turns_capacitive_below_the_lo():
    inductor = lambda f: 2j * np.pi * np.asarray(f) * 1e-6
    upper, lower = bare([F_LO + 20e6, F_LO - 20e6], inductor)
    assert upper.imag > 0 > lower.imag
    assert lower == pytest.approx(np.conj(upper), rel=1e-12)
    z = 2 / math.pi ** 2 * 2j * np.pi * 20e6 * 1e-6
    r_sh = PLAIN * 30
    assert upper == pytest.approx(5 + z * r_sh / (z + r_sh), rel=1e-12)


# each term alone, so a factor of 2 in any shows

def test_shunt_caps_a_large_baseband():
    assert bare(1940e6, constant(1e15))[0] == pytest.approx(5 + PLAIN * 30, rel=1e-9)
    assert bare(1940e6, constant(1e15), r_th=50.0)[0] == pytest.approx(5 + PLAIN * 55, rel=1e-9)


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


def test_plate_network_beside_the_whole():
    f = 1860e6
    c_dc = 1 / (2 * np.pi * f * 10)
    assert bare(f, 0.0, r_sw=50.0, y_plate=0.01)[0] == pytest.approx(100 / 3, rel=1e-12)
    # 50 - 10j beside 100 ohm
    expected = 1 / (1 / (50 - 10j) + 0.01)
    assert bare(f, 0.0, r_sw=50.0, c_dc=c_dc, y_plate=0.01)[0] == pytest.approx(expected, rel=1e-12)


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
    for name in ("r_sw", "r_th", "c_rf", "c_load"):
        for value in (-1.0, math.nan, math.inf):
            with pytest.raises(zin.EquationError, match=name):
                blocks(**{name: value})
    with pytest.raises(zin.EquationError):
        blocks(r_th=0.0)
    with pytest.raises(zin.EquationError):
        zin.equation(np.array([[1940e6, 1980e6]]), F_LO, blocks())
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


# the re-radiation shunt, harmonic by harmonic

def bands(**values):
    """Z_ext of R_th, with other values in bands around the harmonics named by |n|."""
    def impedance(f):
        f = np.asarray(f, dtype=float)
        z = np.full(f.shape, 25.0, dtype=complex)
        for order, value in values.items():
            n = int(order[1:])
            z = np.where(np.abs(f - n * F_LO) < 300e6, value, z)
        return z
    return impedance


def test_no_capacitance_gives_the_plain_shunt():
    assert zin.SHUNT_FACTOR == pytest.approx(4.2790, abs=1e-4)
    f = np.array([1780e6, 1940e6, 1980e6])
    for harmonics in (1, 8, 64):
        r_sh = zin.shunt(f, F_LO, 5.0, 25.0, 25.0, harmonics)
        assert r_sh == pytest.approx(np.full(3, PLAIN * 30), rel=1e-12)
    assert zin.harmonic_shunt(f, F_LO, blocks()) == pytest.approx(np.full(3, 4.2790 * 30), rel=1e-5)
    assert zin.harmonic_shunt(f, F_LO, blocks(r_sw=2.0, r_th=50.0)) == pytest.approx(np.full(3, PLAIN * 52), rel=1e-12)


def test_capacitive_harmonic_lowers_the_shunt():
    # R_th beside a capacitor of -j25 ohm at the third harmonic only; n = -3 lands at a negative
    # frequency, so it sees 12.5 + j12.5
    r_sh = zin.shunt([1940e6], F_LO, 5.0, bands(n3=12.5 - 12.5j), 25.0)[0]
    expected = 1 / ((math.pi ** 2 / 8 - 1 - 1 / 9) / 30 + (1 / 9) / (17.5 + 12.5j))
    assert r_sh == pytest.approx(expected, rel=1e-12)
    assert abs(r_sh) < 0.9 * PLAIN * 30

    # C_rf at the switches: every harmonic sees less than R_th
    plain = zin.harmonic_shunt([1940e6], F_LO, blocks())[0]
    loaded = zin.harmonic_shunt([1940e6], F_LO, blocks(c_rf=0.85e-12))[0]
    assert abs(loaded) < 0.6 * abs(plain)


@pytest.mark.parametrize("third, fifth", [(10 - 20j, 3 - 8j), (3 - 8j, 10 - 20j)])
def test_negative_harmonic_conjugates(third, fifth):
    # at 1940 MHz, n = -3 sits at -5900 MHz and n = 5 at +9780 MHz
    r_sh = zin.shunt([1940e6, 1980e6], F_LO, 5.0, bands(n3=third, n5=fifth), 25.0)
    rest = (math.pi ** 2 / 8 - 1 - 1 / 9 - 1 / 25) / 30
    expected = 1 / (rest + (1 / 9) / (5 + np.conj(third)) + (1 / 25) / (5 + fifth))
    assert r_sh == pytest.approx(np.full(2, expected), rel=1e-12)


def test_external_sees_c_rf_beside_the_dc_block_branch():
    f = 1940e6
    c_rf = 1 / (2 * np.pi * f * 25)
    assert zin.external(blocks(c_rf=c_rf), [f, -f]) == pytest.approx([12.5 - 12.5j, 12.5 + 12.5j], rel=1e-12)
    # no C_rf: -j25 in series with R_th beside a 25 ohm plate
    branch = zin.Blocks(r_sw=5.0, z_bb=0.0, z_cm=0.0, c_rf=0.0, z_dc=-25j, y_plate=0.04, r_th=25.0)
    assert zin.external(branch, [f, -f]) == pytest.approx([12.5 - 25j, 12.5 + 25j], rel=1e-12)


def test_far_harmonics():
    assert blocks(c_rf=1e-12).far == 0.0
    assert blocks(r_th=40.0).far == 40.0


def test_harmonic_count_is_converged():
    # fast-corner values: R_SW 2.8 ohm, C_rf 0.65 pF, plate 0.15 pF beside the 0.2 pF load
    plate = lambda f: 2j * np.pi * np.asarray(f) * 0.15e-12 + 3e-4
    corner = blocks(r_sw=2.8, c_rf=0.65e-12, c_dc=30e-12, y_plate=plate, c_load=0.2e-12)
    f = np.array([1940e6, 1980e6])
    chosen = zin.harmonic_shunt(f, F_LO, corner)
    longer = zin.harmonic_shunt(f, F_LO, corner, 4 * zin.HARMONICS)
    assert np.abs(chosen - longer) / np.abs(longer) == pytest.approx([0, 0], abs=5e-4)
    # not a vacuous check: eight harmonics are a percent out
    assert np.all(np.abs(zin.harmonic_shunt(f, F_LO, corner, 8) - longer) / np.abs(longer) > 0.01)


def test_garbled_shunt_input_raises():
    good = (F_LO, 5.0, 25.0, 25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], F_LO, 5.0, constant(np.nan), 25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([[1940e6]], *good)
    with pytest.raises(zin.EquationError):
        zin.shunt([math.nan], *good)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], F_LO, -5.0, 25.0, 25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], F_LO, 5.0, 25.0, -25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], -F_LO, 5.0, 25.0, 25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], *good, harmonics=0)
    with pytest.raises(zin.EquationError, match="shape"):
        zin.shunt([1940e6], F_LO, 5.0, lambda f: np.array([25.0]), 25.0)
    with pytest.raises(zin.EquationError):
        zin.shunt([1940e6], F_LO, 0.0, 0.0, 0.0)
