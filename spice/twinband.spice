* nampath-twinband top level

.subckt twinband rf lo_ip lo_in lo_qp lo_qn code3 code2 code1 code0 iref vdd_lo vdd_a vss

* RF node and DC block
xdc rf rf_sw vss dc_block

* switches, phases and drivers
xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo vss rfcore

* I pairs the 0 and 180 degree paths, Q the 90 and 270 degree paths
xres_i bb0 bb2 code3 code2 code1 code0 vbp vcm vdd_a vss resonator
xres_q bb1 bb3 code3 code2 code1 code0 vbp vcm vdd_a vss resonator

* tail bias, common-mode reference and the gate bias current
xbias iref vbp vcm ibg vdd_a vss bias

.ends twinband
