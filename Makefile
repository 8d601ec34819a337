# skashunt-delta build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
LEAVES := integrator1 gmc_integrator ff_gm comparator_master comparator_slave \
          clockgen hold_retime dac bias
CELLS := integrator1 gmc_integrator ff_gm comparator clockgen hold_retime dac bias

.PHONY: all cells sequencer stimulus run test records clean spectrum overload crossings model-tone

all: cells sequencer stimulus layout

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
	python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install --quiet pytest numpy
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
STIMULI := comparator cmp_offset modulator sine spectrum overload powerdown powerdown_clocked dac
CLOCK_comparator := --cycles 3 --seed 1
CLOCK_cmp_offset := --cycles 202 --seed 2
CLOCK_modulator := --cycles 470 --seed 250
CLOCK_sine := --cycles 605 --seed 251
CLOCK_spectrum := --cycles 4200 --seed 255
CLOCK_overload := --cycles 1100 --seed 256
CLOCK_powerdown := --cycles 60 --seed 252 --stop-after 204e-9
CLOCK_powerdown_clocked := --cycles 80 --seed 254
CLOCK_dac := --cycles 20 --seed 253

# Sequencer replays of the fixed-pin benches, pins as in each deck
REPLAYS := sine spectrum overload
PINS := --pin rst_n=5.025e-9:1 --pin enable=20.025e-9:1
PINS_sine := $(PINS) --burst-len 7
PINS_spectrum := $(PINS) --burst-len 63
PINS_overload := $(PINS) --burst-len 15

stimulus: $(STIMULI:%=build/stimulus/clock_%.inc) $(REPLAYS:%=build/stimulus/sequencer_%.inc)

build/stimulus/clock_%.inc: scripts/clock_pwl.py
	@mkdir -p build/stimulus
	python3 $< $(CLOCK_$*) $@

build/stimulus/sequencer_%.inc: scripts/sequencer_replay.py build/stimulus/clock_%.inc rtl/sequencer.sv \
                                build/sequencer/sg13g2_lgcp_1.v benches/sequencer_cosim.inc
	python3 $< --clock build/stimulus/clock_$*.inc $(PINS_$*) $@

# Design-review records: benches with no row of their own, at every corner
RECORDS := gmc_ac gmc_noise gmc_op ff_op dac_pulse dac_noise sequencer_power
records: all
	signoff sim signoff/skashunt.toml $(RECORDS) --corner tt,slow_cold,fast_hot -j 4 --out build/records

# Comparator layout: Magic draws it from the script, then EXTBlock goes over
# each rppd, since Magic's GDS lacks that layer
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/comparator_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/comparator_magic.gds || { tail -20 build/layout/magic.log; exit 1; }
	python3 layout/extblock.py build/layout/comparator_magic.gds $@

layout-png: doc/comparator_layout.png

doc/comparator_layout.png: build/layout/comparator.gds scripts/layout_png.py
	python3 scripts/layout_png.py $< $@

# Runs too long for CI, each recorded in doc/ with the run that made it
LONG := build/long/skashunt.toml

$(LONG): signoff/skashunt.toml benches/long.toml
	@mkdir -p build/long
	cat $^ > $@

spectrum: all $(LONG)
	signoff sim $(LONG) spectrum --corner tt,slow_cold,fast_hot -j 3 --out build/long/spectrum

overload: all $(LONG)
	signoff sim $(LONG) overload --corner tt,slow_cold,fast_hot -j 3 --out build/long/overload

# Each block's shortest bench at the range crossings, and the whole modulator
# at every crossing
CROSSINGS := ss_cold_lo_bcs,ff_hot_lo_bcs,ff_hot_lo_wcs,ss_hot_lo_wcs,ff_cold_hi_wcs,ss_cold_hi_bcs
CROSSING_BENCHES := comparator cmp_range cmp_offset loop_weights gmc_loop startup gmc_ac gmc_op gmc_noise ff_op \
                    dac_pulse dac_noise dac_pattern noise powerdown_clocked
CROSSING_MODULATOR := $(CROSSINGS)

crossings: all
	python3 scripts/crossings_config.py build/crossings
	signoff sim build/crossings/skashunt.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out build/crossings/blocks
	signoff sim build/crossings/skashunt.toml modulator --corner $(CROSSING_MODULATOR) -j 2 --out build/crossings/modulator

# Loop model with its design values, a -3 dBFS tone over 2^15 cycles
model-tone: build/sequencer/sg13g2_lgcp_1.v
	python3 model/run_tone.py --cycles 32768 --tone-bin 31 --seed 1
