v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=v1p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=v1n}
C {opin.sym} -400 80 0 0 {name=p3 lab=sump}
C {opin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 160 0 0 {name=p9 lab=reset}
C {ipin.sym} -400 200 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 240 0 0 {name=p6 lab=bias}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {pd inverter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 uA diode} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pd pull-down} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=m5s}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=m5s}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {stacks M5 off in pd against leakage} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS diode 10 uA} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 280 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pd pull-up} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M8 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 280 0 0 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 250 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {2.5 uA} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R1 w=0.5u l=233u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 900 280 0 0 {name=l38 sig_type=std_logic lab=vss}
T {120k, gate bias near 0.3 V} 930 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l39 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1200 280 0 0 {name=l40 sig_type=std_logic lab=gp}
T {Cac 5.4 pF, 10x the gate load} 1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l41 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1500 280 0 0 {name=l42 sig_type=std_logic lab=gn}
T {Cac 5.4 pF} 1530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R2 w=0.5u l=199u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l43 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 530 0 0 {name=l44 sig_type=std_logic lab=gp}
T {590k, corner near 50 kHz} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=R3 w=0.5u l=199u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l45 sig_type=std_logic lab=vg}
C {lab_pin.sym} 300 530 0 0 {name=l46 sig_type=std_logic lab=gn}
T {590k, corner near 50 kHz} 330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M9 l=2u w=11.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 530 0 0 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 500 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {tail 20 uA into the summing node} 630 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M10 l=2u w=11.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 530 0 0 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 500 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {tail 20 uA into the summing node} 930 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M11 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 500 0 0 {name=l56 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 530 0 0 {name=l57 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1220 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {weak inversion for gm/Id} 1230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M12 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l59 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 500 0 0 {name=l60 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 530 0 0 {name=l61 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1520 500 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {weak inversion for gm/Id} 1530 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R4 w=2u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 780 0 0 {name=l64 sig_type=std_logic lab=s2}
T {230 ohm, light degeneration} 30 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1000 0 0 {name=XH1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 980 0 0 {name=l65 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 1020 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 660 1000 0 0 {name=l67 sig_type=std_logic lab=fastb}
T {fast gate bias only in reset while powered} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M14 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l69 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 920 1030 0 0 {name=l70 sig_type=std_logic lab=fs}
C {lab_pin.sym} 920 1000 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {fast bias switch} 930 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R6 w=4u l=112u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l72 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1200 1030 0 0 {name=l74 sig_type=std_logic lab=vg}
T {7.3k over R5 gives 0.275 vdd, near I R1 at every corner} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R5 w=4u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l76 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1500 1030 0 0 {name=l77 sig_type=std_logic lab=fr}
T {2.8k, 2k seen from vg, Cac settles in about 25 ns} 1530 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1250 0 0 {name=XH2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 1250 0 0 {name=l86 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 640 1250 0 0 {name=l87 sig_type=std_logic lab=fast}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l88 sig_type=std_logic lab=fr}
C {lab_pin.sym} 880 1250 0 0 {name=l89 sig_type=std_logic lab=fast}
C {lab_pin.sym} 920 1280 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1250 0 0 {name=l91 sig_type=std_logic lab=vss}
T {lifts R5 off vg after reset} 930 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l78 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 1250 0 0 {name=l79 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 1280 0 0 {name=l80 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 1250 0 0 {name=l81 sig_type=std_logic lab=vss}
T {ties the gates to vg in reset} 30 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l82 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 1250 0 0 {name=l83 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 1280 0 0 {name=l84 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 1250 0 0 {name=l85 sig_type=std_logic lab=vss}
T {matched to M16, so their charge is common mode} 330 1290 0 0 0.2 0.2 {}
