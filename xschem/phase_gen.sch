v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=lo_ip}
C {devices/ipin.sym} -500 -270 0 0 {name=p2 lab=lo_in}
C {devices/ipin.sym} -500 -240 0 0 {name=p3 lab=lo_qp}
C {devices/ipin.sym} -500 -210 0 0 {name=p4 lab=lo_qn}
C {devices/opin.sym} -500 -180 0 0 {name=p5 lab=p0}
C {devices/opin.sym} -500 -150 0 0 {name=p6 lab=p1}
C {devices/opin.sym} -500 -120 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -500 -90 0 0 {name=p8 lab=p3}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 -30 0 0 {name=p10 lab=vss}
T {input A starts every pulse, B ends it} -300 -450 0 0 0.3 0.3 {}
T {p0 = NOR(lo_in, lo_qp)} -300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MPB0
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -280 -280 -280 -300 {lab=vdd}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
N -280 -220 -280 -200 {lab=stack0}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l12 sig_type=std_logic lab=stack0}
N -320 -250 -340 -250 {lab=lo_qp}
C {devices/lab_pin.sym} -340 -250 0 0 {name=l13 sig_type=std_logic lab=lo_qp}
N -280 -250 -250 -250 {lab=vdd}
C {devices/lab_pin.sym} -250 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=MPA0
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -280 -130 -280 -150 {lab=stack0}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l15 sig_type=std_logic lab=stack0}
N -280 -70 -280 -50 {lab=p0}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l16 sig_type=std_logic lab=p0}
N -320 -100 -340 -100 {lab=lo_in}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l17 sig_type=std_logic lab=lo_in}
N -280 -100 -250 -100 {lab=vdd}
C {devices/lab_pin.sym} -250 -100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {A next to the output, it switches last} -240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MNA0
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -280 70 -280 50 {lab=p0}
C {devices/lab_pin.sym} -280 50 0 1 {name=l19 sig_type=std_logic lab=p0}
N -280 130 -280 150 {lab=vss}
C {devices/lab_pin.sym} -280 150 0 1 {name=l20 sig_type=std_logic lab=vss}
N -320 100 -340 100 {lab=lo_in}
C {devices/lab_pin.sym} -340 100 0 0 {name=l21 sig_type=std_logic lab=lo_in}
N -280 100 -250 100 {lab=vss}
C {devices/lab_pin.sym} -250 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MNB0
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -80 70 -80 50 {lab=p0}
C {devices/lab_pin.sym} -80 50 0 1 {name=l23 sig_type=std_logic lab=p0}
N -80 130 -80 150 {lab=vss}
C {devices/lab_pin.sym} -80 150 0 1 {name=l24 sig_type=std_logic lab=vss}
N -120 100 -140 100 {lab=lo_qp}
C {devices/lab_pin.sym} -140 100 0 0 {name=l25 sig_type=std_logic lab=lo_qp}
N -80 100 -50 100 {lab=vss}
C {devices/lab_pin.sym} -50 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {p1 = NOR(lo_qn, lo_in)} 150 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -250 0 0 {name=MPB1
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 170 -280 170 -300 {lab=vdd}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 170 -220 170 -200 {lab=stack1}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l28 sig_type=std_logic lab=stack1}
N 130 -250 110 -250 {lab=lo_in}
C {devices/lab_pin.sym} 110 -250 0 0 {name=l29 sig_type=std_logic lab=lo_in}
N 170 -250 200 -250 {lab=vdd}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MPA1
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 170 -130 170 -150 {lab=stack1}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l31 sig_type=std_logic lab=stack1}
N 170 -70 170 -50 {lab=p1}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l32 sig_type=std_logic lab=p1}
N 130 -100 110 -100 {lab=lo_qn}
C {devices/lab_pin.sym} 110 -100 0 0 {name=l33 sig_type=std_logic lab=lo_qn}
N 170 -100 200 -100 {lab=vdd}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=MNA1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 170 70 170 50 {lab=p1}
C {devices/lab_pin.sym} 170 50 0 1 {name=l35 sig_type=std_logic lab=p1}
N 170 130 170 150 {lab=vss}
C {devices/lab_pin.sym} 170 150 0 1 {name=l36 sig_type=std_logic lab=vss}
N 130 100 110 100 {lab=lo_qn}
C {devices/lab_pin.sym} 110 100 0 0 {name=l37 sig_type=std_logic lab=lo_qn}
N 170 100 200 100 {lab=vss}
C {devices/lab_pin.sym} 200 100 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 100 0 0 {name=MNB1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 370 70 370 50 {lab=p1}
C {devices/lab_pin.sym} 370 50 0 1 {name=l39 sig_type=std_logic lab=p1}
N 370 130 370 150 {lab=vss}
C {devices/lab_pin.sym} 370 150 0 1 {name=l40 sig_type=std_logic lab=vss}
N 330 100 310 100 {lab=lo_in}
C {devices/lab_pin.sym} 310 100 0 0 {name=l41 sig_type=std_logic lab=lo_in}
N 370 100 400 100 {lab=vss}
C {devices/lab_pin.sym} 400 100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {p2 = NOR(lo_ip, lo_qn)} 600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPB2
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 -280 620 -300 {lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 620 -220 620 -200 {lab=stack2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l44 sig_type=std_logic lab=stack2}
N 580 -250 560 -250 {lab=lo_qn}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l45 sig_type=std_logic lab=lo_qn}
N 620 -250 650 -250 {lab=vdd}
C {devices/lab_pin.sym} 650 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPA2
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 -130 620 -150 {lab=stack2}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l47 sig_type=std_logic lab=stack2}
N 620 -70 620 -50 {lab=p2}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l48 sig_type=std_logic lab=p2}
N 580 -100 560 -100 {lab=lo_ip}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l49 sig_type=std_logic lab=lo_ip}
N 620 -100 650 -100 {lab=vdd}
C {devices/lab_pin.sym} 650 -100 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNA2
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 70 620 50 {lab=p2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l51 sig_type=std_logic lab=p2}
N 620 130 620 150 {lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l52 sig_type=std_logic lab=vss}
N 580 100 560 100 {lab=lo_ip}
C {devices/lab_pin.sym} 560 100 0 0 {name=l53 sig_type=std_logic lab=lo_ip}
N 620 100 650 100 {lab=vss}
C {devices/lab_pin.sym} 650 100 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNB2
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 70 820 50 {lab=p2}
C {devices/lab_pin.sym} 820 50 0 1 {name=l55 sig_type=std_logic lab=p2}
N 820 130 820 150 {lab=vss}
C {devices/lab_pin.sym} 820 150 0 1 {name=l56 sig_type=std_logic lab=vss}
N 780 100 760 100 {lab=lo_qn}
C {devices/lab_pin.sym} 760 100 0 0 {name=l57 sig_type=std_logic lab=lo_qn}
N 820 100 850 100 {lab=vss}
C {devices/lab_pin.sym} 850 100 0 1 {name=l58 sig_type=std_logic lab=vss}
T {p3 = NOR(lo_qp, lo_ip)} 1050 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -250 0 0 {name=MPB3
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1070 -280 1070 -300 {lab=vdd}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1070 -220 1070 -200 {lab=stack3}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l60 sig_type=std_logic lab=stack3}
N 1030 -250 1010 -250 {lab=lo_ip}
C {devices/lab_pin.sym} 1010 -250 0 0 {name=l61 sig_type=std_logic lab=lo_ip}
N 1070 -250 1100 -250 {lab=vdd}
C {devices/lab_pin.sym} 1100 -250 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -100 0 0 {name=MPA3
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1070 -130 1070 -150 {lab=stack3}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l63 sig_type=std_logic lab=stack3}
N 1070 -70 1070 -50 {lab=p3}
C {devices/lab_pin.sym} 1070 -50 0 1 {name=l64 sig_type=std_logic lab=p3}
N 1030 -100 1010 -100 {lab=lo_qp}
C {devices/lab_pin.sym} 1010 -100 0 0 {name=l65 sig_type=std_logic lab=lo_qp}
N 1070 -100 1100 -100 {lab=vdd}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MNA3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1070 70 1070 50 {lab=p3}
C {devices/lab_pin.sym} 1070 50 0 1 {name=l67 sig_type=std_logic lab=p3}
N 1070 130 1070 150 {lab=vss}
C {devices/lab_pin.sym} 1070 150 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1030 100 1010 100 {lab=lo_qp}
C {devices/lab_pin.sym} 1010 100 0 0 {name=l69 sig_type=std_logic lab=lo_qp}
N 1070 100 1100 100 {lab=vss}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MNB3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1270 70 1270 50 {lab=p3}
C {devices/lab_pin.sym} 1270 50 0 1 {name=l71 sig_type=std_logic lab=p3}
N 1270 130 1270 150 {lab=vss}
C {devices/lab_pin.sym} 1270 150 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1230 100 1210 100 {lab=lo_ip}
C {devices/lab_pin.sym} 1210 100 0 0 {name=l73 sig_type=std_logic lab=lo_ip}
N 1270 100 1300 100 {lab=vss}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {series PMOS 64 um: a slow stack narrows the pulses at ss_cold} -300 -500 0 0 0.3 0.3 {}
