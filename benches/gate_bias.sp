* gate bias: operating point, V_cm copy error, loop margins and power
* Loop gains by Blackman's formula at a node whose short kills the loop:
* T = Z(loop dead) / Z(loop closed) - 1, where 1 F on the controlling nodes of the loop's
* transconductor holds it dead without moving the operating point. Every instance has its own
* bias block and load, so that no AC current passes from one to another.

* four switch gates, LO absent: drivers static high, each gate 450 ohm from vgb,
* 5 pF to its driver and 0.5 pF to the switch source at V_cm
.subckt gate_load vgb drive switch_source vss
xrb0 vgb gate0 vss rppd w=1u l=1.48u m=1 b=0
xcc0 drive gate0 cap_cmim w=57.7u l=57.7u m=1
xcg0 gate0 switch_source cap_cmim w=18.3u l=18.3u m=1
xrb1 vgb gate1 vss rppd w=1u l=1.48u m=1 b=0
xcc1 drive gate1 cap_cmim w=57.7u l=57.7u m=1
xcg1 gate1 switch_source cap_cmim w=18.3u l=18.3u m=1
xrb2 vgb gate2 vss rppd w=1u l=1.48u m=1 b=0
xcc2 drive gate2 cap_cmim w=57.7u l=57.7u m=1
xcg2 gate2 switch_source cap_cmim w=18.3u l=18.3u m=1
xrb3 vgb gate3 vss rppd w=1u l=1.48u m=1 b=0
xcc3 drive gate3 cap_cmim w=57.7u l=57.7u m=1
xcg3 gate3 switch_source cap_cmim w=18.3u l=18.3u m=1
.ends gate_load

vdd_a vdd_a 0 {vdd}
vdrive drive 0 {vdd}
vswitch switch_source 0 0.2

* closed, driven at vgb; also the operating point and power
vdd_lo vdd_lo 0 {vdd}
iref_a vdd_a iref_a 20u
xbias_a iref_a vbp_a vcm_a ibg_a vdd_a 0 bias
xa vcm_a ibg_a vgb_a vdd_lo 0 gate_bias
xload_a vgb_a drive switch_source 0 gate_load
ia 0 vgb_a dc 0 ac 1

* amplifier held: tail and the mirror on the feedback side
iref_b vdd_a iref_b 20u
xbias_b iref_b vbp_b vcm_b ibg_b vdd_a 0 bias
xb vcm_b ibg_b vgb_b vdd_a 0 gate_bias
xload_b vgb_b drive switch_source 0 gate_load
ib 0 vgb_b dc 0 ac 1
chold_b1 xb.tail 0 1
chold_b2 xb.fb_mirror 0 1

* amplifier and output device held; against b this gives the current-buffer loop through C4
iref_c vdd_a iref_c 20u
xbias_c iref_c vbp_c vcm_c ibg_c vdd_a 0 bias
xc vcm_c ibg_c vgb_c vdd_a 0 gate_bias
xload_c vgb_c drive switch_source 0 gate_load
ic 0 vgb_c dc 0 ac 1
chold_c1 xc.tail 0 1
chold_c2 xc.fb_mirror 0 1
chold_c3 xc.out_gate 0 1

* V_cm copy closed, driven at the replica source
iref_d vdd_a iref_d 20u
xbias_d iref_d vbp_d vcm_d ibg_d vdd_a 0 bias
xd vcm_d ibg_d vgb_d vdd_a 0 gate_bias
xload_d vgb_d drive switch_source 0 gate_load
id 0 xd.vcm_copy dc 0 ac 1

* V_cm copy amplifier held
iref_e vdd_a iref_e 20u
xbias_e iref_e vbp_e vcm_e ibg_e vdd_a 0 bias
xe vcm_e ibg_e vgb_e vdd_a 0 gate_bias
xload_e vgb_e drive switch_source 0 gate_load
ie 0 xe.vcm_copy dc 0 ac 1
chold_e1 xe.copy_tail 0 1
chold_e2 xe.copy_mirror 0 1

.control
op
let vgb_v = v(vgb_a)
let vrep_v = v(xa.vrep)
let vcm_v = v(vcm_a)
let vcm_copy_err_mv = abs(v(xa.vcm_copy) - v(vcm_a)) * 1000
let level_shift_v = vrep_v - vgb_v
let shift_per_vdd = level_shift_v / v(vdd_lo)
let power_uw = -i(vdd_lo) * v(vdd_lo) * 1e6
print vgb_v vrep_v vcm_v vcm_copy_err_mv level_shift_v shift_per_vdd power_uw

ac dec 50 1k 3g
let loop_vgb = v(vgb_b) / v(vgb_a) - 1
let loop_buffer = v(vgb_c) / v(vgb_b) - 1
let loop_copy = v(xe.vcm_copy) / v(xd.vcm_copy) - 1
let mag_vgb = abs(loop_vgb)
let mag_buffer = abs(loop_buffer)
let mag_copy = abs(loop_copy)
let phase_vgb = 180 / pi * cph(loop_vgb)
let phase_buffer = 180 / pi * cph(loop_buffer)
let phase_copy = 180 / pi * cph(loop_copy)
meas ac ugf_vgb when mag_vgb=1 fall=1
meas ac ugf_buffer when mag_buffer=1 fall=1
meas ac ugf_copy when mag_copy=1 fall=1
meas ac at_vgb find phase_vgb when mag_vgb=1 fall=1
meas ac at_buffer find phase_buffer when mag_buffer=1 fall=1
meas ac at_copy find phase_copy when mag_copy=1 fall=1
meas ac dc_gain_vgb find mag_vgb at=1k
meas ac dc_gain_copy find mag_copy at=1k
meas ac peak_buffer max mag_buffer
let pm_vgb_deg = 180 + at_vgb
let pm_buffer_deg = 180 + at_buffer
let pm_copy_deg = 180 + at_copy
let ugf_vgb_mhz = ugf_vgb / 1e6
let ugf_buffer_mhz = ugf_buffer / 1e6
let ugf_copy_mhz = ugf_copy / 1e6
print pm_vgb_deg ugf_vgb_mhz dc_gain_vgb pm_buffer_deg ugf_buffer_mhz peak_buffer pm_copy_deg ugf_copy_mhz dc_gain_copy
.endc
.end
