v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=iref}
C {opin.sym} -200 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -200 120 0 0 {name=p6 lab=ibg}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 uA reference} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2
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
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M5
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
C {lab_pin.sym} 480 170 0 1 {name=l23 sig_type=std_logic lab=ibg}
C {lab_pin.sym} 440 200 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {20 uA sunk from gate_bias} 440 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3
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
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit of the tails} 700 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M4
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
C {lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 30 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {20 uA into the vcm divider} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R1
w=0.5u
l=116.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 30 0 1 {name=l18 sig_type=std_logic lab=vcm}
T {60k} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2
w=0.5u
l=10.06u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {5.31k} 1480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1760 30 0 1 {name=l22 sig_type=std_logic lab=vss}
T {2 pF} 1740 45 0 0 0.15 0.15 {}
T {vcm is half vdd divider, half iref into rppd, so the supply and sheet spreads partly cancel} -200 -120 0 0 0.3 0.3 {}
