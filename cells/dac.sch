v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Outer DAC} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p_dp lab=dp}
C {ipin.sym} -400 -360 0 0 {name=p_dn lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -400 -240 0 0 {name=p_v1p lab=v1p}
C {iopin.sym} -400 -200 0 0 {name=p_v1n lab=v1n}
C {ipin.sym} -400 -160 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -400 -120 0 0 {name=p_vbc lab=vbc}
C {ipin.sym} -400 -80 0 0 {name=p_pd lab=pd}
C {iopin.sym} -400 -40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSRC w=10u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=deg}
T {1.17 kohm, 0.15 V degeneration against flicker noise and gate leakage. Its length sets the burst's Idac near 0.2 V over Rtot at tt with the filter's gate-current drop (63.6 times RREF against 64.5 for the devices)} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MSRC l=1.5u w=193.5u ng=129 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=src}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=deg}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {126 uA at tt in a burst, 129 fingers against the reference diode's 2: the gate current of the filter line lowers it 1.0 to 3.3 percent} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCAS l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=src}
T {cascode in its own well, gate at vss while active} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MCLK l=0.2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l11 sig_type=std_logic lab=steer}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {matched clock pair, bodies at vdd: the body effect keeps them saturated with v1 at 0.25 V at ff, 125 C, 1.08 V} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MDMP l=0.2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MDR l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1480 0 0 0 {name=l19b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=dlev}
C {lab_pin.sym} 1520 0 0 0 {name=l20b sig_type=std_logic lab=vss}
T {replica of a data switch, so the dump path looks like the data path} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MDP l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {decision +1 into v1n. The data pair returns to zero in every cycle, so its channel charge comes back within the same pulse.} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MDN l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 sig_type=std_logic lab=steer}
C {lab_pin.sym} 2080 0 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 30 0 0 {name=l27 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 2120 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 0 0 0 {name=XPDB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2440 0 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {cascode off in power-down} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CKICK model=cap_cmim w=8.24u l=8.24u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 300 330 0 0 {name=l36 sig_type=std_logic lab=vbp}
T {about 0.1 pF: with MBAL, cancels the kick that the source gate gives vbp at wake-up (dac_pulse wake case)} 340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBAL l=1.5u w=151.5u ng=101 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l80 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1180 300 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 270 0 0 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 300 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {gate-leakage balance of MSRC: inverted (source and drain at vdd) while active, off in power-down, so the filter line carries about the same gate current and charge in both states} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CWTOP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CWSTEER model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l39 sig_type=std_logic lab=steer}
C {lab_pin.sym} 900 330 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Dump level} -400 500 0 0 0.3 0.3 {}
T {The dump node must sit at the v1 common mode: a fixed dump level moved the pulse charge by 1.4% over the input common-mode range.} -400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CE model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l41 sig_type=std_logic lab=dlev}
C {lab_pin.sym} 0 730 0 0 {name=l42 sig_type=std_logic lab=vss}
T {4 pF, holds the level to 15 mV through the dump phase} 40 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RT w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 730 0 0 {name=l44 sig_type=std_logic lab=tsrc}
T {7 uA tail from vdd. A mirror from vbp would add gate leakage to its 2.2 Mohm filter.} 340 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l45 sig_type=std_logic lab=tl}
C {lab_pin.sym} 580 700 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 670 0 0 {name=l47 sig_type=std_logic lab=tsrc}
C {lab_pin.sym} 620 700 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {cut in power-down} 640 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 880 700 0 0 {name=l50 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 920 670 0 0 {name=l51 sig_type=std_logic lab=tl}
C {lab_pin.sym} 920 700 0 0 {name=l52 sig_type=std_logic lab=tl}
T {senses the v1 common mode, half each} 940 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l53 sig_type=std_logic lab=g}
C {lab_pin.sym} 1180 700 0 0 {name=l54 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1220 670 0 0 {name=l55 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1220 700 0 0 {name=l56 sig_type=std_logic lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 700 0 0 {name=l58 sig_type=std_logic lab=dlev}
C {lab_pin.sym} 1520 670 0 0 {name=l59 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1520 700 0 0 {name=l60 sig_type=std_logic lab=tl}
T {senses the dump level, split like MP1 and MP2} 1540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 700 0 0 {name=l62 sig_type=std_logic lab=dlev}
C {lab_pin.sym} 1820 670 0 0 {name=l63 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1820 700 0 0 {name=l64 sig_type=std_logic lab=tl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2080 700 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 730 0 0 {name=l67 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2120 700 0 0 {name=l68 sig_type=std_logic lab=vss}
T {mirror load returns to vbc, so the vss pin carries the DAC current only, which dac_pulse reads as Idac} 2140 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l69 sig_type=std_logic lab=g}
C {lab_pin.sym} 2380 700 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2420 730 0 0 {name=l71 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2420 700 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=ME l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l73 sig_type=std_logic lab=dlev}
C {lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 1030 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sinks the mean dump current, up to 70 uA at 50 mV} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l77 sig_type=std_logic lab=g}
C {lab_pin.sym} 300 1030 0 0 {name=l78 sig_type=std_logic lab=dlev}
T {1 pF Miller compensation, settles the level within 150 ns of wake-up} 340 1045 0 0 0.2 0.2 {}
