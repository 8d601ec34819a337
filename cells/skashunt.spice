* skashunt-delta modulator

.subckt skashunt inp inn clk rst_n enable burst_len0 burst_len1 burst_len2
+ burst_len3 burst_len4 burst_len5 iref dout data_valid vdd vss

* Sequencer and bias
xseq clk rst_n enable burst_len0 burst_len1 burst_len2 burst_len3 burst_len4
+ burst_len5 pd int_reset data_valid vdd vss sequencer
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd vss bias

* Matched clock phases for the comparator, the hold latch and the DAC
xclock clk pd clk_a clkb_a vdd vss clockgen

* Loop filter
xint1 inp inn v1p v1n int_reset vss integrator1
xgmc v1p v1n v2p v2n int_reset pd bias_gmc vdd vss gmc_integrator
xff v1p v1n sump sumn int_reset pd bias_ff vdd vss ff_gm

* Quantizer, hold latch and outer DAC
xcmp v2p v2n sump sumn clk_a clkb_a mp mn sp sn pd bias_cmp vdd vss comparator
xhold sp sn clk_a clkb_a dp dn dout vdd vss hold_retime
xdac dp dn clk_a clkb_a v1p v1n vbp_dac vbc pd vdd vss dac

* Wire loads of the long top-level nets
xwv1p v1p vss cparasitic C=20f
xwv1n v1n vss cparasitic C=20f
xwv2p v2p vss cparasitic C=5f
xwv2n v2n vss cparasitic C=5f
xwclk clk_a vss cparasitic C=15f
xwclkb clkb_a vss cparasitic C=15f
xwdp dp vss cparasitic C=10f
xwdn dn vss cparasitic C=10f
xwvbp vbp_dac vss cparasitic C=20f
xwpd pd vss cparasitic C=30f
.ends skashunt
