"""Baseband impedances of one resonator with the switch bank attached, for the Z_in equation."""

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

from nampath import blocks, codes, resonance, spice, zin

START, STOP, PER_DECADE = 1e6, 2.5e9, 400
Z_BB_BAND = (20e6, 180e6)
Z_CM_BAND = (1.78e9, 2.14e9)
C_DC_AT = 1.96e9


class BasebandError(ValueError):
    pass


@dataclass
class Baseband:
    z_bb: Callable
    z_cm: Callable
    peak_ohm: float
    c_dc_f: float
    f0_hz: float
    q: float


def deck(conditions, code):
    """Two copies of the resonator at this code, one driven differentially and one in common mode."""
    bits = codes.bits(code)
    return f"""* baseband impedances at code {code}
{conditions.preamble("resonator")}

vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
xbias iref vbp vcm vdd_a vdd_a 0 bias
{blocks.code_sources(bits)}

* switch banks off, rf side and unused paths at V_cm
vsw rf_sw 0 {blocks.V_CM}
xsw_dm rf_sw dp rf_sw dn rf_sw 0 0 0 0 0 switch_bank
xsw_cm rf_sw cp rf_sw cn rf_sw 0 0 0 0 0 switch_bank

* v(dp) - v(dn) is half the differential impedance; v(cp) is the per-node common-mode impedance
xres_dm dp dn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator
idp 0 dp dc 0 ac 0.5
idn 0 dn dc 0 ac -0.5
xres_cm cp cn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator
icp 0 cp dc 0 ac 1
icn 0 cn dc 0 ac 1

* series capacitor
vdc dc_in 0 dc 0 ac 1
xdc dc_in dc_out 0 dc_block
vdc_sense dc_out 0 0

.control
set wr_singlescale
op
ac dec {PER_DECADE} {START:.6g} {STOP:.6g}
let zbb_r = real(v(dp) - v(dn))
let zbb_i = imag(v(dp) - v(dn))
let zcm_r = real(v(cp))
let zcm_i = imag(v(cp))
let ydc_i = imag(i(vdc_sense))
wrdata baseband.dat zbb_r zbb_i zcm_r zcm_i ydc_i
.endc
.end
"""


def figures(data):
    """The impedances from the .ac columns: frequency, Z_BB (re, im), Z_cm (re, im), Im(Y_dc)."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 5:
        raise BasebandError(f"expected six columns of five rows or more, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BasebandError("the table holds a value that is not finite")
    frequency = data[:, 0]
    for low, high in (Z_BB_BAND, Z_CM_BAND):
        if frequency[0] > low or frequency[-1] < high:
            raise BasebandError(f"the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, misses {low:.4g} to {high:.4g} Hz")
    z_bb = data[:, 1] + 1j * data[:, 2]
    z_cm = data[:, 3] + 1j * data[:, 4]

    # series capacitor from its susceptance near the LO
    index = int(np.argmin(np.abs(frequency - C_DC_AT)))
    c_dc = data[index, 5] / (2 * math.pi * frequency[index])
    if not c_dc > 0:
        raise BasebandError(f"C_dc came out as {c_dc:.4g} F")

    f0, q, peak = resonance.peak(frequency, z_bb)
    return Baseband(z_bb=zin.interpolate(frequency, z_bb), z_cm=zin.interpolate(frequency, z_cm),
                    peak_ohm=peak, c_dc_f=float(c_dc), f0_hz=f0, q=q)


def impedances(conditions, code):
    """Z_BB, Z_cm, the Z_BB peak and C_dc from one .ac run at this corner and code."""
    spice.run(deck(conditions, code), "baseband", conditions.folder)
    return figures(spice.read_columns(conditions.folder / "baseband.dat", 6))
