.include comparator.spice
.include conditions.spice
.include twins.spice
.param known=0
.param per=100
.param turn={100p + 1n}
.param tlevel={100p + 18 * tclk + 1.6n}
.csparam known={known}
.csparam per={per}
.csparam tlevel={tlevel}
.func hump(x) {u(1 - abs(x)) * (0.5 + 0.5 * cos(pi * x))}
.func lim(x) {min(1, max(0, x))}
.func ramp(x) {0.5 - 0.5 * cos(pi * lim(x))}
.func window(x) {ramp((x - 210) / 20) * ramp((312 - x) / 10)}
.option reltol=1e-4 vntol=1n

.control
* vectors in the const plot outlast each analysis, and none may share a node's name
setplot const
let sar_cycles = 17
let first_bit = 4
let first = 19
let lo = -100m
let hi = 100m
let low_end = 0
let high_end = 0
let bracket = 0
let dout = 0
let cycle = 0
let next = 0
let edge = 75p + tedge / 2
let supply = 0
let temperature = 0
let cdiff = 0
let cxn = 0
let cxp = 0
let total = 0
let guess = 0
let density = 0
let preamp = 0
let taps = 20
let first_tap = 301
let at = 0
let before = 0
let fraction = 0
let amplitude = 0
let tap = 0
let on_xn = vector(20)
let on_pp = vector(20)
let on_lt = vector(20)
let on_outn = vector(20)
let on_outp = vector(20)
let on_clk = vector(20)
let on_vdd = vector(20)
let dens_m1 = vector(20)
let dens_m3 = vector(20)
let dens_m5 = vector(20)
let dens_m7 = vector(20)
let centre = 0
let last = 0
let k = 0
let expected = 0
let short = 0
let ones_0 = 0
let ones_1 = 0
let ones_2 = 0
let ones_3 = 0
let ones_4 = 0
let ones_5 = 0
let ones_6 = 0
let level_0 = 0
let level_1 = 0
let level_2 = 0
let level_3 = 0
let level_4 = 0
let level_5 = 0
let level_6 = 0

* reset point: the capacitance across the outputs and at the sources of M5 and M6, and the preamplifier's noise
op
let const.supply = v(vdd)
let const.temperature = v(kelvin)
alter vpoint ac = 0
alter iacross ac = 1
ac lin 1 1g 1g
let const.cdiff = imag(1 / (v(outp) - v(outn))) / (2 * pi * 1g)
alter iacross ac = 0
alter ixn ac = 1
ac lin 1 1g 1g
let const.cxn = imag(1 / v(x1.xn)) / (2 * pi * 1g)
alter ixn ac = 0
alter ixp ac = 1
ac lin 1 1g 1g
let const.cxp = imag(1 / v(x1.xp)) / (2 * pi * 1g)
alter ixp ac = 0
* a netlist without the nodes leaves only the floor's 1 pS there, and the run must end rather than go on without the charges
if (const.cxn lt 1f) or (const.cxp lt 1f)
  echo Error: no capacitance at x1.xn or x1.xp at the sources of M5 and M6
  quit 1
end
alter vpoint ac = 1
noise v(x1.pn, x1.pp) vpoint dec 10 1meg 100g
let const.total = onoise_total
setplot previous
let const.guess = const.total * inoise_spectrum[0] / onoise_spectrum[0]
* white density at 316 MHz, above the flicker corner and below the preamplifier's pole, at the input and as
* a current across the outputs, through the impedance that such a current sees there
let const.density = inoise_spectrum[25]
let const.preamp = onoise_spectrum[25]
alter vpoint ac = 0
alter ipre ac = 1
ac lin 1 316.2278meg 316.2278meg
let const.preamp = const.preamp / mag(v(x1.pn) - v(x1.pp))
alter ipre ac = 0

* a stop after every decision of the successive approximation
let index = 0
while index lt sar_cycles
  let read = edge + index * tclk + 1.5n
  set read = $&read
  stop when time = $read
  let index = index + 1
end
let finish = tlevel + 7 * per * tclk - 0.1n
set finish = $&finish

