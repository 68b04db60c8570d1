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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=xp dir=inout sim_pinnumber=1}
L 7 -80 0 -60 0 {}
T {xp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=xn dir=inout sim_pinnumber=2}
L 7 -80 20 -60 20 {}
T {xn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=yp dir=inout sim_pinnumber=3}
L 7 -80 40 -60 40 {}
T {yp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=yn dir=inout sim_pinnumber=4}
L 7 -80 60 -60 60 {}
T {yn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout sim_pinnumber=5}
L 7 -80 80 -60 80 {}
T {vdd} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout sim_pinnumber=6}
L 7 -80 100 -60 100 {}
T {vss} -55 94 0 0 0.2 0.2 {}
T {@symname} -50 125 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
