# celregen

celregen sizes a clocked comparator, a resistively loaded preamplifier driving the conventional eight-transistor dynamic latch, from the latch's small-signal model Vo = A·Vin·exp(t/τ) with τ = Cout/gm,eff. Every prediction is proved in ngspice 45 on SKY130, and the SKY130 block is laid out in Magic and signed off after extraction.

The design is described in doc/, starting with doc/first_cut.rst for the present SKY130 sizes.

## Set-up on a fresh machine

The machine needs ngspice 45, Magic, Netgen, KLayout, xschem, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. Python 3.11 and the packages in pyproject.toml are installed by the commands below.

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
| `make layout` | draws build/layout/sky130/comparator.gds in Magic from comparator.json |
| `make benches` | netlists the xschem testbenches into build/benches/sky130/ |
| `make test` | runs the pytest tests |
| `make signoff` | builds everything and runs the sign-off |
