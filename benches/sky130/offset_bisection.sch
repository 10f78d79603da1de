v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 100 20 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l7 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l8 lab=GND}
C {devices/capa.sym} 200 70 0 0 {name=C1 value="\{cload\}"}
C {devices/lab_pin.sym} 200 40 0 0 {name=l9 lab=outp}
C {devices/gnd.sym} 200 100 0 0 {name=l10 lab=GND}
C {devices/capa.sym} 280 70 0 0 {name=C2 value="\{cload\}"}
C {devices/lab_pin.sym} 280 40 0 0 {name=l11 lab=outn}
C {devices/gnd.sym} 280 100 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -600 -300 0 0 {name=Vvdd value="pulse(\{vdd\} \{vdd - 0.1\} \{75p + tedge / 2 + step_from * tclk - 0.5n\} \{tedge\} \{tedge\} \{2.75n - tedge\} \{tclk\})"}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l13 lab=vdd}
C {devices/gnd.sym} -600 -270 0 0 {name=l14 lab=GND}
C {devices/isource.sym} -480 -300 0 0 {name=Ibias value="\{ibias\}"}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l16 lab=ibias}
C {devices/vsource.sym} -360 -300 0 0 {name=Vphase value="pulse(0 1 75p \{tedge\} \{tedge\} \{tclk / 2 - tedge\} \{tclk\})"}
C {devices/lab_pin.sym} -360 -330 0 0 {name=l17 lab=phase}
C {devices/gnd.sym} -360 -270 0 0 {name=l18 lab=GND}
C {devices/bsource.sym} -240 -300 0 0 {name=Bclk VAR=V FUNC="v(vdd) * v(phase)" m=1}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l19 lab=clk}
C {devices/gnd.sym} -240 -270 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=Vcm value="\{vcm\}"}
C {devices/lab_pin.sym} -600 270 0 0 {name=l21 lab=cm}
C {devices/gnd.sym} -600 330 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} -480 500 0 0 {name=Vd value="0"}
C {devices/lab_pin.sym} -480 470 0 0 {name=l23 lab=vd}
C {devices/gnd.sym} -480 530 0 0 {name=l24 lab=GND}
C {devices/vcvs.sym} -240 300 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} -240 270 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} -240 330 0 0 {name=l26 lab=cm}
C {devices/lab_pin.sym} -280 280 0 0 {name=l27 lab=vd}
C {devices/gnd.sym} -280 320 0 0 {name=l28 lab=GND}
C {devices/vcvs.sym} -120 300 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} -120 270 0 0 {name=l29 lab=inn}
C {devices/lab_pin.sym} -120 330 0 0 {name=l30 lab=cm}
C {devices/lab_pin.sym} -160 280 0 0 {name=l31 lab=vd}
C {devices/gnd.sym} -160 320 0 0 {name=l32 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=analysis only_toplevel=false value=".include comparator.spice
.include conditions.spice
.param step_from=1000
.option reltol=1e-5 vntol=1n

.control
* one transient of three cycles a trial, read at the third; first without, then with the supply step
setplot const
let edge = 75p + tedge / 2
let read = edge + 2 * tclk + 1.5n
set read = $&read
let found = vector(2)
let pass = 0
while pass lt 2
  if pass eq 1
    alterparam step_from = 0
    reset
  end
  let lo = -100m
  let hi = 100m
  let trial = 0
  while trial lt 18
    let middle = (lo + hi) / 2
    alter vd dc = middle
    tran 20p $read
    let dout = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
    if dout gt 0
      let const.hi = middle
    else
      let const.lo = middle
    end
    destroy all
    let trial = trial + 1
  end
  let found[pass] = (lo + hi) / 2
  let pass = pass + 1
end
let bisected_mv = found[0] * 1e3
let bisected_shift_mv = (found[1] - found[0]) * 1e3
print bisected_mv bisected_shift_mv
.endc"}
