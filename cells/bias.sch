v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p_iref lab=iref}
C {ipin.sym} -400 -360 0 0 {name=p_pd lab=pd}
C {opin.sym} -400 -320 0 0 {name=p_vbp_dac lab=vbp_dac}
C {opin.sym} -400 -280 0 0 {name=p_vbc lab=vbc}
C {opin.sym} -400 -240 0 0 {name=p_bias_gmc lab=bias_gmc}
C {opin.sym} -400 -200 0 0 {name=p_bias_ff lab=bias_ff}
C {opin.sym} -400 -160 0 0 {name=p_bias_cmp lab=bias_cmp}
C {iopin.sym} -400 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5u l=145.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ref_s}
T {75 kohm, 0.15 V degeneration} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MREF l=1.5u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ref_s}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {2 uA reference diode, unit of every mirror} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RDG w=0.5u l=194.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=iref}
T {lowers the diode drain toward the DAC source drain} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RGMC w=0.5u l=28.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=gmc_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MGMC l=1.5u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=gmc_m}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=gmc_s}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {10 uA} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RFF w=0.5u l=58.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l16 sig_type=std_logic lab=ff_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MFF l=1.5u w=7.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 sig_type=std_logic lab=ff_m}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=ff_s}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {5 uA} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RCMP w=0.5u l=58.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l22 sig_type=std_logic lab=cmp_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MCMP l=1.5u w=7.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=cmp_m}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=cmp_s}
C {lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {5 uA} 2440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSGMC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=bias_gmc}
C {lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=gmc_m}
C {lab_pin.sym} 20 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {cut in power-down} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MSFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=bias_ff}
C {lab_pin.sym} 280 300 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 270 0 0 {name=l33 sig_type=std_logic lab=ff_m}
C {lab_pin.sym} 320 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSCMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l35 sig_type=std_logic lab=bias_cmp}
C {lab_pin.sym} 580 300 0 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 270 0 0 {name=l37 sig_type=std_logic lab=cmp_m}
C {lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 300 0 0 {name=XPDB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 300 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 940 300 0 0 {name=l40 sig_type=std_logic lab=pdb}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CKICK model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l41 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1200 330 0 0 {name=l42 sig_type=std_logic lab=iref}
T {cancels the kick that the mirror gates give iref at wake-up} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 300 0 0 {name=XVBC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 300 0 0 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1540 300 0 0 {name=l44 sig_type=std_logic lab=vbc}
T {vbc low while active, at vdd in power-down. An inv_4, because vbc also carries the 7 uA of the DAC level regulator back to vss.} 1540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RF1 w=0.5u l=1070u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l45 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 330 0 0 {name=l46 sig_type=std_logic lab=f1}
T {2.2 Mohm in four pieces, with CF below 2 kHz} 1840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RF2 w=0.5u l=1070u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l47 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2100 330 0 0 {name=l48 sig_type=std_logic lab=f2}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RF3 w=0.5u l=1070u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l49 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2400 330 0 0 {name=l50 sig_type=std_logic lab=f3}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF4 w=0.5u l=1070u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l51 sig_type=std_logic lab=f3}
C {lab_pin.sym} 0 630 0 0 {name=l52 sig_type=std_logic lab=vbp_dac}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CF model=cap_cmim w=170u l=170u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l53 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 300 630 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {43 pF to vdd, never switched} 340 645 0 0 0.2 0.2 {}
