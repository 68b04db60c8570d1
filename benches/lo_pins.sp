* lo_pins: input capacitance of the LO pins and the power their source delivers, phase generator, drivers and gates running

* supplies, reference current and bias
vdd_lo vdd_lo 0 {vdd}
vdd_a vdd_a 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u
xbias iref vbp vcm ibg vdd_a 0 bias

* quadrature LO at 1960 MHz, 30 ps edges through 50 ohm, from all pins low
vlo_ip lo_ip_source 0 pulse(0 {vdd} 0 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_ip lo_ip_source lo_ip 50
vlo_qp lo_qp_source 0 pulse(0 {vdd} 1.27551e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qp lo_qp_source lo_qp 50
vlo_in lo_in_source 0 pulse(0 {vdd} 2.55102e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_in lo_in_source lo_in 50
vlo_qn lo_qn_source 0 pulse(0 {vdd} 3.82653e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qn lo_qn_source lo_qn 50

* baseband and rf_sw held at the bias block's V_cm
ecm cm 0 vcm 0 1
rbb0 bb0 cm 1
rbb1 bb1 cm 1
rbb2 bb2 cm 1
rbb3 bb3 cm 1
rrf rf_sw cm 1

xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo 0 rfcore

.options method=gear reltol=1e-4
.control
* 45 LO periods from all pins low, as in the phases bench; periods 41 to 44 are measured
save v(vdd_lo) v(lo_ip_source) v(lo_qp_source) v(lo_in_source) v(lo_qn_source)
save i(vlo_ip) i(vlo_qp) i(vlo_in) i(vlo_qn)
tran 0.5p 22.96n 0 1p
let period = 510.204e-12
let start = 40 * period
let stop = start + 4 * period
meas tran vdd_value avg v(vdd_lo) from=$&start to=$&stop

* C_in: net charge the source sends into the pin from its rising edge to its falling edge, over vdd
let rise_ip = start
let rise_qp = start + period / 4
let rise_in = start + period / 2
let rise_qn = start + 3 * period / 4
let fall_ip = rise_ip + period / 2
let fall_qp = rise_qp + period / 2
let fall_in = rise_in + period / 2
let fall_qn = rise_qn + period / 2
meas tran q_ip integ i(vlo_ip) from=$&rise_ip to=$&fall_ip
meas tran q_qp integ i(vlo_qp) from=$&rise_qp to=$&fall_qp
meas tran q_in integ i(vlo_in) from=$&rise_in to=$&fall_in
meas tran q_qn integ i(vlo_qn) from=$&rise_qn to=$&fall_qn

* power each ideal source delivers, its 50 ohm included; a feeding source's current is negative.
* Its edges are slow against 50 ohm C_in, so most of the stored energy returns to it on the falling edge
let power_ip = -v(lo_ip_source) * i(vlo_ip)
let power_qp = -v(lo_qp_source) * i(vlo_qp)
let power_in = -v(lo_in_source) * i(vlo_in)
let power_qn = -v(lo_qn_source) * i(vlo_qn)
meas tran p_ip avg power_ip from=$&start to=$&stop
meas tran p_qp avg power_qp from=$&start to=$&stop
meas tran p_in avg power_in from=$&start to=$&stop
meas tran p_qn avg power_qn from=$&start to=$&stop

* figures
let pins_c = vector(4)
let pins_c[0] = -q_ip / vdd_value * 1e12
let pins_c[1] = -q_qp / vdd_value * 1e12
let pins_c[2] = -q_in / vdd_value * 1e12
let pins_c[3] = -q_qn / vdd_value * 1e12
let pins_p = vector(4)
let pins_p[0] = p_ip * 1e6
let pins_p[1] = p_qp * 1e6
let pins_p[2] = p_in * 1e6
let pins_p[3] = p_qn * 1e6
let c_ip_pf = pins_c[0]
let c_qp_pf = pins_c[1]
let c_in_pf = pins_c[2]
let c_qn_pf = pins_c[3]
let p_ip_uw = pins_p[0]
let p_qp_uw = pins_p[1]
let p_in_uw = pins_p[2]
let p_qn_uw = pins_p[3]
let c_lo_pf = vecmax(pins_c)
let p_lo_uw = vecmax(pins_p)
* a rail-to-rail CMOS buffer in place of the 50 ohm source draws C_in vdd^2 f_LO from its own supply
let p_buffer_uw = c_lo_pf * 1e-12 * vdd_value * vdd_value / period * 1e6

print c_ip_pf c_qp_pf c_in_pf c_qn_pf c_lo_pf
print p_ip_uw p_qp_uw p_in_uw p_qn_uw p_lo_uw p_buffer_uw
.endc
.end
