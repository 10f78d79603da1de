# celregen

celregen sizes a clocked comparator, a resistively loaded preamplifier driving the conventional eight-transistor dynamic latch, from the latch's small-signal model Vo = A·Vin·exp(t/τ) with τ = Cout/gm,eff. The predictions are to be proved in ngspice 45 on SKY130 and SG13G2, and the SKY130 block is laid out in Magic and signed off after extraction.

Today the SKY130 comparator is a first cut sized by hand calculation (doc/first_cut.rst). Its τ, decision time and supply current are measured after a C-only extraction and meet their rows. The device tables and the mismatch fit that the sizer will stand on are built for both kits (doc/devices.rst). The sizer and its predictions do not exist yet, so no model row is proved, and the offset, noise and error-rate benches are still to come. signoff/pending lists everything that is open.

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
| `make netlists` | writes designs/sky130/comparator.spice and comparator.sym from comparator.json (`celregen write --kit sky130`) |
| `make tables` | sweeps every device of both kits at every corner into build/tables/KIT/CORNER.csv (`celregen tables --kit KIT`) |
| `make mismatch` | fits Pelgrom's law to 200 pairs at each W and L into build/tables/KIT/mismatch.json (`celregen mismatch --kit KIT`) |
| `make plots` | draws the device figures of doc/devices.rst into doc/figures/ |
| `make layout` | draws build/layout/sky130/comparator.gds in Magic from comparator.json |
| `make benches` | netlists the xschem testbenches into build/benches/sky130/ |
| `make test` | builds the tables and the fit if they are missing, then runs the pytest tests |
| `make signoff` | builds everything and runs the sign-off |
