* 1.2 V supply into 1 kohm
vdd vdd 0 1.2
r1 vdd 0 1k
.control
set num_threads=1
tran 1n 10n
linearize i(vdd)
wrdata supply.dat i(vdd)
.endc
.end