* trip point without noise: two settling cycles, both ends of the range, 13 bits. the run stops
* after the last bit, and its last cycle, within a bit of the trip point, gives the latch's biases
save outp outn x1.xn x1.pp x1.lt clk vdd
tran 20p $finish 0 100p
while cycle lt sar_cycles
  let const.dout = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  let const.next = 0
  if cycle eq 1
    let const.next = lo
  end
  if cycle eq 2
    let const.low_end = dout
    let const.next = hi
  end
  if cycle eq 3
    let const.high_end = dout
    let const.bracket = (low_end lt 0) and (high_end gt 0)
    if bracket eq 0
      break
    end
  end
  if cycle ge first_bit
    if dout gt 0
      let const.hi = (lo + hi) / 2
    else
      let const.lo = (lo + hi) / 2
    end
  end
  if cycle ge 3
    let const.next = (lo + hi) / 2
  end
  let const.cycle = cycle + 1
  if cycle lt sar_cycles
    alter vtrip dc = const.next
    resume
  end
end

* node voltages of the last cycle at the device noise taps, 10 ps apart from tick 301, as the reset switch opens
let const.last = edge + (sar_cycles - 1) * tclk
let const.k = 0
while k lt taps
  let const.at = last + (first_tap + k - 300) * 10p
  let const.before = floor(mean(time lt at) * length(time) + 0.5)
  let const.fraction = (at - time[before - 1]) / (time[before] - time[before - 1])
  let const.on_xn[k] = v(x1.xn)[before - 1] + fraction * (v(x1.xn)[before] - v(x1.xn)[before - 1])
  let const.on_pp[k] = v(x1.pp)[before - 1] + fraction * (v(x1.pp)[before] - v(x1.pp)[before - 1])
  let const.on_lt[k] = v(x1.lt)[before - 1] + fraction * (v(x1.lt)[before] - v(x1.lt)[before - 1])
  let const.on_outn[k] = v(outn)[before - 1] + fraction * (v(outn)[before] - v(outn)[before - 1])
  let const.on_outp[k] = v(outp)[before - 1] + fraction * (v(outp)[before] - v(outp)[before - 1])
  let const.on_clk[k] = v(clk)[before - 1] + fraction * (v(clk)[before] - v(clk)[before - 1])
  let const.on_vdd[k] = v(vdd)[before - 1] + fraction * (v(vdd)[before] - v(vdd)[before - 1])
  let const.k = k + 1
end
destroy all
setplot const
delete all

if bracket eq 0
  print bracket
