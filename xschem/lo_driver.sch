v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
N -120 0 -60 0 {lab=in}
C {iopin.sym} -120 -260 0 1 {name=p2 lab=vdd}
C {iopin.sym} -120 260 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MP0
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {16 um} 35 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN0
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {12 um: leans N, so the NOR's slow rising edge is caught at ss_cold} 35 65 0 0 0.15 0.15 {}
N -20 -110 -20 0 {lab=in}
N -20 0 -20 110 {lab=in}
N -60 0 -20 0 {lab=in}
N 20 -140 20 -260 {lab=vdd}
N 20 -110 60 -110 {lab=vdd}
N 60 -110 60 -260 {lab=vdd}
N 20 140 20 260 {lab=vss}
N 20 110 60 110 {lab=vss}
N 60 110 60 260 {lab=vss}
N 20 -80 20 0 {lab=stage1}
N 20 80 20 0 {lab=stage1}
N 20 0 100 0 {lab=stage1}
N 100 0 180 0 {lab=stage1}
C {lab_wire.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=stage1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -170 0 0 {name=MP1
l=0.13u
w=28u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.92p
ad=5.92p
ps=34.96u
pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {28 um, taper about 3} 275 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 110 0 0 {name=MN1
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {24 um} 275 65 0 0 0.15 0.15 {}
N 220 -170 220 0 {lab=stage1}
N 220 0 220 110 {lab=stage1}
N 180 0 220 0 {lab=stage1}
N 260 -200 260 -260 {lab=vdd}
N 260 -170 300 -170 {lab=vdd}
N 300 -170 300 -260 {lab=vdd}
N 260 140 260 260 {lab=vss}
N 260 110 300 110 {lab=vss}
N 300 110 300 260 {lab=vss}
C {sg13g2_pr/rsil.sym} 260 -80 0 0 {name=RP1
w=2e-6
l=22.4e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {rsil 2 x 22.4 um, about 82 ohm: a nearly fixed delay on the leading edge, so the corners narrow alike; the next two stages restore the edge} 275 -45 0 0 0.15 0.15 {}
N 260 -140 260 -110 {lab=stage2_p}
C {lab_wire.sym} 260 -140 0 0 {name=l2 sig_type=std_logic lab=stage2_p}
N 260 -50 260 0 {lab=stage2}
N 260 80 260 0 {lab=stage2}
N 260 0 340 0 {lab=stage2}
N 340 0 420 0 {lab=stage2}
C {lab_wire.sym} 340 0 0 0 {name=l3 sig_type=std_logic lab=stage2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -110 0 0 {name=MP2
l=0.13u
w=80u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
as=16.4p
ad=15.2p
ps=96.2u
pd=87.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {80 um: leans P, narrows the pulse from the NOR's 28 % towards 25 %} 515 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 110 0 0 {name=MN2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {32 um} 515 65 0 0 0.15 0.15 {}
N 460 -110 460 0 {lab=stage2}
N 460 0 460 110 {lab=stage2}
N 420 0 460 0 {lab=stage2}
N 500 -140 500 -260 {lab=vdd}
N 500 -110 540 -110 {lab=vdd}
N 540 -110 540 -260 {lab=vdd}
N 500 140 500 260 {lab=vss}
N 500 110 540 110 {lab=vss}
N 540 110 540 260 {lab=vss}
N 500 -80 500 0 {lab=stage3}
N 500 80 500 0 {lab=stage3}
N 500 0 580 0 {lab=stage3}
N 580 0 660 0 {lab=stage3}
C {lab_wire.sym} 580 0 0 0 {name=l4 sig_type=std_logic lab=stage3}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -110 0 0 {name=MP3
l=0.13u
w=120u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
as=24.0p
ad=22.8p
ps=140.0u
pd=131.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {120 um: gate edges 21 ps at tt, 31 ps at ss_hot (20 to 80 %)} 755 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 110 0 0 {name=MN3
l=0.13u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
as=11.84p
ad=10.64p
ps=69.92u
pd=61.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {56 um: drives C_c in series with the 224 um switch gate} 755 65 0 0 0.15 0.15 {}
N 700 -110 700 0 {lab=stage3}
N 700 0 700 110 {lab=stage3}
N 660 0 700 0 {lab=stage3}
N 740 -140 740 -260 {lab=vdd}
N 740 -110 780 -110 {lab=vdd}
N 780 -110 780 -260 {lab=vdd}
N 740 140 740 260 {lab=vss}
N 740 110 780 110 {lab=vss}
N 780 110 780 260 {lab=vss}
N 740 -80 740 0 {lab=drv}
N 740 80 740 0 {lab=drv}
N 740 0 820 0 {lab=drv}
N 820 0 900 0 {lab=drv}
C {lab_wire.sym} 820 0 0 0 {name=l5 sig_type=std_logic lab=drv}
N -120 -260 1220 -260 {lab=vdd}
N -120 260 1220 260 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 1 0 {name=CC1
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
N 900 0 970 0 {lab=drv}
N 1030 0 1140 0 {lab=gate}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=RB
w=2e-6
l=14.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1100 -70 1100 0 {lab=gate}
N 1100 -130 1100 -180 {lab=vgb}
N 1100 -180 1220 -180 {lab=vgb}
C {ipin.sym} 1220 -180 0 1 {name=p4 lab=vgb}
C {opin.sym} 1140 0 0 0 {name=p5 lab=gate}
T {C_c: one 27.5 um square, 1.1 pF: the gate keeps about 80 % of vdd_lo as its swing,} 940 470 0 0 0.15 0.15 {}
T {which holds V_GS under 1.32 V when the LO starts from a held legal state} 940 485 0 0 0.15 0.15 {}
T {bottom plate (MINUS) on drv, so its substrate capacitance loads the driver, not the gate} 940 500 0 0 0.15 0.15 {}
T {R_B 2 x 14.4 um, about 1.9 kOhm: with C_c and the gate, about 3 ns to settle from vgb} 1120 -130 0 0 0.15 0.15 {}
T {tapered chain, even stage count: the gate pulse follows the phase's polarity} -120 -340 0 0 0.3 0.3 {}
