* rfcore as drawn in its first cut, for LVS until the leaf schematics carry C_c, R_B and the new switch units

* switch bank as drawn: four units a switch, no wire estimates
.subckt switch_bank_drawn rf_sw bb0 bb1 bb2 bb3 g0 g1 g2 g3 vss
XM0_1 rf_sw g0 bb0 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM0_2 rf_sw g0 bb0 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM0_3 rf_sw g0 bb0 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM0_4 rf_sw g0 bb0 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM1_1 rf_sw g1 bb1 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM1_2 rf_sw g1 bb1 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM1_3 rf_sw g1 bb1 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM1_4 rf_sw g1 bb1 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM2_1 rf_sw g2 bb2 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM2_2 rf_sw g2 bb2 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM2_3 rf_sw g2 bb2 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM2_4 rf_sw g2 bb2 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM3_1 rf_sw g3 bb3 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM3_2 rf_sw g3 bb3 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM3_3 rf_sw g3 bb3 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
XM3_4 rf_sw g3 bb3 vss sg13_lv_nmos w=56u l=0.13u ng=14 m=1
.ends switch_bank_drawn

* today's inverter chain with C_c (a 2 x 2 cap_cmim array) and R_B
.subckt lo_driver_drawn in gate vgb vdd vss
xchain in drv vdd vss lo_driver
XCc1 gate drv cap_cmim w=27.5u l=27.5u m=1
XCc2 gate drv cap_cmim w=27.5u l=27.5u m=1
XCc3 gate drv cap_cmim w=27.5u l=27.5u m=1
XCc4 gate drv cap_cmim w=27.5u l=27.5u m=1
XRb gate vgb vss rppd w=2u l=3.2u m=1 b=0
.ends lo_driver_drawn

* gate_bias is not drawn yet: vcm and ibg end at their pins, vgb joins the four R_B only
.subckt rfcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo vss
xphase lo_ip lo_in lo_qp lo_qn p0 p1 p2 p3 vdd_lo vss phase_gen
xdrv0 p0 g0 vgb vdd_lo vss lo_driver_drawn
xdrv1 p1 g1 vgb vdd_lo vss lo_driver_drawn
xdrv2 p2 g2 vgb vdd_lo vss lo_driver_drawn
xdrv3 p3 g3 vgb vdd_lo vss lo_driver_drawn
xsw rf_sw bb0 bb1 bb2 bb3 g0 g1 g2 g3 vss switch_bank_drawn
.ends rfcore
