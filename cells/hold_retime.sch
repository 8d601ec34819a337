v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold latch and retimer} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p_sp lab=sp}
C {ipin.sym} -400 -360 0 0 {name=p_sn lab=sn}
C {ipin.sym} -400 -320 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p_clkb lab=clkb}
C {opin.sym} -400 -240 0 0 {name=p_dp lab=dp}
C {opin.sym} -400 -200 0 0 {name=p_dn lab=dn}
C {opin.sym} -400 -160 0 0 {name=p_dout lab=dout}
C {iopin.sym} -400 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XGATE VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=gate_n}
T {opens the latches one gate delay after the clock switches hand over} 40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 300 0 0 0 {name=XHP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 0 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 210 -20 0 0 {name=l4 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 210 20 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -20 0 0 {name=l6 sig_type=std_logic lab=qp}
T {one latch per side for matched edges} 340 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 0 0 0 {name=XHN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 0 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 510 -20 0 0 {name=l8 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 510 20 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -20 0 0 {name=l10 sig_type=std_logic lab=qn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=XRT VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 -20 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 810 0 0 0 {name=l12 sig_type=std_logic lab=dp}
C {lab_pin.sym} 810 20 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -20 0 0 {name=l14 sig_type=std_logic lab=dout}
C {lab_pin.sym} 990 0 0 0 {name=l15 sig_type=std_logic lab=dout_n}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 300 0 0 {name=XDLY VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 300 0 0 {name=l17 sig_type=std_logic lab=clkd}
T {ends the blank about 0.6 ns (tt) after the clock falls, once the slave has decided} 40 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 300 0 0 {name=XBLK VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 280 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 240 320 0 0 {name=l19 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 360 300 0 0 {name=l20 sig_type=std_logic lab=blank}
T {blank starts as the current is dumped, before the latch outputs can change} 240 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 600 300 0 0 {name=XDP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 280 0 0 {name=l21 sig_type=std_logic lab=blank}
C {lab_pin.sym} 540 320 0 0 {name=l22 sig_type=std_logic lab=qp}
C {lab_pin.sym} 660 300 0 0 {name=l23 sig_type=std_logic lab=dp}
T {both data switches off in every blank, so each pulse starts from one state} 540 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 900 300 0 0 {name=XDN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 280 0 0 {name=l24 sig_type=std_logic lab=blank}
C {lab_pin.sym} 840 320 0 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 960 300 0 0 {name=l26 sig_type=std_logic lab=dn}
