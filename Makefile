# skashunt-delta build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
LEAVES := integrator1 gmc_integrator ff_gm comparator_master comparator_slave \
          clockgen hold_retime dac bias
CELLS := integrator1 gmc_integrator ff_gm comparator clockgen hold_retime dac bias

.PHONY: all cells sequencer test clean

all: cells sequencer

cells: $(CELLS:%=build/cells/%.spice)

# Netlist each xschem leaf as a subcircuit
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	cp $< $@

# The comparator is drawn as one cell, so its netlist carries both stages
build/cells/comparator.spice: build/xschem/comparator_master.spice build/xschem/comparator_slave.spice cells/comparator.spice
	@mkdir -p build/cells
	cat $^ > $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
