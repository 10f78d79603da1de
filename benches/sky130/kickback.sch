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
C {devices/vsource.sym} -600 -300 0 0 {name=Vvdd value="\{vdd\}"}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l13 lab=vdd}
C {devices/gnd.sym} -600 -270 0 0 {name=l14 lab=GND}
C {devices/isource.sym} -480 -300 0 0 {name=Ibias value="\{ibias\}"}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l16 lab=ibias}
C {devices/vsource.sym} -360 -300 0 0 {name=Vclk value="pulse(0 \{vdd\} 75p \{tedge\} \{tedge\} \{tclk / 2 - tedge\} \{tclk\})"}
C {devices/lab_pin.sym} -360 -330 0 0 {name=l17 lab=clk}
C {devices/gnd.sym} -360 -270 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=Vcm value="\{vcm\}"}
C {devices/lab_pin.sym} -600 270 0 0 {name=l19 lab=cm}
C {devices/gnd.sym} -600 330 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -480 500 0 0 {name=Vd value="pwl(0 0 \{4 * tclk\} 0 \{4 * tclk + tedge\} 5m \{8 * tclk\} 5m \{8 * tclk + tedge\} -5m)"}
C {devices/lab_pin.sym} -480 470 0 0 {name=l21 lab=vd}
C {devices/gnd.sym} -480 530 0 0 {name=l22 lab=GND}
C {devices/vcvs.sym} -240 300 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} -240 270 0 0 {name=l23 lab=sourcep}
C {devices/lab_pin.sym} -240 330 0 0 {name=l24 lab=cm}
C {devices/lab_pin.sym} -280 280 0 0 {name=l25 lab=vd}
C {devices/gnd.sym} -280 320 0 0 {name=l26 lab=GND}
C {devices/vcvs.sym} -120 300 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} -120 270 0 0 {name=l27 lab=sourcen}
C {devices/lab_pin.sym} -120 330 0 0 {name=l28 lab=cm}
C {devices/lab_pin.sym} -160 280 0 0 {name=l29 lab=vd}
C {devices/gnd.sym} -160 320 0 0 {name=l30 lab=GND}
C {devices/res.sym} -240 160 0 0 {name=Rinp value=1k}
C {devices/lab_pin.sym} -240 130 0 0 {name=l31 lab=sourcep}
C {devices/lab_pin.sym} -240 190 0 0 {name=l32 lab=inp}
C {devices/res.sym} -120 160 0 0 {name=Rinn value=1k}
C {devices/lab_pin.sym} -120 130 0 0 {name=l33 lab=sourcen}
C {devices/lab_pin.sym} -120 190 0 0 {name=l34 lab=inn}
C {devices/code_shown.sym} 400 -300 0 0 {name=analysis only_toplevel=false value=".include comparator.spice
.include conditions.spice

.control
* inputs of 0, +5 mV and -5 mV for four cycles each; the last cycle of each is measured
let edge = 75p + tedge / 2
let finish = 12 * tclk + edge
set finish = $&finish
tran 20p $finish
let difference = v(inp) - v(inn)
let kick = 0
* each window ends 50 ps before the next input step, which would otherwise count as a kick
foreach segment 1 2 3
  let begin = edge + (4 * $segment - 1) * tclk
  let end = begin + tclk - 3 * tedge
  set begin = $&begin
  set end = $&end
  meas tran high max difference from=$begin to=$end
  meas tran low min difference from=$begin to=$end
  if high - low gt kick
    let kick = high - low
  end
end
let kick_mv = kick * 1e3
print kick_mv
.endc"}
