* rfcore_drive: the extracted core's switch gates, their pulse centres and widths at half swing

* supply and quadrature LO at 1960 MHz, 30 ps edges through 50 ohm, from all pins low
vdd_lo vdd_lo 0 {vdd}
vlo_ip lo_ip_source 0 pulse(0 {vdd} 0 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_ip lo_ip_source lo_ip 50
vlo_qp lo_qp_source 0 pulse(0 {vdd} 1.27551e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qp lo_qp_source lo_qp 50
vlo_in lo_in_source 0 pulse(0 {vdd} 2.55102e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_in lo_in_source lo_in 50
vlo_qn lo_qn_source 0 pulse(0 {vdd} 3.82653e-10 3.75e-11 3.75e-11 2.17602e-10 5.10204e-10)
rlo_qn lo_qn_source lo_qn 50

* V_cm through the reference divider's 4.8 kOhm; ibg sinks the bias block's 20 uA
vref ref 0 0.2
rref ref vcm 4.8k
iibg ibg 0 20u

* baseband and rf_sw held at 0.2 V
vhold hold 0 0.2
rbb0 bb0 hold 1
rbb1 bb1 hold 1
rbb2 bb2 hold 1
rbb3 bb3 hold 1
rrf rf_sw hold 1

xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo 0 rfcore

.options method=gear reltol=1e-4
.control
set num_threads=1

* 45 LO periods from all pins low; the gates settle through R_B, and the 41st period is measured
save v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3)
tran 1p 22.96n 0 2p
let period = 510.204e-12
let start = 40 * period
let stop = start + period
let td0 = start
let td1 = start + period / 4
let td2 = start + period / 2
let td3 = start + 3 * period / 4

* each gate's own half swing over the measured period
meas tran top0 max v(xcore.g0) from=$&start to=$&stop
meas tran top1 max v(xcore.g1) from=$&start to=$&stop
meas tran top2 max v(xcore.g2) from=$&start to=$&stop
meas tran top3 max v(xcore.g3) from=$&start to=$&stop
meas tran bottom0 min v(xcore.g0) from=$&start to=$&stop
meas tran bottom1 min v(xcore.g1) from=$&start to=$&stop
meas tran bottom2 min v(xcore.g2) from=$&start to=$&stop
meas tran bottom3 min v(xcore.g3) from=$&start to=$&stop
let mid0 = (top0 + bottom0) / 2
let mid1 = (top1 + bottom1) / 2
let mid2 = (top2 + bottom2) / 2
let mid3 = (top3 + bottom3) / 2
meas tran up0 when v(xcore.g0)=$&mid0 rise=1 td=$&td0
meas tran up1 when v(xcore.g1)=$&mid1 rise=1 td=$&td1
meas tran up2 when v(xcore.g2)=$&mid2 rise=1 td=$&td2
meas tran up3 when v(xcore.g3)=$&mid3 rise=1 td=$&td3
meas tran down0 when v(xcore.g0)=$&mid0 fall=1 td=$&up0
meas tran down1 when v(xcore.g1)=$&mid1 fall=1 td=$&up1
meas tran down2 when v(xcore.g2)=$&mid2 fall=1 td=$&up2
meas tran down3 when v(xcore.g3)=$&mid3 fall=1 td=$&up3

* widths, and centres against quarter-period spacing from pulse 0
let gate0_width_pct = (down0 - up0) / period * 100
let gate1_width_pct = (down1 - up1) / period * 100
let gate2_width_pct = (down2 - up2) / period * 100
let gate3_width_pct = (down3 - up3) / period * 100
let width = vector(4)
let width[0] = gate0_width_pct
let width[1] = gate1_width_pct
let width[2] = gate2_width_pct
let width[3] = gate3_width_pct
let gate_width_min_pct = vecmin(width)
let gate_width_max_pct = vecmax(width)
let centre = vector(4)
let centre[0] = 0
let centre[1] = (up1 + down1 - up0 - down0) / 2 - period / 4
let centre[2] = (up2 + down2 - up0 - down0) / 2 - period / 2
let centre[3] = (up3 + down3 - up0 - down0) / 2 - 3 * period / 4
let gate_centre_err_ps = (vecmax(centre) - vecmin(centre)) * 1e12
let gate_swing_v = top0 - bottom0
let gate_mid_v = mid0
print gate_centre_err_ps gate0_width_pct gate1_width_pct gate2_width_pct gate3_width_pct gate_width_min_pct gate_width_max_pct gate_swing_v gate_mid_v
.endc
.end
