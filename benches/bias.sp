* bias: V_cm reference of the extracted block, 20 uA into iref, ibg into a 0.4 V source

* supply, and iref from it as benches/gm.sp feeds it
vdd_a vdd_a 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u

* ibg sinks into a source standing in for gate_bias's input; vbp has the block's own diode only
vibg ibg 0 0.4
xbias iref vbp vcm ibg vdd_a 0 bias

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vbp_v = v(vbp)
let ibg_ua = i(vibg) * 1e6
let vcm_err_mv = abs(v(vcm) - 0.2) * 1000
print vcm_v vbp_v ibg_ua vcm_err_mv
.endc
.end
