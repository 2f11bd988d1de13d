v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -330 100 -290 {lab=VDD}
N 100 -230 100 -190 {lab=GND}
N 400 -420 400 -380 {lab=VDD}
N 240 -300 320 -300 {lab=IN}
N 240 -300 240 -260 {lab=IN}
N 240 -200 240 -170 {lab=#net1}
N 240 -110 240 -80 {lab=GND}
N 480 -300 560 -300 {lab=OUT}
N 560 -300 560 -260 {lab=OUT}
N 560 -200 560 -170 {lab=COPY}
N 560 -110 560 -90 {lab=SHIFT}
N 560 -30 560 0 {lab=GND}
N 490 -80 520 -80 {lab=IN}
N 520 -40 520 0 {lab=GND}
N 100 -20 100 0 {lab=GND}
T {PMOS mirror ratio at 10 nA} 80 -520 0 0 0.4 0.4 {}
T {OUT is held at V(IN) plus Vshift by Ecopy and read through Vout} 620 -20 0 0 0.25 0.25 {}
C {pmos_mirror.sym} 400 -300 0 0 {name=x1}
C {devices/vsource.sym} 100 -260 0 0 {name=Vsup value=\{vdd\}}
C {devices/gnd.sym} 100 -190 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 100 -330 3 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 400 -420 3 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l4 lab=IN}
C {devices/ammeter.sym} 240 -230 0 0 {name=Vdiode savecurrent=false}
C {devices/isource.sym} 240 -140 0 0 {name=Ibias value=10n}
C {devices/gnd.sym} 240 -80 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l6 lab=OUT}
C {devices/ammeter.sym} 560 -230 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 560 -185 0 1 {name=l7 lab=COPY}
C {devices/vsource.sym} 560 -140 0 0 {name=Vshift value=0}
C {devices/vcvs.sym} 560 -60 0 0 {name=Ecopy value=1}
C {devices/lab_pin.sym} 490 -80 0 0 {name=l8 lab=IN}
C {devices/gnd.sym} 560 0 0 0 {name=l9 lab=GND}
C {devices/gnd.sym} 520 0 0 0 {name=l10 lab=GND}
C {devices/bsource.sym} 100 -50 0 0 {name=Bthermal VAR=V FUNC="8.617333e-5 * (temper + 273.15)"}
C {devices/lab_pin.sym} 100 -80 3 0 {name=l11 lab=THERMAL}
C {devices/gnd.sym} 100 0 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} 700 -480 0 0 {name=control only_toplevel=true simulator=ngspice value="
.control
* OUT at the diode's voltage
op
let ratio = i(vout) / i(vdiode)
let vin = v(vdd) - v(in)
print ratio
print vin

* gm/ID of the diode from a 1 % step of its current
let step_current = i(vdiode)
let step_voltage = vin
alter ibias dc = 10.1n
op
let gm_id = ln(i(vdiode) / op1.step_current) / (v(vdd) - v(in) - op1.step_voltage)
print gm_id
alter ibias dc = 10n

* OUT 0.3 V further from VDD than IN
alter vshift dc = -0.3
op
let ratio_up = i(vout) / i(vdiode)
print ratio_up

* OUT 0.3 V nearer VDD than IN, held at 4 U_T or more below it so that it stays in saturation
let vsd_down = op1.vin - 0.3
if vsd_down < 4 * op1.thermal
  let vsd_down = 4 * op1.thermal
end
let offset = op1.vin - vsd_down
alter vshift dc = $&offset
op
let ratio_down = i(vout) / i(vdiode)
let vsd_down = op3.vsd_down
print ratio_down
print vsd_down
.endc
"}
