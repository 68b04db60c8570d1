v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=yp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=yn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=code3}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=code1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=code0}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=yp}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=s0p}
T {4.8 pF unit} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C0n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=yn}
C {lab_pin.sym} 460 30 0 1 {name=l4 sig_type=std_logic lab=s0n}
T {4.8 pF unit} 440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M00
l=0.13u
w=52u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.3780e-11
ad=9.8800e-12
ps=8.0120e-05
pd=5.3520e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -30 0 1 {name=l5 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=code0}
C {lab_pin.sym} 740 30 0 1 {name=l7 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {R_on keeps the bit's Q above 200} 700 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M01
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 960 0 0 0 {name=l10 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1000 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {keeper} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M02
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1260 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {keeper} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1500 30 0 1 {name=l18 sig_type=std_logic lab=s1p}
T {4.8 pF unit} 1480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C1p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l19 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1760 30 0 1 {name=l20 sig_type=std_logic lab=s1p}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=C1n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=s1n}
T {4.8 pF unit} 2000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 sig_type=std_logic lab=yn}
C {lab_pin.sym} 200 230 0 1 {name=l24 sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M10
l=0.13u
w=104u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.3660e-11
ad=1.9760e-11
ps=1.3364e-04
pd=1.0704e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 170 0 1 {name=l25 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 440 200 0 0 {name=l26 sig_type=std_logic lab=code1}
C {lab_pin.sym} 480 230 0 1 {name=l27 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 480 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {R_on keeps the bit's Q above 200} 440 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M11
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 170 0 1 {name=l29 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 700 200 0 0 {name=l30 sig_type=std_logic lab=code1}
C {lab_pin.sym} 740 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {keeper} 700 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M12
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 170 0 1 {name=l33 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 960 200 0 0 {name=l34 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1000 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {keeper} 960 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=C2p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l37 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1240 230 0 1 {name=l38 sig_type=std_logic lab=s2p}
T {4.8 pF unit} 1220 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C2p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l39 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1500 230 0 1 {name=l40 sig_type=std_logic lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=C2p2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l41 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1760 230 0 1 {name=l42 sig_type=std_logic lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 2020 200 0 0 {name=C2p3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l43 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2020 230 0 1 {name=l44 sig_type=std_logic lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C2n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l45 sig_type=std_logic lab=yn}
C {lab_pin.sym} 200 430 0 1 {name=l46 sig_type=std_logic lab=s2n}
T {4.8 pF unit} 180 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=C2n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l47 sig_type=std_logic lab=yn}
C {lab_pin.sym} 460 430 0 1 {name=l48 sig_type=std_logic lab=s2n}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C2n2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l49 sig_type=std_logic lab=yn}
C {lab_pin.sym} 720 430 0 1 {name=l50 sig_type=std_logic lab=s2n}
C {sg13g2_pr/cap_cmim.sym} 980 400 0 0 {name=C2n3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l51 sig_type=std_logic lab=yn}
C {lab_pin.sym} 980 430 0 1 {name=l52 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M20
l=0.13u
w=208u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.3420e-11
ad=3.9520e-11
ps=2.4068e-04
pd=2.1408e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 370 0 1 {name=l53 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1220 400 0 0 {name=l54 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1260 430 0 1 {name=l55 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1260 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {R_on keeps the bit's Q above 200} 1220 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M21
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 370 0 1 {name=l57 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1480 400 0 0 {name=l58 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {keeper} 1480 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=M22
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 370 0 1 {name=l61 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1740 400 0 0 {name=l62 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1780 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {keeper} 1740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2020 400 0 0 {name=C3p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l65 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2020 430 0 1 {name=l66 sig_type=std_logic lab=s3p}
T {4.8 pF unit} 2000 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C3p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l67 sig_type=std_logic lab=yp}
C {lab_pin.sym} 200 630 0 1 {name=l68 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=C3p2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l69 sig_type=std_logic lab=yp}
C {lab_pin.sym} 460 630 0 1 {name=l70 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=C3p3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l71 sig_type=std_logic lab=yp}
C {lab_pin.sym} 720 630 0 1 {name=l72 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=C3p4
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l73 sig_type=std_logic lab=yp}
C {lab_pin.sym} 980 630 0 1 {name=l74 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 1240 600 0 0 {name=C3p5
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l75 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1240 630 0 1 {name=l76 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C3p6
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l77 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1500 630 0 1 {name=l78 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 1760 600 0 0 {name=C3p7
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l79 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1760 630 0 1 {name=l80 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 2020 600 0 0 {name=C3n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l81 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2020 630 0 1 {name=l82 sig_type=std_logic lab=s3n}
T {4.8 pF unit} 2000 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C3n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l83 sig_type=std_logic lab=yn}
C {lab_pin.sym} 200 830 0 1 {name=l84 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 460 800 0 0 {name=C3n2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l85 sig_type=std_logic lab=yn}
C {lab_pin.sym} 460 830 0 1 {name=l86 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=C3n3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l87 sig_type=std_logic lab=yn}
C {lab_pin.sym} 720 830 0 1 {name=l88 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=C3n4
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l89 sig_type=std_logic lab=yn}
C {lab_pin.sym} 980 830 0 1 {name=l90 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 1240 800 0 0 {name=C3n5
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l91 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1240 830 0 1 {name=l92 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C3n6
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l93 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1500 830 0 1 {name=l94 sig_type=std_logic lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 1760 800 0 0 {name=C3n7
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=l95 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1760 830 0 1 {name=l96 sig_type=std_logic lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=M30
l=0.13u
w=416u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.2940e-11
ad=7.9040e-11
ps=4.5476e-04
pd=4.2816e-04
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 770 0 1 {name=l97 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2000 800 0 0 {name=l98 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2040 830 0 1 {name=l99 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 2040 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {R_on keeps the bit's Q above 200} 2000 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M31
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 1 {name=l101 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 180 1000 0 0 {name=l102 sig_type=std_logic lab=code3}
C {lab_pin.sym} 220 1030 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
T {keeper} 180 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=M32
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.1000e-14
ad=5.1000e-14
ps=9.8000e-07
pd=9.8000e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 970 0 1 {name=l105 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 440 1000 0 0 {name=l106 sig_type=std_logic lab=code3}
C {lab_pin.sym} 480 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {keeper} 440 1045 0 0 0.15 0.15 {}
T {binary bank across y, each bit two unit caps with an nMOS switch between} -200 -120 0 0 0.3 0.3 {}
