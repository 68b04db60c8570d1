"""Trim bench: one resonator in .ac at every cap code, judged at the code its die applies at this temperature."""

import numpy as np

from nampath import blocks, codes, resonance, spice

START, STOP, PER_DECADE = 4e6, 80e6, 300
CARRIER_OFFSET = 20e6


def deck(conditions):
    runs = []
    for code in range(16):
        bits = codes.bits(code)
        runs.append("\n".join(f"alterparam bit{3 - index}={bit}" for index, bit in enumerate(bits)))
        runs.append(f"reset\nac dec {PER_DECADE} {START:.6g} {STOP:.6g}\n"
                    f"let zr = real(v(xp) - v(xn))\nlet zi = imag(v(xp) - v(xn))\nwrdata trim_{code}.dat zr zi")
    sweeps = "\n".join(runs)
    return f"""* trim, one resonator at every code
{conditions.preamble("resonator")}
.param bit3=0 bit2=0 bit1=0 bit0=0

* supply, reference current, code pins
vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
vcode3 code3 0 {{bit3*vdd}}
vcode2 code2 0 {{bit2*vdd}}
vcode1 code1 0 {{bit1*vdd}}
vcode0 code0 0 {{bit0*vdd}}

* switch bank off as the x-node load, rf side and unused paths at V_cm
vsw rf_sw 0 {blocks.V_CM}
xsw rf_sw xp rf_sw xn rf_sw 0 0 0 0 0 switch_bank

xbias iref vbp vcm vdd_a vdd_a 0 bias
xres xp xn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator

* differential test current: v(xp) - v(xn) is half the differential impedance
ip 0 xp dc 0 ac 0.5
in 0 xn dc 0 ac -0.5

.control
set wr_singlescale
op
print v(xp) v(xn) v(xres.yp) v(xres.yn) v(vcm) i(vdd_a)
{sweeps}
.endc
.end
"""


def sweep(conditions):
    """Run the deck; f0, Q, peak and |Z_BB| at the carriers' offset for every code, and the log."""
    log = spice.run(deck(conditions), "trim", conditions.folder)
    figures = {}
    for code in range(16):
        data = spice.read_columns(conditions.folder / f"trim_{code}.dat", 3)
        impedance = data[:, 1] + 1j * data[:, 2]
        figures[code] = (*resonance.peak(data[:, 0], impedance),
                         resonance.magnitude_at(data[:, 0], impedance, CARRIER_OFFSET))
    return figures, log


def main():
    conditions = spice.Conditions()
    committed = codes.for_corner(conditions.process, conditions.temp)
    figures, log = sweep(conditions)

    # centre, Q and peak at the die's code, then every code
    f0, q, peak, _ = figures[committed]
    spice.report("f0_mhz", f0 / 1e6)
    spice.report("q", q)
    spice.report("rp_ohm", peak)
    for code in range(16):
        spice.report(f"f0_code{code}_mhz", figures[code][0] / 1e6)
    spice.report("best_code", resonance.best_code({code: value[0] for code, value in figures.items()}))
    spice.report("code", committed)

    # operating point
    x = [spice.measured(log, "v(xp)"), spice.measured(log, "v(xn)")]
    y = [spice.measured(log, "v(xres.yp)"), spice.measured(log, "v(xres.yn)")]
    spice.report("vcm_x_v", float(np.mean(x)))
    spice.report("vcm_y_v", float(np.mean(y)))
    spice.report("vcm_ref_v", spice.measured(log, "v(vcm)"))
    spice.report("power_mw", -spice.measured(log, "i(vdd_a)") * conditions.vdd * 1e3)
    for code in (0, 15):
        spice.report(f"q_code{code}", figures[code][1])
        spice.report(f"rp_code{code}_ohm", figures[code][2])


if __name__ == "__main__":
    spice.bench("trim", main, codes.CodeError, resonance.ResonanceError)
