v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=lo_ip dir=in sim_pinnumber=2}
L 7 -120 -100 -100 -100 {}
T {lo_ip} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=lo_in dir=in sim_pinnumber=3}
L 7 -120 -80 -100 -80 {}
T {lo_in} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=lo_qp dir=in sim_pinnumber=4}
L 7 -120 -60 -100 -60 {}
T {lo_qp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lo_qn dir=in sim_pinnumber=5}
L 7 -120 -40 -100 -40 {}
T {lo_qn} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=code3 dir=in sim_pinnumber=6}
L 7 -120 0 -100 0 {}
T {code3} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=code2 dir=in sim_pinnumber=7}
L 7 -120 20 -100 20 {}
T {code2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=code1 dir=in sim_pinnumber=8}
L 7 -120 40 -100 40 {}
T {code1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=code0 dir=in sim_pinnumber=9}
L 7 -120 60 -100 60 {}
T {code0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=iref dir=in sim_pinnumber=10}
L 7 -120 100 -100 100 {}
T {iref} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=rf dir=inout sim_pinnumber=1}
L 7 100 0 120 0 {}
T {rf} 95 -6 0 1 0.2 0.2 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd_lo dir=inout sim_pinnumber=11}
L 7 -40 -140 -40 -120 {}
T {vdd_lo} -55 -115 0 0 0.2 0.2 {}
B 5 37.5 -142.5 42.5 -137.5 {name=vdd_a dir=inout sim_pinnumber=12}
L 7 40 -140 40 -120 {}
T {vdd_a} 25 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=13}
L 7 0 120 0 140 {}
T {vss} -8 103 0 0 0.2 0.2 {}
T {@symname} -95 125 0 0 0.25 0.25 {}
T {@name} -95 -160 0 0 0.25 0.25 {}
T {nampath-twinband, hard IP} -60 -30 0 0 0.2 0.2 {}
