v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 60 0 0 {name=p1 lab=iref}
C {opin.sym} 900 -60 0 0 {name=p2 lab=vbp}
C {opin.sym} 1300 -130 0 0 {name=p3 lab=vcm}
C {opin.sym} 40 140 0 1 {name=p6 lab=ibg}
C {iopin.sym} 40 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 300 0 1 {name=p5 lab=vss}
N 40 -300 620 -300 {lab=vdd}
N 620 -300 820 -300 {lab=vdd}
N 820 -300 1020 -300 {lab=vdd}
N 1020 -300 1360 -300 {lab=vdd}
N 40 300 160 300 {lab=vss}
N 160 300 380 300 {lab=vss}
N 380 300 620 300 {lab=vss}
N 620 300 1020 300 {lab=vss}
N 1020 300 1180 300 {lab=vss}
N 1180 300 1360 300 {lab=vss}
N 200 200 270 200 {lab=iref}
N 270 200 340 200 {lab=iref}
N 40 60 270 60 {lab=iref}
N 270 60 270 100 {lab=iref}
N 270 100 270 200 {lab=iref}
N 270 100 380 100 {lab=iref}
N 380 100 580 100 {lab=iref}
N 580 100 580 200 {lab=iref}
N 380 170 380 100 {lab=iref}
N 160 170 160 140 {lab=ibg}
N 160 140 40 140 {lab=ibg}
N 160 230 160 250 {lab=vss}
N 160 250 160 300 {lab=vss}
N 160 200 120 200 {lab=vss}
N 120 200 120 250 {lab=vss}
N 120 250 160 250 {lab=vss}
N 380 230 380 250 {lab=vss}
N 380 250 380 300 {lab=vss}
N 380 200 420 200 {lab=vss}
N 420 200 420 250 {lab=vss}
N 420 250 380 250 {lab=vss}
N 620 230 620 250 {lab=vss}
N 620 250 620 300 {lab=vss}
N 620 200 660 200 {lab=vss}
N 660 200 660 250 {lab=vss}
N 660 250 620 250 {lab=vss}
N 660 -200 720 -200 {lab=vbp}
N 720 -200 780 -200 {lab=vbp}
N 720 -200 720 -120 {lab=vbp}
N 720 -120 620 -120 {lab=vbp}
N 620 170 620 -60 {lab=vbp}
N 620 -60 620 -120 {lab=vbp}
N 620 -120 620 -170 {lab=vbp}
N 620 -60 900 -60 {lab=vbp}
N 620 -230 620 -250 {lab=vdd}
N 620 -250 620 -300 {lab=vdd}
N 620 -200 580 -200 {lab=vdd}
N 580 -200 580 -250 {lab=vdd}
N 580 -250 620 -250 {lab=vdd}
N 820 -230 820 -250 {lab=vdd}
N 820 -250 820 -300 {lab=vdd}
N 820 -200 860 -200 {lab=vdd}
N 860 -200 860 -250 {lab=vdd}
N 860 -250 820 -250 {lab=vdd}
N 1020 -230 1020 -300 {lab=vdd}
N 820 -170 820 -130 {lab=vcm}
N 820 -130 1020 -130 {lab=vcm}
N 1020 -130 1180 -130 {lab=vcm}
N 1180 -130 1300 -130 {lab=vcm}
N 1020 -170 1020 -130 {lab=vcm}
N 1020 -130 1020 -30 {lab=vcm}
N 1180 -130 1180 -30 {lab=vcm}
N 1020 30 1020 300 {lab=vss}
N 1180 30 1180 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=M1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4000e-12
ad=1.9000e-12
ps=2.1360e-05
pd=1.0760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4000e-12
ad=1.9000e-12
ps=2.1360e-05
pd=1.0760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 1 {name=M5
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4000e-12
ad=1.9000e-12
ps=2.1360e-05
pd=1.0760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 1 {name=M3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4000e-12
ad=3.4000e-12
ps=2.0680e-05
pd=2.0680e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M4
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4000e-12
ad=3.4000e-12
ps=2.0680e-05
pd=2.0680e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=R1
w=0.5u
l=116.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1020 0 0 1 {name=R2
w=0.5u
l=10.06u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 1 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
T {20 uA sunk
from gate_bias} 55 255 0 0 0.2 0.2 {}
T {10/2 um diode:
20 uA reference} 400 115 0 0 0.2 0.2 {}
T {10/1 um diode: unit of the tails} 400 -288 0 0 0.2 0.2 {}
T {20 uA into the vcm divider} 860 -118 0 0 0.2 0.2 {}
T {rppd 0.5 x 116.5 um, 60k} 1040 -290 0 0 0.2 0.2 {}
T {rppd 0.5 x 10.06 um, 5.31k} 1040 45 0 0 0.2 0.2 {}
T {2 pF} 1200 45 0 0 0.2 0.2 {}
T {vcm 0.20 V: half vdd divider, half iref into rppd,
so the supply and sheet spreads partly cancel} 680 130 0 0 0.2 0.2 {}
