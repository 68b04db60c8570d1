* dc_block: series capacitance rf to rf_sw and the plate network rf to vss at 1940 MHz

* rf driven, rf_sw held at AC ground through a source that reads the series current
vrf rf 0 dc 0 ac 1
vsw rf_sw 0 dc 0 ac 0
xdc rf rf_sw 0 dc_block

.control
set num_threads=1
ac lin 1 1.94e9 1.94e9
let omega = 2 * pi * 1.94e9
* series current into vsw; the rest of rf's current goes to vss
let c_dc = imag(i(vsw)) / omega
let c_plate = imag(-i(vrf) - i(vsw)) / omega
let c_dc_pf = c_dc * 1e12
let c_plate_pf = c_plate * 1e12
echo "c_dc_pf = $&c_dc_pf"
echo "c_plate_pf = $&c_plate_pf"
.endc
.end
