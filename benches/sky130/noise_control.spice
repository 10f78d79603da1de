.include comparator.spice
.include conditions.spice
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
let vmeta = 0
let dmeta = 0
let dmid = 0
let dhigh = 0
let centre = 0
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
* white density at 316 MHz, above the flicker corner and below the preamplifier's pole
let const.density = inoise_spectrum[25]

* latch devices with the clock high, at the metastable point with the outputs' difference held
* and with both outputs pinned at 0.75 and 0.9 of the supply, at 1 GHz
alter vhigh dc = const.supply
alter vpoint ac = 0
alter iacross ac = 1
alter vhold dc = 100m
op
let const.vmeta = (v(outp) + v(outn)) / 2
noise v(outp, outn) iacross dec 10 1meg 100g
setplot previous
let const.dmeta = inoise_spectrum[30]
alter vhold dc = 0
alter vpin dc = 1
alter vpinlevel dc = 0.75 * const.supply
noise v(outp, outn) iacross dec 10 1meg 100g
setplot previous
let const.dmid = inoise_spectrum[30]
alter vpinlevel dc = 0.9 * const.supply
noise v(outp, outn) iacross dec 10 1meg 100g
setplot previous
let const.dhigh = inoise_spectrum[30]
alter vpin dc = 0
alter vhigh dc = 0
alter iacross ac = 0
destroy all
setplot const

* .noise refuses the KLU solver, so only the transient uses it, a quarter faster than the default
option klu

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

* trip point without noise: two settling cycles, both ends of the range, 13 bits
save outp outn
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

if bracket eq 0
  print bracket
else
  * seven levels of per decisions around the trip point, with the noise on
  let const.centre = (lo + hi) / 2
  let const.expected = guess
  if known gt 0
    let const.expected = known
    alter vksigma dc = const.known
  else
    alter vsigma dc = const.density / sqrt(40p)
    alter vlmeta dc = const.dmeta / sqrt(20p)
    alter vlmid dc = const.dmid / sqrt(20p)
    alter vlhigh dc = const.dhigh / sqrt(20p)
    alter vcmeta dc = const.vmeta
    alter vcharge dc = sqrt(boltz * const.temperature * const.cdiff)
    alter vchargen dc = sqrt(boltz * const.temperature * const.cxn)
    alter vchargep dc = sqrt(boltz * const.temperature * const.cxp)
  end
  alter vtrip dc = const.centre
  alter vspread dc = const.expected / 2
  resume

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
  let cdiff_ff = cdiff * 1e15
  let cxn_ff = cxn * 1e15
  let cxp_ff = cxp * 1e15
  let latch_meta_pa = dmeta * 1e12
  let latch_mid_pa = dmid * 1e12
  let latch_high_pa = dhigh * 1e12
  let centre_uv = centre * 1e6
  let spread_uv = expected / 2 * 1e6
  print bracket per density_nv guess_uv cdiff_ff cxn_ff cxp_ff latch_meta_pa latch_mid_pa latch_high_pa centre_uv spread_uv
  print level_0 level_1 level_2 level_3 level_4 level_5 level_6
  * a level with a read missing leaves the ones out, so that the post script fails
  if short eq 0
    print ones_0 ones_1 ones_2 ones_3 ones_4 ones_5 ones_6
  end
end
.endc
