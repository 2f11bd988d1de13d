v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -420 200 -290 {lab=TOP}
N 200 -230 200 -190 {lab=GND}
N 200 -420 400 -420 {lab=TOP}
N 400 -420 400 -380 {lab=TOP}
N 400 -220 400 -190 {lab=GND}
T {Capacitance of the 2 by 2 MiM array of 10 um units in a dummy ring} 80 -540 0 0 0.4 0.4 {}
T {Vtop holds TOP at VDD with a 1 V ac signal, BOT is grounded, and the capacitance is read from the current at 1 MHz} 80 -120 0 0 0.25 0.25 {}
C {mim_array_ring.sym} 400 -300 0 0 {name=x1}
C {devices/vsource.sym} 200 -260 0 0 {name=Vtop value="dc \{vdd\} ac 1"}
C {devices/gnd.sym} 200 -190 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 400 -190 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 300 -420 3 0 {name=l3 lab=TOP}
C {devices/code_shown.sym} 700 -480 0 0 {name=control only_toplevel=true simulator=ngspice value="
.control
* Capacitance from the current into TOP at 1 MHz
ac lin 1 1meg 1meg
let cap_ff = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
"}
