* phases: gate pulses and conduction windows of the four switches at V_cm + V_th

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

* baseband held at the bias block's V_cm, rf_sw 10 mV above it so that the on switch carries current
ecm cm 0 vcm 0 1
rbb0 bb0 cm 1
rbb1 bb1 cm 1
rbb2 bb2 cm 1
rbb3 bb3 cm 1
erf rf_hold cm rf_offset 0 1
vrf_offset rf_offset 0 0.01
rrf rf_hold rf_sw 1

xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo 0 rfcore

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
print vth_mv
let level = vth_mv / 1000
set level = $&level

* 45 LO periods from all pins low; the gates settle through R_B, and the 41st period is measured
save v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(bb0) v(bb1) v(bb2) v(bb3) v(vcm)
tran 0.5p 22.96n 0 1p
let period = 510.204e-12
let start = 40 * period
let stop = start + period
let vcm_value = v(vcm)[length(v(vcm)) - 1]
let target = vcm_value + $level
print vcm_value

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

* swing of each gate over the measured period
meas tran top0 max v(xcore.g0) from=$&start to=$&stop
meas tran top1 max v(xcore.g1) from=$&start to=$&stop
meas tran top2 max v(xcore.g2) from=$&start to=$&stop
meas tran top3 max v(xcore.g3) from=$&start to=$&stop
meas tran bottom0 min v(xcore.g0) from=$&start to=$&stop
meas tran bottom1 min v(xcore.g1) from=$&start to=$&stop
meas tran bottom2 min v(xcore.g2) from=$&start to=$&stop
meas tran bottom3 min v(xcore.g3) from=$&start to=$&stop
meas tran vgs_peak0 max vgs0 from=$&start to=$&stop
meas tran vgs_peak1 max vgs1 from=$&start to=$&stop
meas tran vgs_peak2 max vgs2 from=$&start to=$&stop
meas tran vgs_peak3 max vgs3 from=$&start to=$&stop
let mid0 = (top0 + bottom0) / 2
let mid1 = (top1 + bottom1) / 2
let mid2 = (top2 + bottom2) / 2
let mid3 = (top3 + bottom3) / 2
let low0 = bottom0 + 0.2 * (top0 - bottom0)
let low1 = bottom1 + 0.2 * (top1 - bottom1)
let low2 = bottom2 + 0.2 * (top2 - bottom2)
let low3 = bottom3 + 0.2 * (top3 - bottom3)
let high0 = bottom0 + 0.8 * (top0 - bottom0)
let high1 = bottom1 + 0.8 * (top1 - bottom1)
let high2 = bottom2 + 0.8 * (top2 - bottom2)
let high3 = bottom3 + 0.8 * (top3 - bottom3)

* gate pulses at half swing
meas tran up0 when v(xcore.g0)=$&mid0 rise=1 td=$&td0
meas tran up1 when v(xcore.g1)=$&mid1 rise=1 td=$&td1
meas tran up2 when v(xcore.g2)=$&mid2 rise=1 td=$&td2
meas tran up3 when v(xcore.g3)=$&mid3 rise=1 td=$&td3
meas tran down0 when v(xcore.g0)=$&mid0 fall=1 td=$&up0
meas tran down1 when v(xcore.g1)=$&mid1 fall=1 td=$&up1
meas tran down2 when v(xcore.g2)=$&mid2 fall=1 td=$&up2
meas tran down3 when v(xcore.g3)=$&mid3 fall=1 td=$&up3

* gate edges, 20 to 80 % of each gate's own swing
meas tran rise0 trig v(xcore.g0) val=$&low0 rise=1 td=$&td0 targ v(xcore.g0) val=$&high0 rise=1 td=$&td0
meas tran rise1 trig v(xcore.g1) val=$&low1 rise=1 td=$&td1 targ v(xcore.g1) val=$&high1 rise=1 td=$&td1
meas tran rise2 trig v(xcore.g2) val=$&low2 rise=1 td=$&td2 targ v(xcore.g2) val=$&high2 rise=1 td=$&td2
meas tran rise3 trig v(xcore.g3) val=$&low3 rise=1 td=$&td3 targ v(xcore.g3) val=$&high3 rise=1 td=$&td3
meas tran fall0 trig v(xcore.g0) val=$&high0 fall=1 td=$&up0 targ v(xcore.g0) val=$&low0 fall=1 td=$&up0
meas tran fall1 trig v(xcore.g1) val=$&high1 fall=1 td=$&up1 targ v(xcore.g1) val=$&low1 fall=1 td=$&up1
meas tran fall2 trig v(xcore.g2) val=$&high2 fall=1 td=$&up2 targ v(xcore.g2) val=$&low2 fall=1 td=$&up2
meas tran fall3 trig v(xcore.g3) val=$&high3 fall=1 td=$&up3 targ v(xcore.g3) val=$&low3 fall=1 td=$&up3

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

* mid-swing against V_cm + V_th; the sign of the worst is kept
let mids = vector(4)
let mids[0] = mid0 - target
let mids[1] = mid1 - target
let mids[2] = mid2 - target
let mids[3] = mid3 - target
let mid_high_mv = vecmax(mids) * 1000
let mid_low_mv = vecmin(mids) * 1000
let mid_err_mv = vecmax(abs(mids)) * 1000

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

let pulses = vector(4)
let pulses[0] = pulse0_pct
let pulses[1] = pulse1_pct
let pulses[2] = pulse2_pct
let pulses[3] = pulse3_pct
let pulse_min_pct = vecmin(pulses)
let pulse_max_pct = vecmax(pulses)

let peaks = vector(4)
let peaks[0] = vgs_peak0
let peaks[1] = vgs_peak1
let peaks[2] = vgs_peak2
let peaks[3] = vgs_peak3
let vgs_max_v = vecmax(peaks)
let swing_v = top0 - bottom0

print window0_pct window1_pct window2_pct window3_pct window_min_pct window_max_pct
print gap_ps overlap_ps rise_ps fall_ps
print pulse0_pct pulse1_pct pulse2_pct pulse3_pct pulse_min_pct pulse_max_pct centre_err_ps
print mid_err_mv mid_high_mv mid_low_mv vgs_max_v swing_v
.endc
.end
