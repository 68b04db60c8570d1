v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 672 uA, 33.6x the bias diode} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M2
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
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {gm 6.3 mS at ss_hot; well to source} 440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3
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
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {gm 6.3 mS at ss_hot; well to source} 700 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M4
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
C {lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1000 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {load, saturated at V_DS 0.2 V} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5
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
C {lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {load, saturated at V_DS 0.2 V} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6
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
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=crossp}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cancels most of the output conductance} 1480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M7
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
C {lab_pin.sym} 1780 -30 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=crossn}
C {lab_pin.sym} 1780 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cancels most of the output conductance} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 30 0 1 {name=l30 sig_type=std_logic lab=crossp}
T {1 pF coupling} 2000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 230 0 1 {name=l32 sig_type=std_logic lab=crossn}
T {1 pF coupling} 180 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 460 200 0 0 {name=R1
w=0.5u
l=169u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 170 0 0 {name=l33 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 460 230 0 1 {name=l34 sig_type=std_logic lab=crossp}
T {500k gate bias} 440 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 200 0 0 {name=R2
w=0.5u
l=169u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 170 0 0 {name=l35 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 720 230 0 1 {name=l36 sig_type=std_logic lab=crossn}
T {500k gate bias} 700 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 980 200 0 0 {name=R3
w=0.5u
l=67.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 170 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 230 0 1 {name=l38 sig_type=std_logic lab=sense}
T {200k common-mode sense} 960 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1240 200 0 0 {name=R4
w=0.5u
l=67.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 170 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 230 0 1 {name=l40 sig_type=std_logic lab=sense}
T {200k common-mode sense} 1220 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C3
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 230 0 1 {name=l42 sig_type=std_logic lab=sense}
T {1 pF sense bypass} 1480 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=C4
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1760 230 0 1 {name=l44 sig_type=std_logic lab=sense}
T {1 pF sense bypass} 1740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M8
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
C {lab_pin.sym} 2040 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2040 230 0 1 {name=l47 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2040 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {common-mode amplifier tail, a fifth of the main tail} 2000 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9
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
C {lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=ctail}
T {same current density as the input pair} 180 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=M10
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
C {lab_pin.sym} 480 370 0 1 {name=l53 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 440 400 0 0 {name=l54 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 430 0 1 {name=l55 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 480 400 0 1 {name=l56 sig_type=std_logic lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M11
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
C {lab_pin.sym} 740 370 0 1 {name=l57 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 700 400 0 0 {name=l58 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 740 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {mirror to the loads, 419/78 allows for V_DS} 700 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M12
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
C {lab_pin.sym} 1000 370 0 1 {name=l61 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 960 400 0 0 {name=l62 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1000 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches the drain of M10} 960 445 0 0 0.15 0.15 {}
T {PMOS-input transconductor, nMOS loads held at vcm by the common-mode loop} -200 -120 0 0 0.3 0.3 {}
