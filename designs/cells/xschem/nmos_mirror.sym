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
L 4 -80 -20 -60 -20 {}
T {IN} -55 -25 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {OUT1} -55 15 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {OUT2} 55 -25 0 1 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VSS} -10 35 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=OUT1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT2 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -55 -55 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
