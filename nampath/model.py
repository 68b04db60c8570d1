"""The real-number model: its parameters from block figures, and runs of it in Verilator under cocotb."""

import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from nampath import baseband, blocks, switching, tones, transconductor
from nampath import filter as figures

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "twinband_model.sv"
BUILD = ROOT / "build" / "model"
TOPLEVEL = "twinband_model"
TEST_MODULE = "model_run"
SLOTS = 8
STEP = 0.5e-12
# the calibration of the switch conductance stops within this share of the measured R_SW
CALIBRATION_TOLERANCE = 1e-3
CALIBRATION_ROUNDS = 8
# common mode: capacitance near the LO, feedback conductance well below the resonance
LOW, HIGH = 1e6, 1.96e9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Switches:
    """Conduction windows (seconds into the LO period) and on-conductances of the four paths."""
    f_lo: float
    on: tuple
    off: tuple
    g_on: tuple
    ramp: float


@dataclass(frozen=True)
class Resonator:
    """Per-node elements of one gyrator resonator."""
    c_xg: float
    c_xf: float
    g_q: float
    c_yf: float
    g_out: float
    g_cm: float
    gm: float
    i_lim: float


@dataclass(frozen=True)
class Circuit:
    r_source: float
    r_load: float
    c_load: float
    c_plate: float
    g_plate: float
    c_dc: float
    c_rf: float
    switches: Switches
    i_path: Resonator
    q_path: Resonator


def resonator(f0, q, r_peak, c_common, g_common, gm, g_out, i_lim):
    """Gyrator elements per node that give the measured centre, Q and Z_BB peak.

    A parallel RLC per node has C_x = Q / (w0 R_p) and L = R_p / (w0 Q), and the gyrator makes
    L = C_y / gm^2. The y node's own loss reaches x scaled by C_x / C_y, and R_q takes the rest.
    """
    values = dict(f0=f0, q=q, r_peak=r_peak, c_common=c_common, gm=gm, i_lim=i_lim)
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value} must be finite and positive")
    if not (math.isfinite(g_common) and g_common >= 0 and math.isfinite(g_out) and g_out >= 0):
        raise ModelError(f"conductances {g_common} and {g_out} must be finite and not negative")
    omega = 2 * math.pi * f0
    c_x = q / (omega * r_peak)
    c_y = gm ** 2 * r_peak / (omega * q)
    c_xf = (c_x - c_common) / 2
    if c_xf <= 0:
        raise ModelError(f"the node's {c_x:.4g} F is less than its {c_common:.4g} F to vss")
    g_q = (1 / r_peak - g_out * (1 + c_x / c_y)) / 2
    if g_q < 0:
        raise ModelError(f"the gm cells' output conductance alone loads the node below {r_peak:.4g} ohm")
    return Resonator(c_xg=c_common, c_xf=c_xf, g_q=g_q, c_yf=c_y / 2, g_out=g_out, g_cm=g_common, gm=gm,
                     i_lim=i_lim)


def windows(f_lo, rises, falls):
    """Conduction windows from the gates' mid-swing crossings, as times into the LO period."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.shape != (4,) or falls.shape != (4,) or not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise ModelError("need a rising and a falling crossing for each of the four gates")
    period = 1 / f_lo
    on = np.mod(rises, period)
    width = np.mod(falls - rises, period)
    if np.any(width <= 0) or np.any(width >= period / 2):
        raise ModelError(f"windows of {width / period * 100} % of the period are not pulses")
    return tuple(on), tuple(np.mod(on + width, period))


def common_mode(z_cm, f_low=LOW, f_high=HIGH):
    """An x node's capacitance to vss near the LO and its common-mode conductance at low frequency."""
    y_high, y_low = 1 / complex(z_cm(f_high)), 1 / complex(z_cm(f_low))
    capacitance = y_high.imag / (2 * math.pi * f_high)
    if not (capacitance > 0 and y_low.real > 0):
        raise ModelError(f"the common-mode impedance gives {capacitance:.4g} F and {y_low.real:.4g} S")
    return capacitance, y_low.real


