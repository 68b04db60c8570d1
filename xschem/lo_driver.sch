v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP0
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
N -180 -130 -180 -150 {lab=vdd}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l5 sig_type=std_logic lab=vdd}
N -180 -70 -180 -50 {lab=stage1}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l6 sig_type=std_logic lab=stage1}
N -220 -100 -240 -100 {lab=in}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l7 sig_type=std_logic lab=in}
N -180 -100 -150 -100 {lab=vdd}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN0
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -180 70 -180 50 {lab=stage1}
C {devices/lab_pin.sym} -180 50 0 1 {name=l9 sig_type=std_logic lab=stage1}
N -180 130 -180 150 {lab=vss}
C {devices/lab_pin.sym} -180 150 0 1 {name=l10 sig_type=std_logic lab=vss}
N -220 100 -240 100 {lab=in}
C {devices/lab_pin.sym} -240 100 0 0 {name=l11 sig_type=std_logic lab=in}
N -180 100 -150 100 {lab=vss}
C {devices/lab_pin.sym} -150 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1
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
N 120 -130 120 -150 {lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 120 -70 120 -50 {lab=stage2}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l14 sig_type=std_logic lab=stage2}
N 80 -100 60 -100 {lab=stage1}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l15 sig_type=std_logic lab=stage1}
N 120 -100 150 -100 {lab=vdd}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.4p
ad=4.4p
ps=26.2u
pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 120 70 120 50 {lab=stage2}
C {devices/lab_pin.sym} 120 50 0 1 {name=l17 sig_type=std_logic lab=stage2}
N 120 130 120 150 {lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=l18 sig_type=std_logic lab=vss}
N 80 100 60 100 {lab=stage1}
C {devices/lab_pin.sym} 60 100 0 0 {name=l19 sig_type=std_logic lab=stage1}
N 120 100 150 100 {lab=vss}
C {devices/lab_pin.sym} 150 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2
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
N 420 -130 420 -150 {lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 420 -70 420 -50 {lab=stage3}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l22 sig_type=std_logic lab=stage3}
N 380 -100 360 -100 {lab=stage2}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l23 sig_type=std_logic lab=stage2}
N 420 -100 450 -100 {lab=vdd}
C {devices/lab_pin.sym} 450 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2
l=0.13u
w=30u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.825p
ad=5.7p
ps=41.14u
pd=33.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 420 70 420 50 {lab=stage3}
C {devices/lab_pin.sym} 420 50 0 1 {name=l25 sig_type=std_logic lab=stage3}
N 420 130 420 150 {lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l26 sig_type=std_logic lab=vss}
N 380 100 360 100 {lab=stage2}
C {devices/lab_pin.sym} 360 100 0 0 {name=l27 sig_type=std_logic lab=stage2}
N 420 100 450 100 {lab=vss}
C {devices/lab_pin.sym} 450 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP3
l=0.13u
w=160u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=31.6p
ad=30.4p
ps=183.8u
pd=175.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 720 -130 720 -150 {lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 720 -70 720 -50 {lab=out}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l30 sig_type=std_logic lab=out}
N 680 -100 660 -100 {lab=stage3}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l31 sig_type=std_logic lab=stage3}
N 720 -100 750 -100 {lab=vdd}
C {devices/lab_pin.sym} 750 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN3
l=0.13u
w=75u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
as=15.37p
ad=14.25p
ps=90.7u
pd=82.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 720 70 720 50 {lab=out}
C {devices/lab_pin.sym} 720 50 0 1 {name=l33 sig_type=std_logic lab=out}
N 720 130 720 150 {lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l34 sig_type=std_logic lab=vss}
N 680 100 660 100 {lab=stage3}
C {devices/lab_pin.sym} 660 100 0 0 {name=l35 sig_type=std_logic lab=stage3}
N 720 100 750 100 {lab=vss}
C {devices/lab_pin.sym} 750 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {small first load on the NOR} -240 -175 0 0 0.15 0.15 {}
T {N-strong: low threshold catches the NOR pulse at ss_cold} -240 145 0 0 0.15 0.15 {}
T {N-leaning: takes width off} 60 -175 0 0 0.15 0.15 {}
T {P-strong: trims the window to 25 % at tt} 360 -175 0 0 0.15 0.15 {}
T {last stage: 22 ps edge at tt into the 300 um gate} 660 -175 0 0 0.15 0.15 {}
T {sized at ss_cold against LO power} 660 145 0 0 0.15 0.15 {}
T {four stages keep the NOR's polarity; stage ratios set the pulse width} -400 -380 0 0 0.3 0.3 {}
