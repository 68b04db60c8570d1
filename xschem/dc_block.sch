v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 1 {name=p1 lab=rf}
C {iopin.sym} 1160 -100 0 0 {name=p2 lab=rf_sw}
C {iopin.sym} 40 200 0 1 {name=p3 lab=vss}
N 240 -100 240 -30 {lab=rf_sw}
N 240 30 240 100 {lab=rf}
N 210 0 160 0 {lab=vss}
N 160 0 160 200 {lab=vss}
N 480 -100 480 -30 {lab=rf_sw}
N 480 30 480 100 {lab=rf}
N 450 0 400 0 {lab=vss}
N 400 0 400 200 {lab=vss}
N 720 -100 720 -30 {lab=rf_sw}
N 720 30 720 100 {lab=rf}
N 690 0 640 0 {lab=vss}
N 640 0 640 200 {lab=vss}
N 960 -100 960 -30 {lab=rf_sw}
N 960 30 960 100 {lab=rf}
N 930 0 880 0 {lab=vss}
N 880 0 880 200 {lab=vss}
N 40 100 240 100 {lab=rf}
N 240 100 480 100 {lab=rf}
N 480 100 720 100 {lab=rf}
N 720 100 960 100 {lab=rf}
N 240 -100 480 -100 {lab=rf_sw}
N 480 -100 720 -100 {lab=rf_sw}
N 720 -100 960 -100 {lab=rf_sw}
N 960 -100 1160 -100 {lab=rf_sw}
N 40 200 160 200 {lab=vss}
N 160 200 400 200 {lab=vss}
N 400 200 640 200 {lab=vss}
N 640 200 880 200 {lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 240 0 0 0 {name=C0
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 480 0 0 0 {name=C1
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 720 0 0 0 {name=C2
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 960 0 0 0 {name=C3
model=cap_rfcmim
lvs_model=rfcmim
w=70.7e-6
l=70.7e-6
wfeed=5.0e-6
spiceprefix=X}
T {C_dc 30 pF: four cap_rfcmim in parallel} 40 -250 0 0 0.3 0.3 {}
T {7.5 pF each: 70.7 um square,
under the 75 um limit} 260 35 0 0 0.2 0.2 {}
T {feed 5 um: 0.12 ohm
in series for the four} 500 35 0 0 0.2 0.2 {}
T {bottom plate (MINUS) on rf: the plate
network sits beside the LNA load,
not on rf_sw} 190 112 0 0 0.2 0.2 {}
T {cap_rfcmim, not cap_cmim: the plate network (0.16 pF, 0.36 mS at tt) is in the model} 40 -205 0 0 0.2 0.2 {}