def switches(switch, f_lo):
    """Windows, ramp and first-guess conductances from the switch bench's figures."""
    period = 1 / f_lo
    rises = [switch[f"on_{k}_ps"] * 1e-12 for k in range(4)]
    falls = [rise + switch[f"window_{k}_pct"] / 100 * period for k, rise in enumerate(rises)]
    on, off = windows(f_lo, rises, falls)
    shares = [switch[f"g_share_{k}"] for k in range(4)]
    if not all(math.isfinite(share) and share > 0 for share in shares):
        raise ModelError(f"path shares {shares} must be positive")
    return Switches(f_lo=f_lo, on=on, off=off, g_on=tuple(share / switch["r_sw_eff_ohm"] for share in shares),
                    ramp=switch["ramp_ps"] * 1e-12)


def circuit_of(switch, node, block, gm_cell, f_lo, q_node=None):
    """The model's circuit from the block runs of one corner (and one sample).

    switch: the switch bench's figures; node (and q_node for the Q resonator, where it differs): the
    resonator's baseband run; block: the DC block's run; gm_cell: the transconductor's figures.
    """
    paths = []
    for run in (node, q_node or node):
        c_common, g_common = common_mode(run.z_cm)
        paths.append(resonator(f0=run.f0_hz, q=run.q, r_peak=run.peak_ohm, c_common=c_common, g_common=g_common,
                               gm=gm_cell["gm_ms"] * 1e-3, g_out=1e-3 / gm_cell["rout_kohm"],
                               i_lim=gm_cell["i_lim_ua"] * 1e-6))
    y_plate = complex(block.y_plate(f_lo))
    return Circuit(r_source=figures.R_SOURCE, r_load=figures.R_LOAD, c_load=figures.C_LOAD,
                   c_plate=block.c_plate_f, g_plate=max(y_plate.real, 0.0), c_dc=node.c_dc_f,
                   c_rf=switch["c_rf_pf"] * 1e-12, switches=switches(switch, f_lo),
                   i_path=paths[0], q_path=paths[1])


def names(circuit):
    """The model's parameter names and values."""
    values = {key: getattr(circuit, key) for key in
              ("r_source", "r_load", "c_load", "c_plate", "g_plate", "c_dc", "c_rf")}
    switches = circuit.switches
    values["f_lo"] = switches.f_lo
    values["ramp"] = switches.ramp
    for k in range(4):
        values[f"on{k}"] = switches.on[k]
        values[f"off{k}"] = switches.off[k]
        values[f"g_on{k}"] = switches.g_on[k]
    for tag, path in (("i", circuit.i_path), ("q", circuit.q_path)):
        for key, value in asdict(path).items():
            values[f"{key}_{tag}"] = value
    return values


def stimulus(tone_list, settle, window, step=STEP):
    """Tone slots, run length and the recorded window for one run."""
    tone_list = list(tone_list)
    if not 0 < len(tone_list) <= SLOTS:
        raise ModelError(f"the model takes one to {SLOTS} tones, not {len(tone_list)}")
    values = {}
    for slot in range(SLOTS):
        volts, hertz = tone_list[slot] if slot < len(tone_list) else (0.0, 0.0)
        values[f"tone{slot}_v"] = volts
        values[f"tone{slot}_hz"] = hertz
    values["dt"] = step
    values["record_start"] = settle
    values["steps"] = int(round((settle + window) / step))
    return values


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ModelError(f"cocotb is not installed: {error}") from None
    return get_runner("verilator")


def build(build_dir=BUILD):
    runner().build(sources=[SOURCE], hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                   build_args=["-O3", "--x-assign", "fast", "--x-initial", "fast"])


