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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -30 -10 30 -10 {}
L 4 -30 10 30 10 {}
L 4 0 -60 0 -10 {}
L 4 0 10 0 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=TOP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=BOT dir=inout}
T {@symname} -55 25 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {TOP} 5 -55 0 0 0.2 0.2 {}
T {BOT} 5 40 0 0 0.2 0.2 {}
