* common-mode loops of the two gm cells in a resonator, by Blackman's formula
* T = Z_cm(loop held) / Z_cm(loop closed) - 1 at the cell's output pair; holding the load gate node
* on 1 F removes the loop and nothing else. Code 0 leaves node y its least capacitance.

vdd_a vdd_a 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u
xbias iref vbp vcm vdd_a vdd_a 0 bias

* loop closed
xclosed xcp xcn 0 0 0 0 vbp vcm vdd_a 0 resonator
icyp 0 xclosed.yp dc 0 ac 1
icyn 0 xclosed.yn dc 0 ac 1

* cell a (drives y) held
xopen_a xap xan 0 0 0 0 vbp vcm vdd_a 0 resonator
chold_a xopen_a.xgm_a.cmfb 0 1
ioyp 0 xopen_a.yp dc 0 ac 1
ioyn 0 xopen_a.yn dc 0 ac 1

* loop closed, driven at x
xclosed_x xxp xxn 0 0 0 0 vbp vcm vdd_a 0 resonator
icxp 0 xxp dc 0 ac 1
icxn 0 xxn dc 0 ac 1

* cell b (drives x) held
xopen_b xbp xbn 0 0 0 0 vbp vcm vdd_a 0 resonator
chold_b xopen_b.xgm_b.cmfb 0 1
ioxp 0 xbp dc 0 ac 1
ioxn 0 xbn dc 0 ac 1

.control
op
ac dec 50 10k 3g
let loop_a = (v(xopen_a.yp) + v(xopen_a.yn)) / (v(xclosed.yp) + v(xclosed.yn)) - 1
let loop_b = (v(xbp) + v(xbn)) / (v(xxp) + v(xxn)) - 1
let mag_a = abs(loop_a)
let mag_b = abs(loop_b)
let phase_a = 180 / pi * cph(loop_a)
let phase_b = 180 / pi * cph(loop_b)
meas ac ugf_a when mag_a=1 fall=1
meas ac ugf_b when mag_b=1 fall=1
meas ac at_a find phase_a when mag_a=1 fall=1
meas ac at_b find phase_b when mag_b=1 fall=1
meas ac dc_gain_a find mag_a at=10k
meas ac dc_gain_b find mag_b at=10k
let pm_a_deg = 180 + at_a
let pm_b_deg = 180 + at_b
let pm_deg = (pm_a_deg lt pm_b_deg) * pm_a_deg + (pm_a_deg ge pm_b_deg) * pm_b_deg
let ugf_a_mhz = ugf_a / 1e6
let ugf_b_mhz = ugf_b / 1e6
let ugf_mhz = (pm_a_deg lt pm_b_deg) * ugf_a_mhz + (pm_a_deg ge pm_b_deg) * ugf_b_mhz
print pm_deg ugf_mhz pm_a_deg ugf_a_mhz pm_b_deg ugf_b_mhz dc_gain_a dc_gain_b
.endc
.end
