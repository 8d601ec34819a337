v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator master stage} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=v2p}
C {ipin.sym} -300 40 0 0 {name=p2 lab=v2n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -300 120 0 0 {name=p4 lab=sumn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=eldp}
C {ipin.sym} -300 200 0 0 {name=p6 lab=eldn}
C {ipin.sym} -300 240 0 0 {name=p7 lab=clk}
C {ipin.sym} -300 280 0 0 {name=p8 lab=clkb}
C {opin.sym} -300 320 0 0 {name=p9 lab=mp}
C {opin.sym} -300 360 0 0 {name=p10 lab=mn}
C {ipin.sym} -300 400 0 0 {name=p11 lab=pd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=bias}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pd inverter} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pd inverter} 480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MBOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pd: diode gate to vss} 900 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pd: PMOS gates to vdd} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {5 uA unit diode, long L for matching} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 200 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {5 uA into PMOS reference} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 230 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 900 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 230 0 1 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1280 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {5 uA into cascode bias} 1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCB w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {cascode replica at half density} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RCB w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 420 430 0 0 {name=l38 sig_type=std_logic lab=vss}
T {52 k x 5 uA: summing nodes near 0.27 V, headroom for the sinks} 480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MTA w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 430 0 1 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 400 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {20 uA split tail} 900 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MTB w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 400 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 430 0 1 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1280 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {20 uA split tail} 1320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RDEG w=0.5u l=7.6u m=1 b=0 model=rppd body=vdd spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l47 sig_type=std_logic lab=sa}
C {lab_pin.sym} 0 630 0 0 {name=l48 sig_type=std_logic lab=sb}
T {4 k: gm_m about 150 uS, linear range kept} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MIA w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l49 sig_type=std_logic lab=sa}
C {lab_pin.sym} 400 600 0 0 {name=l50 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 440 630 0 1 {name=l51 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 440 600 0 1 {name=l52 sig_type=std_logic lab=sa}
T {v2 pair, body at source for headroom} 480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MIB w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 600 0 0 {name=l54 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 860 630 0 1 {name=l55 sig_type=std_logic lab=sump}
C {lab_pin.sym} 860 600 0 1 {name=l56 sig_type=std_logic lab=sb}
T {v2 pair, body at source for headroom} 900 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MSP w=23.2u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l57 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1240 600 0 0 {name=l58 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1280 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {49 uA: pair 20, ff_gm 20, cascode 9; L 3 for matching} 1320 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSN w=23.2u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 20 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {49 uA: pair 20, ff_gm 20, cascode 9; L 3 for matching} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MCP w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l65 sig_type=std_logic lab=mp}
C {lab_pin.sym} 400 800 0 0 {name=l66 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 440 830 0 1 {name=l67 sig_type=std_logic lab=sump}
C {lab_pin.sym} 440 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {common gate, low summing impedance} 480 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MCN w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l69 sig_type=std_logic lab=mn}
C {lab_pin.sym} 820 800 0 0 {name=l70 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 860 830 0 1 {name=l71 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 860 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {common gate, low summing impedance} 900 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 800 0 0 {name=RLP w=0.5u l=25u m=1 b=0 model=rppd body=vdd spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 830 0 0 {name=l74 sig_type=std_logic lab=mp}
T {13 k: tracking tau near 0.3 ns} 1320 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RLN w=0.5u l=25u m=1 b=0 model=rppd body=vdd spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l76 sig_type=std_logic lab=mn}
T {13 k: tracking tau near 0.3 ns} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=ML1 w=2u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l77 sig_type=std_logic lab=mp}
C {lab_pin.sym} 400 1000 0 0 {name=l78 sig_type=std_logic lab=mn}
C {lab_pin.sym} 440 1030 0 1 {name=l79 sig_type=std_logic lab=lt}
C {lab_pin.sym} 440 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {latch, small: its load slows the recovery of mp and mn} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=ML2 w=2u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l81 sig_type=std_logic lab=mn}
C {lab_pin.sym} 820 1000 0 0 {name=l82 sig_type=std_logic lab=mp}
C {lab_pin.sym} 860 1030 0 1 {name=l83 sig_type=std_logic lab=lt}
C {lab_pin.sym} 860 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {latch, small: its load slows the recovery of mp and mn} 900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MLT w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l85 sig_type=std_logic lab=lt}
C {lab_pin.sym} 1240 1000 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 1030 0 1 {name=l87 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1280 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {latch enable, CLK high} 1320 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MLS w=30u l=1u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=lx}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {75 uA: latched swing above 0.75 V at slow_cold} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=ME1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l93 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 1200 0 0 {name=l94 sig_type=std_logic lab=eldp}
C {lab_pin.sym} 440 1230 0 1 {name=l95 sig_type=std_logic lab=et}
C {lab_pin.sym} 440 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {ELD pair, slave p high sinks sump} 480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=ME2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l97 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 1200 0 0 {name=l98 sig_type=std_logic lab=eldn}
C {lab_pin.sym} 860 1230 0 1 {name=l99 sig_type=std_logic lab=et}
C {lab_pin.sym} 860 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {ELD pair} 900 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MET w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l101 sig_type=std_logic lab=et}
C {lab_pin.sym} 1240 1200 0 0 {name=l102 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1230 0 1 {name=l103 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1280 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {RZ: ELD on while CLK low} 1320 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MES w=0.42u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l105 sig_type=std_logic lab=ex}
C {lab_pin.sym} -20 1400 0 0 {name=l106 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 1430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {I4 about 0.7 uA: trip points near 4.5 mV at v2 once MEQ and MLP clear the previous decision} 60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MP3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1400 0 0 {name=l110 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1430 0 1 {name=l111 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 440 1400 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {5 uA into the sinks' diode} 480 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MBS w=3u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l113 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 820 1400 0 0 {name=l114 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 860 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sink diode at the sinks' length, so they track the tails} 900 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=MSOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l117 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1240 1400 0 0 {name=l118 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 1430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {pd: sink gates to vss} 1320 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l121 sig_type=std_logic lab=sump}
C {lab_pin.sym} -20 1600 0 0 {name=l122 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1630 0 1 {name=l123 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {shorts the summing nodes while CLK is high, so the latch's pull on the low side leaves no differential there} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MLP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1630 0 1 {name=l127 sig_type=std_logic lab=lt}
C {lab_pin.sym} 440 1600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {lt to vdd while CLK is low: the latch pair then lifts the low output instead of holding it} 480 1530 0 0 0.2 0.2 {}
