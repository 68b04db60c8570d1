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
