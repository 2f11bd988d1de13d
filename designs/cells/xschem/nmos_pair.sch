v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 320 -330 320 -380 {lab=D1}
N 480 -330 480 -380 {lab=D2}
N 240 -300 280 -300 {lab=G1}
N 520 -300 560 -300 {lab=G2}
N 320 -270 320 -220 {lab=S}
N 480 -270 480 -220 {lab=S}
N 320 -220 400 -220 {lab=S}
N 400 -220 480 -220 {lab=S}
N 320 -300 360 -300 {lab=VSS}
N 440 -300 480 -300 {lab=VSS}
T {Two units each (mult = 2), body at VSS} 200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 80 -460 0 1 {name=p1 lab=D1}
C {devices/iopin.sym} 80 -430 0 1 {name=p2 lab=D2}
C {devices/ipin.sym} 80 -400 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} 80 -370 0 0 {name=p4 lab=G2}
C {devices/iopin.sym} 80 -340 0 1 {name=p5 lab=S}
C {devices/iopin.sym} 80 -310 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M1
W=4
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 1 {name=M2
W=4
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -380 3 0 {name=l1 lab=D1}
C {devices/lab_pin.sym} 480 -380 3 0 {name=l2 lab=D2}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l3 lab=G1}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l4 lab=G2}
C {devices/lab_pin.sym} 400 -220 1 0 {name=l5 lab=S}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l7 lab=VSS}
