* switches, phase generator, drivers and gate bias

.subckt rfcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vcm ibg vdd_lo vss

* 25% phases
xphase lo_ip lo_in lo_qp lo_qn p0 p1 p2 p3 vdd_lo vss phase_gen

* one driver a switch gate, AC-coupled and biased from vgb
xdrv0 p0 g0 vgb vdd_lo vss lo_driver
xdrv1 p1 g1 vgb vdd_lo vss lo_driver
xdrv2 p2 g2 vgb vdd_lo vss lo_driver
xdrv3 p3 g3 vgb vdd_lo vss lo_driver

* switch replica at V_cm: vgb sets each gate pulse's mid-swing at V_cm + V_th
xgbias vcm ibg vgb vdd_lo vss gate_bias

xsw rf_sw bb0 bb1 bb2 bb3 g0 g1 g2 g3 vss switch_bank

.ends rfcore
