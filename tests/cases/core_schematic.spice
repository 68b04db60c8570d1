* cells
.subckt rfcore rf_sw bb0 g0 vss
xsw rf_sw bb0 bb0 bb0 bb0 g0 g0 g0 g0 vss switch_bank
Cw0 rf_sw vss 3.4e-14
.ends rfcore
