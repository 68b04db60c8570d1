v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 1 {name=p1 lab=yp}
C {iopin.sym} 40 60 0 1 {name=p2 lab=yn}
C {ipin.sym} 3220 -260 0 0 {name=p3 lab=code3}
C {ipin.sym} 1920 -260 0 0 {name=p4 lab=code2}
C {ipin.sym} 940 -260 0 0 {name=p5 lab=code1}
C {ipin.sym} 120 -260 0 0 {name=p6 lab=code0}
C {iopin.sym} 40 300 0 1 {name=p7 lab=vss}
N 120 -260 220 -260 {lab=code0}
N 260 -260 320 -260 {lab=vss}
N 260 -290 260 -320 {lab=s0p}
N 260 -230 260 -200 {lab=s0n}
N 420 -600 420 -530 {lab=yp}
N 420 -470 420 -320 {lab=s0p}
N 420 -200 420 -160 {lab=s0n}
N 420 -100 420 60 {lab=yn}
N 260 -320 420 -320 {lab=s0p}
N 420 -320 780 -320 {lab=s0p}
N 260 -200 420 -200 {lab=s0n}
N 420 -200 580 -200 {lab=s0n}
N 40 60 420 60 {lab=yn}
N 580 -200 580 130 {lab=s0n}
N 780 -320 780 130 {lab=s0p}
N 580 190 580 210 {lab=vss}
N 580 210 580 300 {lab=vss}
N 580 160 620 160 {lab=vss}
N 620 160 620 210 {lab=vss}
N 620 210 580 210 {lab=vss}
N 540 160 500 160 {lab=code0}
N 780 190 780 210 {lab=vss}
N 780 210 780 300 {lab=vss}
N 780 160 820 160 {lab=vss}
N 820 160 820 210 {lab=vss}
N 820 210 780 210 {lab=vss}
N 740 160 700 160 {lab=code0}
N 940 -260 1040 -260 {lab=code1}
N 1080 -260 1140 -260 {lab=vss}
N 1080 -290 1080 -320 {lab=s1p}
N 1080 -230 1080 -200 {lab=s1n}
N 1240 -600 1240 -530 {lab=yp}
N 1240 -470 1240 -320 {lab=s1p}
N 1240 -200 1240 -160 {lab=s1n}
N 1240 -100 1240 60 {lab=yn}
N 1400 -600 1400 -480 {lab=yp}
N 1400 -420 1400 -320 {lab=s1p}
N 1400 -200 1400 -110 {lab=s1n}
N 1400 -50 1400 60 {lab=yn}
N 1080 -320 1240 -320 {lab=s1p}
N 1240 -320 1400 -320 {lab=s1p}
N 1400 -320 1760 -320 {lab=s1p}
N 1080 -200 1240 -200 {lab=s1n}
N 1240 -200 1400 -200 {lab=s1n}
N 1400 -200 1560 -200 {lab=s1n}
N 1180 60 1240 60 {lab=yn}
N 1240 60 1400 60 {lab=yn}
N 1560 -200 1560 130 {lab=s1n}
N 1760 -320 1760 130 {lab=s1p}
N 1560 190 1560 210 {lab=vss}
N 1560 210 1560 300 {lab=vss}
N 1560 160 1600 160 {lab=vss}
N 1600 160 1600 210 {lab=vss}
N 1600 210 1560 210 {lab=vss}
N 1520 160 1480 160 {lab=code1}
N 1760 190 1760 210 {lab=vss}
N 1760 210 1760 300 {lab=vss}
N 1760 160 1800 160 {lab=vss}
N 1800 160 1800 210 {lab=vss}
N 1800 210 1760 210 {lab=vss}
N 1720 160 1680 160 {lab=code1}
N 1920 -260 2020 -260 {lab=code2}
N 2060 -260 2120 -260 {lab=vss}
N 2060 -290 2060 -320 {lab=s2p}
N 2060 -230 2060 -200 {lab=s2n}
N 2220 -600 2220 -530 {lab=yp}
N 2220 -470 2220 -320 {lab=s2p}
N 2220 -200 2220 -160 {lab=s2n}
N 2220 -100 2220 60 {lab=yn}
N 2380 -600 2380 -480 {lab=yp}
N 2380 -420 2380 -320 {lab=s2p}
N 2380 -200 2380 -110 {lab=s2n}
N 2380 -50 2380 60 {lab=yn}
N 2540 -600 2540 -430 {lab=yp}
N 2540 -370 2540 -320 {lab=s2p}
N 2540 -200 2540 -60 {lab=s2n}
N 2540 0 2540 60 {lab=yn}
N 2700 -600 2700 -530 {lab=yp}
N 2700 -470 2700 -320 {lab=s2p}
N 2700 -200 2700 -160 {lab=s2n}
N 2700 -100 2700 60 {lab=yn}
N 2060 -320 2220 -320 {lab=s2p}
N 2220 -320 2380 -320 {lab=s2p}
N 2380 -320 2540 -320 {lab=s2p}
N 2540 -320 2700 -320 {lab=s2p}
N 2700 -320 3060 -320 {lab=s2p}
N 2060 -200 2220 -200 {lab=s2n}
N 2220 -200 2380 -200 {lab=s2n}
N 2380 -200 2540 -200 {lab=s2n}
N 2540 -200 2700 -200 {lab=s2n}
N 2700 -200 2860 -200 {lab=s2n}
N 2160 60 2220 60 {lab=yn}
N 2220 60 2380 60 {lab=yn}
N 2380 60 2540 60 {lab=yn}
N 2540 60 2700 60 {lab=yn}
N 2860 -200 2860 130 {lab=s2n}
N 3060 -320 3060 130 {lab=s2p}
N 2860 190 2860 210 {lab=vss}
N 2860 210 2860 300 {lab=vss}
N 2860 160 2900 160 {lab=vss}
N 2900 160 2900 210 {lab=vss}
N 2900 210 2860 210 {lab=vss}
N 2820 160 2780 160 {lab=code2}
N 3060 190 3060 210 {lab=vss}
N 3060 210 3060 300 {lab=vss}
N 3060 160 3100 160 {lab=vss}
N 3100 160 3100 210 {lab=vss}
N 3100 210 3060 210 {lab=vss}
N 3020 160 2980 160 {lab=code2}
N 3220 -260 3320 -260 {lab=code3}
N 3360 -260 3420 -260 {lab=vss}
N 3360 -290 3360 -320 {lab=s3p}
N 3360 -230 3360 -200 {lab=s3n}
N 3520 -600 3520 -530 {lab=yp}
N 3520 -470 3520 -320 {lab=s3p}
N 3520 -200 3520 -160 {lab=s3n}
N 3520 -100 3520 60 {lab=yn}
N 3680 -600 3680 -480 {lab=yp}
N 3680 -420 3680 -320 {lab=s3p}
N 3680 -200 3680 -110 {lab=s3n}
N 3680 -50 3680 60 {lab=yn}
N 3840 -600 3840 -430 {lab=yp}
N 3840 -370 3840 -320 {lab=s3p}
N 3840 -200 3840 -60 {lab=s3n}
N 3840 0 3840 60 {lab=yn}
N 4000 -600 4000 -530 {lab=yp}
N 4000 -470 4000 -320 {lab=s3p}
N 4000 -200 4000 -160 {lab=s3n}
N 4000 -100 4000 60 {lab=yn}
N 4160 -600 4160 -480 {lab=yp}
N 4160 -420 4160 -320 {lab=s3p}
N 4160 -200 4160 -110 {lab=s3n}
N 4160 -50 4160 60 {lab=yn}
N 4320 -600 4320 -430 {lab=yp}
N 4320 -370 4320 -320 {lab=s3p}
N 4320 -200 4320 -60 {lab=s3n}
N 4320 0 4320 60 {lab=yn}
N 4480 -600 4480 -530 {lab=yp}
N 4480 -470 4480 -320 {lab=s3p}
N 4480 -200 4480 -160 {lab=s3n}
N 4480 -100 4480 60 {lab=yn}
N 4640 -600 4640 -480 {lab=yp}
N 4640 -420 4640 -320 {lab=s3p}
N 4640 -200 4640 -110 {lab=s3n}
N 4640 -50 4640 60 {lab=yn}
N 3360 -320 3520 -320 {lab=s3p}
N 3520 -320 3680 -320 {lab=s3p}
N 3680 -320 3840 -320 {lab=s3p}
N 3840 -320 4000 -320 {lab=s3p}
N 4000 -320 4160 -320 {lab=s3p}
N 4160 -320 4320 -320 {lab=s3p}
N 4320 -320 4480 -320 {lab=s3p}
N 4480 -320 4640 -320 {lab=s3p}
N 4640 -320 5000 -320 {lab=s3p}
N 3360 -200 3520 -200 {lab=s3n}
N 3520 -200 3680 -200 {lab=s3n}
N 3680 -200 3840 -200 {lab=s3n}
N 3840 -200 4000 -200 {lab=s3n}
N 4000 -200 4160 -200 {lab=s3n}
N 4160 -200 4320 -200 {lab=s3n}
N 4320 -200 4480 -200 {lab=s3n}
N 4480 -200 4640 -200 {lab=s3n}
N 4640 -200 4800 -200 {lab=s3n}
N 3460 60 3520 60 {lab=yn}
N 3520 60 3680 60 {lab=yn}
N 3680 60 3840 60 {lab=yn}
N 3840 60 4000 60 {lab=yn}
N 4000 60 4160 60 {lab=yn}
N 4160 60 4320 60 {lab=yn}
N 4320 60 4480 60 {lab=yn}
N 4480 60 4640 60 {lab=yn}
N 4800 -200 4800 130 {lab=s3n}
N 5000 -320 5000 130 {lab=s3p}
N 4800 190 4800 210 {lab=vss}
N 4800 210 4800 300 {lab=vss}
N 4800 160 4840 160 {lab=vss}
N 4840 160 4840 210 {lab=vss}
N 4840 210 4800 210 {lab=vss}
N 4760 160 4720 160 {lab=code3}
N 5000 190 5000 210 {lab=vss}
N 5000 210 5000 300 {lab=vss}
N 5000 160 5040 160 {lab=vss}
N 5040 160 5040 210 {lab=vss}
N 5040 210 5000 210 {lab=vss}
N 4960 160 4920 160 {lab=code3}
N 40 -600 420 -600 {lab=yp}
N 420 -600 1240 -600 {lab=yp}
N 1240 -600 1400 -600 {lab=yp}
N 1400 -600 2220 -600 {lab=yp}
N 2220 -600 2380 -600 {lab=yp}
N 2380 -600 2540 -600 {lab=yp}
N 2540 -600 2700 -600 {lab=yp}
N 2700 -600 3520 -600 {lab=yp}
N 3520 -600 3680 -600 {lab=yp}
N 3680 -600 3840 -600 {lab=yp}
N 3840 -600 4000 -600 {lab=yp}
N 4000 -600 4160 -600 {lab=yp}
N 4160 -600 4320 -600 {lab=yp}
N 4320 -600 4480 -600 {lab=yp}
N 4480 -600 4640 -600 {lab=yp}
N 4640 -600 5000 -600 {lab=yp}
N 40 300 580 300 {lab=vss}
N 580 300 780 300 {lab=vss}
N 780 300 1560 300 {lab=vss}
N 1560 300 1760 300 {lab=vss}
N 1760 300 2860 300 {lab=vss}
N 2860 300 3060 300 {lab=vss}
N 3060 300 4800 300 {lab=vss}
N 4800 300 5000 300 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 -500 0 1 {name=C0p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 -130 2 0 {name=C0n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=M00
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
C {sg13g2_pr/sg13_lv_nmos.sym} 760 160 0 0 {name=M01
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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=M02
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
C {sg13g2_pr/cap_cmim.sym} 1240 -500 0 1 {name=C1p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -450 0 1 {name=C1p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -130 2 0 {name=C1n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -80 2 0 {name=C1n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -260 0 0 {name=M10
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 160 0 0 {name=M11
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 160 0 0 {name=M12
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
C {sg13g2_pr/cap_cmim.sym} 2220 -500 0 1 {name=C2p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 -450 0 1 {name=C2p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2540 -400 0 1 {name=C2p2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 -500 0 1 {name=C2p3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2220 -130 2 0 {name=C2n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 -80 2 0 {name=C2n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2540 -30 2 0 {name=C2n2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 -130 2 0 {name=C2n3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -260 0 0 {name=M20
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
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 160 0 0 {name=M21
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 160 0 0 {name=M22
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
C {sg13g2_pr/cap_cmim.sym} 3520 -500 0 1 {name=C3p0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3680 -450 0 1 {name=C3p1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 -400 0 1 {name=C3p2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 -500 0 1 {name=C3p3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4160 -450 0 1 {name=C3p4
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 -400 0 1 {name=C3p5
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4480 -500 0 1 {name=C3p6
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4640 -450 0 1 {name=C3p7
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3520 -130 2 0 {name=C3n0
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3680 -80 2 0 {name=C3n1
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 -30 2 0 {name=C3n2
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 -130 2 0 {name=C3n3
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4160 -80 2 0 {name=C3n4
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 -30 2 0 {name=C3n5
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4480 -130 2 0 {name=C3n6
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4640 -80 2 0 {name=C3n7
model=cap_cmim
w=56.5u
l=56.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -260 0 0 {name=M30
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 160 0 0 {name=M31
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 160 0 0 {name=M32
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
C {lab_pin.sym} 320 -260 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -320 0 0 {name=l2 sig_type=std_logic lab=s0p}
C {lab_wire.sym} 420 -200 0 0 {name=l3 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 500 160 0 0 {name=l4 sig_type=std_logic lab=code0}
C {lab_pin.sym} 700 160 0 0 {name=l5 sig_type=std_logic lab=code0}
T {bit 0: 1 unit a side} 120 -710 0 0 0.3 0.3 {}
T {52/0.13 um: R_on keeps
the bit's Q above 200} 140 -165 0 0 0.2 0.2 {}
T {keepers 0.15/2 um} 620 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 -260 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1240 -320 0 0 {name=l7 sig_type=std_logic lab=s1p}
C {lab_wire.sym} 1240 -200 0 0 {name=l8 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1180 60 0 0 {name=l9 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1480 160 0 0 {name=l10 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1680 160 0 0 {name=l11 sig_type=std_logic lab=code1}
T {bit 1: 2 units a side} 940 -710 0 0 0.3 0.3 {}
T {104/0.13 um: R_on keeps
the bit's Q above 200} 960 -165 0 0 0.2 0.2 {}
T {keepers 0.15/2 um} 1600 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 -320 0 0 {name=l13 sig_type=std_logic lab=s2p}
C {lab_wire.sym} 2220 -200 0 0 {name=l14 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2160 60 0 0 {name=l15 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2780 160 0 0 {name=l16 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2980 160 0 0 {name=l17 sig_type=std_logic lab=code2}
T {bit 2: 4 units a side} 1920 -710 0 0 0.3 0.3 {}
T {208/0.13 um: R_on keeps
the bit's Q above 200} 1940 -165 0 0 0.2 0.2 {}
T {keepers 0.15/2 um} 2900 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3520 -320 0 0 {name=l19 sig_type=std_logic lab=s3p}
C {lab_wire.sym} 3520 -200 0 0 {name=l20 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 3460 60 0 0 {name=l21 sig_type=std_logic lab=yn}
C {lab_pin.sym} 4720 160 0 0 {name=l22 sig_type=std_logic lab=code3}
C {lab_pin.sym} 4920 160 0 0 {name=l23 sig_type=std_logic lab=code3}
T {bit 3: 8 units a side} 3220 -710 0 0 0.3 0.3 {}
T {416/0.13 um: R_on keeps
the bit's Q above 200} 3240 -165 0 0 0.2 0.2 {}
T {keepers 0.15/2 um} 4840 230 0 0 0.2 0.2 {}
T {56.5 um square: 4.8 pF unit} 420 -660 0 0 0.2 0.2 {}
