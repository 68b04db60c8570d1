"""Noise bench: noise figure estimated from .noise on the time-averaged linear equivalent at one corner."""

import numpy as np

from nampath import baseband, blocks, codes, noise, resonance, spice, split, switching, zin
from nampath import filter as figures

START, STOP, PER_DECADE = 4e6, 80e6, 300
# passbands' offset from the LO
OFFSET = 20e6
# R_q of res_caps
R_Q = "n.xres.xcaps.xrq.nr1"
# equivalent against the equation
LOSS_TOLERANCE_DB = 0.01

BASEBAND_GROUPS = {
    "gm_xy": ("xres.xgm_a.xm",),
    "gm_yx": ("xres.xgm_b.xm",),
    "gm_passives": ("xres.xgm_a.", "xres.xgm_b."),
    "res_caps": ("xres.xcaps.",),
    "cap_bank": ("xres.xbank.",),
    "bias": ("xbias.",),
    "switch_bank": ("xsw.",),
}
RF_GROUPS = {
    "source": ("rsource",),
    "resonator": ("rres",),
    "harmonic_shunt": ("rsh",),
    "switch": ("rsw",),
    "dc_block": ("rdc", "rplate"),
    "common_mode": ("rcm",),
}


def baseband_deck(conditions, code):
    """The resonator as benches.trim builds it, at one code, with a differential test current of 1 A."""
    bits = codes.bits(code)
    return f"""* resonator noise at code {code}
{conditions.preamble("resonator")}
* KLU breaks .noise
.options sparse

* supply, reference current, code pins
vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
{blocks.code_sources(bits)}

* switch bank off as the x-node load, rf side and unused paths at V_cm
vsw rf_sw 0 {blocks.V_CM}
xsw rf_sw xp rf_sw xn rf_sw 0 0 0 0 0 switch_bank

xbias iref vbp vcm vdd_a vdd_a 0 bias
xres xp xn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator

* v(xp) - v(xn) is the differential impedance
itest xn xp dc 0 ac 1

.control
set wr_singlescale
op
ac dec {PER_DECADE} {START:.6g} {STOP:.6g}
let zr = real(v(xp) - v(xn))
let zi = imag(v(xp) - v(xn))
wrdata noise_baseband.dat zr zi
ac lin 1 {OFFSET:.6g} {OFFSET:.6g}
let zx_re = real(v(xp) - v(xn))
let zx_im = imag(v(xp) - v(xn))
print zx_re zx_im
noise v(xp, xn) itest lin 1 {OFFSET:.6g} {OFFSET:.6g} 1
print all
.endc
.end
"""


def checked(log, conditions, analyses):
    """A noise log's spectrum, once the solver and the temperature are shown right; analyses counts the sparse runs."""
    analyses.append(noise.require_sparse(log))
    temp = noise.analysis_temperature(log)
    if abs(temp - conditions.temp) > 1e-6:
        raise noise.NoiseError(f"the analyses ran at {temp} C, not the corner's {conditions.temp} C")
    return noise.spectrum(log)


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("rfcore")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)
    kelvin = conditions.temp + noise.KELVIN
    analyses = []

    # resonator excess noise factor
    log = spice.run(baseband_deck(conditions, code), "noise_baseband", conditions.folder)
    bb = checked(log, conditions, analyses)
    sweep = spice.read_columns(conditions.folder / "noise_baseband.dat", 3)
    f0, q, peak = resonance.peak(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])
    z_port = complex(spice.measured(log, "zx_re"), spice.measured(log, "zx_im"))
    excess = noise.excess_factor(bb.total, z_port.real, conditions.temp)
    poly = noise.poly_resistors(bb, prefix="n.xres.", required=[R_Q])

    # block figures at this corner
    switch = switching.figures(conditions)
    node, _, block = baseband.impedances(conditions, code)
    equation = zin.Blocks(r_sw=switch["r_sw_eff_ohm"], z_bb=node.z_bb, z_cm=node.z_cm, c_rf=switch["c_rf_pf"] * 1e-12,
                          z_dc=block.z_dc, y_plate=block.y_plate, r_th=figures.R_THEVENIN, c_load=figures.C_LOAD)

    # equivalent at each passband
    preamble = f'.include "{conditions.header}"'
    nf, details = {}, {}
    for frequency in figures.PASSBAND:
        tag = f"{frequency / 1e6:.0f}"
        model = noise.equivalent(frequency, blocks.F_LO, equation, excess, kelvin)
        log = spice.run(noise.rf_deck(frequency, model.lines, kelvin, preamble), f"noise_rf_{tag}", conditions.folder)
        rf = checked(log, conditions, analyses)
        loss = noise.loss_db(complex(spice.measured(log, "gain_re"), spice.measured(log, "gain_im")), frequency)
        expected = float(split.loss_db(zin.equation(np.array([frequency]), blocks.F_LO, equation), [frequency])[0])
        if abs(loss - expected) > LOSS_TOLERANCE_DB:
            raise noise.NoiseError(f"the equivalent's loss at {tag} MHz, {loss:.4f} dB, is not the equation's "
                                   f"{expected:.4f} dB")
        nf[tag] = noise.noise_figure_db(rf, "rsource")
        details[tag] = (model, rf, loss)

    # figures, then detail
    worst_tag, worst_nf = noise.worst(nf)
    spice.report("nf_db", worst_nf)
    for tag, value in nf.items():
        spice.report(f"nf_{tag}_db", value)
    spice.report("worst_mhz", float(worst_tag))
    for tag, (model, rf, loss) in details.items():
        for label, share in noise.shares(rf, RF_GROUPS).items():
            spice.report(f"share_{tag}_{label}_pct", share * 100)
        spice.report(f"loss_{tag}_db", loss)
        spice.report(f"rsh_{tag}_ohm", abs(model.r_sh))
        spice.report(f"t_sh_{tag}_k", model.t_sh)
        spice.report(f"z_res_{tag}_ohm", abs(model.z_resonator))
    spice.report("f_bb", excess)
    spice.report("f_bb_db", 10 * np.log10(excess))
    spice.report("zbb_diff_ohm", z_port.real)
    spice.report("noise_bb_nv", bb.total * 1e9)
    spice.report("f0_bb_mhz", f0 / 1e6)
    spice.report("q_bb", q)
    spice.report("zbb_peak_ohm", peak / 2)
    for label, share in noise.shares(bb, BASEBAND_GROUPS).items():
        spice.report(f"share_bb_{label}_pct", share * 100)
    for label, share in noise.mechanisms(bb).items():
        spice.report(f"kind_bb_{label}_pct", share * 100)
    spice.report("poly_resistors", len(poly))
    spice.report("poly_min_nv", min(poly.values()) * 1e9)
    spice.report("r_q_nv", poly[R_Q] * 1e9)
    spice.report("share_bb_r_q_pct", bb.power_share(poly[R_Q]) * 100)
    spice.report("r_sw_eff_ohm", switch["r_sw_eff_ohm"])
    spice.report("c_rf_pf", switch["c_rf_pf"])
    spice.report("c_dc_pf", node.c_dc_f * 1e12)
    spice.report("sparse_analyses", sum(analyses))
    spice.report("code", code)


if __name__ == "__main__":
    spice.bench("noise", main, codes.CodeError, ValueError)
