* top_dc: operating point of the whole drawn IP, LO held in a legal state, code 0
* I high and Q low: g0 is the phase that conducts.

vdd_lo vdd_lo 0 {vdd}
vdd_a vdd_a 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 0
vlo_qn lo_qn 0 {vdd}
vlow low 0 0
rsource rf 0 50
xip rf lo_ip lo_in lo_qp lo_qn low low low low iref vdd_lo vdd_a 0 twinband

.control
op
let cm_i = (v(xip.bb0) + v(xip.bb2)) / 2
let cm_q = (v(xip.bb1) + v(xip.bb3)) / 2
let err_i = abs(cm_i - 0.2) * 1000
let err_q = abs(cm_q - 0.2) * 1000
let bb_cm_err_mv = (err_i gt err_q) * err_i + (err_i le err_q) * err_q
let power_mw = (-i(vdd_lo) - i(vdd_a) - i(vref_supply)) * v(vdd_a) * 1000
print bb_cm_err_mv err_i err_q power_mw
.endc
.end
