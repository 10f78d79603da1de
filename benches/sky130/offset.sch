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
C {devices/vsource.sym} -600 -300 0 0 {name=Vvdd value="pulse(\{vdd\} \{vdd - 0.1\} \{75p + tedge / 2 + first_step * tclk - 0.5n\} \{tedge\} \{tedge\} \{2.75n - tedge\} \{tclk\})"}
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
.param first_step=14
.csparam first_step=\{first_step\}
.option reltol=1e-5 vntol=1n

.control
* state lives in the const plot, which the transient's plot falls back to; updates name it
setplot const
let cycles = 22
let first_bit = 2
let last_bit = 13
let last_step_bit = 21
let window = 1.5m
let lo = -100m
let hi = 100m
let low_end = 0
let high_end = 0
let vos = 0
let dout = 0
let lowered = 0
let raised = 0
let cycle = 0
let next = 0
let edge = 75p + tedge / 2

* a stop 1.5 ns after every rising edge, where the decision is read
let index = 0
while index lt cycles
  let read = edge + index * tclk + 1.5n
  set read = $&read
  stop when time = $read
  let index = index + 1
end
let finish = edge + cycles * tclk
set finish = $&finish

* both range ends, which also settle the running clock, then 12 bits and the stepped search
* no bit starts from the operating point, while an end at 100 mV may, since a trial from a DC state
* moves the trip point by about 2 mV at most
alter vd dc = lo
tran 20p $finish
while cycle lt cycles
  let const.dout = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  let const.next = hi
  if cycle eq 0
    let const.low_end = dout
  end
  if cycle eq 1
    let const.high_end = dout
    let bracket = (low_end lt 0) and (high_end gt 0)
    print bracket
    if bracket eq 0
      break
    end
  end
  if (cycle ge first_bit) and (cycle le last_step_bit) and (cycle ne first_step)
    if dout gt 0
      let const.hi = (lo + hi) / 2
      let const.lowered = 1
    else
      let const.lo = (lo + hi) / 2
      let const.raised = 1
    end
  end
  if cycle eq last_bit
    let const.vos = (lo + hi) / 2
    let vos_mv = vos * 1e3
    print vos_mv
    let const.lo = vos - window
    let const.hi = vos + window
    let const.lowered = 0
    let const.raised = 0
  end
  if cycle eq last_step_bit
    * a search that moved one way only ended in its window's outer step, so the edge is printed as a bound
    let vos_shift_bound = 1
    if lowered eq 0
      let vos_shift_mv = window * 1e3
    else
      if raised eq 0
        let vos_shift_mv = -window * 1e3
      else
        let vos_shift_bound = 0
        let vos_shift_mv = ((lo + hi) / 2 - vos) * 1e3
      end
    end
    print vos_shift_mv
    print vos_shift_bound
  end
  if cycle ge 1
    let const.next = (lo + hi) / 2
  end
  let const.cycle = cycle + 1
  if cycle lt cycles
    alter vd dc = next
    resume
  end
end
.endc"}
