# celregen

celregen sizes a clocked comparator, a resistively loaded preamplifier driving the conventional eight-transistor dynamic latch, from the latch's small-signal model Vo = A·Vin·exp(t/τ) with τ = Cout/gm,eff. Its predictions of τ, offset, noise and supply current are to be proved in ngspice 45 on SKY130 and SG13G2, and the SKY130 block is laid out in Magic and signed off after extraction.

## What is proved today

The SKY130 comparator is still a first cut sized by hand calculation (doc/first_cut.rst). A design that the sizer found for SKY130 met every binding row after layout and R/C extraction, but its measured offset was 1.5 to 1.7 times the predicted one, outside the proof band, so it is not the block (Comparator model, Sized SKY130 design). With the loop's gate resistance now in the model, the sizer refuses SKY130 on the first cut's wiring, because τ at ss_hot lands 0.001 % above its 50 ps aim in the nearest design. The SG13G2 comparator is sized by the sizer, before layout. The device tables and the mismatch fit are built for both kits (doc/devices.rst), and the model predicts every corner of the first cut (Comparator model).

| Row | SKY130 | SG13G2 |
|---|---|---|
| tau, td_1mv, current | met at every corner after R/C extraction, on a reduced netlist held within 0.4 % of signoff's full one (Extraction) | sized and predicted (designs/sg13g2), no bench run yet |
| model_tau, model_current | met at every corner after R/C extraction: measured over predicted is 1.03 to 1.06 for τ, with the wiring's gate resistance in the loop, and 1.00 to 1.07 for the current (the CI run at commit 5e5ae86) | no bench run yet |
| offset_sigma, offset_3sigma, supply_step | met after R/C extraction at their corners: sigma 4.26 to 4.40 mV, mean ± 3 sigma within −12.1 and +13.7 mV, shift at most 0.84 mV (Testbenches) | no bench run yet |
| model_offset_sigma | met at tt, ss_hot and ff_cold (1.13 to 1.18) | no bench run yet |
| kickback (stretch) | measured, 7.6 mV at tt against 5 mV | no bench run yet |
| noise, model_noise | no bench yet; a prototype outside the project gave 434 ± 27 uV at tt on the schematic, past the 400 uV limit, where the model predicts 312 uV | no bench yet |
| error_rate | no error-detection loop yet | not a row |
| area | 558.7 um2 (stretch) | no layout yet |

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
| `make tables` | sweeps every device of both kits at every corner into build/tables/KIT/CORNER.csv (`celregen tables --kit KIT`) |
| `make mismatch` | fits Pelgrom's law to 200 pairs at each W and L into build/tables/KIT/mismatch.json (`celregen mismatch --kit KIT`) |
| `celregen size --kit KIT` | searches the grid for the design of least current that meets the limits and writes designs/KIT/comparator.json; on SKY130 it refuses today, with tau binding by 0.001 % (Comparator model) |
| `python3 -m celregen.weights DESIGN WORK` | plants 1 mV at the gates of MP1, M1, M5 and M3 in turn and prints each one's shift of the trip point at tt, the latch weights that the offset model needs |
| `make predictions` | predicts every corner of both designs into build/predictions/KIT.json (`celregen predictions --kit sky130 sg13g2`) |
| `celregen wiring --kit sky130` | writes designs/sky130/wiring.json, the wiring capacitance of each net, from the reduced R/C netlist |
| `make plots` | draws the device figures of doc/devices.rst into doc/figures/ |
| `make layout` | draws build/layout/sky130/comparator.gds in Magic from comparator.json |
| `make extract` | extracts the layout with every resistor (`signoff extract`) and reduces it to the netlist that is signed off, build/layout/sky130/comparator_rc.spice (`python3 -m celregen.reduce`) |
| `python3 -m celregen.rc_compare` | holds the reduced netlist to signoff's full one at tt and ss_hot and writes doc/rc_comparison.csv; run it after every layout change |
| `python3 -m celregen.crossings` | runs the decision bench at the twelve crossings that CI does not run and writes doc/crossings.csv; run it after every layout change |
| `python3 -m celregen.noise [LOG]` | fits a probit to the S-curve that a noise run prints and gives vn_uv with its standard error; the noise bench that will call it is not built yet |
| `make benches` | netlists the xschem testbenches with the SKY130 conditions into build/benches/sky130/ (`celregen benches --kit sky130`) |
| `make test` | builds the tables and the fit if they are missing, then runs the pytest tests |
| `make signoff` | builds everything and runs the sign-off |
