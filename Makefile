# skashunt-delta build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
LEAVES := integrator1 gmc_integrator ff_gm comparator_master comparator_slave \
          clockgen hold_retime dac bias
CELLS := integrator1 gmc_integrator ff_gm comparator clockgen hold_retime dac bias

.PHONY: all cells sequencer stimulus run test records clean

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

# Sequencer: synthesis to the kit's cells, transistor netlist and d_cosim build
SEQUENCER_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_PORTS := clk rst_n enable burst_len0 burst_len1 burst_len2 burst_len3 burst_len4 burst_len5 pd int_reset data_valid

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.inc

build/sequencer/sequencer_syn.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer_syn.json scripts/spice_from_netlist.py
	python3 scripts/spice_from_netlist.py $< $(SEQUENCER_KIT)/spice/sg13g2_stdcell.spice $@ --ports "$(SEQUENCER_PORTS)"

# Icarus cannot read the kit's whole cell library, so only the clock gate and
# its latch primitive are taken out of it
build/sequencer/sg13g2_lgcp_1.v: $(SEQUENCER_KIT)/verilog/sg13g2_stdcell.v $(SEQUENCER_KIT)/verilog/sg13g2_udp.v
	@mkdir -p build/sequencer
	{ echo '`timescale 1ns / 10ps'; \
	  awk '/^primitive ihp_latch /,/^endprimitive/' $(SEQUENCER_KIT)/verilog/sg13g2_udp.v; \
	  awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $<; } > $@

build/sequencer/sequencer.vvp: rtl/sequencer.sv build/sequencer/sg13g2_lgcp_1.v
	iverilog -g2012 -s sequencer -o $@ $^

build/sequencer/sequencer_cosim.inc: benches/sequencer_cosim.inc build/sequencer/sequencer.vvp
	sed 's#\$$ROOT#$(CURDIR)#g' $< > $@

# Bench clocks, each from its own fixed seed
STIMULI := comparator modulator sine powerdown dac
CLOCK_comparator := --cycles 3 --seed 1
CLOCK_modulator := --cycles 700 --seed 250
CLOCK_sine := --cycles 605 --seed 251
CLOCK_powerdown := --cycles 60 --seed 252 --stop-after 204e-9
CLOCK_dac := --cycles 20 --seed 253

stimulus: $(STIMULI:%=build/stimulus/clock_%.inc)

build/stimulus/clock_%.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< $(CLOCK_$*) $@

# Design-review records: benches with no row of their own, at every corner
RECORDS := gmc_ac gmc_noise gmc_op ff_op dac_pulse dac_noise sequencer_power
records: all
	signoff sim signoff/skashunt.toml $(RECORDS) --corner tt,slow_cold,fast_hot -j 4 --out build/records
