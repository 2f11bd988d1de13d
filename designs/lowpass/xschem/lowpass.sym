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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VSS} -10 35 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -25 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IIN} -75 15 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {OUT} 75 -25 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VC} 75 15 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IIN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VC dir=inout}
T {@symname} -75 40 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {log-domain lowpass} -75 -55 0 0 0.15 0.15 {}
