v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=inout sim_pinnumber=1}
L 7 -80 0 -60 0 {}
T {rf} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rf_sw dir=inout sim_pinnumber=2}
L 7 -80 20 -60 20 {}
T {rf_sw} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout sim_pinnumber=3}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
