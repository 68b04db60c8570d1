* resonator_dc: common mode of the drawn resonator's x and y nodes at code 0, bias from a fixture
* The fixture stands in for the bias block: a PMOS diode of the tails' unit on 20 uA, and V_cm from a source.

vdd_a vdd_a 0 {vdd}
vcm vcm 0 0.2
xdiode vbp vbp vdd_a vdd_a sg13_lv_pmos w=10u l=1u ng=1
itail vbp 0 20u
vlow low 0 0
xres xp xn low low low low vbp vcm vdd_a 0 resonator

.control
op
let x_err_mv = abs((v(xp) + v(xn)) / 2 - 0.2) * 1000
let y_err_mv = abs((v(xres.yp) + v(xres.yn)) / 2 - 0.2) * 1000
let cm_err_mv = (x_err_mv gt y_err_mv) * x_err_mv + (x_err_mv le y_err_mv) * y_err_mv
let power_mw = -i(vdd_a) * v(vdd_a) * 1000
print cm_err_mv x_err_mv y_err_mv power_mw
.endc
.end
