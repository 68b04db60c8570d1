v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lo_ip dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=lo_in dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=lo_qp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=lo_qn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=p0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=p2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=p3 dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {lo_ip} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {lo_in} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {lo_qp} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {lo_qn} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {vdd} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {p0} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {p1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {p2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {p3} 75 54 0 1 0.2 0.2 {}
L 4 -40 120 -40 140 {}
T {vss} -45 105 0 0 0.2 0.2 {}
