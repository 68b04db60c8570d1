* switches, phase generator and drivers

.subckt rfcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn vdd_lo vss

* 25% phases
xphase lo_ip lo_in lo_qp lo_qn p0 p1 p2 p3 vdd_lo vss phase_gen

* one driver a switch gate
xdrv0 p0 g0 vdd_lo vss lo_driver
xdrv1 p1 g1 vdd_lo vss lo_driver
xdrv2 p2 g2 vdd_lo vss lo_driver
xdrv3 p3 g3 vdd_lo vss lo_driver

xsw rf_sw bb0 bb1 bb2 bb3 g0 g1 g2 g3 vss switch_bank

.ends rfcore
