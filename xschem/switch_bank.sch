v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=rf_sw}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=bb0}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=bb1}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=bb2}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=bb3}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=g0}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=g1}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=g2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=g3}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=vss}
T {four units a switch, placed common-centroid} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -250 0 0 {name=M0_1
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
N -80 -280 -80 -300 {lab=rf_sw}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l11 sig_type=std_logic lab=rf_sw}
N -80 -220 -80 -200 {lab=bb0}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l12 sig_type=std_logic lab=bb0}
N -120 -250 -140 -250 {lab=g0}
C {devices/lab_pin.sym} -140 -250 0 0 {name=l13 sig_type=std_logic lab=g0}
N -80 -250 -50 -250 {lab=vss}
C {devices/lab_pin.sym} -50 -250 0 1 {name=l14 sig_type=std_logic lab=vss}
T {4 x 75u: R_on and C_rf at ss_cold} -40 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -250 0 0 {name=M0_2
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
N 140 -280 140 -300 {lab=rf_sw}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l15 sig_type=std_logic lab=rf_sw}
N 140 -220 140 -200 {lab=bb0}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l16 sig_type=std_logic lab=bb0}
N 100 -250 80 -250 {lab=g0}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l17 sig_type=std_logic lab=g0}
N 140 -250 170 -250 {lab=vss}
C {devices/lab_pin.sym} 170 -250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -250 0 0 {name=M0_3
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
N 360 -280 360 -300 {lab=rf_sw}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l19 sig_type=std_logic lab=rf_sw}
N 360 -220 360 -200 {lab=bb0}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l20 sig_type=std_logic lab=bb0}
N 320 -250 300 -250 {lab=g0}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l21 sig_type=std_logic lab=g0}
N 360 -250 390 -250 {lab=vss}
C {devices/lab_pin.sym} 390 -250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -250 0 0 {name=M0_4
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
N 580 -280 580 -300 {lab=rf_sw}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l23 sig_type=std_logic lab=rf_sw}
N 580 -220 580 -200 {lab=bb0}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l24 sig_type=std_logic lab=bb0}
N 540 -250 520 -250 {lab=g0}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l25 sig_type=std_logic lab=g0}
N 580 -250 610 -250 {lab=vss}
C {devices/lab_pin.sym} 610 -250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -50 0 0 {name=M1_1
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
N -80 -80 -80 -100 {lab=rf_sw}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l27 sig_type=std_logic lab=rf_sw}
N -80 -20 -80 0 {lab=bb1}
C {devices/lab_pin.sym} -80 0 0 1 {name=l28 sig_type=std_logic lab=bb1}
N -120 -50 -140 -50 {lab=g1}
C {devices/lab_pin.sym} -140 -50 0 0 {name=l29 sig_type=std_logic lab=g1}
N -80 -50 -50 -50 {lab=vss}
C {devices/lab_pin.sym} -50 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
T {4 x 75u: R_on and C_rf at ss_cold} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -50 0 0 {name=M1_2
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
N 140 -80 140 -100 {lab=rf_sw}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l31 sig_type=std_logic lab=rf_sw}
N 140 -20 140 0 {lab=bb1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l32 sig_type=std_logic lab=bb1}
N 100 -50 80 -50 {lab=g1}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l33 sig_type=std_logic lab=g1}
N 140 -50 170 -50 {lab=vss}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -50 0 0 {name=M1_3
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
N 360 -80 360 -100 {lab=rf_sw}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l35 sig_type=std_logic lab=rf_sw}
N 360 -20 360 0 {lab=bb1}
C {devices/lab_pin.sym} 360 0 0 1 {name=l36 sig_type=std_logic lab=bb1}
N 320 -50 300 -50 {lab=g1}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l37 sig_type=std_logic lab=g1}
N 360 -50 390 -50 {lab=vss}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -50 0 0 {name=M1_4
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
N 580 -80 580 -100 {lab=rf_sw}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l39 sig_type=std_logic lab=rf_sw}
N 580 -20 580 0 {lab=bb1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l40 sig_type=std_logic lab=bb1}
N 540 -50 520 -50 {lab=g1}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l41 sig_type=std_logic lab=g1}
N 580 -50 610 -50 {lab=vss}
C {devices/lab_pin.sym} 610 -50 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=M2_1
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
N -80 120 -80 100 {lab=rf_sw}
C {devices/lab_pin.sym} -80 100 0 1 {name=l43 sig_type=std_logic lab=rf_sw}
N -80 180 -80 200 {lab=bb2}
C {devices/lab_pin.sym} -80 200 0 1 {name=l44 sig_type=std_logic lab=bb2}
N -120 150 -140 150 {lab=g2}
C {devices/lab_pin.sym} -140 150 0 0 {name=l45 sig_type=std_logic lab=g2}
N -80 150 -50 150 {lab=vss}
C {devices/lab_pin.sym} -50 150 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4 x 75u: R_on and C_rf at ss_cold} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 150 0 0 {name=M2_2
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
N 140 120 140 100 {lab=rf_sw}
C {devices/lab_pin.sym} 140 100 0 1 {name=l47 sig_type=std_logic lab=rf_sw}
N 140 180 140 200 {lab=bb2}
C {devices/lab_pin.sym} 140 200 0 1 {name=l48 sig_type=std_logic lab=bb2}
N 100 150 80 150 {lab=g2}
C {devices/lab_pin.sym} 80 150 0 0 {name=l49 sig_type=std_logic lab=g2}
N 140 150 170 150 {lab=vss}
C {devices/lab_pin.sym} 170 150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=M2_3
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
N 360 120 360 100 {lab=rf_sw}
C {devices/lab_pin.sym} 360 100 0 1 {name=l51 sig_type=std_logic lab=rf_sw}
N 360 180 360 200 {lab=bb2}
C {devices/lab_pin.sym} 360 200 0 1 {name=l52 sig_type=std_logic lab=bb2}
N 320 150 300 150 {lab=g2}
C {devices/lab_pin.sym} 300 150 0 0 {name=l53 sig_type=std_logic lab=g2}
N 360 150 390 150 {lab=vss}
C {devices/lab_pin.sym} 390 150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=M2_4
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
N 580 120 580 100 {lab=rf_sw}
C {devices/lab_pin.sym} 580 100 0 1 {name=l55 sig_type=std_logic lab=rf_sw}
N 580 180 580 200 {lab=bb2}
C {devices/lab_pin.sym} 580 200 0 1 {name=l56 sig_type=std_logic lab=bb2}
N 540 150 520 150 {lab=g2}
C {devices/lab_pin.sym} 520 150 0 0 {name=l57 sig_type=std_logic lab=g2}
N 580 150 610 150 {lab=vss}
C {devices/lab_pin.sym} 610 150 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 350 0 0 {name=M3_1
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
N -80 320 -80 300 {lab=rf_sw}
C {devices/lab_pin.sym} -80 300 0 1 {name=l59 sig_type=std_logic lab=rf_sw}
N -80 380 -80 400 {lab=bb3}
C {devices/lab_pin.sym} -80 400 0 1 {name=l60 sig_type=std_logic lab=bb3}
N -120 350 -140 350 {lab=g3}
C {devices/lab_pin.sym} -140 350 0 0 {name=l61 sig_type=std_logic lab=g3}
N -80 350 -50 350 {lab=vss}
C {devices/lab_pin.sym} -50 350 0 1 {name=l62 sig_type=std_logic lab=vss}
T {4 x 75u: R_on and C_rf at ss_cold} -40 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 350 0 0 {name=M3_2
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
N 140 320 140 300 {lab=rf_sw}
C {devices/lab_pin.sym} 140 300 0 1 {name=l63 sig_type=std_logic lab=rf_sw}
N 140 380 140 400 {lab=bb3}
C {devices/lab_pin.sym} 140 400 0 1 {name=l64 sig_type=std_logic lab=bb3}
N 100 350 80 350 {lab=g3}
C {devices/lab_pin.sym} 80 350 0 0 {name=l65 sig_type=std_logic lab=g3}
N 140 350 170 350 {lab=vss}
C {devices/lab_pin.sym} 170 350 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 350 0 0 {name=M3_3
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
N 360 320 360 300 {lab=rf_sw}
C {devices/lab_pin.sym} 360 300 0 1 {name=l67 sig_type=std_logic lab=rf_sw}
N 360 380 360 400 {lab=bb3}
C {devices/lab_pin.sym} 360 400 0 1 {name=l68 sig_type=std_logic lab=bb3}
N 320 350 300 350 {lab=g3}
C {devices/lab_pin.sym} 300 350 0 0 {name=l69 sig_type=std_logic lab=g3}
N 360 350 390 350 {lab=vss}
C {devices/lab_pin.sym} 390 350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 350 0 0 {name=M3_4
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
N 580 320 580 300 {lab=rf_sw}
C {devices/lab_pin.sym} 580 300 0 1 {name=l71 sig_type=std_logic lab=rf_sw}
N 580 380 580 400 {lab=bb3}
C {devices/lab_pin.sym} 580 400 0 1 {name=l72 sig_type=std_logic lab=bb3}
N 540 350 520 350 {lab=g3}
C {devices/lab_pin.sym} 520 350 0 0 {name=l73 sig_type=std_logic lab=g3}
N 580 350 610 350 {lab=vss}
C {devices/lab_pin.sym} 610 350 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire estimates} -100 510 0 0 0.3 0.3 {}
C {devices/capa.sym} -100 600 0 0 {name=Crf
m=1
value=30f
}
N -100 570 -100 550 {lab=rf_sw}
C {devices/lab_pin.sym} -100 550 0 1 {name=l75 sig_type=std_logic lab=rf_sw}
N -100 630 -100 650 {lab=vss}
C {devices/lab_pin.sym} -100 650 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cbb0
m=1
value=20f
}
N 0 570 0 550 {lab=bb0}
C {devices/lab_pin.sym} 0 550 0 1 {name=l77 sig_type=std_logic lab=bb0}
N 0 630 0 650 {lab=vss}
C {devices/lab_pin.sym} 0 650 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=Cg0
m=1
value=30f
}
N 400 570 400 550 {lab=g0}
C {devices/lab_pin.sym} 400 550 0 1 {name=l79 sig_type=std_logic lab=g0}
N 400 630 400 650 {lab=vss}
C {devices/lab_pin.sym} 400 650 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 600 0 0 {name=Cbb1
m=1
value=20f
}
N 100 570 100 550 {lab=bb1}
C {devices/lab_pin.sym} 100 550 0 1 {name=l81 sig_type=std_logic lab=bb1}
N 100 630 100 650 {lab=vss}
C {devices/lab_pin.sym} 100 650 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 600 0 0 {name=Cg1
m=1
value=30f
}
N 500 570 500 550 {lab=g1}
C {devices/lab_pin.sym} 500 550 0 1 {name=l83 sig_type=std_logic lab=g1}
N 500 630 500 650 {lab=vss}
C {devices/lab_pin.sym} 500 650 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=Cbb2
m=1
value=20f
}
N 200 570 200 550 {lab=bb2}
C {devices/lab_pin.sym} 200 550 0 1 {name=l85 sig_type=std_logic lab=bb2}
N 200 630 200 650 {lab=vss}
C {devices/lab_pin.sym} 200 650 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=Cg2
m=1
value=30f
}
N 600 570 600 550 {lab=g2}
C {devices/lab_pin.sym} 600 550 0 1 {name=l87 sig_type=std_logic lab=g2}
N 600 630 600 650 {lab=vss}
C {devices/lab_pin.sym} 600 650 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 600 0 0 {name=Cbb3
m=1
value=20f
}
N 300 570 300 550 {lab=bb3}
C {devices/lab_pin.sym} 300 550 0 1 {name=l89 sig_type=std_logic lab=bb3}
N 300 630 300 650 {lab=vss}
C {devices/lab_pin.sym} 300 650 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 600 0 0 {name=Cg3
m=1
value=30f
}
N 700 570 700 550 {lab=g3}
C {devices/lab_pin.sym} 700 550 0 1 {name=l91 sig_type=std_logic lab=g3}
N 700 630 700 650 {lab=vss}
C {devices/lab_pin.sym} 700 650 0 1 {name=l92 sig_type=std_logic lab=vss}
