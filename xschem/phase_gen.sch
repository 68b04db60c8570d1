v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=lo_ip}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=lo_in}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=lo_qp}
C {ipin.sym} -200 0 0 0 {name=p4 lab=lo_qn}
C {iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -170 0 0 {name=MPB0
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
T {64 um: the series pair pulls p0 up as fast as one nMOS pulls it down} 135 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPA0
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 110 0 0 {name=MNA0
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {11.1 um: sets where the pulse ends, and with it the pulse width} 135 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 110 0 0 {name=MNB0
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 120 -200 120 -300 {lab=vdd}
N 120 -170 160 -170 {lab=vdd}
N 160 -170 160 -300 {lab=vdd}
N 120 -60 160 -60 {lab=vdd}
N 160 -60 160 -170 {lab=vdd}
N 120 -140 120 -90 {lab=stack0}
C {lab_wire.sym} 120 -140 0 0 {name=l1 sig_type=std_logic lab=stack0}
N 120 -30 120 40 {lab=p0}
N 120 40 120 80 {lab=p0}
N 120 40 260 40 {lab=p0}
N 260 40 260 80 {lab=p0}
N 260 40 400 40 {lab=p0}
C {opin.sym} 400 40 0 0 {name=p7 lab=p0}
N 120 140 120 300 {lab=vss}
N 260 140 260 300 {lab=vss}
N 120 110 150 110 {lab=vss}
N 150 110 150 200 {lab=vss}
N 150 200 290 200 {lab=vss}
N 260 110 290 110 {lab=vss}
N 290 110 290 200 {lab=vss}
N 290 200 290 300 {lab=vss}
N 80 -60 80 110 {lab=lo_in}
N 20 -60 80 -60 {lab=lo_in}
C {lab_pin.sym} 20 -60 0 0 {name=l2 sig_type=std_logic lab=lo_in}
N 80 -170 40 -170 {lab=lo_qp}
N 40 -170 40 230 {lab=lo_qp}
N 40 230 220 230 {lab=lo_qp}
N 220 230 220 110 {lab=lo_qp}
N 20 -170 40 -170 {lab=lo_qp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=lo_qp}
T {p0 = NOR(lo_in, lo_qp)} 60 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -170 0 0 {name=MPB1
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPA1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 0 0 {name=MNA1
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 110 0 0 {name=MNB1
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 -200 620 -300 {lab=vdd}
N 620 -170 660 -170 {lab=vdd}
N 660 -170 660 -300 {lab=vdd}
N 620 -60 660 -60 {lab=vdd}
N 660 -60 660 -170 {lab=vdd}
N 620 -140 620 -90 {lab=stack1}
C {lab_wire.sym} 620 -140 0 0 {name=l4 sig_type=std_logic lab=stack1}
N 620 -30 620 40 {lab=p1}
N 620 40 620 80 {lab=p1}
N 620 40 760 40 {lab=p1}
N 760 40 760 80 {lab=p1}
N 760 40 900 40 {lab=p1}
C {opin.sym} 900 40 0 0 {name=p8 lab=p1}
N 620 140 620 300 {lab=vss}
N 760 140 760 300 {lab=vss}
N 620 110 650 110 {lab=vss}
N 650 110 650 200 {lab=vss}
N 650 200 790 200 {lab=vss}
N 760 110 790 110 {lab=vss}
N 790 110 790 200 {lab=vss}
N 790 200 790 300 {lab=vss}
N 580 -60 580 110 {lab=lo_qn}
N 520 -60 580 -60 {lab=lo_qn}
C {lab_pin.sym} 520 -60 0 0 {name=l5 sig_type=std_logic lab=lo_qn}
N 580 -170 540 -170 {lab=lo_in}
N 540 -170 540 230 {lab=lo_in}
N 540 230 720 230 {lab=lo_in}
N 720 230 720 110 {lab=lo_in}
N 520 -170 540 -170 {lab=lo_in}
C {lab_pin.sym} 520 -170 0 0 {name=l6 sig_type=std_logic lab=lo_in}
T {p1 = NOR(lo_qn, lo_in)} 560 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -170 0 0 {name=MPB2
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPA2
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=MNA2
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 110 0 0 {name=MNB2
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1120 -200 1120 -300 {lab=vdd}
N 1120 -170 1160 -170 {lab=vdd}
N 1160 -170 1160 -300 {lab=vdd}
N 1120 -60 1160 -60 {lab=vdd}
N 1160 -60 1160 -170 {lab=vdd}
N 1120 -140 1120 -90 {lab=stack2}
C {lab_wire.sym} 1120 -140 0 0 {name=l7 sig_type=std_logic lab=stack2}
N 1120 -30 1120 40 {lab=p2}
N 1120 40 1120 80 {lab=p2}
N 1120 40 1260 40 {lab=p2}
N 1260 40 1260 80 {lab=p2}
N 1260 40 1400 40 {lab=p2}
C {opin.sym} 1400 40 0 0 {name=p9 lab=p2}
N 1120 140 1120 300 {lab=vss}
N 1260 140 1260 300 {lab=vss}
N 1120 110 1150 110 {lab=vss}
N 1150 110 1150 200 {lab=vss}
N 1150 200 1290 200 {lab=vss}
N 1260 110 1290 110 {lab=vss}
N 1290 110 1290 200 {lab=vss}
N 1290 200 1290 300 {lab=vss}
N 1080 -60 1080 110 {lab=lo_ip}
N 1020 -60 1080 -60 {lab=lo_ip}
C {lab_pin.sym} 1020 -60 0 0 {name=l8 sig_type=std_logic lab=lo_ip}
N 1080 -170 1040 -170 {lab=lo_qn}
N 1040 -170 1040 230 {lab=lo_qn}
N 1040 230 1220 230 {lab=lo_qn}
N 1220 230 1220 110 {lab=lo_qn}
N 1020 -170 1040 -170 {lab=lo_qn}
C {lab_pin.sym} 1020 -170 0 0 {name=l9 sig_type=std_logic lab=lo_qn}
T {p2 = NOR(lo_ip, lo_qn)} 1060 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -170 0 0 {name=MPB3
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MPA3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 110 0 0 {name=MNA3
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 110 0 0 {name=MNB3
l=0.13u
w=11.1u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.664p
ad=2.664p
ps=16.24u
pd=16.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -200 1620 -300 {lab=vdd}
N 1620 -170 1660 -170 {lab=vdd}
N 1660 -170 1660 -300 {lab=vdd}
N 1620 -60 1660 -60 {lab=vdd}
N 1660 -60 1660 -170 {lab=vdd}
N 1620 -140 1620 -90 {lab=stack3}
C {lab_wire.sym} 1620 -140 0 0 {name=l10 sig_type=std_logic lab=stack3}
N 1620 -30 1620 40 {lab=p3}
N 1620 40 1620 80 {lab=p3}
N 1620 40 1760 40 {lab=p3}
N 1760 40 1760 80 {lab=p3}
N 1760 40 1900 40 {lab=p3}
C {opin.sym} 1900 40 0 0 {name=p10 lab=p3}
N 1620 140 1620 300 {lab=vss}
N 1760 140 1760 300 {lab=vss}
N 1620 110 1650 110 {lab=vss}
N 1650 110 1650 200 {lab=vss}
N 1650 200 1790 200 {lab=vss}
N 1760 110 1790 110 {lab=vss}
N 1790 110 1790 200 {lab=vss}
N 1790 200 1790 300 {lab=vss}
N 1580 -60 1580 110 {lab=lo_qp}
N 1520 -60 1580 -60 {lab=lo_qp}
C {lab_pin.sym} 1520 -60 0 0 {name=l11 sig_type=std_logic lab=lo_qp}
N 1580 -170 1540 -170 {lab=lo_ip}
N 1540 -170 1540 230 {lab=lo_ip}
N 1540 230 1720 230 {lab=lo_ip}
N 1720 230 1720 110 {lab=lo_ip}
N 1520 -170 1540 -170 {lab=lo_ip}
C {lab_pin.sym} 1520 -170 0 0 {name=l12 sig_type=std_logic lab=lo_ip}
T {p3 = NOR(lo_qp, lo_ip)} 1560 -260 0 0 0.25 0.25 {}
N -200 -300 2000 -300 {lab=vdd}
N -200 300 2000 300 {lab=vss}
T {input A rises every pulse, input B ends it, so the four pulses see the same gates} -200 -400 0 0 0.3 0.3 {}
