v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -330 100 -290 {lab=VDD}
N 100 -230 100 -190 {lab=GND}
N 240 -600 240 -570 {lab=VDD}
N 240 -510 240 -480 {lab=#net1}
N 240 -420 240 -400 {lab=D1}
N 240 -400 380 -400 {lab=D1}
N 380 -400 380 -380 {lab=D1}
N 320 -300 280 -300 {lab=D1}
N 480 -300 520 -300 {lab=D1}
N 380 -220 380 -180 {lab=GND}
N 420 -220 420 -180 {lab=GND}
N 420 -380 420 -440 {lab=D2}
N 420 -440 560 -440 {lab=D2}
N 560 -440 560 -400 {lab=D2}
N 560 -340 560 -310 {lab=COPY}
N 560 -250 560 -230 {lab=SHIFT}
N 560 -170 560 -140 {lab=GND}
N 490 -220 520 -220 {lab=D1}
N 520 -180 520 -140 {lab=GND}
N 100 -110 100 -80 {lab=GND}
T {NMOS pair ratio at 10 nA} 80 -680 0 0 0.4 0.4 {}
T {D2 is held at V(D1) plus Vshift by Ecopy and read through Vout} 380 -60 0 0 0.25 0.25 {}
C {nmos_pair.sym} 400 -300 0 0 {name=x1}
C {devices/vsource.sym} 100 -260 0 0 {name=Vsup value=\{vdd\}}
C {devices/gnd.sym} 100 -190 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 100 -330 3 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 240 -600 3 0 {name=l3 lab=VDD}
C {devices/isource.sym} 240 -540 0 0 {name=Ibias value=10n}
C {devices/ammeter.sym} 240 -450 0 0 {name=Vdiode savecurrent=false}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l4 lab=D1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=D1}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l6 lab=D1}
C {devices/gnd.sym} 380 -180 0 0 {name=l7 lab=GND}
C {devices/gnd.sym} 420 -180 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l9 lab=D2}
C {devices/ammeter.sym} 560 -370 2 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 560 -325 0 1 {name=l10 lab=COPY}
C {devices/vsource.sym} 560 -280 0 0 {name=Vshift value=0}
C {devices/vcvs.sym} 560 -200 0 0 {name=Ecopy value=1}
C {devices/lab_pin.sym} 490 -220 0 0 {name=l11 lab=D1}
C {devices/gnd.sym} 560 -140 0 0 {name=l12 lab=GND}
C {devices/gnd.sym} 520 -140 0 0 {name=l13 lab=GND}
C {devices/bsource.sym} 100 -140 0 0 {name=Bthermal VAR=V FUNC="8.617333e-5 * (temper + 273.15)"}
C {devices/lab_pin.sym} 100 -170 3 0 {name=l14 lab=THERMAL}
C {devices/gnd.sym} 100 -80 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} 700 -640 0 0 {name=control only_toplevel=true simulator=ngspice value="
.control
* D2 at the diode's voltage
op
let ratio = i(vout) / i(vdiode)
let vgs = v(d1)
print ratio
print vgs

* gm/ID of the diode from a 1 % step of its current
let step_current = i(vdiode)
let step_voltage = vgs
alter ibias dc = 10.1n
op
let gm_id = ln(i(vdiode) / op1.step_current) / (v(d1) - op1.step_voltage)
print gm_id
alter ibias dc = 10n

* D2 0.3 V above D1
alter vshift dc = 0.3
op
let ratio_up = i(vout) / i(vdiode)
print ratio_up

* D2 0.3 V below D1, held at 4 U_T or more so that it stays in saturation
let vds_down = op1.vgs - 0.3
if vds_down < 4 * op1.thermal
  let vds_down = 4 * op1.thermal
end
let offset = vds_down - op1.vgs
alter vshift dc = $&offset
op
let ratio_down = i(vout) / i(vdiode)
let vds_down = op3.vds_down
print ratio_down
print vds_down
.endc
"}
