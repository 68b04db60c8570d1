v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=rf}
C {iopin.sym} 800 -80 0 0 {name=p2 lab=rf_sw}
C {iopin.sym} -200 120 0 1 {name=p3 lab=vss}
N -200 -80 -100 -80 {lab=rf}
N -100 -80 -100 80 {lab=rf}
N -100 80 600 80 {lab=rf}
N 700 -80 800 -80 {lab=rf_sw}
N 0 -80 700 -80 {lab=rf_sw}
N -200 120 700 120 {lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 0 0 0 0 {name=C0
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
N 0 -80 0 -30 {lab=rf_sw}
N 0 30 0 80 {lab=rf}
N -30 0 -50 0 {lab=vss}
N -50 0 -50 120 {lab=vss}
T {7.5 pF, 70.7 um square, under the 75 um limit} 15 35 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=C1
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
N 200 -80 200 -30 {lab=rf_sw}
N 200 30 200 80 {lab=rf}
N 170 0 150 0 {lab=vss}
N 150 0 150 120 {lab=vss}
T {7.5 pF, 70.7 um square, under the 75 um limit} 215 35 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_rfcmim.sym} 400 0 0 0 {name=C2
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
N 400 -80 400 -30 {lab=rf_sw}
N 400 30 400 80 {lab=rf}
N 370 0 350 0 {lab=vss}
N 350 0 350 120 {lab=vss}
T {7.5 pF, 70.7 um square, under the 75 um limit} 415 35 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_rfcmim.sym} 600 0 0 0 {name=C3
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
N 600 -80 600 -30 {lab=rf_sw}
N 600 30 600 80 {lab=rf}
N 570 0 550 0 {lab=vss}
N 550 0 550 120 {lab=vss}
T {7.5 pF, 70.7 um square, under the 75 um limit} 615 35 0 0 0.12 0.12 {}
T {C_dc 30 pF, four cap_rfcmim in parallel} -200 -180 0 0 0.3 0.3 {}
T {bottom plate (MINUS) on rf, so the plate network sits beside the LNA load, not on rf_sw} -200 160 0 0 0.2 0.2 {}
T {feed 5 um: 0.12 ohm in series for the four} -200 190 0 0 0.2 0.2 {}
