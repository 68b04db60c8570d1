* gyrator stability: current kick into each resonator's x node, ring-down over 1 us
* Codes 0 and 15 bracket every entry of the code table, and code 0 has the least damping,
* so the deck holds those two codes rather than the corner's entry.

vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 20u
xbias iref vbp vcm vdd_a vdd_a 0 bias

* I and Q resonators at code 0 on vdd_a, as in the IP; a second pair at code 15 on vdd_b
vlow low 0 0
vhigh high 0 {vdd}
xres_i i0p i0n low low low low vbp vcm vdd_a 0 resonator
xres_q q0p q0n low low low low vbp vcm vdd_a 0 resonator
xres_i15 i15p i15n high high high high vbp vcm vdd_b 0 resonator
xres_q15 q15p q15n high high high high vbp vcm vdd_b 0 resonator

* 100 uA for 5 ns into one x node of each
ik1 0 i0p pulse(0 100u 50n 1n 1n 5n 10u)
ik2 0 q0p pulse(0 100u 50n 1n 1n 5n 10u)
ik3 0 i15p pulse(0 100u 50n 1n 1n 5n 10u)
ik4 0 q15p pulse(0 100u 50n 1n 1n 5n 10u)

.options method=gear reltol=1e-4
.control
save v(vdd_a) v(i0p) v(i0n) v(q0p) v(q0n) v(i15p) v(i15n) v(q15p) v(q15n) i(vdd_a)
op
let power_a_mw = 0 - i(vdd_a) * v(vdd_a) * 1e3
print power_a_mw
tran 0.5n 1.05u 0 1n
let ring_i0 = abs(v(i0p) - v(i0n))
let ring_q0 = abs(v(q0p) - v(q0n))
let ring_i15 = abs(v(i15p) - v(i15n))
let ring_q15 = abs(v(q15p) - v(q15n))
meas tran first_i0 max ring_i0 from=50n to=150n
meas tran last_i0 max ring_i0 from=950n to=1.05u
meas tran first_q0 max ring_q0 from=50n to=150n
meas tran last_q0 max ring_q0 from=950n to=1.05u
meas tran first_i15 max ring_i15 from=50n to=150n
meas tran last_i15 max ring_i15 from=950n to=1.05u
meas tran first_q15 max ring_q15 from=50n to=150n
meas tran last_q15 max ring_q15 from=950n to=1.05u
let decay_i0_db = 20 * log10(first_i0 / last_i0)
let decay_q0_db = 20 * log10(first_q0 / last_q0)
let decay_i15_db = 20 * log10(first_i15 / last_i15)
let decay_q15_db = 20 * log10(first_q15 / last_q15)
let low_db = (decay_i0_db lt decay_q0_db) * decay_i0_db + (decay_i0_db ge decay_q0_db) * decay_q0_db
let high_db = (decay_i15_db lt decay_q15_db) * decay_i15_db + (decay_i15_db ge decay_q15_db) * decay_q15_db
let decay_db = (low_db lt high_db) * low_db + (low_db ge high_db) * high_db
print decay_db decay_i0_db decay_q0_db decay_i15_db decay_q15_db
.endc
.end
