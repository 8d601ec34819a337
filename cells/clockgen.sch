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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l1b sig_type=std_logic lab=cin}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {first inverter with a pull-up 7% wider than the kit's inv_1, which centers the pulse charge over the corners} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MA1N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l2c sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 150 0 0 {name=l2d sig_type=std_logic lab=cin}
C {lab_pin.sym} 20 180 0 0 {name=l2e sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l2f sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 0 0 0 {name=XA2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=a2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 0 0 0 {name=XA3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=a2}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=a3}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 0 0 0 {name=XA4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l7 sig_type=std_logic lab=a3}
C {lab_pin.sym} 940 0 0 0 {name=l8 sig_type=std_logic lab=clk}
T {drives about 100 fF of switch gates and wire} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1180 0 0 0 {name=l9b sig_type=std_logic lab=cin}
C {lab_pin.sym} 1220 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l10b sig_type=std_logic lab=vdd}
T {same as the first inverter of clk, so both phases see one delay} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MB1N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l10c sig_type=std_logic lab=b1}
C {lab_pin.sym} 1180 150 0 0 {name=l10d sig_type=std_logic lab=cin}
C {lab_pin.sym} 1220 180 0 0 {name=l10e sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l10f sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 0 0 0 {name=XB2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1540 0 0 0 {name=l12 sig_type=std_logic lab=b2}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=XPDB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 40 600 0 0 {name=l28 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l29 sig_type=std_logic lab=cin}
C {lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 630 0 0 {name=l31 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} 320 600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {A transmission gate stops the clock in pd. A gate in the chain in its place changed the duty cycle, and the pulse charge by 0.4 to 3%.} 340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MGP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l33 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} 580 600 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 570 0 0 {name=l35 sig_type=std_logic lab=cin}
C {lab_pin.sym} 620 600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l37 sig_type=std_logic lab=cin}
C {lab_pin.sym} 880 600 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds both phases in pd, clk low} 940 645 0 0 0.2 0.2 {}
