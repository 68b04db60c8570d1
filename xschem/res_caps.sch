v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=xp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=xn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=yp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=yn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C10
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {C_xg 9 pF unit} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C11
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C12
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=C13
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C20
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {C_xg 9 pF unit} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C21
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1500 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C22
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1760 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=C23
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l15 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2020 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C30
model=cap_cmim
w=87u
l=87u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 230 0 1 {name=l18 sig_type=std_logic lab=xn}
T {C_xf 11.4 pF} 180 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=R1
w=2u
l=18.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 170 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 230 0 1 {name=l20 sig_type=std_logic lab=xn}
T {R_q 2.45k, sets Q} 440 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C40
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l21 sig_type=std_logic lab=yp}
C {lab_pin.sym} 720 230 0 1 {name=l22 sig_type=std_logic lab=yn}
T {C_y 8.4 pF} 700 245 0 0 0.15 0.15 {}
T {C_xg 36 pF from each x node to vss, C_xf and R_q across x, C_y across y} -200 -120 0 0 0.3 0.3 {}
