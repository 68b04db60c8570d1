import math
from dataclasses import replace

import numpy as np
import pytest

from nampath import blocks, model, zin
from nampath import filter as figures

F_LO = blocks.F_LO
PERIOD = 1 / F_LO
SETTLE, WINDOW = 20e-9, 50e-9


def ideal_switches(r_on=5.0, width=0.25, ramp=1e-15):
    on = tuple(k * PERIOD / 4 for k in range(4))
    off = tuple(start + width * PERIOD for start in on)
    return model.Switches(f_lo=F_LO, on=on, off=off, g_on=(1 / r_on,) * 4, ramp=ramp)


def held_baseband():
    """A baseband node so large that it sits at its operating point."""
    return model.Resonator(c_xg=1.0, c_xf=0.0, g_q=0.0, c_yf=1e-12, g_out=1e-6, g_cm=0.0, gm=1e-6, i_lim=1.0)


def circuit(**changes):
    values = dict(r_source=50.0, r_load=50.0, c_load=0.0, c_plate=0.0, g_plate=0.0, c_dc=1.0, c_rf=0.0,
                  switches=ideal_switches(), i_path=held_baseband(), q_path=held_baseband())
    values.update(changes)
    return model.Circuit(**values)


def expected_gain_db(frequency, shunt, c_load=0.0):
    """Gain against the reference for a shunt impedance on the rf node beside the LNA load."""
    omega = 2 * math.pi * frequency
    load = 1 / (1 / figures.R_LOAD + 1j * omega * c_load + 1 / shunt)
    v = load / (load + figures.R_SOURCE)
    return 20 * math.log10(abs(v) / abs(figures.reference([frequency])[0]))


# known answers

def test_switches_open_leave_the_capacitive_network(tmp_path):
    """With every switch open, rf sees the plate and C_dc in series with C_rf."""
    frequency = 1940e6
    omega = 2 * math.pi * frequency
    test = circuit(c_load=figures.C_LOAD, c_plate=0.5e-12, c_dc=30e-12, c_rf=1e-12,
                   switches=replace(ideal_switches(), g_on=(0.0,) * 4))
    (gain,) = model.gains(test, [(-30.0, frequency)], SETTLE, WINDOW, tmp_path)
    shunt = 1 / (1j * omega * 0.5e-12 + 1 / (1 / (1j * omega * 30e-12) + 1 / (1j * omega * 1e-12)))
    assert gain == pytest.approx(expected_gain_db(frequency, shunt, figures.C_LOAD), abs=0.02)
    # the same network with twice the switch-node capacitance reads differently
    assert abs(gain - expected_gain_db(frequency, shunt / 2, figures.C_LOAD)) > 0.5


def test_ideal_four_path_on_a_held_baseband_is_its_switch_resistance(tmp_path):
    """One switch on at every instant into a baseband at AC ground: rf sees R_SW."""
    frequency = 1940e6
    (gain,) = model.gains(circuit(), [(-30.0, frequency)], SETTLE, WINDOW, tmp_path)
    assert gain == pytest.approx(expected_gain_db(frequency, 5.0), abs=0.05)
    assert abs(gain - expected_gain_db(frequency, 10.0)) > 3


def test_gaps_between_windows_raise_the_resistance(tmp_path):
    """Windows of 20 % leave the node open a fifth of the time, so it reads higher than R_SW."""
    frequency = 1940e6
    (full,) = model.gains(circuit(), [(-30.0, frequency)], SETTLE, WINDOW, tmp_path / "full")
    (gapped,) = model.gains(circuit(switches=ideal_switches(width=0.2)), [(-30.0, frequency)], SETTLE, WINDOW,
                            tmp_path / "gapped")
    assert gapped > full + 0.5


def test_calibration_meets_the_measured_resistance(tmp_path):
    test = circuit(c_rf=0.8e-12, switches=ideal_switches(ramp=20e-12))
    calibrated = model.calibrate(test, 6.0, 1780e6, tmp_path, 20e-9, 50e-9)
    measured = model.effective_resistance(calibrated, 1780e6, tmp_path, 20e-9, 50e-9)
    assert measured == pytest.approx(6.0, rel=2e-3)
    assert calibrated.switches.g_on[0] != pytest.approx(1 / 6.0, rel=1e-3)


