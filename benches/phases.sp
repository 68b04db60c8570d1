* phases: conduction windows of the four switches at V_cm + V_th
.include spice/rfcore.spice

* supply and quadrature LO at 1960 MHz, 30 ps edges through 50 ohm
vdd_lo vdd_lo 0 {vdd}
vlo_ip lo_ip_source 0 pulse(0 {vdd} 0 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_ip lo_ip_source lo_ip 50
vlo_qp lo_qp_source 0 pulse(0 {vdd} 1.27551e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qp lo_qp_source lo_qp 50
vlo_in lo_in_source 0 pulse(0 {vdd} 2.55102e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_in lo_in_source lo_in 50
vlo_qn lo_qn_source 0 pulse(0 {vdd} 3.82653e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qn lo_qn_source lo_qn 50

* baseband held at V_cm, rf_sw 10 mV above it so that the on switch carries current
vcm cm 0 0.2
rbb0 bb0 cm 1
rbb1 bb1 cm 1
rbb2 bb2 cm 1
rbb3 bb3 cm 1
vrf rf_hold 0 0.21
rrf rf_hold rf_sw 1

xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vdd_lo 0 rfcore

* a second bank, one gate swept, for V_th at the same bias
vref_rf ref_rf 0 0.21
vref_bb ref_bb 0 0.2
vref_gate ref_gate 0 0
xref ref_rf ref_bb ref_bb ref_bb ref_bb ref_gate 0 0 0 0 switch_bank

.options method=gear reltol=1e-4
.control
* V_th by linear extrapolation of the channel conductance at its steepest point
dc vref_gate 0 1.4 5m
let conductance = -i(vref_rf) / 0.01
let slope = deriv(conductance)
meas dc slope_max max slope
let near_max = 0.99 * slope_max
meas dc gate_at_max when slope=$&near_max rise=1
meas dc conductance_at_max find conductance at=$&gate_at_max
let vth_mv = (gate_at_max - conductance_at_max / slope_max - 0.2) * 1000
let level = vth_mv / 1000
set level = $&level
print vth_mv

* five LO periods from all pins low; the fourth is measured
tran 0.5p 2.6n 0 1p
let period = 510.204e-12
let start = 3 * period
let vdd_value = v(vdd_lo)[0]
let low = 0.2 * vdd_value
let mid = 0.5 * vdd_value
let high = 0.8 * vdd_value

* conduction: V_GS of each switch against V_th
let vgs0 = v(xcore.g0) - v(bb0)
let vgs1 = v(xcore.g1) - v(bb1)
let vgs2 = v(xcore.g2) - v(bb2)
let vgs3 = v(xcore.g3) - v(bb3)
let td0 = start
let td1 = start + period / 4
let td2 = start + period / 2
let td3 = start + 3 * period / 4
meas tran on0 when vgs0=$level rise=1 td=$&td0
meas tran on1 when vgs1=$level rise=1 td=$&td1
meas tran on2 when vgs2=$level rise=1 td=$&td2
meas tran on3 when vgs3=$level rise=1 td=$&td3
meas tran off0 when vgs0=$level fall=1 td=$&on0
meas tran off1 when vgs1=$level fall=1 td=$&on1
meas tran off2 when vgs2=$level fall=1 td=$&on2
meas tran off3 when vgs3=$level fall=1 td=$&on3

* gate pulses at half the supply
meas tran up0 when v(xcore.g0)=$&mid rise=1 td=$&td0
meas tran up1 when v(xcore.g1)=$&mid rise=1 td=$&td1
meas tran up2 when v(xcore.g2)=$&mid rise=1 td=$&td2
meas tran up3 when v(xcore.g3)=$&mid rise=1 td=$&td3
meas tran down0 when v(xcore.g0)=$&mid fall=1 td=$&up0
meas tran down1 when v(xcore.g1)=$&mid fall=1 td=$&up1
meas tran down2 when v(xcore.g2)=$&mid fall=1 td=$&up2
meas tran down3 when v(xcore.g3)=$&mid fall=1 td=$&up3

* gate edges, 20 to 80%
meas tran rise0 trig v(xcore.g0) val=$&low rise=1 td=$&td0 targ v(xcore.g0) val=$&high rise=1 td=$&td0
meas tran rise1 trig v(xcore.g1) val=$&low rise=1 td=$&td1 targ v(xcore.g1) val=$&high rise=1 td=$&td1
meas tran rise2 trig v(xcore.g2) val=$&low rise=1 td=$&td2 targ v(xcore.g2) val=$&high rise=1 td=$&td2
meas tran rise3 trig v(xcore.g3) val=$&low rise=1 td=$&td3 targ v(xcore.g3) val=$&high rise=1 td=$&td3
meas tran fall0 trig v(xcore.g0) val=$&high fall=1 td=$&up0 targ v(xcore.g0) val=$&low fall=1 td=$&up0
meas tran fall1 trig v(xcore.g1) val=$&high fall=1 td=$&up1 targ v(xcore.g1) val=$&low fall=1 td=$&up1
meas tran fall2 trig v(xcore.g2) val=$&high fall=1 td=$&up2 targ v(xcore.g2) val=$&low fall=1 td=$&up2
meas tran fall3 trig v(xcore.g3) val=$&high fall=1 td=$&up3 targ v(xcore.g3) val=$&low fall=1 td=$&up3

* figures
let window0_pct = (off0 - on0) / period * 100
let window1_pct = (off1 - on1) / period * 100
let window2_pct = (off2 - on2) / period * 100
let window3_pct = (off3 - on3) / period * 100
let pulse0_pct = (down0 - up0) / period * 100
let pulse1_pct = (down1 - up1) / period * 100
let pulse2_pct = (down2 - up2) / period * 100
let pulse3_pct = (down3 - up3) / period * 100

* next switch's turn-on minus this one's turn-off: positive is a gap, negative an overlap
let spacing = vector(4)
let spacing[0] = on1 - off0
let spacing[1] = on2 - off1
let spacing[2] = on3 - off2
let spacing[3] = on0 + period - off3
let gap_ps = (vecmax(spacing) + abs(vecmax(spacing))) / 2 * 1e12
let overlap_ps = (vecmax(-spacing) + abs(vecmax(-spacing))) / 2 * 1e12

* pulse centres against quarter-period spacing from pulse 0
let centre = vector(4)
let centre[0] = 0
let centre[1] = (up1 + down1 - up0 - down0) / 2 - period / 4
let centre[2] = (up2 + down2 - up0 - down0) / 2 - period / 2
let centre[3] = (up3 + down3 - up0 - down0) / 2 - 3 * period / 4
let centre_err_ps = (vecmax(centre) - vecmin(centre)) * 1e12

let edges_rise = vector(4)
let edges_rise[0] = rise0
let edges_rise[1] = rise1
let edges_rise[2] = rise2
let edges_rise[3] = rise3
let edges_fall = vector(4)
let edges_fall[0] = fall0
let edges_fall[1] = fall1
let edges_fall[2] = fall2
let edges_fall[3] = fall3
let rise_ps = vecmax(edges_rise) * 1e12
let fall_ps = vecmax(edges_fall) * 1e12

let windows = vector(4)
let windows[0] = window0_pct
let windows[1] = window1_pct
let windows[2] = window2_pct
let windows[3] = window3_pct
let window_min_pct = vecmin(windows)
let window_max_pct = vecmax(windows)

print window0_pct window1_pct window2_pct window3_pct window_min_pct window_max_pct
print gap_ps overlap_ps rise_ps fall_ps
print pulse0_pct pulse1_pct pulse2_pct pulse3_pct centre_err_ps
.endc
.end
