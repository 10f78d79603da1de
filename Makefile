PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES := decision current

.PHONY: all netlists layout benches test signoff clean

all: netlists layout benches

netlists:
	$(PYTHON) -m celregen write --kit sky130

layout: build/layout/sky130/comparator.gds

build/layout/sky130/comparator.gds: layout/sky130/comparator.tcl designs/sky130/comparator.json
	mkdir -p build/layout/sky130
	cd build/layout/sky130 && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/sky130/comparator.tcl < /dev/null

benches: $(BENCHES:%=build/benches/sky130/%.spice)

build/benches/sky130/%.spice: benches/sky130/%.sch designs/sky130/comparator.sym
	mkdir -p build/benches/sky130
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/benches/sky130 --netlist_filename $*.spice $<

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/comparator_sky130.toml

clean:
	rm -rf build
