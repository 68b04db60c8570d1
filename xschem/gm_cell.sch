v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 -80 0 0 {name=p2 lab=inn}
C {iopin.sym} 1560 240 0 0 {name=p3 lab=outp}
C {iopin.sym} 1560 -40 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=vbp}
C {ipin.sym} 2200 -160 0 1 {name=p6 lab=vcm}
C {iopin.sym} 100 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} 100 560 0 1 {name=p8 lab=vss}
N 100 -400 640 -400 {lab=vdd}
N 640 -400 1960 -400 {lab=vdd}
N 1960 -400 2200 -400 {lab=vdd}
N 100 560 280 560 {lab=vss}
N 280 560 480 560 {lab=vss}
N 480 560 800 560 {lab=vss}
N 800 560 1000 560 {lab=vss}
N 1000 560 1840 560 {lab=vss}
N 1840 560 2080 560 {lab=vss}
N 2080 560 2200 560 {lab=vss}
N 640 -350 640 -370 {lab=vdd}
N 640 -370 640 -400 {lab=vdd}
N 640 -320 680 -320 {lab=vdd}
N 680 -320 680 -370 {lab=vdd}
N 680 -370 640 -370 {lab=vdd}
N 100 -320 600 -320 {lab=vbp}
N 640 -290 640 -240 {lab=tail}
N 480 -240 640 -240 {lab=tail}
N 640 -240 800 -240 {lab=tail}
N 480 -190 480 -210 {lab=tail}
N 480 -210 480 -240 {lab=tail}
N 800 -190 800 -210 {lab=tail}
N 800 -210 800 -240 {lab=tail}
N 480 -160 520 -160 {lab=tail}
N 520 -160 520 -210 {lab=tail}
N 520 -210 480 -210 {lab=tail}
N 800 -160 760 -160 {lab=tail}
N 760 -160 760 -210 {lab=tail}
N 760 -210 800 -210 {lab=tail}
N 100 -160 440 -160 {lab=inp}
N 100 -80 880 -80 {lab=inn}
N 880 -80 880 -160 {lab=inn}
N 880 -160 840 -160 {lab=inn}
N 480 -130 480 -40 {lab=outn}
N 480 -40 480 0 {lab=outn}
N 480 0 480 50 {lab=outn}
N 480 50 480 270 {lab=outn}
N 800 -130 800 0 {lab=outp}
N 800 0 800 50 {lab=outp}
N 800 50 800 270 {lab=outp}
N 480 0 280 0 {lab=outn}
N 280 0 280 270 {lab=outn}
N 800 0 1000 0 {lab=outp}
N 1000 0 1000 270 {lab=outp}
N 280 330 280 350 {lab=vss}
N 280 350 280 560 {lab=vss}
N 280 300 320 300 {lab=vss}
N 320 300 320 350 {lab=vss}
N 320 350 280 350 {lab=vss}
N 480 330 480 350 {lab=vss}
N 480 350 480 560 {lab=vss}
N 480 300 440 300 {lab=vss}
N 440 300 440 350 {lab=vss}
N 440 350 480 350 {lab=vss}
N 800 330 800 350 {lab=vss}
N 800 350 800 560 {lab=vss}
N 800 300 840 300 {lab=vss}
N 840 300 840 350 {lab=vss}
N 840 350 800 350 {lab=vss}
N 1000 330 1000 350 {lab=vss}
N 1000 350 1000 560 {lab=vss}
N 1000 300 960 300 {lab=vss}
N 960 300 960 350 {lab=vss}
N 960 350 1000 350 {lab=vss}
N 240 300 200 300 {lab=cmfb}
N 1040 300 1080 300 {lab=cmfb}
N 480 50 540 50 {lab=outn}
N 540 50 540 80 {lab=outn}
N 540 140 540 180 {lab=crossp}
N 540 180 760 180 {lab=crossp}
N 760 180 760 300 {lab=crossp}
N 800 50 740 50 {lab=outp}
N 740 50 740 80 {lab=outp}
N 740 140 740 210 {lab=crossn}
N 740 210 520 210 {lab=crossn}
N 520 210 520 300 {lab=crossn}
N 520 300 520 360 {lab=crossn}
N 760 300 760 360 {lab=crossp}
N 520 420 520 450 {lab=cmfb}
N 520 450 640 450 {lab=cmfb}
N 640 450 760 450 {lab=cmfb}
N 760 450 760 420 {lab=cmfb}
N 640 450 640 490 {lab=cmfb}
N 480 -40 1260 -40 {lab=outn}
N 1260 -40 1440 -40 {lab=outn}
N 1440 -40 1560 -40 {lab=outn}
N 1000 0 1160 0 {lab=outp}
N 1160 0 1160 240 {lab=outp}
N 1160 240 1260 240 {lab=outp}
N 1260 240 1440 240 {lab=outp}
N 1440 240 1560 240 {lab=outp}
N 1440 -40 1440 -10 {lab=outn}
N 1260 -40 1260 -10 {lab=outn}
N 1440 240 1440 210 {lab=outp}
N 1260 240 1260 210 {lab=outp}
N 1440 50 1440 100 {lab=sense}
N 1260 50 1260 100 {lab=sense}
N 1440 150 1440 100 {lab=sense}
N 1260 150 1260 100 {lab=sense}
N 1960 -350 1960 -370 {lab=vdd}
N 1960 -370 1960 -400 {lab=vdd}
N 1960 -320 2000 -320 {lab=vdd}
N 2000 -320 2000 -370 {lab=vdd}
N 2000 -370 1960 -370 {lab=vdd}
N 1920 -320 1880 -320 {lab=vbp}
N 1960 -290 1960 -240 {lab=ctail}
N 1840 -240 1960 -240 {lab=ctail}
N 1960 -240 2080 -240 {lab=ctail}
N 1840 -190 1840 -210 {lab=ctail}
N 1840 -210 1840 -240 {lab=ctail}
N 2080 -190 2080 -210 {lab=ctail}
N 2080 -210 2080 -240 {lab=ctail}
N 1840 -160 1880 -160 {lab=ctail}
N 1880 -160 1880 -210 {lab=ctail}
N 1880 -210 1840 -210 {lab=ctail}
N 2080 -160 2040 -160 {lab=ctail}
N 2040 -160 2040 -210 {lab=ctail}
N 2040 -210 2080 -210 {lab=ctail}
N 1260 100 1440 100 {lab=sense}
N 1440 100 1560 100 {lab=sense}
N 1560 100 1760 100 {lab=sense}
N 1760 100 1760 -160 {lab=sense}
N 1760 -160 1800 -160 {lab=sense}
N 2200 -160 2120 -160 {lab=vcm}
N 1840 -130 1840 0 {lab=dummy}
N 1840 0 1840 240 {lab=dummy}
N 1840 240 1840 270 {lab=dummy}
N 1800 300 1800 240 {lab=dummy}
N 1800 240 1840 240 {lab=dummy}
N 2080 -130 2080 100 {lab=cmfb}
N 2080 100 2080 240 {lab=cmfb}
N 2080 240 2080 270 {lab=cmfb}
N 2120 300 2120 240 {lab=cmfb}
N 2120 240 2080 240 {lab=cmfb}
N 2080 100 2200 100 {lab=cmfb}
N 1840 330 1840 350 {lab=vss}
N 1840 350 1840 560 {lab=vss}
N 1840 300 1880 300 {lab=vss}
N 1880 300 1880 350 {lab=vss}
N 1880 350 1840 350 {lab=vss}
N 2080 330 2080 350 {lab=vss}
N 2080 350 2080 560 {lab=vss}
N 2080 300 2040 300 {lab=vss}
N 2040 300 2040 350 {lab=vss}
N 2040 350 2080 350 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -320 0 0 {name=M1
l=1u
w=336u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.6990e-11
ad=6.3840e-11
ps=3.6976e-04
pd=3.4816e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=M2
l=0.5u
w=800u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.5500e-10
ad=1.5200e-10
ps=8.5100e-04
pd=8.3040e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -160 0 1 {name=M3
l=0.5u
w=800u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.5500e-10
ad=1.5200e-10
ps=8.5100e-04
pd=8.3040e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 300 0 1 {name=M4
l=1u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.9000e-11
ad=7.6000e-11
ps=4.3580e-04
pd=4.1520e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=M5
l=1u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.9000e-11
ad=7.6000e-11
ps=4.3580e-04
pd=4.1520e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M6
l=1u
w=19u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.4600e-12
ad=3.6100e-12
ps=3.9360e-05
pd=1.9760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 1 {name=M7
l=1u
w=19u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.4600e-12
ad=3.6100e-12
ps=3.9360e-05
pd=1.9760e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 540 110 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 110 0 1 {name=C2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 390 2 1 {name=R1
w=0.5u
l=169u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 520 390 2 0 {name=R2
w=0.5u
l=169u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 1440 180 2 1 {name=R3
w=0.5u
l=67.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 1440 20 0 0 {name=R4
w=0.5u
l=67.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 180 2 1 {name=C3
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 20 0 0 {name=C4
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -320 0 0 {name=M8
l=1u
w=67.2u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.5288e-11
ad=1.2768e-11
ps=8.7640e-05
pd=7.0240e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 1 {name=M9
l=0.5u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.3400e-11
ad=3.0400e-11
ps=1.8668e-04
pd=1.6608e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -160 0 0 {name=M10
l=0.5u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.3400e-11
ad=3.0400e-11
ps=1.8668e-04
pd=1.6608e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 1 {name=M11
l=1u
w=78u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7745e-11
ad=1.4820e-11
ps=1.0114e-04
pd=8.1040e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 300 0 0 {name=M12
l=1u
w=78u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7745e-11
ad=1.4820e-11
ps=1.0114e-04
pd=8.1040e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} 640 -240 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 300 0 0 {name=l2 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1080 300 0 1 {name=l3 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 760 180 0 0 {name=l4 sig_type=std_logic lab=crossp}
C {lab_wire.sym} 520 210 0 0 {name=l5 sig_type=std_logic lab=crossn}
C {lab_pin.sym} 640 490 0 0 {name=l6 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1880 -320 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1960 -240 0 0 {name=l8 sig_type=std_logic lab=ctail}
C {lab_wire.sym} 1560 100 0 0 {name=l9 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1840 0 0 0 {name=l10 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2200 100 0 1 {name=l11 sig_type=std_logic lab=cmfb}
T {transconductor} 200 -520 0 0 0.4 0.4 {}
T {common-mode sense} 1180 -520 0 0 0.4 0.4 {}
T {common-mode amplifier} 1700 -520 0 0 0.4 0.4 {}
T {336/1 um: tail 672 uA,
33.6 x the bias diode} 700 -390 0 0 0.2 0.2 {}
T {800/0.5 um pair:
gm 6.3 mS at ss_hot;
well to source} 230 -240 0 0 0.2 0.2 {}
T {400/1 um loads:
saturated at V_DS 0.2 V} 140 390 0 0 0.2 0.2 {}
T {19/1 um: cancels most
of the output conductance} 860 430 0 0 0.2 0.2 {}
T {25.8 um squares, 1 pF:
AC coupling} 565 -10 0 0 0.2 0.2 {}
T {rhigh 0.5 x 169 um,
500k: gate bias} 655 465 0 0 0.2 0.2 {}
T {rhigh 0.5 x 67.6 um,
200k: common-mode sense} 1400 260 0 0 0.2 0.2 {}
T {1 pF: sense bypass} 1200 -75 0 0 0.2 0.2 {}
T {67.2/1 um: a fifth
of the main tail} 2000 -390 0 0 0.2 0.2 {}
T {160/0.5 um pair: the input
pair's current density} 1850 -90 0 0 0.2 0.2 {}
T {78/1 um: mirror to the loads,
419/78 allows for V_DS} 2020 380 0 0 0.2 0.2 {}
T {dummy diode: matches
the drain of M10} 1640 380 0 0 0.2 0.2 {}
