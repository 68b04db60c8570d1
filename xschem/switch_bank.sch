v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -220 0 1 {name=p1 lab=rf_sw}
C {iopin.sym} -100 320 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M0_1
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
T {unit 56 um = 14 fingers of 4 um, L 0.13 um: 4 units a path, 224 um for R_SW at ss_hot and C_rf} 155 -45 0 0 0.15 0.15 {}
N 140 -30 140 -220 {lab=rf_sw}
N 100 0 100 -90 {lab=g0}
N 140 30 140 200 {lab=bb0}
N 140 0 180 0 {lab=vss}
N 180 0 180 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M0_2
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
N 280 -30 280 -220 {lab=rf_sw}
N 240 0 240 -90 {lab=g0}
N 280 30 280 200 {lab=bb0}
N 280 0 320 0 {lab=vss}
N 320 0 320 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0_3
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
N 420 -30 420 -220 {lab=rf_sw}
N 380 0 380 -90 {lab=g0}
N 420 30 420 200 {lab=bb0}
N 420 0 460 0 {lab=vss}
N 460 0 460 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M0_4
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
N 560 -30 560 -220 {lab=rf_sw}
N 520 0 520 -90 {lab=g0}
N 560 30 560 200 {lab=bb0}
N 560 0 600 0 {lab=vss}
N 600 0 600 320 {lab=vss}
N 40 -90 520 -90 {lab=g0}
C {ipin.sym} 40 -90 0 0 {name=p3 lab=g0}
N 140 200 640 200 {lab=bb0}
C {iopin.sym} 640 200 0 0 {name=p4 lab=bb0}
T {path 0: rf_sw to bb0 while g0 is high} 100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M1_1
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
N 860 -30 860 -220 {lab=rf_sw}
N 820 0 820 -90 {lab=g1}
N 860 30 860 200 {lab=bb1}
N 860 0 900 0 {lab=vss}
N 900 0 900 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M1_2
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
N 1000 -30 1000 -220 {lab=rf_sw}
N 960 0 960 -90 {lab=g1}
N 1000 30 1000 200 {lab=bb1}
N 1000 0 1040 0 {lab=vss}
N 1040 0 1040 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M1_3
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
N 1140 -30 1140 -220 {lab=rf_sw}
N 1100 0 1100 -90 {lab=g1}
N 1140 30 1140 200 {lab=bb1}
N 1140 0 1180 0 {lab=vss}
N 1180 0 1180 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M1_4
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
N 1280 -30 1280 -220 {lab=rf_sw}
N 1240 0 1240 -90 {lab=g1}
N 1280 30 1280 200 {lab=bb1}
N 1280 0 1320 0 {lab=vss}
N 1320 0 1320 320 {lab=vss}
N 760 -90 1240 -90 {lab=g1}
C {ipin.sym} 760 -90 0 0 {name=p5 lab=g1}
N 860 200 1360 200 {lab=bb1}
C {iopin.sym} 1360 200 0 0 {name=p6 lab=bb1}
T {path 1: rf_sw to bb1 while g1 is high} 820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M2_1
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
N 1580 -30 1580 -220 {lab=rf_sw}
N 1540 0 1540 -90 {lab=g2}
N 1580 30 1580 200 {lab=bb2}
N 1580 0 1620 0 {lab=vss}
N 1620 0 1620 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M2_2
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
N 1720 -30 1720 -220 {lab=rf_sw}
N 1680 0 1680 -90 {lab=g2}
N 1720 30 1720 200 {lab=bb2}
N 1720 0 1760 0 {lab=vss}
N 1760 0 1760 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=M2_3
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
N 1860 -30 1860 -220 {lab=rf_sw}
N 1820 0 1820 -90 {lab=g2}
N 1860 30 1860 200 {lab=bb2}
N 1860 0 1900 0 {lab=vss}
N 1900 0 1900 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M2_4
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
N 2000 -30 2000 -220 {lab=rf_sw}
N 1960 0 1960 -90 {lab=g2}
N 2000 30 2000 200 {lab=bb2}
N 2000 0 2040 0 {lab=vss}
N 2040 0 2040 320 {lab=vss}
N 1480 -90 1960 -90 {lab=g2}
C {ipin.sym} 1480 -90 0 0 {name=p7 lab=g2}
N 1580 200 2080 200 {lab=bb2}
C {iopin.sym} 2080 200 0 0 {name=p8 lab=bb2}
T {path 2: rf_sw to bb2 while g2 is high} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=M3_1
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
N 2300 -30 2300 -220 {lab=rf_sw}
N 2260 0 2260 -90 {lab=g3}
N 2300 30 2300 200 {lab=bb3}
N 2300 0 2340 0 {lab=vss}
N 2340 0 2340 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=M3_2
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
N 2440 -30 2440 -220 {lab=rf_sw}
N 2400 0 2400 -90 {lab=g3}
N 2440 30 2440 200 {lab=bb3}
N 2440 0 2480 0 {lab=vss}
N 2480 0 2480 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=M3_3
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
N 2580 -30 2580 -220 {lab=rf_sw}
N 2540 0 2540 -90 {lab=g3}
N 2580 30 2580 200 {lab=bb3}
N 2580 0 2620 0 {lab=vss}
N 2620 0 2620 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M3_4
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
N 2720 -30 2720 -220 {lab=rf_sw}
N 2680 0 2680 -90 {lab=g3}
N 2720 30 2720 200 {lab=bb3}
N 2720 0 2760 0 {lab=vss}
N 2760 0 2760 320 {lab=vss}
N 2200 -90 2680 -90 {lab=g3}
C {ipin.sym} 2200 -90 0 0 {name=p9 lab=g3}
N 2300 200 2800 200 {lab=bb3}
C {iopin.sym} 2800 200 0 0 {name=p10 lab=bb3}
T {path 3: rf_sw to bb3 while g3 is high} 2260 250 0 0 0.2 0.2 {}
N -100 -220 2880 -220 {lab=rf_sw}
N -100 320 2880 320 {lab=vss}
T {rf_sw on the inner drain strips of each unit, so C_rf stays small; units drawn common-centroid around one rf_sw spine} -100 -330 0 0 0.25 0.25 {}
