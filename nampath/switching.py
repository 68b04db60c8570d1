"""Switch-bank figures for the Z_in equation: R_SW static and effective, C_rf, C_bb and Z_cm of an x node."""

import math

import numpy as np

from nampath import blocks, power, spice, tones

F_TEST = 1780e6
F_BASEBAND = 20e6
COMMON_MODE = (1860e6, 3920e6, 5800e6)
STEP = 1e-12
MAX_STEP = 2e-12
# the AC-coupled gates settle through R_B in about 15 ns
SETTLE = 49 / blocks.F_LO
WINDOW = 50e-9
# a shorter run for the mismatch samples: 1800 and 1960 MHz share a 25 ns window, the shortest that
# holds whole LO periods on the 1 ps grid
F_TEST_SHORT = 1800e6
WINDOW_SHORT = 25e-9
TEST_CURRENT = 1e-3
SAMPLES = 16


class SwitchingError(ValueError):
    pass


def impedance(voltage, current):
    """V/I of two phasors, with I flowing into the node."""
    voltage, current = complex(voltage), complex(current)
    if not (np.isfinite(voltage) and np.isfinite(current)) or abs(current) == 0:
        raise SwitchingError(f"no impedance from V = {voltage} and I = {current}")
    return voltage / current


def without_capacitance(z_node, capacitance, frequency):
    """The branch left when a capacitance in parallel with it is taken off a node impedance."""
    if not (math.isfinite(capacitance) and capacitance >= 0 and frequency > 0):
        raise SwitchingError(f"capacitance {capacitance} F and frequency {frequency} Hz must be finite and positive")
    admittance = 1 / complex(z_node) - 2j * math.pi * frequency * capacitance
    if abs(admittance) == 0 or not np.isfinite(admittance):
        raise SwitchingError("nothing is left once the capacitance is removed")
    return 1 / admittance


def capacitance(admittance, frequency):
    """C from Im(Y) at one frequency; an inductive reading means a sign slip and raises."""
    admittance = complex(admittance)
    if not (np.isfinite(admittance) and frequency > 0):
        raise SwitchingError(f"admittance {admittance} S at {frequency} Hz is not usable")
    value = admittance.imag / (2 * math.pi * frequency)
    if value <= 0:
        raise SwitchingError(f"Im(Y) = {admittance.imag:.4g} S is not capacitive")
    return value


def wiring_capacitance(netlist, cell, node):
    """Sum of the extracted capacitors on one net of a cell, whatever their other end."""
    body = spice.subcircuit(netlist, cell)
    if body is None:
        raise SwitchingError(f"the netlist holds no {cell}")
    total = 0.0
    for line in body:
        fields = line.split()
        if line[:1] in "Cc" and node in fields[1:3]:
            if len(fields) != 4:
                raise SwitchingError(f"unreadable capacitor: {line}")
            try:
                value = float(fields[3])
            except ValueError:
                raise SwitchingError(f"unreadable capacitor: {line}") from None
            if not (math.isfinite(value) and value >= 0):
                raise SwitchingError(f"capacitor {fields[0]} is {fields[3]}")
            total += value
    return total


def sample_times(start, period, count=SAMPLES):
    """Evenly spread instants over one period, half a step in from its start."""
    if count < 1 or period <= 0:
        raise SwitchingError("need one sample or more over a positive period")
    return start + (np.arange(count) + 0.5) * period / count


