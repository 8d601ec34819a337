# Sequencer synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/sequencer
file mkdir $out_dir

# Read the kit cells as black boxes, then the RTL
puts "synthesising rtl/sequencer.sv to sg13g2_stdcell"
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer

# Keep the phase encoding so the outputs come straight from flops
yosys synth -top sequencer -flatten -nofsm

# Map to the kit
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Report and write
puts "writing $out_dir/sequencer_syn.v"
yosys tee -o $out_dir/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out_dir/sequencer_syn.v
yosys write_json $out_dir/sequencer_syn.json
