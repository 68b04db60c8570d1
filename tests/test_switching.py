import math
from pathlib import Path

import numpy as np
import pytest

from nampath import spice, switching

CASES = Path(__file__).parent / "cases"


# known answers

def test_impedance_of_a_resistor_and_its_sign():
    assert switching.impedance(0.004 + 0.001j, 0.001) == pytest.approx(4 + 1j)
    assert switching.impedance(-0.004, -0.001) == pytest.approx(4)
    assert switching.impedance(0.004, -0.001).real == pytest.approx(-4)


def test_parallel_capacitance_comes_off():
    frequency, c_rf = 1780e6, 1.2e-12
    branch = 5.0 + 0.5j
    node = 1 / (1 / branch + 2j * math.pi * frequency * c_rf)
    assert switching.without_capacitance(node, c_rf, frequency) == pytest.approx(branch, rel=1e-9)
    # twice the capacitance leaves a different branch
    assert abs(switching.without_capacitance(node, 2 * c_rf, frequency) - branch) > 0.1


def test_capacitance_from_admittance():
    omega = 2 * math.pi * 1780e6
    assert switching.capacitance(0.2 + 1j * omega * 0.9e-12, 1780e6) == pytest.approx(0.9e-12, rel=1e-9)
    assert switching.capacitance(1j * omega * 0.9e-12, 890e6) == pytest.approx(1.8e-12, rel=1e-9)


def test_inductive_reading_raises():
    with pytest.raises(switching.SwitchingError, match="capacitive"):
        switching.capacitance(0.1 - 0.01j, 1780e6)


def test_samples_cover_one_period():
    instants = switching.sample_times(1e-9, 400e-12, 4)
    assert instants == pytest.approx([1.05e-9, 1.15e-9, 1.25e-9, 1.35e-9])


def test_gate_states_interpolate():
    data = np.loadtxt(CASES / "switching_gates.dat")
    states = switching.gate_states(data[:, 0], data[:, 1:], [150e-12, 250e-12])
    assert states[0] == pytest.approx([0.6, 0.6, 0.0, 0.0])
    assert states[1] == pytest.approx([0.0, 0.9, 0.3, 0.0])


# garbled input

def test_zero_current_raises():
    with pytest.raises(switching.SwitchingError):
        switching.impedance(0.01, 0)
    with pytest.raises(switching.SwitchingError):
        switching.impedance(float("nan"), 0.001)


def test_bad_capacitance_or_frequency_raises():
    with pytest.raises(switching.SwitchingError):
        switching.without_capacitance(5.0, -1e-12, 1780e6)
    with pytest.raises(switching.SwitchingError):
        switching.capacitance(1e-3j, 0.0)


def test_instants_outside_record_raise():
    data = np.loadtxt(CASES / "switching_gates.dat")
    with pytest.raises(switching.SwitchingError, match="outside"):
        switching.gate_states(data[:, 0], data[:, 1:], [350e-12])
    with pytest.raises(switching.SwitchingError):
        switching.gate_states(data[::-1, 0], data[:, 1:], [150e-12])


def test_garbled_record_raises():
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / "switching_garbled.dat", 4)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / "switching_missing.dat", 5)


# wiring from the extracted core

CORE = """* cells
.subckt rfcore rf_sw bb0 g0 vss
X0 bb0 g0 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
C0 rf_sw vss 3e-14
C1 bb0 rf_sw 2e-14
C2 bb0 vss 5e-15
.ends rfcore
.subckt other rf_sw vss
C9 rf_sw vss 1e-12
.ends other
"""


def test_wiring_on_a_net():
    assert switching.wiring_capacitance(CORE, "rfcore", "rf_sw") == pytest.approx(5e-14)
    assert switching.wiring_capacitance(CORE, "rfcore", "bb0") == pytest.approx(2.5e-14)
    assert switching.wiring_capacitance(CORE, "rfcore", "g0") == 0.0


@pytest.mark.parametrize("netlist", [CORE.replace("rfcore", "core"), CORE.replace("3e-14", "3p"),
                                     CORE.replace("C1 bb0 rf_sw 2e-14", "C1 bb0 rf_sw"),
                                     CORE.replace("3e-14", "-3e-14")])
def test_garbled_wiring_raises(netlist):
    with pytest.raises(switching.SwitchingError):
        switching.wiring_capacitance(netlist, "rfcore", "rf_sw")


# gate timing and path shares

F_LO = 1960e6
PERIOD = 1 / F_LO