def test_resonant_baseband_follows_the_harmonic_equation(tmp_path):
    """With ideal windows the model's passband gain agrees with the Z_in equation's, R_sh taken by harmonic."""
    f0, q, r_peak, c_rf, c_dc = 20e6, 10.0, 1000.0, 0.8e-12, 30e-12
    node = model.resonator(f0=f0, q=q, r_peak=r_peak, c_common=40e-12, g_common=1e-3, gm=8e-3, g_out=1e-5,
                           i_lim=1e-3)
    test = circuit(c_load=figures.C_LOAD, c_dc=c_dc, c_rf=c_rf, switches=ideal_switches(r_on=5.0),
                   i_path=node, q_path=node)
    frequencies = [1860e6, 1940e6, 1980e6]
    gains = model.gains(test, [(-30.0, frequency) for frequency in frequencies], 200e-9, 50e-9, tmp_path)

    # the per-node parallel RLC, and the common mode as its capacitance and conductance
    def z_bb(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        omega = 2 * math.pi * f0
        return 1 / (1 / r_peak + s * q / (omega * r_peak) + omega * q / (r_peak * s))

    def z_cm(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return 1 / (1e-3 + s * 40e-12)

    def z_dc(frequency):
        return 1 / (2j * math.pi * np.asarray(frequency, dtype=float) * c_dc)

    blocks_ = zin.Blocks(r_sw=5.0, z_bb=z_bb, z_cm=z_cm, c_rf=c_rf, z_dc=z_dc, y_plate=lambda f: 0 * np.asarray(f),
                         r_th=figures.R_THEVENIN, c_load=figures.C_LOAD)
    predicted = zin.equation(np.array(frequencies), F_LO, blocks_)
    expected = [expected_gain_db(frequency, z_in, figures.C_LOAD) for frequency, z_in in zip(frequencies, predicted)]
    for gain, value in zip(gains, expected):
        assert gain == pytest.approx(value, abs=0.15)

    # the plain shunt, 4.3 (R_th + R_SW), misses the passband by far more
    plain = zin.SHUNT_FACTOR * (figures.R_THEVENIN + 5.0)
    carriers = np.array(frequencies[1:])
    unshunted = zin.node(carriers, blocks_, zin.switch_side(carriers, F_LO, blocks_, plain))
    for frequency, gain, z_in in zip(carriers, gains[1:], unshunted):
        assert abs(gain - expected_gain_db(frequency, z_in, figures.C_LOAD)) > 0.5


# garbled input

def test_resonator_rejects_what_no_circuit_gives():
    with pytest.raises(model.ModelError):
        model.resonator(f0=20e6, q=10, r_peak=1000, c_common=1e-9, g_common=1e-3, gm=8e-3, g_out=1e-5, i_lim=1e-3)
    with pytest.raises(model.ModelError):
        model.resonator(f0=20e6, q=10, r_peak=1000, c_common=40e-12, g_common=1e-3, gm=8e-3, g_out=1e-2, i_lim=1e-3)
    with pytest.raises(model.ModelError):
        model.resonator(f0=float("nan"), q=10, r_peak=1000, c_common=40e-12, g_common=1e-3, gm=8e-3, g_out=1e-5,
                        i_lim=1e-3)


def test_resonator_elements_give_back_its_figures():
    f0, q, r_peak, gm = 20e6, 8.0, 1100.0, 7e-3
    node = model.resonator(f0=f0, q=q, r_peak=r_peak, c_common=37e-12, g_common=3e-3, gm=gm, g_out=1e-4, i_lim=4e-4)
    c_x = node.c_xg + 2 * node.c_xf
    c_y = 2 * node.c_yf
    assert gm / math.sqrt(c_x * c_y) / (2 * math.pi) == pytest.approx(f0, rel=1e-9)
    g_x = 2 * node.g_q + node.g_out * (1 + c_x / c_y)
    assert 1 / g_x == pytest.approx(r_peak, rel=1e-9)
    assert 2 * math.pi * f0 * c_x / g_x == pytest.approx(q, rel=1e-9)


def test_windows_fold_into_the_period_and_reject_non_pulses():
    on, off = model.windows(F_LO, [PERIOD * 1.1, 0, 0, 0], [PERIOD * 1.35, PERIOD / 4, PERIOD / 4, PERIOD / 4])
    assert on[0] == pytest.approx(0.1 * PERIOD)
    assert off[0] == pytest.approx(0.35 * PERIOD)
    with pytest.raises(model.ModelError):
        model.windows(F_LO, [0, 0, 0, 0], [PERIOD * 0.6, PERIOD / 4, PERIOD / 4, PERIOD / 4])
    with pytest.raises(model.ModelError):
        model.windows(F_LO, [0, 0, 0], [PERIOD / 4] * 3)


def test_common_mode_from_the_impedance():
    def z_cm(frequency):
        return 1 / (2e-3 + 2j * math.pi * frequency * 37e-12)
    capacitance, conductance = model.common_mode(z_cm)
    assert capacitance == pytest.approx(37e-12, rel=1e-9)
    assert conductance == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.common_mode(lambda frequency: 1 / (2e-3 - 2j * math.pi * frequency * 37e-12))


def test_model_refuses_a_missing_build(tmp_path):
    with pytest.raises(model.ModelError, match="not built"):
        model.run(circuit(), [(1.0, 1940e6)], SETTLE, WINDOW, tmp_path, build_dir=tmp_path / "none")


def test_model_refuses_a_parameter_that_is_not_a_number(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(circuit(c_rf=float("nan")), [(1.0, 1940e6)], SETTLE, WINDOW, tmp_path)
