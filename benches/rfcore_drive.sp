* rfcore_drive: the four driver outputs of the drawn core, their pulse centres and widths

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

* baseband and rf_sw held at V_cm; ibg sinks nothing while gate_bias is not drawn
vcm cm 0 0.2
rbb0 bb0 cm 1
rbb1 bb1 cm 1
rbb2 bb2 cm 1
rbb3 bb3 cm 1
rrf rf_sw cm 1
ribg ibg 0 1meg

xcore rf_sw bb0 bb1 bb2 bb3 lo_ip lo_in lo_qp lo_qn cm ibg vdd_lo 0 rfcore

* vgb has no source until gate_bias is drawn, so the gates keep a path to ground
.options method=gear reltol=1e-4 rshunt=1e12
.control
tran 0.5p 2.6n 0 1p
let period = 510.204e-12
let start = 3 * period
let mid = 0.5 * v(vdd_lo)[0]
let td0 = start
let td1 = start + period / 4
let td2 = start + period / 2
let td3 = start + 3 * period / 4
meas tran up0 when v(xcore.xdrv0.drv)=$&mid rise=1 td=$&td0
meas tran up1 when v(xcore.xdrv1.drv)=$&mid rise=1 td=$&td1
meas tran up2 when v(xcore.xdrv2.drv)=$&mid rise=1 td=$&td2
meas tran up3 when v(xcore.xdrv3.drv)=$&mid rise=1 td=$&td3
meas tran down0 when v(xcore.xdrv0.drv)=$&mid fall=1 td=$&up0
meas tran down1 when v(xcore.xdrv1.drv)=$&mid fall=1 td=$&up1
meas tran down2 when v(xcore.xdrv2.drv)=$&mid fall=1 td=$&up2
meas tran down3 when v(xcore.xdrv3.drv)=$&mid fall=1 td=$&up3

* widths, and centres against quarter-period spacing from pulse 0
let width = vector(4)
let width[0] = down0 - up0
let width[1] = down1 - up1
let width[2] = down2 - up2
let width[3] = down3 - up3
let centre = vector(4)
let centre[0] = 0
let centre[1] = (up1 + down1 - up0 - down0) / 2 - period / 4
let centre[2] = (up2 + down2 - up0 - down0) / 2 - period / 2
let centre[3] = (up3 + down3 - up0 - down0) / 2 - 3 * period / 4
let drv_centre_err_ps = (vecmax(centre) - vecmin(centre)) * 1e12
let drv_width_spread_ps = (vecmax(width) - vecmin(width)) * 1e12
let drv_width_pct = mean(width) / period * 100
print drv_centre_err_ps drv_width_spread_ps drv_width_pct
.endc
.end
