PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KITS := sky130 sg13g2

.PHONY: all netlists tables mismatch predictions plots layout extract benches check-guard-ring test signoff clean

all: netlists tables mismatch predictions layout extract benches

netlists:
	$(PYTHON) -m celregen write --kit sky130
	$(PYTHON) -m celregen write --kit sg13g2

# each kit's index and fit are written last, once every run of the kit has ended
tables: $(KITS:%=build/tables/%/index.json)

build/tables/%/index.json: celregen/tables.py celregen/densities.py celregen/ngspice.py celregen/kits.py signoff/comparator_%.limits.toml
	$(PYTHON) -m celregen tables --kit $*

mismatch: $(KITS:%=build/tables/%/mismatch.json)

build/tables/%/mismatch.json: celregen/mismatch.py celregen/ngspice.py celregen/kits.py signoff/comparator_%.limits.toml
	$(PYTHON) -m celregen mismatch --kit $*

predictions: tables mismatch
	$(PYTHON) -m celregen predictions --kit sky130 sg13g2

plots: tables mismatch
	$(PYTHON) -m celregen.plots

layout: build/layout/sky130/comparator.gds

build/layout/sky130/comparator.gds: layout/sky130/comparator.tcl designs/sky130/comparator.json
	mkdir -p build/layout/sky130
	cd build/layout/sky130 && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/sky130/comparator.tcl < /dev/null

# signoff's full R/C extraction, and the project's reduced netlist that the block is signed off on
extract: build/layout/sky130/comparator_rc.spice

build/layout/sky130/comparator_rc.spice: build/layout/sky130/comparator.gds celregen/reduce.py celregen/kits.py
	signoff extract signoff/comparator_sky130.toml comparator -D reduced=
	$(PYTHON) -m celregen.reduce sky130 build/extracted/comparator.spice $@

benches:
	$(PYTHON) -m celregen benches --kit sky130

# not yet part of all or CI, since the present layout has no guard rings
check-guard-ring: build/layout/sky130/comparator.gds
	$(PYTHON_EXE) layout/sky130/check_guard_ring.py build/layout/sky130/comparator.gds

test: tables mismatch extract predictions
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/comparator_sky130.toml

clean:
	rm -rf build