def run(circuit, tone_list, settle, window, folder, step=STEP, build_dir=BUILD):
    """One run of the model; returns the recorded time and rf voltage."""
    if not (build_dir / TOPLEVEL).is_file():
        raise ModelError(f"the model is not built in {build_dir}; run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = names(circuit) | stimulus(tone_list, settle, window, step)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(values, indent=1))
    record = folder / "model_rf.dat"
    record.unlink(missing_ok=True)
    results = folder / "model_results.xml"
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT / "model") not in sys.path:
        sys.path.append(str(ROOT / "model"))
    environment = {"MODEL_PARAMETERS": str(path)}
    runner().test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                  build_dir=build_dir, test_dir=folder,
                  extra_env=environment, results_xml=str(results), log_file=folder / "model.log")
    failures = results.read_text().count("<failure") if results.is_file() else -1
    if failures != 0 or not record.is_file():
        raise ModelError(f"the model run failed; see {folder / 'model.log'}")
    data = np.loadtxt(record, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{record} holds no usable record")
    return data[:, 0], data[:, 1]


def phasors(time, values, frequencies, settle, window):
    tones.check_coherent(frequencies, settle, settle + window)
    return np.array([tones.phasor(time, values, frequency, settle, settle + window) for frequency in frequencies])


def effective_resistance(circuit, frequency, folder, settle, window, step=STEP):
    """The switch bench's R_SW on the model: baseband held, a test current at rf_sw, C_rf taken off.

    The source sits behind a resistance far above the node's, so it acts as a current source; C_dc
    is made large so that rf and rf_sw are one node, and the baseband capacitors large so that the
    x nodes stay at their operating point.
    """
    big_r = 1e6
    bench = replace(circuit, r_source=big_r, r_load=1e12, c_load=0.0, c_plate=0.0, g_plate=0.0, c_dc=1.0,
                    i_path=replace(circuit.i_path, c_xg=1.0), q_path=replace(circuit.q_path, c_xg=1.0))
    amplitude = big_r * 1e-3
    time, v_rf = run(bench, [(amplitude, frequency)], settle, window, folder, step)
    v = phasors(time, v_rf, [frequency, circuit.switches.f_lo], settle, window)[0]
    # a sine source is -j times its amplitude as a phasor
    current = (-1j * amplitude - v) / big_r
    return switching.without_capacitance(switching.impedance(v, current), circuit.c_rf, frequency).real


def calibrate(circuit, r_target, frequency, folder, settle, window, step=STEP):
    """Scale the on-conductances until the model's R_SW equals the measured one."""
    if not (math.isfinite(r_target) and r_target > 0):
        raise ModelError(f"the measured R_SW {r_target} is not positive")
    scale = 1.0
    for _ in range(CALIBRATION_ROUNDS):
        trial = replace(circuit, switches=replace(circuit.switches,
                                                  g_on=tuple(g * scale for g in circuit.switches.g_on)))
        r_model = effective_resistance(trial, frequency, folder, settle, window, step)
        if not (math.isfinite(r_model) and r_model > 0):
            raise ModelError(f"the model's R_SW came out as {r_model}")
        if abs(r_model / r_target - 1) < CALIBRATION_TOLERANCE:
            return trial
        scale *= r_model / r_target
    raise ModelError(f"the model's R_SW did not settle on {r_target:.4g} ohm")


def gains(circuit, tone_list, settle, window, folder, step=STEP):
    """Gain of each tone at rf against the source driving the load directly, in dB."""
    amplitudes = np.array([figures.source_amplitude(level) for level, _ in tone_list])
    frequencies = [frequency for _, frequency in tone_list]
    time, v_rf = run(circuit, list(zip(amplitudes, frequencies)), settle, window, folder, step)
    v = phasors(time, v_rf, frequencies + [circuit.switches.f_lo], settle, window)[:len(frequencies)]
    return 20 * np.log10(np.abs(v) / amplitudes / np.abs(figures.reference(frequencies)))


@dataclass
class Blocks:
    """The block runs behind one corner's model, and the calibrated circuit."""
    circuit: Circuit
    switch: dict
    node: object
    q_node: object
    block: object
    gm_cell: dict


def from_blocks(conditions, code, short=False):
    """Resonator, DC block, switch-bank and gm cell runs at this corner, then the calibrated model.

    short takes the switch bank's shorter run, at its own test tone, for both the bench and the model.
    """
    f_test, window = ((switching.F_TEST_SHORT, switching.WINDOW_SHORT) if short
                      else (switching.F_TEST, switching.WINDOW))
    node, q_node, block = baseband.impedances(conditions, code)
    switch = switching.figures(conditions, f_test, window)
    gm_cell = transconductor.figures(conditions)
    circuit = calibrate(circuit_of(switch, node, block, gm_cell, blocks.F_LO, q_node),
                        switch["r_sw_eff_ohm"], f_test, conditions.folder / "model_switch",
                        switching.SETTLE, window)
    return Blocks(circuit=circuit, switch=switch, node=node, q_node=q_node, block=block, gm_cell=gm_cell)


if __name__ == "__main__":
    if sys.argv[1:] != ["build"]:
        sys.exit("usage: python3 -m nampath.model build")
    build()
