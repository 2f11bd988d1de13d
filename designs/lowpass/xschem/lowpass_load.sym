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
L 4 -60 -40 -20 -40 {}
L 4 -20 -40 -20 40 {}
L 4 -20 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {IN} -55 -5 0 0 0.2 0.2 {}
L 4 -20 -60 0 -60 {}
T {VDD} -25 -65 0 1 0.2 0.2 {}
L 4 -20 60 0 60 {}
T {VSS} -25 55 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -55 20 0 0 0.25 0.25 {}
T {@name} -15 -60 0 0 0.2 0.2 {}
T {next-section input} -55 -35 0 0 0.15 0.15 {}
