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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=D1 dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=D2 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -55 -20 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {D1} -25 -55 0 0 0.2 0.2 {}
T {D2} 15 -55 0 0 0.2 0.2 {}
T {G1} -55 -5 0 0 0.2 0.2 {}
T {G2} 55 -5 0 1 0.2 0.2 {}
T {S} -25 40 0 0 0.2 0.2 {}
T {VSS} 10 40 0 0 0.2 0.2 {}
