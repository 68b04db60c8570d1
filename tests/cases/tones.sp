* two tones into a 50 ohm divider
v1 a b sin(0 0.02 1940meg)
v2 b 0 sin(0 0.01 1980meg 0 0 90)
r1 a out 50
r2 out 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) i(v1)
tran 1p 110n 0 2p
linearize v(out) i(v1)
set wr_singlescale
wrdata tone.dat v(out) i(v1)
.endc
.end
