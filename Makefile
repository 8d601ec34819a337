# skashunt-delta build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
LEAVES := integrator1 gmc_integrator ff_gm comparator_master comparator_slave \
          clockgen hold_retime dac bias
CELLS := integrator1 gmc_integrator ff_gm comparator clockgen hold_retime dac bias

.PHONY: all cells sequencer stimulus run test clean

all: cells sequencer stimulus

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

# Main job: the modulator converting two bursts at the typical corner
run: all
	signoff sim signoff/skashunt.toml modulator --corner tt

test:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

clean:
	rm -rf build

# Bench clocks, each from its own fixed seed
STIMULI := comparator modulator sine powerdown
stimulus: $(STIMULI:%=build/stimulus/clock_%.inc)

build/stimulus/clock_comparator.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< --cycles 3 --seed 1 $@

build/stimulus/clock_modulator.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< --cycles 700 --seed 250 $@

build/stimulus/clock_sine.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< --cycles 605 --seed 251 $@

build/stimulus/clock_powerdown.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< --cycles 60 --seed 252 --stop-after 204e-9 $@
