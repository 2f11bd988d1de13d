v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
T {D1} -55 -45 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {D2} -55 -5 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {G1} -55 35 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {G2} 55 -45 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {S} 55 -5 0 1 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VSS} -10 55 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=D2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=G1 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=G2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
