v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 1 {name=p1 lab=yp}
C {iopin.sym} 40 60 0 1 {name=p2 lab=yn}
C {iopin.sym} 40 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 1 {name=C0p0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 200 -600 200 -530 {lab=yp}
N 200 -470 200 -320 {lab=s0p}
N 200 -320 300 -320 {lab=s0p}
C {lab_wire.sym} 250 -320 0 0 {name=l1 sig_type=std_logic lab=s0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -260 0 1 {name=M0p
l=0.13u
w=39u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.3600e-12
ad=9.3600e-12
ps=5.3440e-05
pd=5.3440e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 300 -320 300 -290 {lab=s0p}
N 300 -230 300 60 {lab=yn}
N 300 -260 220 -260 {lab=vss}
C {lab_pin.sym} 220 -260 0 0 {name=l2 sig_type=std_logic lab=vss}
N 340 -260 420 -260 {lab=code0}
N 420 -260 500 -260 {lab=code0}
C {ipin.sym} 420 -260 1 0 {name=p6 lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -260 2 1 {name=M0n
l=0.13u
w=39u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.3600e-12
ad=9.3600e-12
ps=5.3440e-05
pd=5.3440e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -290 540 -600 {lab=yp}
N 540 -230 540 -200 {lab=s0n}
N 540 -260 620 -260 {lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -130 2 0 {name=C0n0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 680 -160 680 -200 {lab=s0n}
N 680 -100 680 60 {lab=yn}
N 540 -200 680 -200 {lab=s0n}
C {lab_wire.sym} 620 -200 0 0 {name=l4 sig_type=std_logic lab=s0n}
T {bit 0: 1 unit a side} 160 -720 0 0 0.3 0.3 {}
T {39/0.13 um, 3 fingers of 13 um:
R_on 21 ohm at tt keeps
the bit's Q above 200} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -500 0 1 {name=C1p0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 940 -600 940 -530 {lab=yp}
N 940 -470 940 -320 {lab=s1p}
C {sg13g2_pr/cap_cmim.sym} 1120 -500 0 1 {name=C1p1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 1120 -600 1120 -530 {lab=yp}
N 1120 -470 1120 -320 {lab=s1p}
N 940 -320 1120 -320 {lab=s1p}
N 1120 -320 1220 -320 {lab=s1p}
C {lab_wire.sym} 980 -320 0 0 {name=l5 sig_type=std_logic lab=s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -260 0 1 {name=M1p
l=0.13u
w=78u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8720e-11
ad=1.4820e-11
ps=1.0688e-04
pd=8.0280e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -320 1220 -290 {lab=s1p}
N 1220 -230 1220 60 {lab=yn}
N 1220 -260 1140 -260 {lab=vss}
C {lab_pin.sym} 1140 -260 0 0 {name=l6 sig_type=std_logic lab=vss}
N 1260 -260 1340 -260 {lab=code1}
N 1340 -260 1420 -260 {lab=code1}
C {ipin.sym} 1340 -260 1 0 {name=p5 lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -260 2 1 {name=M1n
l=0.13u
w=78u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8720e-11
ad=1.4820e-11
ps=1.0688e-04
pd=8.0280e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 -290 1460 -600 {lab=yp}
N 1460 -230 1460 -200 {lab=s1n}
N 1460 -260 1540 -260 {lab=vss}
C {lab_pin.sym} 1540 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -130 2 0 {name=C1n0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 1600 -160 1600 -200 {lab=s1n}
N 1600 -100 1600 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 1780 -130 2 0 {name=C1n1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 1780 -160 1780 -200 {lab=s1n}
N 1780 -100 1780 60 {lab=yn}
N 1460 -200 1600 -200 {lab=s1n}
N 1600 -200 1780 -200 {lab=s1n}
C {lab_wire.sym} 1540 -200 0 0 {name=l8 sig_type=std_logic lab=s1n}
T {bit 1: 2 units a side} 900 -720 0 0 0.3 0.3 {}
T {78/0.13 um, 6 fingers of 13 um:
R_on 10.5 ohm at tt keeps
the bit's Q above 200} 1180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 -500 0 1 {name=C2p0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 2040 -600 2040 -530 {lab=yp}
N 2040 -470 2040 -320 {lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 2220 -500 0 1 {name=C2p1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 2220 -600 2220 -530 {lab=yp}
N 2220 -470 2220 -320 {lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 1 {name=C2p2
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 2400 -600 2400 -530 {lab=yp}
N 2400 -470 2400 -320 {lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 2580 -500 0 1 {name=C2p3
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 2580 -600 2580 -530 {lab=yp}
N 2580 -470 2580 -320 {lab=s2p}
N 2040 -320 2220 -320 {lab=s2p}
N 2220 -320 2400 -320 {lab=s2p}
N 2400 -320 2580 -320 {lab=s2p}
N 2580 -320 2680 -320 {lab=s2p}
C {lab_wire.sym} 2080 -320 0 0 {name=l9 sig_type=std_logic lab=s2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -260 0 1 {name=M2p
l=0.13u
w=156u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.3540e-11
ad=2.9640e-11
ps=1.8716e-04
pd=1.6056e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2680 -320 2680 -290 {lab=s2p}
N 2680 -230 2680 60 {lab=yn}
N 2680 -260 2600 -260 {lab=vss}
C {lab_pin.sym} 2600 -260 0 0 {name=l10 sig_type=std_logic lab=vss}
N 2720 -260 2800 -260 {lab=code2}
N 2800 -260 2880 -260 {lab=code2}
C {ipin.sym} 2800 -260 1 0 {name=p4 lab=code2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -260 2 1 {name=M2n
l=0.13u
w=156u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.3540e-11
ad=2.9640e-11
ps=1.8716e-04
pd=1.6056e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2920 -290 2920 -600 {lab=yp}
N 2920 -230 2920 -200 {lab=s2n}
N 2920 -260 3000 -260 {lab=vss}
C {lab_pin.sym} 3000 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3060 -130 2 0 {name=C2n0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 3060 -160 3060 -200 {lab=s2n}
N 3060 -100 3060 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 3240 -130 2 0 {name=C2n1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 3240 -160 3240 -200 {lab=s2n}
N 3240 -100 3240 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 3420 -130 2 0 {name=C2n2
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 3420 -160 3420 -200 {lab=s2n}
N 3420 -100 3420 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 3600 -130 2 0 {name=C2n3
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 3600 -160 3600 -200 {lab=s2n}
N 3600 -100 3600 60 {lab=yn}
N 2920 -200 3060 -200 {lab=s2n}
N 3060 -200 3240 -200 {lab=s2n}
N 3240 -200 3420 -200 {lab=s2n}
N 3420 -200 3600 -200 {lab=s2n}
C {lab_wire.sym} 3000 -200 0 0 {name=l12 sig_type=std_logic lab=s2n}
T {bit 2: 4 units a side} 2000 -720 0 0 0.3 0.3 {}
T {156/0.13 um, 12 fingers of 13 um:
R_on 5.25 ohm at tt keeps
the bit's Q above 200} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3860 -500 0 1 {name=C3p0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 3860 -600 3860 -530 {lab=yp}
N 3860 -470 3860 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4040 -500 0 1 {name=C3p1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4040 -600 4040 -530 {lab=yp}
N 4040 -470 4040 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4220 -500 0 1 {name=C3p2
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4220 -600 4220 -530 {lab=yp}
N 4220 -470 4220 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4400 -500 0 1 {name=C3p3
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4400 -600 4400 -530 {lab=yp}
N 4400 -470 4400 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4580 -500 0 1 {name=C3p4
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4580 -600 4580 -530 {lab=yp}
N 4580 -470 4580 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4760 -500 0 1 {name=C3p5
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4760 -600 4760 -530 {lab=yp}
N 4760 -470 4760 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 4940 -500 0 1 {name=C3p6
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 4940 -600 4940 -530 {lab=yp}
N 4940 -470 4940 -320 {lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 5120 -500 0 1 {name=C3p7
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 5120 -600 5120 -530 {lab=yp}
N 5120 -470 5120 -320 {lab=s3p}
N 3860 -320 4040 -320 {lab=s3p}
N 4040 -320 4220 -320 {lab=s3p}
N 4220 -320 4400 -320 {lab=s3p}
N 4400 -320 4580 -320 {lab=s3p}
N 4580 -320 4760 -320 {lab=s3p}
N 4760 -320 4940 -320 {lab=s3p}
N 4940 -320 5120 -320 {lab=s3p}
N 5120 -320 5220 -320 {lab=s3p}
C {lab_wire.sym} 3900 -320 0 0 {name=l13 sig_type=std_logic lab=s3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -260 0 1 {name=M3p
l=0.13u
w=312u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.3180e-11
ad=5.9280e-11
ps=3.4772e-04
pd=3.2112e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5220 -320 5220 -290 {lab=s3p}
N 5220 -230 5220 60 {lab=yn}
N 5220 -260 5140 -260 {lab=vss}
C {lab_pin.sym} 5140 -260 0 0 {name=l14 sig_type=std_logic lab=vss}
N 5260 -260 5340 -260 {lab=code3}
N 5340 -260 5420 -260 {lab=code3}
C {ipin.sym} 5340 -260 1 0 {name=p3 lab=code3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 -260 2 1 {name=M3n
l=0.13u
w=312u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.3180e-11
ad=5.9280e-11
ps=3.4772e-04
pd=3.2112e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5460 -290 5460 -600 {lab=yp}
N 5460 -230 5460 -200 {lab=s3n}
N 5460 -260 5540 -260 {lab=vss}
C {lab_pin.sym} 5540 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5600 -130 2 0 {name=C3n0
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 5600 -160 5600 -200 {lab=s3n}
N 5600 -100 5600 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 5780 -130 2 0 {name=C3n1
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 5780 -160 5780 -200 {lab=s3n}
N 5780 -100 5780 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 5960 -130 2 0 {name=C3n2
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 5960 -160 5960 -200 {lab=s3n}
N 5960 -100 5960 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 6140 -130 2 0 {name=C3n3
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 6140 -160 6140 -200 {lab=s3n}
N 6140 -100 6140 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 6320 -130 2 0 {name=C3n4
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 6320 -160 6320 -200 {lab=s3n}
N 6320 -100 6320 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 6500 -130 2 0 {name=C3n5
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 6500 -160 6500 -200 {lab=s3n}
N 6500 -100 6500 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 6680 -130 2 0 {name=C3n6
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 6680 -160 6680 -200 {lab=s3n}
N 6680 -100 6680 60 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 6860 -130 2 0 {name=C3n7
model=cap_cmim
w=28.25u
l=28.25u
m=1
spiceprefix=X}
N 6860 -160 6860 -200 {lab=s3n}
N 6860 -100 6860 60 {lab=yn}
N 5460 -200 5600 -200 {lab=s3n}
N 5600 -200 5780 -200 {lab=s3n}
N 5780 -200 5960 -200 {lab=s3n}
N 5960 -200 6140 -200 {lab=s3n}
N 6140 -200 6320 -200 {lab=s3n}
N 6320 -200 6500 -200 {lab=s3n}
N 6500 -200 6680 -200 {lab=s3n}
N 6680 -200 6860 -200 {lab=s3n}
C {lab_wire.sym} 5540 -200 0 0 {name=l16 sig_type=std_logic lab=s3n}
T {bit 3: 8 units a side} 3820 -720 0 0 0.3 0.3 {}
T {312/0.13 um, 24 fingers of 13 um:
R_on 2.62 ohm at tt keeps
the bit's Q above 200} 5180 -60 0 0 0.2 0.2 {}
N 40 -600 200 -600 {lab=yp}
N 200 -600 540 -600 {lab=yp}
N 540 -600 940 -600 {lab=yp}
N 940 -600 1120 -600 {lab=yp}
N 1120 -600 1460 -600 {lab=yp}
N 1460 -600 2040 -600 {lab=yp}
N 2040 -600 2220 -600 {lab=yp}
N 2220 -600 2400 -600 {lab=yp}
N 2400 -600 2580 -600 {lab=yp}
N 2580 -600 2920 -600 {lab=yp}
N 2920 -600 3860 -600 {lab=yp}
N 3860 -600 4040 -600 {lab=yp}
N 4040 -600 4220 -600 {lab=yp}
N 4220 -600 4400 -600 {lab=yp}
N 4400 -600 4580 -600 {lab=yp}
N 4580 -600 4760 -600 {lab=yp}
N 4760 -600 4940 -600 {lab=yp}
N 4940 -600 5120 -600 {lab=yp}
N 5120 -600 5460 -600 {lab=yp}
N 40 60 300 60 {lab=yn}
N 300 60 680 60 {lab=yn}
N 680 60 1220 60 {lab=yn}
N 1220 60 1600 60 {lab=yn}
N 1600 60 1780 60 {lab=yn}
N 1780 60 2680 60 {lab=yn}
N 2680 60 3060 60 {lab=yn}
N 3060 60 3240 60 {lab=yn}
N 3240 60 3420 60 {lab=yn}
N 3420 60 3600 60 {lab=yn}
N 3600 60 5220 60 {lab=yn}
N 5220 60 5600 60 {lab=yn}
N 5600 60 5780 60 {lab=yn}
N 5780 60 5960 60 {lab=yn}
N 5960 60 6140 60 {lab=yn}
N 6140 60 6320 60 {lab=yn}
N 6320 60 6500 60 {lab=yn}
N 6500 60 6680 60 {lab=yn}
N 6680 60 6860 60 {lab=yn}
T {28.25 um square: 1.2 pF unit} 160 -660 0 0 0.2 0.2 {}
T {switch bodies on vss} 40 330 0 0 0.2 0.2 {}
T {each half: its units from one y node to s, its switch from s to the other y node;
an on switch's source sits at V_cm, so V_GS = vdd - 0.2 V} 40 400 0 0 0.2 0.2 {}
