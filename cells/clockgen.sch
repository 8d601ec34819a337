v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p_clk_in lab=clk_in}
C {ipin.sym} -400 -360 0 0 {name=p_pd lab=pd}
C {opin.sym} -400 -320 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -280 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -400 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 0 0 0 {name=XA1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} -60 20 0 0 {name=l1b sig_type=std_logic lab=pd}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=a1}
T {stops both phases in pd, clk low} -60 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 0 0 0 {name=XA2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 240 20 0 0 {name=l3b sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 0 0 0 {name=l4 sig_type=std_logic lab=a2}
T {second NOR puts its slow rise on the other edge, so the high time stays} 240 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 0 0 0 {name=XA3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=a2}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=a3}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 0 0 0 {name=XA4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l7 sig_type=std_logic lab=a3}
C {lab_pin.sym} 940 0 0 0 {name=l8 sig_type=std_logic lab=clk}
T {drives about 100 fF of switch gates and wire} 940 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 0 0 0 {name=XB1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 -20 0 0 {name=l9 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} 1140 20 0 0 {name=l9b sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=b1}
T {same cell and pin as XA1, so both phases see one delay} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1500 0 0 0 {name=XB2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 -20 0 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1440 20 0 0 {name=l11b sig_type=std_logic lab=pd}
C {lab_pin.sym} 1560 0 0 0 {name=l12 sig_type=std_logic lab=b2}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 0 0 0 {name=XB3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 0 0 0 {name=l13 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1840 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 0 0 0 {name=XC1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 0 0 0 {name=l15 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2140 0 0 0 {name=l16 sig_type=std_logic lab=b2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 0 0 0 {name=XC2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l17 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2440 0 0 0 {name=l18 sig_type=std_logic lab=a3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 300 0 0 {name=XC3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 300 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 300 0 0 {name=XC4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 300 0 0 {name=l22 sig_type=std_logic lab=clk}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CWCLK model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CWCLKB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 900 330 0 0 {name=l26 sig_type=std_logic lab=vss}
