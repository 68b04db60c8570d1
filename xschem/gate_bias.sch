v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 200 0 {lab=vdd}
N 200 0 420 0 {lab=vdd}
N 420 0 700 0 {lab=vdd}
N 700 0 1220 0 {lab=vdd}
N 1220 0 1440 0 {lab=vdd}
N 1440 0 1660 0 {lab=vdd}
N 1660 0 1800 0 {lab=vdd}
N 1800 0 1940 0 {lab=vdd}
N 1940 0 2100 0 {lab=vdd}
N 40 880 340 880 {lab=vss}
N 340 880 500 880 {lab=vss}
N 500 880 700 880 {lab=vss}
N 700 880 880 880 {lab=vss}
N 880 880 940 880 {lab=vss}
N 940 880 1000 880 {lab=vss}
N 1000 880 1140 880 {lab=vss}
N 1140 880 1300 880 {lab=vss}
N 1300 880 1480 880 {lab=vss}
N 1480 880 1660 880 {lab=vss}
N 1660 880 1800 880 {lab=vss}
N 1800 880 1940 880 {lab=vss}
N 1940 880 2100 880 {lab=vss}
N 200 70 200 0 {lab=vdd}
N 40 200 200 200 {lab=ibg}
N 200 200 200 170 {lab=ibg}
N 200 170 200 130 {lab=ibg}
N 120 40 120 170 {lab=ibg}
N 120 170 200 170 {lab=ibg}
N 120 40 160 40 {lab=ibg}
N 160 40 380 40 {lab=ibg}
N 380 40 660 40 {lab=ibg}
N 660 40 1180 40 {lab=ibg}
N 1180 40 1900 40 {lab=ibg}
N 160 100 160 40 {lab=ibg}
N 380 100 380 40 {lab=ibg}
N 660 100 660 40 {lab=ibg}
N 1180 100 1180 40 {lab=ibg}
N 1900 100 1900 40 {lab=ibg}
N 420 70 420 0 {lab=vdd}
N 420 130 420 200 {lab=copy_tail}
N 340 200 420 200 {lab=copy_tail}
N 420 200 460 200 {lab=copy_tail}
N 460 200 500 200 {lab=copy_tail}
N 340 200 340 230 {lab=copy_tail}
N 500 200 500 230 {lab=copy_tail}
N 40 260 300 260 {lab=vcm}
N 340 290 340 400 {lab=sink_gate}
N 340 400 340 620 {lab=sink_gate}
N 340 620 340 730 {lab=sink_gate}
N 500 290 500 400 {lab=copy_mirror}
N 500 400 500 680 {lab=copy_mirror}
N 500 680 500 730 {lab=copy_mirror}
N 380 760 420 760 {lab=copy_mirror}
N 420 760 460 760 {lab=copy_mirror}
N 420 760 420 680 {lab=copy_mirror}
N 420 680 500 680 {lab=copy_mirror}
N 340 790 340 880 {lab=vss}
N 500 790 500 880 {lab=vss}
N 700 70 700 0 {lab=vdd}
N 700 130 700 200 {lab=vrep}
N 700 200 700 300 {lab=vrep}
N 700 300 700 350 {lab=vrep}
N 700 350 700 390 {lab=vrep}
N 660 420 660 350 {lab=vrep}
N 660 350 700 350 {lab=vrep}
N 700 450 700 480 {lab=vcm_copy}
N 700 480 700 600 {lab=vcm_copy}
N 700 600 700 730 {lab=vcm_copy}
N 700 480 640 480 {lab=vcm_copy}
N 640 480 580 480 {lab=vcm_copy}
N 580 480 580 260 {lab=vcm_copy}
N 580 260 540 260 {lab=vcm_copy}
N 340 620 640 620 {lab=sink_gate}
N 640 620 640 760 {lab=sink_gate}
N 640 760 660 760 {lab=sink_gate}
N 700 790 700 880 {lab=vss}
N 640 540 640 550 {lab=miller}
N 640 550 640 560 {lab=miller}
N 700 300 840 300 {lab=vrep}
N 840 360 840 420 {lab=ref}
N 840 420 880 420 {lab=ref}
N 880 420 940 420 {lab=ref}
N 940 420 960 420 {lab=ref}
N 960 420 1000 420 {lab=ref}
N 1000 420 1060 420 {lab=ref}
N 1060 420 1060 260 {lab=ref}
N 1060 260 1100 260 {lab=ref}
N 880 480 880 880 {lab=vss}
N 940 480 940 880 {lab=vss}
N 1000 480 1000 880 {lab=vss}
N 1220 70 1220 0 {lab=vdd}
N 1220 130 1220 200 {lab=tail}
N 1140 200 1220 200 {lab=tail}
N 1220 200 1260 200 {lab=tail}
N 1260 200 1300 200 {lab=tail}
N 1140 200 1140 230 {lab=tail}
N 1300 200 1300 230 {lab=tail}
N 1140 290 1140 400 {lab=ref_mirror}
N 1140 400 1140 680 {lab=ref_mirror}
N 1140 680 1140 730 {lab=ref_mirror}
N 1300 290 1300 400 {lab=fb_mirror}
N 1300 400 1300 680 {lab=fb_mirror}
N 1300 680 1300 730 {lab=fb_mirror}
N 1180 760 1200 760 {lab=ref_mirror}
N 1200 760 1200 680 {lab=ref_mirror}
N 1200 680 1140 680 {lab=ref_mirror}
N 1200 760 1200 820 {lab=ref_mirror}
N 1200 820 1760 820 {lab=ref_mirror}
N 1760 820 2060 820 {lab=ref_mirror}
N 1340 760 1360 760 {lab=fb_mirror}
N 1360 760 1620 760 {lab=fb_mirror}
N 1360 760 1360 680 {lab=fb_mirror}
N 1360 680 1300 680 {lab=fb_mirror}
N 1140 790 1140 880 {lab=vss}
N 1300 790 1300 880 {lab=vss}
N 1340 260 1380 260 {lab=fb}
N 1380 260 1380 420 {lab=fb}
N 1380 420 1420 420 {lab=fb}
N 1420 420 1440 420 {lab=fb}
N 1440 420 1480 420 {lab=fb}
N 1480 420 1520 420 {lab=fb}
N 1520 420 1600 420 {lab=fb}
N 1440 340 1440 0 {lab=vdd}
N 1440 400 1440 420 {lab=fb}
N 1480 480 1480 880 {lab=vss}
N 1520 360 1520 320 {lab=vgb}
N 1520 320 1600 320 {lab=vgb}
N 1600 320 2100 320 {lab=vgb}
N 1600 360 1600 320 {lab=vgb}
N 1660 70 1660 0 {lab=vdd}
N 1800 70 1800 0 {lab=vdd}
N 1700 100 1730 100 {lab=pmos_mirror}
N 1730 100 1760 100 {lab=pmos_mirror}
N 1730 100 1730 160 {lab=pmos_mirror}
N 1730 160 1800 160 {lab=pmos_mirror}
N 1660 130 1660 250 {lab=out_gate}
N 1660 250 1660 400 {lab=out_gate}
N 1660 400 1660 570 {lab=out_gate}
N 1800 130 1800 160 {lab=pmos_mirror}
N 1800 160 1800 250 {lab=pmos_mirror}
N 1800 250 1800 570 {lab=pmos_mirror}
N 1660 630 1660 680 {lab=cascode_source}
N 1660 680 1660 700 {lab=cascode_source}
N 1660 700 1660 730 {lab=cascode_source}
N 1800 630 1800 700 {lab=ref_cascode}
N 1800 700 1800 730 {lab=ref_cascode}
N 1760 820 1760 760 {lab=ref_mirror}
N 1660 790 1660 880 {lab=vss}
N 1800 790 1800 880 {lab=vss}
N 1940 70 1940 0 {lab=vdd}
N 1940 130 1940 250 {lab=cascode_bias}
N 1940 250 1940 520 {lab=cascode_bias}
N 1940 520 1940 570 {lab=cascode_bias}
N 1620 600 1620 520 {lab=cascode_bias}
N 1620 520 1760 520 {lab=cascode_bias}
N 1760 520 1900 520 {lab=cascode_bias}
N 1900 520 1940 520 {lab=cascode_bias}
N 1760 600 1760 520 {lab=cascode_bias}
N 1900 600 1900 520 {lab=cascode_bias}
N 1940 630 1940 660 {lab=cascode_stack}
N 1940 660 1940 690 {lab=cascode_stack}
N 1940 690 1940 730 {lab=cascode_stack}
N 1900 760 1900 690 {lab=cascode_stack}
N 1900 690 1940 690 {lab=cascode_stack}
N 1940 790 1940 880 {lab=vss}
N 2100 70 2100 0 {lab=vdd}
N 1660 400 2020 400 {lab=out_gate}
N 2020 400 2020 100 {lab=out_gate}
N 2020 100 2060 100 {lab=out_gate}
N 2060 820 2060 760 {lab=ref_mirror}
N 2100 130 2100 320 {lab=vgb}
N 2100 320 2100 450 {lab=vgb}
N 2100 450 2100 560 {lab=vgb}
N 2100 560 2100 730 {lab=vgb}
N 2100 450 2240 450 {lab=vgb}
N 2100 790 2100 880 {lab=vss}
N 2000 620 2000 560 {lab=vgb}
N 2000 560 2100 560 {lab=vgb}
N 1660 680 2000 680 {lab=cascode_source}
C {ipin.sym} 40 260 0 0 {name=p1 lab=vcm}
C {ipin.sym} 40 200 0 0 {name=p2 lab=ibg}
C {opin.sym} 2240 450 0 0 {name=p3 lab=vgb}
C {iopin.sym} 40 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 880 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=M1
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.2400e-12
ad=3.0400e-12
ps=2.6120e-05
pd=1.7520e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 100 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {ibg diode, 20 uA
4 um per 5 uA in every mirror} 210 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {5 uA tail} 430 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M3
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4000e-12
ad=1.9000e-12
ps=2.1360e-05
pd=1.0760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 260 0 1 {name=l8 sig_type=std_logic lab=copy_tail}
T {10/1 pair, weak inversion:
tail saturated at ss_cold} 50 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 1 {name=M4
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4000e-12
ad=1.9000e-12
ps=2.1360e-05
pd=1.0760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 260 0 0 {name=l9 sig_type=std_logic lab=copy_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 1 {name=M5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 760 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 760 0 0 {name=M6
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 760 0 1 {name=l11 sig_type=std_logic lab=vss}
T {4/1 mirror} 510 815 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 200 0 0 {name=l12 sig_type=std_logic lab=copy_tail}
C {lab_wire.sym} 500 400 0 0 {name=l13 sig_type=std_logic lab=copy_mirror}
C {lab_wire.sym} 340 400 0 0 {name=l14 sig_type=std_logic lab=sink_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=M7
l=1u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.2800e-12
ad=6.0800e-12
ps=4.3640e-05
pd=3.5040e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {40 uA: V_rep sits 30 to 55 mV
under V_cm + V_th at the corners} 710 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 420 0 0 {name=M8
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.7200e-12
ad=1.5200e-12
ps=1.7360e-05
pd=8.7600e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {replica: a switch unit,
2 x 4 um, L 0.13 um} 710 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 760 0 0 {name=M9
l=1u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.4560e-11
ad=1.2160e-11
ps=8.3640e-05
pd=6.7040e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 760 0 1 {name=l17 sig_type=std_logic lab=vss}
T {16 x M5: sinks the replica
current at V_DS = 0.2 V} 710 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 510 0 0 {name=R1
w=0.5u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {2k, Miller zero} 660 500 0 0 0.2 0.2 {}
C {lab_wire.sym} 640 550 0 0 {name=l18 sig_type=std_logic lab=miller}
C {sg13g2_pr/cap_cmim.sym} 640 590 2 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
T {0.6 pF Miller} 660 580 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 200 0 0 {name=l19 sig_type=std_logic lab=vrep}
C {lab_wire.sym} 700 600 0 0 {name=l20 sig_type=std_logic lab=vcm_copy}
C {sg13g2_pr/rhigh.sym} 840 330 0 0 {name=R2
w=0.5u
l=128.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_f copy} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 450 0 0 {name=R3
w=0.5u
l=748u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_a copy} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 450 0 0 {name=R4
w=0.5u
l=98u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_b copy} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=C2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
T {0.9 pF} 1020 520 0 0 0.2 0.2 {}
C {lab_wire.sym} 960 420 0 0 {name=l21 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M10
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.2400e-12
ad=3.0400e-12
ps=2.6120e-05
pd=1.7520e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 100 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {20 uA tail} 1230 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=M11
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3000e-12
ad=3.8000e-12
ps=3.2120e-05
pd=2.1520e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 260 0 1 {name=l23 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 260 0 1 {name=M12
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3000e-12
ad=3.8000e-12
ps=3.2120e-05
pd=2.1520e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 260 0 0 {name=l24 sig_type=std_logic lab=tail}
T {20/0.5 pair:
inputs near 0.27 V} 1198 325 0 0 0.2 0.2 {}
C {lab_wire.sym} 1260 200 0 0 {name=l25 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 760 0 1 {name=M13
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 760 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 760 0 1 {name=M14
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 760 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 400 0 0 {name=l28 sig_type=std_logic lab=ref_mirror}
C {lab_wire.sym} 1300 400 0 0 {name=l29 sig_type=std_logic lab=fb_mirror}
T {4/0.5 diodes, 10 uA} 1160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 370 0 0 {name=R6
w=0.5u
l=748u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_a
2.42M} 1448 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 450 0 0 {name=R7
w=0.5u
l=98u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_b 318k:
input common
mode 0.27 V} 1380 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 390 0 0 {name=R5
w=0.5u
l=128.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {R_f
416k} 1528 375 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 390 2 0 {name=C3
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
T {0.12 pF: cancels
the pair's input
capacitance} 1610 270 0 0 0.2 0.2 {}
C {lab_wire.sym} 1420 420 0 0 {name=l30 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 1 {name=M20
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.7600e-12
ad=4.5600e-12
ps=3.4880e-05
pd=2.6280e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 100 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=M19
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.7200e-12
ad=1.5200e-12
ps=1.7360e-05
pd=8.7600e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS mirror 1 : 3} 1700 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 600 0 0 {name=M18
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.7600e-12
ad=4.5600e-12
ps=3.4880e-05
pd=2.6280e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 600 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 600 0 0 {name=M17
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.7200e-12
ad=1.5200e-12
ps=1.7360e-05
pd=8.7600e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 600 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.13 um cascodes:
low-impedance
source for C4} 1670 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 760 0 0 {name=M15
l=0.5u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.8800e-12
ad=2.8800e-12
ps=1.7440e-05
pd=1.7440e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 760 0 1 {name=l35 sig_type=std_logic lab=vss}
T {3 x M14} 1670 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 760 0 0 {name=M16
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3600e-12
ad=1.3600e-12
ps=8.6800e-06
pd=8.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 760 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 x M13} 1810 815 0 0 0.2 0.2 {}
C {lab_wire.sym} 1660 250 0 0 {name=l37 sig_type=std_logic lab=out_gate}
C {lab_wire.sym} 1800 250 0 0 {name=l38 sig_type=std_logic lab=pmos_mirror}
C {lab_wire.sym} 1660 700 0 0 {name=l39 sig_type=std_logic lab=cascode_source}
C {lab_wire.sym} 1800 700 0 0 {name=l40 sig_type=std_logic lab=ref_cascode}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=M23
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.8000e-13
ad=6.8000e-13
ps=4.6800e-06
pd=4.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 100 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {2.5 uA} 1950 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M24
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.7200e-12
ad=2.7200e-12
ps=1.6680e-05
pd=1.6680e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 600 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 760 0 0 {name=M25
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.8000e-13
ad=6.8000e-13
ps=4.6800e-06
pd=4.6800e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 760 0 1 {name=l43 sig_type=std_logic lab=vss}
T {cascode bias: holds
cascode_source near 0.3 V,
M15 and M18 saturated} 1950 845 0 0 0.2 0.2 {}
C {lab_wire.sym} 1940 250 0 0 {name=l44 sig_type=std_logic lab=cascode_bias}
C {lab_wire.sym} 1940 660 0 0 {name=l45 sig_type=std_logic lab=cascode_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=M21
l=0.13u
w=192u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.7680e-11
ad=3.6480e-11
ps=2.1884e-04
pd=2.1024e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 100 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {192/0.13: 5 mA at ss_cold
with out_gate at 0.3 V} 2110 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 760 0 0 {name=M22
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.2800e-12
ad=6.0800e-12
ps=4.3640e-05
pd=3.5040e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 760 0 1 {name=l47 sig_type=std_logic lab=vss}
T {8 x M13: 90 uA idle} 2110 815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 650 2 0 {name=C4[15:0]
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
T {9.6 pF as 16 squares of 20 um,
the layout generator's limit being 30 um:
a vgb droop takes
its charge out of out_gate
through M18, so M21 turns
on at once} 2110 590 0 0 0.2 0.2 {}
T {bias mirror, replica and V_cm copy} 120 -80 0 0 0.4 0.4 {}
T {level shift} 840 -80 0 0 0.4 0.4 {}
T {vgb = V_rep - c vdd with c = R5 / R6.
R2 to R4 copy R5 to R7 with vdd taken to vss,
so V_rep passes with a gain of exactly 1:
change R5 and R2 together.
c = 0.172 puts the pulse mid-swing at V_cm + V_th:
the replica sits about 40 mV under V_th,
and the gate keeps about 80 % of vdd_lo.} 840 -40 0 0 0.2 0.2 {}
T {amplifier and vgb buffer} 1120 -80 0 0 0.4 0.4 {}
