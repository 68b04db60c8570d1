v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=xp}
C {iopin.sym} 40 -60 0 1 {name=p2 lab=xn}
C {iopin.sym} 40 200 0 1 {name=p6 lab=vss}
C {iopin.sym} 1640 -200 0 0 {name=p3 lab=yp}
C {iopin.sym} 1640 -60 0 0 {name=p4 lab=yn}
N 40 -400 160 -400 {lab=vdd}
N 160 -400 800 -400 {lab=vdd}
N 800 -400 1060 -400 {lab=vdd}
N 40 -200 220 -200 {lab=xp}
N 220 -200 360 -200 {lab=xp}
N 360 -200 400 -200 {lab=xp}
N 400 -200 520 -200 {lab=xp}
N 520 -200 640 -200 {lab=xp}
N 40 -60 400 -60 {lab=xn}
N 400 -60 520 -60 {lab=xn}
N 520 -60 640 -60 {lab=xn}
N 640 -60 860 -60 {lab=xn}
N 860 -60 960 -60 {lab=xn}
N 40 200 1120 200 {lab=vss}
N 1120 200 1200 200 {lab=vss}
N 180 -300 160 -300 {lab=vdd}
N 160 -300 160 -400 {lab=vdd}
N 220 -270 220 -200 {lab=xp}
N 220 -330 220 -350 {lab=xp}
N 220 -350 360 -350 {lab=xp}
N 360 -350 360 -200 {lab=xp}
N 220 -300 300 -300 {lab=vss}
N 400 -200 400 -160 {lab=xp}
N 400 -100 400 -60 {lab=xn}
N 520 -200 520 -160 {lab=xp}
N 520 -100 520 -60 {lab=xn}
N 640 -200 640 -160 {lab=xp}
N 640 -100 640 -60 {lab=xn}
N 820 -160 800 -160 {lab=vdd}
N 800 -160 800 -400 {lab=vdd}
N 860 -130 860 -60 {lab=xn}
N 860 -190 860 -210 {lab=xn}
N 860 -210 960 -210 {lab=xn}
N 960 -210 960 -60 {lab=xn}
N 860 -160 920 -160 {lab=vss}
N 1080 -100 1060 -100 {lab=vdd}
N 1060 -100 1060 -400 {lab=vdd}
N 1120 -130 1120 -150 {lab=vss}
N 1120 -150 1200 -150 {lab=vss}
N 1200 -150 1200 -100 {lab=vss}
N 1120 -100 1200 -100 {lab=vss}
N 1200 -100 1200 200 {lab=vss}
N 1120 -70 1120 200 {lab=vss}
N 1360 -200 1360 -160 {lab=yp}
N 1360 -100 1360 -60 {lab=yn}
N 1480 -200 1480 -160 {lab=yp}
N 1480 -100 1480 -60 {lab=yn}
N 1360 -200 1480 -200 {lab=yp}
N 1480 -200 1640 -200 {lab=yp}
N 1360 -60 1480 -60 {lab=yn}
N 1480 -60 1640 -60 {lab=yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mxgp
l=1u
w=2610u
ng=522
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.9740e-10
ad=4.9590e-10
ps=2.8190e-03
pd=2.8084e-03
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -300 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -130 0 1 {name=Rq
w=2u
l=18.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -130 0 1 {name=Cxf1
model=cap_cmim
w=61.5u
l=61.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -130 0 1 {name=Cxf2
model=cap_cmim
w=61.5u
l=61.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=Mxgn
l=1u
w=2610u
ng=522
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.9740e-10
ad=4.9590e-10
ps=2.8190e-03
pd=2.8084e-03
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Mdec
l=1u
w=20900u
ng=4180
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.9725e-09
ad=3.9710e-09
ps=2.2499e-02
pd=2.2488e-02
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1360 -130 0 1 {name=Cy1
model=cap_cmim
w=53u
l=53u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 -130 0 1 {name=Cy2
model=cap_cmim
w=53u
l=53u
m=1
spiceprefix=X}
T {x nodes} 200 -520 0 0 0.4 0.4 {}
T {y nodes} 1360 -520 0 0 0.4 0.4 {}
T {C_xg of xp: 2610/1 um, 522 fingers,
36 pF of gate, channel on xp,
gate on vdd} 170 -190 0 0 0.2 0.2 {}
T {R_q rppd 2 x 18.6 um,
2.45k: sets Q} 360 -30 0 0 0.2 0.2 {}
T {C_xf 11.3 pF: two 61.5 um squares,
each under MIM.g's 5625 um2} 490 -30 0 0 0.2 0.2 {}
T {C_xg of xn: 2610/1 um, 522 fingers,
36 pF of gate, channel on xn,
gate on vdd} 790 -50 0 0 0.2 0.2 {}
T {C_dec: 20900/1 um, 4180 fingers,
288 pF decap, four times the two C_xg:
returns C_xg's common-mode current
to vss when vdd comes through a bond wire} 1060 20 0 0 0.2 0.2 {}
T {C_y 8.4 pF: two 53 um squares} 1330 -30 0 0 0.2 0.2 {}
