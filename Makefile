PYTHON ?= python3
XSCHEM ?= xschem
CELLS := rx div8 coarse fine drv tree pd

.PHONY: all netlists rtl loop test signoff clean
all: netlists rtl

netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym cells/devices/*.sym) itadel/netlist.py
	@mkdir -p build/xschem build/cells
	$(XSCHEM) --rcfile cells/xschemrc --tcl "set undo_type memory" -n -s -q -x -o build/xschem -N $*.spice $<
	$(PYTHON) -m itadel.netlist build/xschem/$*.spice --source $< > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf build

build/spice/%.spice: spice/%.spice itadel/netlist.py
	@mkdir -p build/spice
	$(PYTHON) -m itadel.netlist $< --source $< > $@.tmp
	mv $@.tmp $@

netlists: build/spice/core.spice
