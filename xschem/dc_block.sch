v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=rf}
C {iopin.sym} -200 40 0 0 {name=p2 lab=rf_sw}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=rf}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=rf_sw}
T {7.5 pF unit} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=rf}
C {lab_pin.sym} 460 30 0 1 {name=l4 sig_type=std_logic lab=rf_sw}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=rf}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=rf_sw}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=C3
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l7 sig_type=std_logic lab=rf}
C {lab_pin.sym} 980 30 0 1 {name=l8 sig_type=std_logic lab=rf_sw}
T {C_dc 30 pF} -200 -120 0 0 0.3 0.3 {}
