# celregen

celregen sizes a clocked comparator, a resistively loaded preamplifier driving the conventional eight-transistor dynamic latch, from the latch's small-signal model Vo = A·Vin·exp(t/τ) with τ = Cout/gm,eff. Its predictions of τ, offset, noise and supply current are to be proved in ngspice 45 on SKY130 and SG13G2, and the SKY130 block is laid out in Magic and signed off after extraction.

## What is proved today

The SKY130 comparator is the sizer's design (latch at twice the first cut's fingers with 12 fingers in M5 and M6, a 120 uA tail, input pair at L 0.5 um and gm/ID 18, 6 um loads), laid out in Magic from designs/sky130/comparator.json and judged by signoff after R/C extraction, where every row that has a bench is met except noise at ss_hot, ss_cold and ff_hot, and offset_sigma and supply_step at ss_cold (SIGNOFF OPEN, with those and the error-rate rows pending). Its wiring, written back into designs/sky130/wiring.json, made the sizer choose the same design again while the offset rows ran at three corners. With the offset and noise rows at all five corners the sizer refuses it, because the model predicts 9.0 mV of offset sigma and 657 uV of noise at ss_cold. The offset and noise models follow a transient of the latch run from the device tables, the noise as an impulse-sensitivity integral of each device's density at its bias of the moment (Comparator model). The SG13G2 comparator is sized by the sizer, before layout. The device tables and the mismatch fit are built for both kits (Device tables and mismatch fit).

Each row names the run that its figures come from. A CI run is `taskset -c 0,1 bash .ci/run` in a fresh clone at a path where no clone lay before.

| Row | SKY130 | SG13G2 |
|---|---|---|
| tau, td_1mv, current | met at every corner after R/C extraction: τ 21.3 to 48.2 ps, td_1mv 0.162 to 0.349 ns, 164 to 244 uA (the CI run at commit ff723ca) | sized and predicted (designs/sg13g2); the decision and current benches ran once outside CI on the schematic (Comparator model) |
| model_tau, model_current | met at every corner after R/C extraction: 0.955 to 1.004 for τ and 0.979 to 1.048 for the current (the CI run at commit e52087e against the present predictions, Comparator model, Against the benches) | no sign-off configuration yet |
| offset_sigma, offset_3sigma, supply_step | met at tt, ss_hot, ff_cold and ff_hot: sigma 3.49 to 3.88 mV over 40 samples, mean ± 3 sigma at tt within −12.1 and +10.3 mV, shift at most 0.97 mV; missed at ss_cold, with a sigma of 8.47 mV and 13 of 20 shifts past ±1 mV (the CI run at commit ff723ca, Testbenches, Offset bench) | no bench run yet |
| model_offset_sigma | met at every corner: 1.021 to 1.076 at tt, ss_hot, ff_cold and ff_hot, and 0.939 at ss_cold, where the model predicts 9.02 mV against 8.47 mV measured (the CI run at commit e52087e against the present predictions, Comparator model, Against the benches) | no bench run yet |
| kickback (stretch) | met, 0.82 to 2.07 mV over the corners (the CI run at commit ff723ca) | no bench run yet |
| noise, model_noise | noise missed at ss_hot, ss_cold and ff_hot: 336, 403, 597, 293 and 439 uV after R/C extraction at tt, ss_hot, ss_cold, ff_cold and ff_hot against 400 uV; model_noise met at every corner, 0.91 to 1.17 (`signoff sim signoff/comparator_sky130.toml noise` at the five corners on the block of commit acd2f85, Testbenches, Noise bench) | no bench run yet |
| error_rate | no error-detection loop yet | not a row |
| area (stretch) | met, 1,485 um2 (the CI run at commit ff723ca) | no layout yet |

signoff/pending lists every row that is open, with its reason, and this table follows it as rows are met.

## Set-up on a fresh machine

The machine needs ngspice 45, Magic, Netgen, KLayout, xschem, the SKY130 and IHP SG13G2 kits under $PDK_ROOT (sky130A and ihp-sg13g2), and the sign-off command `signoff`. Python 3.11 and the packages in pyproject.toml (NumPy, SciPy, pandas, Matplotlib and spicelib, which reads ngspice's raw files) are installed by the commands below.

Build the SKY130 comparator's netlist, layout and benches, and run its sign-off:

    bash .ci/run

Run the tests:

    python3 -m pip install -e ".[test]" && make test

`.ci/run` also runs the tests, and ends by printing signoff/pending, the list of rows that are not met or not built yet.

## Sign-off

The project is signed off with `signoff`, which is a tool the project needs and does not ship. `make signoff` runs `signoff run signoff/comparator_sky130.toml` on what has just been built. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `make netlists` | writes comparator.spice, the xschem schematic comparator.sch and symbol comparator.sym in designs/KIT from comparator.json (`celregen write --kit KIT`) |
| `make tables` | sweeps every device of both kits at every corner into build/tables/KIT/CORNER.csv, and runs .noise over a grid of biases into build/tables/KIT/noise_CORNER.csv (`celregen tables --kit KIT`) |
| `make mismatch` | fits Pelgrom's law to 200 pairs at each W and L into build/tables/KIT/mismatch.json (`celregen mismatch --kit KIT`) |
| `celregen size --kit KIT` | searches the grid for the design of least current that meets the limits and writes designs/KIT/comparator.json |
| `python3 -m celregen.impulses NETLIST WORK` | the second noise method at tt, outside CI: charge impulses found by the offset bench's search, each device's density from its own .noise run, and the table of each source's share (about 25 minutes on two cores on the reduced R/C netlist) |
| `python3 -m celregen.weights DESIGN WORK` | plants 1 mV at the gates of MP1, M1, M5 and M3 in turn and prints each one's shift of the trip point at tt, the latch weights that the offset model's latch transient is checked against |
| `make predictions` | predicts every corner of both designs into build/predictions/KIT.json (`celregen predictions --kit sky130 sg13g2`) |
| `celregen wiring --kit sky130` | writes designs/sky130/wiring.json, the wiring capacitance of each net, from the reduced R/C netlist |
| `make plots` | draws the device figures of doc/devices.rst into doc/figures/ |
| `make layout` | draws build/layout/sky130/comparator.gds in Magic from comparator.json |
| `make check-guard-ring` | runs layout/sky130/check_guard_ring.py in KLayout on the GDS, which fails unless every transistor lies inside a closed ring of tap of its own well type; the present layout has no rings, so it fails and is not in CI yet |
| `make extract` | extracts the layout with every resistor (`signoff extract`) and reduces it to the netlist that is signed off, build/layout/sky130/comparator_rc.spice (`python3 -m celregen.reduce`) |
| `python3 -m celregen.rc_compare` | holds the reduced netlist to signoff's full one at tt and ss_hot and writes doc/rc_comparison.csv; run it after every layout change |
| `python3 -m celregen.crossings` | runs the decision bench at the twelve crossings that CI does not run, and the noise bench at the two of lowest predicted preamplifier gain (building those crossings' device tables first), and writes doc/crossings.csv; run it after every layout change |
| `python3 -m celregen.noise [LOG]` | fits a probit to the S-curve that a noise run prints and gives vn_uv with its standard error |
| `python3 benches/sky130/make_noise_sch.py` | writes the noise testbench benches/sky130/noise.sch from its control block benches/sky130/noise_control.spice |
| `make benches` | netlists the xschem testbenches with the SKY130 conditions into build/benches/sky130/ (`celregen benches --kit sky130`) |
| `make test` | builds the tables and the fit if they are missing, then runs the pytest tests |
| `make signoff` | builds everything and runs the sign-off |
