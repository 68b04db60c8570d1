* rc low-pass, 1 kohm and 1 pF
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran vout find v(out) at=1n
print vout
.endc
.end
