* Sequencer co-simulation in Icarus

* Load the compiled RTL from the project root
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]

.subckt sequencer clk rst_n enable burst_len0 burst_len1 burst_len2 burst_len3 burst_len4 burst_len5
+ pd int_reset data_valid vdd vss

* Slice the pins at half supply
* Icarus takes the vector burst_len most significant bit first.
Apins [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(burst_len5 vss) %vd(burst_len4 vss)
+ %vd(burst_len3 vss) %vd(burst_len2 vss) %vd(burst_len1 vss) %vd(burst_len0 vss)]
+ [d_clk d_rst_n d_enable d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] sequencer_slice
.model sequencer_slice adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p

* Run the RTL
Alogic [d_clk d_rst_n d_enable d_len5 d_len4 d_len3 d_len2 d_len1 d_len0]
+ [d_pd d_int_reset d_data_valid] sequencer_rtl

* Drive the outputs through kit buffers
Aout [d_pd d_int_reset d_data_valid] [bridge_pd bridge_int_reset bridge_data_valid] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Repeat the pin gating in kit cells
* The bridges read 0 at the operating point, before Icarus first runs, which
* would start every run from an active operating point. The DAC gate line
* then keeps that wrong start for its 100 us settling time, so the pins'
* gating of the RTL is repeated here, where it holds at the operating point.
Xpins pins_ok rst_n enable vdd vss sg13g2_and2_1
Xpd_gate pd_gated bridge_pd pins_ok vdd vss sg13g2_nand2b_1
Xint_reset_gate int_reset_gated bridge_int_reset pins_ok vdd vss sg13g2_nand2b_1
Xvalid_gate valid_gated bridge_data_valid pins_ok vdd vss sg13g2_and2_1
Xpd pd pd_gated vdd vss sg13g2_buf_2
Xint_reset int_reset int_reset_gated vdd vss sg13g2_buf_2
Xdata_valid data_valid valid_gated vdd vss sg13g2_buf_2

.ends sequencer
