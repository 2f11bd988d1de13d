v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 280 -330 280 -380 {lab=VDD}
N 520 -330 520 -380 {lab=VDD}
N 280 -380 400 -380 {lab=VDD}
N 400 -380 520 -380 {lab=VDD}
N 240 -300 280 -300 {lab=VDD}
N 520 -300 560 -300 {lab=VDD}
N 320 -300 400 -300 {lab=IN}
N 400 -300 480 -300 {lab=IN}
N 280 -270 280 -230 {lab=IN}
N 280 -230 400 -230 {lab=IN}
N 400 -230 400 -300 {lab=IN}
N 520 -270 520 -220 {lab=OUT}
T {Two units each (mult = 2), body at VDD} 200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 80 -460 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 80 -430 0 1 {name=p2 lab=OUT}
C {devices/iopin.sym} 80 -400 0 1 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 1 {name=M1
W=4
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M2
W=4
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -380 3 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l4 lab=IN}
C {devices/lab_pin.sym} 520 -220 1 0 {name=l5 lab=OUT}
