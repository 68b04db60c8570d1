"""Whole-filter bench: five tones through the transistor circuit at one corner."""

import numpy as np

from nampath import blocks, codes, model, power, spice, split, tones, zin
from nampath import filter as figures

TONES = (1780e6, 1860e6, 1900e6, 1940e6, 1980e6)
SETTLE = 60e-9
WINDOW = 50e-9
STEP = 1e-12
MAX_STEP = 2e-12
AMPLITUDE = figures.source_amplitude(-30.0)


def deck(conditions, code, frequencies=TONES, name="filter"):
    """The whole filter with these tones at -30 dBm; wrdata writes name.dat."""
    bits = codes.bits(code)
    stop = SETTLE + WINDOW
    sources = "\n".join(
        f"vtone{index} tone{index} tone{index + 1} sin(0 {AMPLITUDE:.6g} {frequency:.6g})"
        for index, frequency in enumerate(frequencies))
    listed = ", ".join(f"{frequency / 1e6:.0f}" for frequency in frequencies)
    return f"""* whole filter, tones at {listed} MHz
{conditions.preamble("resonator", "twinband")}

* supplies, reference current, cap code
vdd_lo vdd_lo 0 {{vdd}}
vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
{blocks.code_sources(bits)}

* quadrature LO through 50 ohm, 30 ps edges
{blocks.lo_sources(blocks.F_LO)}

* antenna: the tones in series behind 50 ohm
{sources}
vtone{len(frequencies)} tone{len(frequencies)} 0 0
rsource tone0 rf 50

* LNA input
rlna rf 0 50
clna rf 0 0.2p

* the IP, with its rf current sensed
vsense rf rf_ip 0
xdut rf_ip lo_ip lo_in lo_qp lo_qn code3 code2 code1 code0 iref vdd_lo vdd_a 0 twinband

* KLU factors the extracted IP's coupling capacitances about three times faster than the default solver
.options method=gear reltol=1e-4 klu
.control
save v(rf) i(vsense) i(vdd_lo) i(vdd_a) i(vref_supply)
tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}
linearize v(rf) i(vsense) i(vdd_lo) i(vdd_a) i(vref_supply)
set wr_singlescale
wrdata {name}.dat v(rf) i(vsense) i(vdd_lo) i(vdd_a) i(vref_supply)
.endc
.end
"""


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("twinband")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)

    # block runs for the equation and the model, then the model on the same tones
    runs = model.from_blocks(conditions, code)
    switch, node, block = runs.switch, runs.node, runs.block
    model_gains = model.gains(runs.circuit, [(-30.0, frequency) for frequency in TONES], SETTLE, WINDOW,
                              conditions.folder / "model_filter")
    equation = zin.Blocks(r_sw=switch["r_sw_eff_ohm"], z_bb=node.z_bb, z_cm=node.z_cm, c_rf=switch["c_rf_pf"] * 1e-12,
                          z_dc=block.z_dc, y_plate=block.y_plate, r_th=figures.R_THEVENIN, c_load=figures.C_LOAD)

    # whole filter
    spice.run(deck(conditions, code), "filter", conditions.folder)
    data = spice.read_columns(conditions.folder / "filter.dat", 6)
    time, v_rf, i_rf, i_lo, i_a, i_ref = data.T
    start, stop = SETTLE, SETTLE + WINDOW
    tones.check_coherent((*TONES, blocks.F_LO), start, stop)

    v = np.array([tones.phasor(time, v_rf, frequency, start, stop) for frequency in TONES])
    # vsense carries the current into the IP
    i = np.array([tones.phasor(time, i_rf, frequency, start, stop) for frequency in TONES])
    gains = figures.gains_db(v, AMPLITUDE, TONES)
    result = figures.figures(dict(zip(TONES, gains)))

    carriers = [TONES.index(frequency) for frequency in figures.PASSBAND]
    result["model_err_db"] = float(np.max(np.abs(model_gains[carriers] - gains[carriers])))

    measured = figures.zin(v, i)
    predicted = zin.equation(np.array(TONES), blocks.F_LO, equation)
    result["zin_err_pct"] = zin.error_pct(measured, predicted)

    # passband loss, term by term
    passband = np.array(figures.PASSBAND)
    losses = [result[f"loss_{frequency / 1e6:.0f}_db"] for frequency in passband]
    for step, added in split.steps(passband, blocks.F_LO, equation, losses).items():
        for frequency, value in zip(passband, added):
            result[f"split_{step}_{frequency / 1e6:.0f}_db"] = value

    lo_mw = power.average_power(time, i_lo, conditions.vdd, start, stop) * 1e3
    analog_mw = power.average_power(time, i_a, conditions.vdd, start, stop) * 1e3
    reference_mw = power.average_power(time, i_ref, conditions.vdd, start, stop) * 1e3
    result["power_mw"] = power.total_mw([lo_mw, analog_mw, reference_mw])
    result["power_lo_mw"] = lo_mw
    result["power_a_mw"] = analog_mw
    result["lo_leak_dbm"] = tones.dbm(abs(tones.phasor(time, v_rf, blocks.F_LO, start, stop)))

    # figures, then the detail behind them
    for name, value in result.items():
        spice.report(name, value)
    spice.report("code", code)
    for frequency, gain, z_meas, z_pred in zip(TONES, gains, measured, predicted):
        tag = f"{frequency / 1e6:.0f}"
        spice.report(f"gain_{tag}_db", gain)
        spice.report(f"zin_{tag}_ohm", abs(z_meas))
        spice.report(f"zeq_{tag}_ohm", abs(z_pred))
    for frequency, gain in zip(TONES, model_gains):
        spice.report(f"model_gain_{frequency / 1e6:.0f}_db", gain)
    model_figures = figures.figures(dict(zip(TONES, model_gains)))
    for name, value in model_figures.items():
        spice.report(f"model_{name}", value)
    spice.report("r_sw_eff_ohm", switch["r_sw_eff_ohm"])
    spice.report("c_rf_pf", switch["c_rf_pf"])
    spice.report("zbb_peak_ohm", node.peak_ohm)
    spice.report("c_dc_pf", node.c_dc_f * 1e12)
    spice.report("c_plate_pf", block.c_plate_f * 1e12)
    for frequency, value in zip(passband, zin.harmonic_shunt(passband, blocks.F_LO, equation)):
        spice.report(f"rsh_{frequency / 1e6:.0f}_ohm", abs(value))


if __name__ == "__main__":
    spice.bench("filter", main, codes.CodeError, ValueError)