def trapezoid_gates(time, offset=10e-12, edge=40e-12, low=0.25, high=1.25, widths=(0.25, 0.25, 0.25, 0.25)):
    """Four pulses a quarter period apart with linear edges; each is at mid-swing edge/2 into its edge."""
    gates = []
    for k, width in enumerate(widths):
        start = offset + k * PERIOD / 4 - edge / 2
        phase = (time - start) % PERIOD
        top = width * PERIOD
        rising = np.clip(phase / edge, 0, 1)
        falling = np.clip((top + edge / 2 - phase) / edge + 0.5, 0, 1)
        gates.append(low + (high - low) * np.minimum(rising, falling))
    return np.column_stack(gates)


def test_gate_timing_reads_crossings_widths_and_ramp():
    time = np.arange(0, 40 * PERIOD, 0.5e-12)
    gates = trapezoid_gates(time, widths=(0.25, 0.24, 0.26, 0.25))
    rises, falls, ramp = switching.gate_timing(time, gates, F_LO, 10 * PERIOD, 30 * PERIOD)
    assert rises == pytest.approx([10e-12 + k * PERIOD / 4 for k in range(4)], abs=0.3e-12)
    assert (falls - rises) / PERIOD == pytest.approx([0.25, 0.24, 0.26, 0.25], abs=1e-3)
    # mid-swing to the top is half of a 40 ps edge
    assert ramp == pytest.approx(20e-12, rel=0.05)


def test_gate_timing_takes_its_rise_from_the_rising_edge():
    time = np.arange(0, 40 * PERIOD, 0.5e-12)
    inverted = 1.5 - trapezoid_gates(time)
    rises, falls, _ = switching.gate_timing(time, inverted, F_LO, 10 * PERIOD, 30 * PERIOD)
    # an inverted pulse is high for three quarters of the period
    assert (falls - rises) / PERIOD == pytest.approx([0.75] * 4, abs=1e-3)


def test_gate_timing_rejects_a_dead_gate():
    time = np.arange(0, 40 * PERIOD, 0.5e-12)
    gates = trapezoid_gates(time)
    gates[:, 2] = 0.3
    with pytest.raises(switching.SwitchingError, match="gate 2"):
        switching.gate_timing(time, gates, F_LO, 10 * PERIOD, 30 * PERIOD)


def test_path_conductances_read_each_path_in_both_orders():
    time = np.arange(0, 110 * PERIOD, 0.5e-12)
    start, stop = 10 * PERIOD, 10 * PERIOD + 50e-9
    gates = trapezoid_gates(time, edge=1e-12)
    node = 0.2 + 0.005 * np.sin(2 * np.pi * 1780e6 * time)
    for shares in ((0.2, 0.25, 0.2, 0.25), (0.25, 0.2, 0.25, 0.2)):
        currents = np.column_stack([share * (node - 0.2) * (gates[:, k] > 0.75) for k, share in enumerate(shares)])
        found = switching.path_conductances(time, node, currents, [0.25] * 4, 1780e6, start, stop)
        assert found == pytest.approx(shares, rel=0.02)


def test_path_conductance_is_taken_per_share_of_the_period():
    time = np.arange(0, 110 * PERIOD, 0.5e-12)
    start, stop = 10 * PERIOD, 10 * PERIOD + 50e-9
    gates = trapezoid_gates(time, edge=1e-12, widths=(0.25, 0.125, 0.25, 0.25))
    node = 0.2 + 0.005 * np.sin(2 * np.pi * 1780e6 * time)
    currents = np.column_stack([0.2 * (node - 0.2) * (gates[:, k] > 0.75) for k in range(4)])
    found = switching.path_conductances(time, node, currents, [0.25, 0.125, 0.25, 0.25], 1780e6, start, stop)
    assert found == pytest.approx([0.2] * 4, rel=0.03)


def test_path_conductances_reject_a_reversed_current():
    time = np.arange(0, 110 * PERIOD, 0.5e-12)
    start, stop = 10 * PERIOD, 10 * PERIOD + 50e-9
    gates = trapezoid_gates(time, edge=1e-12)
    node = 0.2 + 0.005 * np.sin(2 * np.pi * 1780e6 * time)
    currents = np.column_stack([0.2 * (node - 0.2) * (gates[:, k] > 0.75) for k in range(4)])
    currents[:, 1] *= -1
    with pytest.raises(switching.SwitchingError, match="path 1"):
        switching.path_conductances(time, node, currents, [0.25] * 4, 1780e6, start, stop)
    with pytest.raises(switching.SwitchingError):
        switching.path_conductances(time, node, currents[:, :3], [0.25] * 4, 1780e6, start, stop)
