v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 400 -380 400 -330 {lab=TOP}
N 400 -270 400 -220 {lab=BOT}
T {Four 5 um by 5 um cap_mim_m3_1 units in parallel (MF = 4), 2 by 2} 200 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 80 -460 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} 80 -430 0 1 {name=p2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -380 3 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 400 -220 1 0 {name=l2 lab=BOT}
