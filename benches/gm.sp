* gm cell: transconductance, output resistance and headroom
* instance xshort has its outputs held at AC ground for gm; xopen is driven by a differential current for R_out

vdd_a vdd_a 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u
xbias iref vbp vcm vdd_a vdd_a 0 bias

* inputs at V_cm
vin in_cm 0 0.2
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5

* gm into shorted outputs
xshort inp inn sp sn vbp vcm vdd_a 0 gm_cell
vsp sp sp_ac 0
vsn sn sn_ac 0
cshortp sp_ac 0 1
cshortn sn_ac 0 1

* output resistance, node y load
xopen in_cm in_cm op on vbp vcm vdd_a 0 gm_cell
cyp op 0 20p
cyn on 0 20p
iop 0 op dc 0 ac 0.5
ion 0 on dc 0 ac -0.5

.control
op
let vds_tail_v = v(vdd_a) - v(xopen.tail)
let vds_load_v = (v(op) + v(on)) / 2
let vcm_out_v = vds_load_v
let vdsat_tail_v = @n.xopen.xm1.nsg13_lv_pmos[vdss]
let vdsat_load_v = @n.xopen.xm4.nsg13_lv_nmos[vdss]
let vsd_input_v = v(xopen.tail) - v(op)
let vdsat_input_v = @n.xopen.xm2.nsg13_lv_pmos[vdss]
let cell_ma = (abs(@n.xopen.xm1.nsg13_lv_pmos[ids]) + abs(@n.xopen.xm8.nsg13_lv_pmos[ids])) * 1e3
print vds_tail_v vdsat_tail_v vds_load_v vdsat_load_v vsd_input_v vdsat_input_v vcm_out_v cell_ma

* distance from the edge of saturation
let tail_margin_mv = (vds_tail_v - vdsat_tail_v) * 1000
let load_margin_mv = (vds_load_v - vdsat_load_v) * 1000
print tail_margin_mv load_margin_mv
ac lin 1 20meg 20meg
let gm_ms = abs(i(vsp) - i(vsn)) * 1e3
let gm_phase_deg = 180 / pi * cph(i(vsp) - i(vsn))
let rout_kohm = 1 / real(1 / (v(op) - v(on))) / 1e3
print gm_ms gm_phase_deg rout_kohm
.endc
.end
