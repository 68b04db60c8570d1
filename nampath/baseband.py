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

# DC block from the lowest tone to the highest harmonic that the R_sh sum takes
BLOCK_START, BLOCK_PER_DECADE = 1e9, 200
BLOCK_STOP = (4 * zin.HARMONICS + 2) * blocks.F_LO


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


@dataclass
class DcBlock:
    z_dc: Callable
    y_plate: Callable
    c_plate_f: float


def deck(conditions, code):
    """Copies of the resonator at this code: the I and Q paths driven differentially, one in common mode.

    Under mismatch the I and Q copies differ, which the model takes path by path.
    """
    bits = codes.bits(code)
    # the rf line's resistance, where the bench places the layout's wires, in series at the pin
    line = (f"rwire_rf dc_in dc_pin {conditions.wires.rf:.6g}" if conditions.wires
            else "vwire_rf dc_in dc_pin 0")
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
xsw_q rf_sw qp rf_sw qn rf_sw 0 0 0 0 0 switch_bank

* v(dp) - v(dn) is half the differential impedance; v(cp) is the per-node common-mode impedance
xres_dm dp dn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator
idp 0 dp dc 0 ac 0.5
idn 0 dn dc 0 ac -0.5
xres_q qp qn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator
iqp 0 qp dc 0 ac 0.5
iqn 0 qn dc 0 ac -0.5
xres_cm cp cn code3 code2 code1 code0 vbp vcm vdd_a 0 resonator
icp 0 cp dc 0 ac 1
icn 0 cn dc 0 ac 1

* series capacitor, rf side driven and rf_sw held
vdc dc_in 0 dc 0 ac 1
{line}
xdc dc_pin dc_out 0 dc_block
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
let zq_r = real(v(qp) - v(qn))
let zq_i = imag(v(qp) - v(qn))
wrdata baseband_q.dat zq_r zq_i zcm_r zcm_i ydc_i
ac dec {BLOCK_PER_DECADE} {BLOCK_START:.6g} {BLOCK_STOP:.6g}
let zdc = 1 / i(vdc_sense)
let yplate = -i(vdc) - i(vdc_sense)
let zdc_r = real(zdc)
let zdc_i = imag(zdc)
let yplate_r = real(yplate)
let yplate_i = imag(yplate)
wrdata dc_block.dat zdc_r zdc_i yplate_r yplate_i
.endc
.end
"""


def table(data, columns, name):
    """An .ac table of the given width, five rows or more, every value finite."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 5:
        raise BasebandError(f"expected the {name} table to have {columns} columns of five rows or more, "
                            f"found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BasebandError(f"the {name} table holds a value that is not finite")
    return data


def figures(data):
    """The impedances from the .ac columns: frequency, Z_BB (re, im), Z_cm (re, im), Im(Y_dc)."""
    data = table(data, 6, "baseband")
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


def dc_block(data, low=BLOCK_START, high=BLOCK_STOP):
    """Series impedance and rf-side plate admittance of the DC block, and the plate's C near the LO.

    Columns: frequency, Z_dc (re, im), Y_plate (re, im).
    """
    data = table(data, 5, "DC block")
    frequency = data[:, 0]
    if frequency[0] > low or frequency[-1] < high:
        raise BasebandError(f"the DC block sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                            f"misses {low:.4g} to {high:.4g} Hz")
    z_dc = data[:, 1] + 1j * data[:, 2]
    y_plate = data[:, 3] + 1j * data[:, 4]

    # near the LO the plate network is a lossy capacitance; anything else is a sign slip
    conductance = float(np.interp(C_DC_AT, frequency, y_plate.real))
    c_plate = float(np.interp(C_DC_AT, frequency, y_plate.imag) / (2 * math.pi * C_DC_AT))
    if not (c_plate > 0 and conductance >= 0):
        raise BasebandError(f"the plate network near the LO, {c_plate:.4g} F and {conductance:.4g} S, "
                            "is not a lossy capacitance")
    return DcBlock(z_dc=zin.interpolate(frequency, z_dc), y_plate=zin.interpolate(frequency, y_plate),
                   c_plate_f=c_plate)


def impedances(conditions, code):
    """Baseband impedances of the I and Q paths and the DC block, from one run at this corner and code."""
    spice.run(deck(conditions, code), "baseband", conditions.folder)
    node = figures(spice.read_columns(conditions.folder / "baseband.dat", 6))
    q_node = figures(spice.read_columns(conditions.folder / "baseband_q.dat", 6))
    block = dc_block(spice.read_columns(conditions.folder / "dc_block.dat", 5))
    return node, q_node, block