else
  * seven levels of per decisions around the trip point, with the noise on
  let const.centre = (lo + hi) / 2
  let const.expected = guess
  if known eq 0
    * each latch device's channel noise at 1 GHz at every tap, one finger of it at the biases of the last
    * cycle's outn side. a pair injects the difference of its two sides, half the power of each side's noise
    let k = 0
    while k lt taps
      alter vtwin_m1_d dc = const.on_xn[k] - const.on_lt[k]
      alter vtwin_m1_g dc = const.on_pp[k] - const.on_lt[k]
      alter vtwin_m1_b dc = -const.on_lt[k]
      noise v(twin_m1_sense) vtwin_m1_g lin 1 1g 1g
      let const.dens_m1[k] = onoise_spectrum
      alter vtwin_m3_d dc = const.on_outn[k] - const.on_vdd[k]
      alter vtwin_m3_g dc = const.on_outp[k] - const.on_vdd[k]
      noise v(twin_m3_sense) vtwin_m3_g lin 1 1g 1g
      let const.dens_m3[k] = onoise_spectrum
      alter vtwin_m5_d dc = const.on_outn[k] - const.on_xn[k]
      alter vtwin_m5_g dc = const.on_outp[k] - const.on_xn[k]
      alter vtwin_m5_b dc = -const.on_xn[k]
      noise v(twin_m5_sense) vtwin_m5_g lin 1 1g 1g
      let const.dens_m5[k] = onoise_spectrum
      alter vtwin_m7_d dc = const.on_outn[k] - const.on_outp[k]
      alter vtwin_m7_g dc = const.on_clk[k] - const.on_outp[k]
      alter vtwin_m7_b dc = const.on_vdd[k] - const.on_outp[k]
      noise v(twin_m7_sense) vtwin_m7_g lin 1 1g 1g
      let const.dens_m7[k] = onoise_spectrum
      destroy all
      setplot const
      let amplitude = sqrt(fingers_m1 / 40p) * dens_m1[k]
      alterparam level_m1_$&k = $&amplitude
      let amplitude = sqrt(fingers_m3 / 40p) * dens_m3[k]
      alterparam level_m3_$&k = $&amplitude
      let amplitude = sqrt(fingers_m5 / 40p) * dens_m5[k]
      alterparam level_m5_$&k = $&amplitude
      let amplitude = sqrt(fingers_m7 / 20p) * dens_m7[k]
      alterparam level_m7_$&k = $&amplitude
      let k = k + 1
    end
  end

  * the levels take effect on a fresh parse of the circuit, which undoes every alter before it
  reset
  if known gt 0
    let const.expected = known
    alter vksigma dc = const.known
  else
    alter vsigma dc = const.preamp / sqrt(40p)
    alter vcharge dc = sqrt(boltz * const.temperature * const.cdiff)
    alter vchargen dc = sqrt(boltz * const.temperature * const.cxn)
    alter vchargep dc = sqrt(boltz * const.temperature * const.cxp)
  end
  alter vtrip dc = const.centre
  alter vspread dc = const.expected / 2

  * the noisy run starts afresh at the trip point. .noise refuses the KLU solver, so only this run uses it,
  * a quarter faster than the default
  option klu
  save outp outn
  tran 20p $finish 0 100p

  * decisions read 1.5 ns after each edge, on a 20 ps grid
  linearize
  let base = floor((edge + 1.5n) / 20p + 0.5)
  let stride = floor(tclk / 20p + 0.5)
  let d = v(outp) - v(outn)
  let i = vector(length(d))
  let cyc = floor((i - base) / stride)
  let reads = (i - base - stride * cyc) eq 0
  let decided = d gt 0
  let k = 0
  while k lt 7
    let inlevel = reads and (cyc ge first + k * per) and (cyc lt first + (k + 1) * per)
    if mean(inlevel) * length(d) ne per
      let const.short = 1
    end
    let const.ones_$&k = mean(inlevel and decided) * length(d)
    let const.level_$&k = (centre + (k - 3) * expected / 2) * 1e6
    let k = k + 1
  end

  setplot const
  let density_nv = density * 1e9
  let guess_uv = guess * 1e6
  let preamp_pa = preamp * 1e12
  let cdiff_ff = cdiff * 1e15
  let cxn_ff = cxn * 1e15
  let cxp_ff = cxp * 1e15
  let m1_open_pa = sqrt(fingers_m1) * dens_m1[0] * 1e12
  let m3_open_pa = sqrt(fingers_m3) * dens_m3[0] * 1e12
  let m5_open_pa = sqrt(fingers_m5) * dens_m5[0] * 1e12
  let m7_open_pa = sqrt(fingers_m7) * dens_m7[0] * 1e12
  let m1_rms_pa = sqrt(fingers_m1 * mean(dens_m1 * dens_m1)) * 1e12
  let m3_rms_pa = sqrt(fingers_m3 * mean(dens_m3 * dens_m3)) * 1e12
  let m5_rms_pa = sqrt(fingers_m5 * mean(dens_m5 * dens_m5)) * 1e12
  let m7_rms_pa = sqrt(fingers_m7 * mean(dens_m7 * dens_m7)) * 1e12
  let open_xn = on_xn[0]
  let open_pp = on_pp[0]
  let open_lt = on_lt[0]
  let open_outn = on_outn[0]
  let open_outp = on_outp[0]
  let open_clk = on_clk[0]
  let open_vdd = on_vdd[0]
  let centre_uv = centre * 1e6
  let spread_uv = expected / 2 * 1e6
  print bracket per density_nv preamp_pa guess_uv cdiff_ff cxn_ff cxp_ff centre_uv spread_uv
  print m1_open_pa m3_open_pa m5_open_pa m7_open_pa m1_rms_pa m3_rms_pa m5_rms_pa m7_rms_pa
  print open_xn open_pp open_lt open_outn open_outp open_clk open_vdd
  print level_0 level_1 level_2 level_3 level_4 level_5 level_6
  * a level with a read missing leaves the ones out, so that the post script fails
  if short eq 0
    print ones_0 ones_1 ones_2 ones_3 ones_4 ones_5 ones_6
  end
end
.endc
