"""gm cell figures for the model: gm, output conductance and the current limit."""

import numpy as np

from nampath import blocks, spice

SWEEP_V = 0.6
SWEEP_STEP = 0.005
F_TEST = 20e6
# the limit is read where the pair has steered its whole tail; the sweep's ends must agree this well
SATURATED = 0.02


class TransconductorError(ValueError):
    pass


def deck(conditions):
    return f"""* gm cell: gm and output resistance in .ac, the limit from a differential DC sweep
{conditions.preamble()}
vdd_a vdd_a 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {blocks.IREF}
xbias iref vbp vcm vdd_a vdd_a 0 bias

* differential input about V_cm
vin in_cm 0 {blocks.V_CM}
vdiff diff 0 dc 0 ac 1
einp inp in_cm diff 0 0.5
einn inn in_cm diff 0 -0.5

* outputs held at V_cm: gm and the limit
xshort inp inn sp sn vbp vcm vdd_a 0 gm_cell
vsp sp out_cm 0
vsn sn out_cm 0
vout out_cm 0 {blocks.V_CM}

* outputs open for the output resistance
xopen in_cm in_cm op on vbp vcm vdd_a 0 gm_cell
iop 0 op dc 0 ac 0.5
ion 0 on dc 0 ac -0.5

.control
set wr_singlescale
ac lin 1 {F_TEST:.6g} {F_TEST:.6g}
let gm_s = real(i(vsp) - i(vsn))
let rout_ohm = 1 / real(1 / (v(op) - v(on)))
print gm_s rout_ohm
dc vdiff {-SWEEP_V} {SWEEP_V} {SWEEP_STEP}
let idiff = i(vsp) - i(vsn)
wrdata transconductor.dat idiff
.endc
.end
"""


def limit(sweep):
    """The differential output current that the pair reaches at either end of the sweep, and its sign.

    Columns: differential input, differential output current. The two ends must both be saturated and
    of opposite sign.
    """
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 2 or sweep.shape[1] != 2 or sweep.shape[0] < 10 or not np.all(np.isfinite(sweep)):
        raise TransconductorError("the DC sweep is not a table of input and output of ten rows or more")
    order = np.argsort(sweep[:, 0])
    current = sweep[order, 1]
    low, high = current[0], current[-1]
    if not (low * high < 0):
        raise TransconductorError(f"the sweep's ends, {low:.4g} and {high:.4g} A, are not of opposite sign")
    near_low, near_high = current[len(current) // 10], current[-1 - len(current) // 10]
    for end, near in ((low, near_low), (high, near_high)):
        if abs(end - near) > SATURATED * abs(end):
            raise TransconductorError(f"the output still moves at the sweep's end ({near:.4g} to {end:.4g} A)")
    sign = 1.0 if high > 0 else -1.0
    return (abs(low) + abs(high)) / 2, sign


def figures(conditions):
    log = spice.run(deck(conditions), "transconductor", conditions.folder)
    gm = spice.measured(log, "gm_s")
    rout = spice.measured(log, "rout_ohm")
    data = spice.read_columns(conditions.folder / "transconductor.dat", 2)
    i_lim, sign = limit(data)
    if sign * gm <= 0:
        raise TransconductorError(f"gm {gm:.4g} S and the sweep's slope disagree in sign")
    if not rout > 0:
        raise TransconductorError(f"output resistance {rout:.4g} ohm is not positive")
    return {"gm_ms": abs(gm) * 1e3, "rout_kohm": rout / 1e3, "i_lim_ua": i_lim * 1e6}
