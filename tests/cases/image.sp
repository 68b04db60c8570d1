* a 1980 MHz tone of 10 mV and 0.2 mV in its 1940 MHz image bin, 34 dB apart
v1 a b sin(0 0.01 1980meg)
v2 b 0 sin(0 0.0002 1940meg 0 0 30)
r1 a out 1m
r2 out 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
tran 1p 110n 0 2p
linearize v(out)
set wr_singlescale
wrdata image.dat v(out)
.endc
.end