def gate_states(time, gates, instants):
    """Gate voltages at each instant, interpolated; instants outside the record raise."""
    time = np.asarray(time, dtype=float)
    gates = np.asarray(gates, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if gates.ndim != 2 or gates.shape[0] != time.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SwitchingError("need rising times and one row of gate voltages for each")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise SwitchingError("sample instants lie outside the record")
    return np.column_stack([np.interp(instants, time, gates[:, k]) for k in range(gates.shape[1])])


def crossings(time, values, level):
    """Times where a waveform passes a level upwards and downwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    rises, falls = [], []
    for index in changes:
        v0, v1 = values[index] - level, values[index + 1] - level
        instant = time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)
        (rises if above[index + 1] else falls).append(instant)
    return np.array(rises), np.array(falls)


def gate_timing(time, gates, frequency, start, stop):
    """Each gate's pulse at its own mid-swing over [start, stop), folded into one LO period.

    Returns the mean rising and falling crossings of each gate (seconds into the period, the falling
    one after its rising one) and the ramp: twice the conduction that the edges lose against an
    instant step from mid-swing to the top, per edge. A linear edge from mid-swing to the top over
    a time r gives r.
    """
    time = np.asarray(time, dtype=float)
    gates = np.asarray(gates, dtype=float)
    if gates.ndim != 2 or gates.shape[0] != time.size or time.size < 3 or np.any(np.diff(time) <= 0):
        raise SwitchingError("need rising times and one row of gate voltages for each")
    period = 1 / frequency
    inside = (time >= start) & (time < stop)
    periods = (stop - start) / period
    rises, falls, ramps = [], [], []
    for k in range(gates.shape[1]):
        wave = gates[inside, k]
        t = time[inside]
        low, high = np.min(wave), np.max(wave)
        if not high - low > 0.1:
            raise SwitchingError(f"gate {k} swings {high - low:.3g} V, which is no pulse")
        middle = (low + high) / 2
        up, down = crossings(t, wave, middle)
        if min(up.size, down.size) < periods - 1 or max(up.size, down.size) > periods + 1:
            raise SwitchingError(f"gate {k} crosses its mid-swing {up.size} and {down.size} times "
                                 f"in {periods:.0f} periods")
        # circular means of the crossing phases
        on = np.angle(np.mean(np.exp(2j * np.pi * up / period))) / (2 * np.pi) * period % period
        width = np.angle(np.mean(np.exp(2j * np.pi * (down - on) / period))) / (2 * np.pi) * period % period
        rises.append(on)
        falls.append(on + width)

        # conduction lost on the edges, against the pulse's own top
        overdrive = np.clip((wave - middle) / (high - middle), 0.0, 1.0)
        step = np.mean(np.diff(t))
        lost = np.sum(np.where(wave > middle, 1.0 - overdrive, 0.0)) * step
        ramps.append(2 * lost / (up.size + down.size))
    return np.array(rises), np.array(falls), float(np.mean(ramps))


def path_conductances(time, v_node, currents, widths, frequency, start, stop):
    """Each path's conductance while it conducts, from its current at the test tone against the node's.

    A path that conducts a share d of the period with conductance g carries about d g V at the tone, so
    g is the in-phase part of I/V over d. Currents flow from the node into the paths.
    """
    currents = np.asarray(currents, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != widths.size or currents.shape[0] != np.size(time):
        raise SwitchingError("need one current column and one window width for each path")
    if not np.all((widths > 0) & (widths < 1)):
        raise SwitchingError(f"window widths {widths} must be shares of the period")
    v = tones.phasor(time, v_node, frequency, start, stop)
    if abs(v) == 0:
        raise SwitchingError("the node has no swing at the test tone")
    result = []
    for k in range(widths.size):
        admittance = tones.phasor(time, currents[:, k], frequency, start, stop) / v
        if not admittance.real > 0:
            raise SwitchingError(f"path {k} takes {admittance.real:.4g} S at the test tone, which is no conductance")
        result.append(admittance.real / widths[k])
    return np.array(result)


# decks

def static_deck(conditions):
    return f"""* switch on, static: R_on
{conditions.preamble()}
vgate gate 0 {{vdd}}
vrf rf_sw 0 {blocks.V_CM + 0.005}
vbb0 bb0 0 {blocks.V_CM - 0.005}
vbb bb 0 {blocks.V_CM}
xsw rf_sw bb0 bb bb bb gate 0 0 0 0 switch_bank
.control
op
let r_sw_static_ohm = 0.01 / -i(vrf)
print r_sw_static_ohm
.endc
.end
"""


VECTORS = ("v(rf_sw) i(vsense) i(vdd_lo) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) "
           "i(vbb0) i(vbb1) i(vbb2) i(vbb3)")


def switching_deck(conditions, f_test=F_TEST, window=WINDOW):
    stop = SETTLE + window
    return f"""* switches clocked by the real LO and drivers, baseband held at V_cm, test current at rf_sw
{conditions.preamble()}
vdd_lo vdd_lo 0 {{vdd}}
vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
xbias iref vbp vcm ibg vdd_a 0 bias
{blocks.lo_sources(blocks.F_LO)}

ecm cm 0 vcm 0 1
vbb0 bb0 cm 0
vbb1 bb1 cm 0
vbb2 bb2 cm 0
vbb3 bb3 cm 0
itest 0 test sin(0 {TEST_CURRENT:.6g} {f_test:.6g})
vsense test rf_sw 0
xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo 0 rfcore

.options method=gear reltol=1e-4
.control
save {VECTORS}
tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}
linearize {VECTORS}
set wr_singlescale
wrdata switching.dat {VECTORS}
.endc
.end
"""


def capacitance_deck(conditions, states, f_test=F_TEST):
    """C_rf and C_bb in .ac with the gates frozen at each sampled instant."""
    lines = []
    for index, state in enumerate(states):
        lines += [f"alter vg{k} dc = {value:.6f}" for k, value in enumerate(state)]
        lines += ["alter vrf ac = 1", "alter vbb0 ac = 0",
                  f"ac lin 1 {f_test:.6g} {f_test:.6g}",
                  f"let y_rf_{index} = -i(vrf)",
                  f"print real(y_rf_{index}) imag(y_rf_{index})",
                  "alter vrf ac = 0", "alter vbb0 ac = 1",
                  f"ac lin 1 {F_BASEBAND:.6g} {F_BASEBAND:.6g}",
                  f"let y_bb_{index} = -i(vbb0)",
                  f"print real(y_bb_{index}) imag(y_bb_{index})"]
    gates = "\n".join(f"vg{k} g{k} 0 0" for k in range(4))
    return f"""* switch bank with frozen gates: RF-side and baseband-side capacitance
{conditions.preamble()}
{gates}
vrf rf_sw 0 dc {blocks.V_CM} ac 0
vbb0 bb0 0 dc {blocks.V_CM} ac 0
vbb1 bb1 0 {blocks.V_CM}
vbb2 bb2 0 {blocks.V_CM}
vbb3 bb3 0 {blocks.V_CM}
xsw rf_sw bb0 bb1 bb2 bb3 g0 g1 g2 g3 0 switch_bank
.control
{chr(10).join(lines)}
.endc
.end
"""


def common_mode_deck(conditions):
    runs = "\n".join(f"ac lin 1 {f:.6g} {f:.6g}\nlet zcm_{f / 1e6:.0f}_ohm = abs(1 / -i(vxp))\nprint zcm_{f / 1e6:.0f}_ohm"
                     for f in COMMON_MODE)
    return f"""* common-mode impedance of an x node: switch bank (off) and res_caps, both x nodes driven together
{conditions.preamble()}
vrf rf_sw 0 {blocks.V_CM}
vdd_a vdd_a 0 {{vdd}}
vxp bb0 0 dc {blocks.V_CM} ac 1
vxn bb2 0 dc {blocks.V_CM} ac 1
vbb1 bb1 0 {blocks.V_CM}
vbb3 bb3 0 {blocks.V_CM}
xsw rf_sw bb0 bb1 bb2 bb3 0 0 0 0 0 switch_bank
xres bb0 bb2 yp yn vdd_a 0 res_caps
* y nodes have no DC path of their own here
ryp yp 0 1g
ryn yn 0 1g
.control
{runs}
.endc
.end
"""


# figures

def figures(conditions, f_test=F_TEST, window=WINDOW):
    """The switch bench's figures; f_test and window may be shortened, the same in the model's calibration."""
    conditions.require_extracted("rfcore")
    folder = conditions.folder
    result = {}

    log = spice.run(static_deck(conditions), "switch_static", folder)
    result["r_sw_static_ohm"] = spice.measured(log, "r_sw_static_ohm")

    # real LO; one coherent window holds the test tone and the LO
    spice.run(switching_deck(conditions, f_test, window), "switching", folder)
    data = spice.read_columns(folder / "switching.dat", 12)
    time, v_rf, i_rf, i_lo = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    start, stop = SETTLE, SETTLE + window
    tones.check_coherent((f_test, blocks.F_LO), start, stop)
    z_node = impedance(tones.phasor(time, v_rf, f_test, start, stop), tones.phasor(time, i_rf, f_test, start, stop))
    result["power_lo_mw"] = power.average_power(time, i_lo, conditions.vdd, start, stop) * 1e3

    # windows at each gate's mid-swing, and each path's share of the conductance
    rises, falls, ramp = gate_timing(time, data[:, 4:8], blocks.F_LO, start, stop)
    period = 1 / blocks.F_LO
    shares = path_conductances(time, v_rf, data[:, 8:12], (falls - rises) / period, f_test, start, stop)
    for k in range(4):
        result[f"on_{k}_ps"] = rises[k] * 1e12
        result[f"window_{k}_pct"] = (falls[k] - rises[k]) / period * 100
        result[f"g_share_{k}"] = shares[k] / np.mean(shares)
    result["ramp_ps"] = ramp * 1e12

    # capacitances averaged over one LO period
    states = gate_states(time, data[:, 4:8], sample_times(start, 1 / blocks.F_LO))
    log = spice.run(capacitance_deck(conditions, states, f_test), "switch_capacitance", folder)
    c_rf = np.mean([capacitance(complex(spice.measured(log, f"real(y_rf_{index})"),
                                        spice.measured(log, f"imag(y_rf_{index})")), f_test)
                    for index in range(len(states))])
    c_bb = np.mean([capacitance(complex(spice.measured(log, f"real(y_bb_{index})"),
                                        spice.measured(log, f"imag(y_bb_{index})")), F_BASEBAND)
                    for index in range(len(states))])
    # the switches alone at the frozen gates, then the drawn wiring on the same nets
    netlist = conditions.netlist.read_text()
    c_rf += wiring_capacitance(netlist, "rfcore", "rf_sw")
    c_bb += wiring_capacitance(netlist, "rfcore", "bb0")
    result["c_rf_pf"] = c_rf * 1e12
    result["c_bb_pf"] = c_bb * 1e12

    z_switch = without_capacitance(z_node, c_rf, f_test)
    result["r_sw_eff_ohm"] = z_switch.real
    result["x_sw_eff_ohm"] = z_switch.imag

    log = spice.run(common_mode_deck(conditions), "switch_common_mode", folder)
    for f in COMMON_MODE:
        name = f"zcm_{f / 1e6:.0f}_ohm"
        result[name] = spice.measured(log, name)
    return result
