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
C {devices/vsource.sym} -600 500 0 0 {name=Vpoint value="0"}
C {devices/lab_pin.sym} -600 470 0 0 {name=l21 lab=point}
C {devices/gnd.sym} -600 530 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} -480 500 0 0 {name=Vstep value="pulse(1 0 \{0.4 * tclk\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} -480 470 0 0 {name=l23 lab=step}
C {devices/gnd.sym} -480 530 0 0 {name=l24 lab=GND}
C {devices/vcvs.sym} -300 500 0 0 {name=Eprep value=0}
C {devices/lab_pin.sym} -300 470 0 0 {name=l25 lab=vd}
C {devices/lab_pin.sym} -300 530 0 0 {name=l26 lab=point}
C {devices/lab_pin.sym} -340 480 0 0 {name=l27 lab=step}
C {devices/gnd.sym} -340 520 0 0 {name=l28 lab=GND}
C {devices/vcvs.sym} -240 300 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} -240 270 0 0 {name=l29 lab=inp}
C {devices/lab_pin.sym} -240 330 0 0 {name=l30 lab=cm}
C {devices/lab_pin.sym} -280 280 0 0 {name=l31 lab=vd}
C {devices/gnd.sym} -280 320 0 0 {name=l32 lab=GND}
C {devices/vcvs.sym} -120 300 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} -120 270 0 0 {name=l33 lab=inn}
C {devices/lab_pin.sym} -120 330 0 0 {name=l34 lab=cm}
C {devices/lab_pin.sym} -160 280 0 0 {name=l35 lab=vd}
C {devices/gnd.sym} -160 320 0 0 {name=l36 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=analysis only_toplevel=false value=".include comparator.spice
.include conditions.spice
.option reltol=1e-5 vntol=1n

.control
* vectors in the const plot outlast each transient, and none may share a node's name
setplot const
let lo = -10m
let hi = 10m
let trip = 0
let first = 0
let skew = 0
let balance = 0
let shift = 0
let tau = 0
let searched = 0
let stepped = 0
let probed = 0
let pair = 0
let vhalf = 0
let dend = 0
let bracket = 0
let trial = 0
let run = 0

* runs around the trip point: input, preparing input, and the first run of each pair with a role
compose delta values 10u (-10u) 1m (-1m) 10u (-10u) 10u (-10u) 100u (-100u) 10u (-10u) 0 0
compose prep values (-10m) 10m (-10m) 10m (-10m) 10m (-10m) 10m (-10m) 10m (-10m) 10m (-10m) 10m
let delays = vector(14)
let ends = vector(14)
let probe = 0
let large = 2
let probe2 = 4
let probe3 = 6

* times from the clock: reads of the first and second cycles, and the measured edge
let first_read = 0.4 * tclk
let second_read = first_read + tclk
let edge = tclk + 75p + tedge / 2
let evaluated = edge + tclk / 2 - tedge
set first_read = $&first_read
set second_read = $&second_read
set edge = $&edge
set evaluated = $&evaluated

* ends of the search range
alter vpoint dc = lo
tran 50p $first_read
let const.vhalf = v(vdd)[0] / 2
let const.dend = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
destroy all
let bracket = dend lt (0 - vhalf)
alter vpoint dc = hi
tran 50p $first_read
let const.dend = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
destroy all
let bracket = bracket and (dend gt vhalf)
print bracket

* trip point by bisection to 0.6 uV, each trial from the operating point
if bracket
  while trial lt 15
    alter vpoint dc = (lo + hi) / 2
    tran 50p $first_read
    let const.dend = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
    destroy all
    if dend gt 0
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
    let trial = trial + 1
  end
  let trip = (lo + hi) / 2
  let trip_fresh_uv = trip * 1e6
  print trip_fresh_uv
end

* steps around the trip point, each after a decision the other way by 10 mV
if bracket
  set vh = $&vhalf
  foreach name probe_p10uv probe_m10uv p1mv m1mv probe2_p10uv probe2_m10uv probe3_p10uv probe3_m10uv p100uv m100uv p10uv m10uv after_low after_high
    if searched or ((run ne probe3) and (run ne probe3 + 1))
      alter vpoint dc = trip + delta[run]
      alter @eprep[gain] = prep[run] - delta[run]
      tran 10p $evaluated
      let dabs = abs(v(outp) - v(outn))
      meas tran trise when v(clk)=$vh rise=2
      let tdec = -1
      let t20 = -1
      let t200 = -1
      meas tran tdec when dabs=$vh rise=1 td=$edge
      meas tran t20 when dabs=20m rise=1 td=$edge
      meas tran t200 when dabs=200m rise=1 td=$edge
      let end_\{$name\} = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
      print end_\{$name\}
      let const.ends[run] = end_\{$name\}
      let const.delays[run] = -1
      if tdec gt 0
        let td_\{$name\} = tdec - trise
        print td_\{$name\}
        let const.delays[run] = td_\{$name\}
      end
      if ((run eq large) or (run eq large + 1)) and (t20 gt 0) and (t200 gt t20)
        let growth_\{$name\} = t200 - t20
        print growth_\{$name\}
      end
      destroy all
    end

    * first probes decided alike: search again in a running clock
    if (run eq probe + 1) and (delays[probe] gt 0) and (delays[probe + 1] gt 0) and (ends[probe] * ends[probe + 1] gt 0)
      let searched = 1
      let lo = trip
      let hi = trip
      if ends[probe] lt 0
        let hi = trip + 10m
      else
        let lo = trip - 10m
      end
      let trial = 0
      alter @eprep[gain] = -10m
      while trial lt 15
        alter vpoint dc = (lo + hi) / 2
        tran 50p $second_read
        let const.dend = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
        destroy all
        if dend gt 0
          let hi = (lo + hi) / 2
        else
          let lo = (lo + hi) / 2
        end
        let trial = trial + 1
      end
      let trip = (lo + hi) / 2
    end

    * balance a probe pair against the 1 mV pair
    let pair = -1
    if (run eq large + 1) and (searched eq 0)
      let pair = probe
    end
    if (run eq probe2 + 1) or ((run eq probe3 + 1) and searched)
      let pair = run - 1
    end
    if pair ge 0
      let probed = (delays[large] gt 0) and (delays[large + 1] gt 0) and (ends[large] gt 0) and (ends[large + 1] lt 0)
      let probed = probed and (delays[pair] gt 0) and (delays[pair + 1] gt 0) and (ends[pair] gt 0) and (ends[pair + 1] lt 0)
      if probed
        let tau = (delays[pair] + delays[pair + 1] - delays[large] - delays[large + 1]) / 2 / ln(100)
      end
      if probed and (tau gt 0)
        let balance = delays[pair] - delays[pair + 1]
        let shift = 10u * tanh(balance / (2 * tau))
        if stepped and ((trip - first) * (skew - balance) gt 0)
          let shift = balance * (trip - first) / (skew - balance)
        end
        let first = trip
        let skew = balance
        let stepped = 1
        if abs(shift) lt 10u
          let trip = trip + shift
        end
      end
    end
    if run eq probe3 + 1
      let trip_uv = trip * 1e6
      print trip_uv
    end
    let run = run + 1
  end
end
.endc"}
