from pathlib import Path

import numpy as np
import pytest

from nampath import baseband, resonance, spice, wires, zin

CASES = Path(__file__).parent / "cases"
ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
               "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
               "SIGNOFF_NETLIST": "/tmp/run/cells.spice"}


def table(name):
    return np.loadtxt(CASES / name, ndmin=2)


# known answers: 1 kOhm, 20 MHz, Q 10 across x; 40 pF per node in common mode; 30 pF in series

def test_parallel_rlc():
    result = baseband.figures(table("baseband_good.dat"))
    assert result.peak_ohm == pytest.approx(1000.0, rel=0.01)
    assert result.f0_hz == pytest.approx(20e6, rel=0.005)
    assert result.q == pytest.approx(10.0, rel=0.05)
    assert result.c_dc_f == pytest.approx(30e-12, rel=1e-3)


def tank(frequency, resistance=1000.0, centre=20e6, quality=10.0):
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * centre
    return 1 / (1 / resistance + quality / (1j * omega * resistance / omega0) + 1j * omega * quality / (omega0 * resistance))


def test_callables_cover_the_bands():
    result = baseband.figures(table("baseband_good.dat"))
    # linear interpolation on a log grid of 100 points a decade
    assert abs(result.z_bb(20e6)) == pytest.approx(1000.0, rel=0.04)
    assert result.z_bb(180e6) == pytest.approx(tank(180e6), rel=0.01)
    assert result.z_cm(1.86e9) == pytest.approx(-1j / (2 * np.pi * 1.86e9 * 40e-12), rel=0.01)
    assert result.z_cm(2.14e9).imag < 0


def test_outside_the_table_raises():
    result = baseband.figures(table("baseband_good.dat"))
    with pytest.raises(ValueError):
        result.z_cm(3e9)


# code pins, most significant first

@pytest.mark.parametrize("code, high", [(5, {"code2", "code0"}), (10, {"code3", "code1"})])
def test_deck_sets_the_code(code, high):
    text = baseband.deck(spice.Conditions(ENVIRONMENT), code)
    for pin in ("code3", "code2", "code1", "code0"):
        level = "{vdd}" if pin in high else "0"
        assert f"v{pin} {pin} 0 {level}" in text


def test_bad_code_raises():
    with pytest.raises(LookupError):
        baseband.deck(spice.Conditions(ENVIRONMENT), 16)


# garbled input

@pytest.mark.parametrize("name", ["baseband_short.dat", "baseband_ragged.dat"])
def test_garbled_table_raises(name):
    with pytest.raises(baseband.BasebandError):
        baseband.figures(table(name))


def test_nan_raises():
    data = table("baseband_good.dat")
    data[100, 1] = np.nan
    with pytest.raises(baseband.BasebandError, match="finite"):
        baseband.figures(data)


def test_negative_capacitor_raises():
    data = table("baseband_good.dat")
    data[:, 5] = -data[:, 5]
    with pytest.raises(baseband.BasebandError, match="C_dc"):
        baseband.figures(data)


def test_peak_outside_the_sweep_raises():
    # first-order roll-off from 100 kHz: the largest value sits at the sweep's first point
    data = table("baseband_good.dat")
    data[:, 1] = 1.0 / (1 + (data[:, 0] / 1e5) ** 2)
    data[:, 2] = -(data[:, 0] / 1e5) / (1 + (data[:, 0] / 1e5) ** 2)
    with pytest.raises(resonance.ResonanceError):
        baseband.figures(data)


def test_deck_drives_half_the_differential_impedance():
    text = baseband.deck(spice.Conditions(ENVIRONMENT), 0)
    assert "idp 0 dp dc 0 ac 0.5" in text and "idn 0 dn dc 0 ac -0.5" in text
    assert "icp 0 cp dc 0 ac 1" in text and "icn 0 cn dc 0 ac 1" in text


# DC block: 30 pF with 0.12 ohm and 8.6 pH in series, plate 0.15 pF with 0.3 mS

def test_dc_block_known_answers():
    block = baseband.dc_block(table("dc_block_good.dat"))
    assert block.c_plate_f == pytest.approx(0.15e-12, rel=1e-6)
    for f in (1.94e9, 9.78e9, 250e9):
        omega = 2 * np.pi * f
        assert block.z_dc(f) == pytest.approx(0.12 + 1j * (omega * 8.6e-12 - 1 / (omega * 30e-12)), rel=1e-3, abs=1e-3)
        assert block.y_plate(f) == pytest.approx(3e-4 + 1j * omega * 0.15e-12, rel=1e-6)


def test_dc_block_sweep_must_reach_the_last_harmonic():
    data = table("dc_block_good.dat")
    with pytest.raises(baseband.BasebandError, match="misses"):
        baseband.dc_block(data[data[:, 0] < 0.9 * baseband.BLOCK_STOP])
    with pytest.raises(baseband.BasebandError, match="misses"):
        baseband.dc_block(data[data[:, 0] > 1.5e9])


def test_garbled_dc_block_raises():
    data = table("dc_block_good.dat")
    with pytest.raises(baseband.BasebandError):
        baseband.dc_block(data[:, :4])
    with pytest.raises(baseband.BasebandError):
        baseband.dc_block(data[:3])
    broken = data.copy()
    broken[10, 2] = np.nan
    with pytest.raises(baseband.BasebandError, match="finite"):
        baseband.dc_block(broken)


def test_plate_of_the_wrong_sign_raises():
    data = table("dc_block_good.dat")
    for column in (3, 4):
        flipped = data.copy()
        flipped[:, column] = -flipped[:, column]
        with pytest.raises(baseband.BasebandError, match="plate"):
            baseband.dc_block(flipped)


def test_rf_line_in_series_once_wires_are_placed():
    conditions = spice.Conditions(ENVIRONMENT)
    conditions.wires = wires.Wires(paths=[0.1] * 4, rf=0.07)
    assert "rwire_rf dc_in dc_pin 0.07" in baseband.deck(conditions, 0)


def test_deck_sweeps_the_dc_block_to_the_last_harmonic():
    text = baseband.deck(spice.Conditions(ENVIRONMENT), 0)
    assert "xdc dc_pin dc_out 0 dc_block" in text
    assert "vwire_rf dc_in dc_pin 0" in text
    assert f"ac dec {baseband.BLOCK_PER_DECADE} 1e+09 {baseband.BLOCK_STOP:.6g}" in text
    assert baseband.BLOCK_STOP >= (4 * zin.HARMONICS + 1) * 1960e6 + 20e6
