# Sequencer constraints

current_design sequencer

# Clock of 250 MHz
set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net delay by 5%
# Early arrivals are scaled by 0.95 and late ones by 1.05, on clock and data
# paths alike, so both the flow's repair and the slack report see the margin.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the pins
set inputs [get_ports {rst_n enable burst_len[*]}]
set outputs [get_ports {pd int_reset data_valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 $outputs

# Bound the inputs to a quarter period
set_input_delay -clock clk -max [expr {0.25 * $period}] $inputs

# rst_n and enable are asynchronous: they clear the synchroniser at once and
# are released through the clock gate's latch and two flops, so they keep the
# setup bound above and get no hold or removal check.
set_false_path -hold -from [get_ports {rst_n enable}]

# burst_len is held still from enable until its first read, eight CLK edges
# after data_valid rises, so it never moves near a counter edge and gets no
# hold check.
set_false_path -hold -from [get_ports {burst_len[*]}]

# Leave three quarters of the period to the outputs
# pd, int_reset and data_valid drive the bias, the integrator reset switches
# and the output stage, which are given the last quarter of the period.
set_output_delay -clock clk -max [expr {0.25 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
