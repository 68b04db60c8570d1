v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rf_sw dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=bb0 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=bb1 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=bb2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=bb3 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=g0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=g1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=g2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=g3 dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {rf_sw} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {g0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {g1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {g2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {g3} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {bb0} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {bb1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {bb2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {bb3} 75 54 0 1 0.2 0.2 {}
L 4 -40 120 -40 140 {}
T {vss} -45 105 0 0 0.2 0.2 {}
