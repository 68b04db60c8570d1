v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=xp}
C {iopin.sym} 2080 -120 0 0 {name=p2 lab=xn}
C {iopin.sym} 2520 -120 0 0 {name=p3 lab=yp}
C {iopin.sym} 2520 120 0 0 {name=p4 lab=yn}
C {iopin.sym} 40 300 0 1 {name=p5 lab=vss}
N 200 -300 200 -130 {lab=xp}
N 200 -70 200 300 {lab=vss}
N 400 -300 400 -130 {lab=xp}
N 400 -70 400 300 {lab=vss}
N 600 -300 600 -10 {lab=xp}
N 600 50 600 300 {lab=vss}
N 800 -300 800 -10 {lab=xp}
N 800 50 800 300 {lab=vss}
N 40 -300 200 -300 {lab=xp}
N 200 -300 400 -300 {lab=xp}
N 400 -300 600 -300 {lab=xp}
N 600 -300 800 -300 {lab=xp}
N 800 -300 1000 -300 {lab=xp}
N 1000 -300 1160 -300 {lab=xp}
N 1000 -300 1000 -230 {lab=xp}
N 1160 -300 1160 -230 {lab=xp}
N 1000 -170 1000 -120 {lab=xn}
N 1160 -170 1160 -120 {lab=xn}
N 1000 -120 1160 -120 {lab=xn}
N 1320 -120 1320 -50 {lab=xn}
N 1320 10 1320 300 {lab=vss}
N 1520 -120 1520 -50 {lab=xn}
N 1520 10 1520 300 {lab=vss}
N 1720 -120 1720 70 {lab=xn}
N 1720 130 1720 300 {lab=vss}
N 1920 -120 1920 70 {lab=xn}
N 1920 130 1920 300 {lab=vss}
N 1320 -120 1520 -120 {lab=xn}
N 1520 -120 1720 -120 {lab=xn}
N 1720 -120 1920 -120 {lab=xn}
N 1160 -120 1320 -120 {lab=xn}
N 1920 -120 2080 -120 {lab=xn}
N 2380 -30 2380 -120 {lab=yp}
N 2380 -120 2520 -120 {lab=yp}
N 2380 30 2380 120 {lab=yn}
N 2380 120 2520 120 {lab=yn}
N 40 300 200 300 {lab=vss}
N 200 300 400 300 {lab=vss}
N 400 300 600 300 {lab=vss}
N 600 300 800 300 {lab=vss}
N 800 300 1320 300 {lab=vss}
N 1320 300 1520 300 {lab=vss}
N 1520 300 1720 300 {lab=vss}
N 1720 300 1920 300 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C10
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 1 {name=C11
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 20 0 0 {name=C12
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 20 0 1 {name=C13
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 -20 0 0 {name=C20
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 -20 0 1 {name=C21
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 100 0 0 {name=C22
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 100 0 1 {name=C23
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -200 0 1 {name=C30
model=cap_cmim
w=87u
l=87u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -200 0 1 {name=R1
w=2u
l=18.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2380 0 0 0 {name=C40
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
T {x nodes} 200 -420 0 0 0.4 0.4 {}
T {y nodes} 2320 -420 0 0 0.4 0.4 {}
T {C_xg: 4 x 77.5 um squares, 9 pF each,
36 pF from xp to vss} 150 200 0 0 0.2 0.2 {}
T {C_xg: 4 x 77.5 um squares, 9 pF each,
36 pF from xn to vss} 1270 200 0 0 0.2 0.2 {}
T {R_q rppd 2 x 18.6 um,
2.45k: sets Q} 840 -290 0 0 0.2 0.2 {}
T {C_xf 11.4 pF,
87 um square} 1180 -290 0 0 0.2 0.2 {}
T {C_y 8.4 pF,
75 um square} 2400 60 0 0 0.2 0.2 {}
