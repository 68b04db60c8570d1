v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
B 5 37.5 -42.5 42.5 -37.5 {name=vgb dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} 85 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {gate} 75 -6 0 1 0.2 0.2 {}
L 4 40 -40 40 -20 {}
T {vgb} 35 -15 0 1 0.2 0.2 {}
L 4 -40 -40 -40 -20 {}
T {vdd} -45 -15 0 0 0.2 0.2 {}
L 4 -40 60 -40 80 {}
T {vss} -45 45 0 0 0.2 0.2 {}
