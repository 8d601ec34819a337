v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=v1p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=v1n}
C {opin.sym} -400 80 0 0 {name=p3 lab=v2p}
C {opin.sym} -400 120 0 0 {name=p4 lab=v2n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=reset}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 240 0 0 {name=p7 lab=bias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=1.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA diode, L 1.5u as the sinks} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pd pull-down} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7 model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=bias}
T {pdb rise kicks the larger sink gates up} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=1.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=m5d}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=m5s}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {20 uA, sets vbp, L 1.5u as M3} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M65 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l23 sig_type=std_logic lab=m5s}
C {lab_pin.sym} -20 250 0 0 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 280 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {stacks M5 off in pd against leakage} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 280 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 250 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {20 uA diode, L 1u keeps vbp fast} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l32 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 280 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 250 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {pd pull-up} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C6 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 280 0 0 {name=l36 sig_type=std_logic lab=vbp}
T {pd fall kicks vbp most of the way down} 930 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 280 0 0 {name=l39 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1220 250 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cuts the divider} 1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 250 0 0 {name=R1 w=0.5u l=102.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l41 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1500 280 0 0 {name=l42 sig_type=std_logic lab=vref}
T {v2 CM divider} 1530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R5 w=0.5u l=59.95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 530 0 0 {name=l44 sig_type=std_logic lab=vss}
T {v2 CM at 0.37 vdd} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M9 l=1u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 530 0 0 {name=l47 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 320 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {7.5 uA, sets the fold level with R2} 330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M10 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 580 500 0 0 {name=l50 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 620 530 0 0 {name=l51 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 620 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode replica at the cascodes' density} 630 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R2 w=0.5u l=52.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l53 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 900 530 0 0 {name=l54 sig_type=std_logic lab=vss}
T {7.5 uA x 28k, folds near 0.2 V} 930 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l55 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1180 500 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l58 sig_type=std_logic lab=vss}
T {pd pull-down} 1230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M12 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 500 0 0 {name=l60 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1520 530 0 0 {name=l61 sig_type=std_logic lab=m12s}
C {lab_pin.sym} 1520 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {5 uA, L 1.5u as M3} 1530 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l63 sig_type=std_logic lab=m12s}
C {lab_pin.sym} -20 750 0 0 {name=l64 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 780 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l66 sig_type=std_logic lab=vss}
T {stacks M12 off in pd} 30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=M13 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l67 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 280 750 0 0 {name=l68 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 780 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 750 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {cascode replica at M25's density} 330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=R3 w=0.5u l=157u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 780 0 0 {name=l72 sig_type=std_logic lab=pcs}
T {5 uA x 80k, room for the load resistors} 630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 750 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 780 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 750 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {pd pull-up} 930 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M15 l=1u w=37.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 780 0 0 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 750 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {tail 125 uA, L 1u for a small vbp load} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M16 l=1u w=37.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 780 0 0 {name=l83 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1520 750 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {tail 125 uA} 1530 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M17 l=1u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l85 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l86 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 20 1030 0 0 {name=l87 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {125 uA, 1000 um2 against flicker noise} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M18 l=1u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 1000 0 0 {name=l90 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 320 1030 0 0 {name=l91 sig_type=std_logic lab=f2}
C {lab_pin.sym} 320 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {input pair, as M17} 330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=R4 w=8u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 1030 0 0 {name=l94 sig_type=std_logic lab=s2}
T {100 ohm, gm R about 0.27, low for noise} 630 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M19 l=1.5u w=174u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l95 sig_type=std_logic lab=f1}
C {lab_pin.sym} 880 1000 0 0 {name=l96 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 1030 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {145 uA, L 1.5u trades flicker for wake-up} 930 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M20 l=1.5u w=174u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l99 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1180 1000 0 0 {name=l100 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l102 sig_type=std_logic lab=vss}
T {145 uA} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M21 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l103 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1480 1000 0 0 {name=l104 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1520 1030 0 0 {name=l105 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1520 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {20 uA, L 1u keeps the fold pole up} 1530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M22 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l107 sig_type=std_logic lab=v2p}
C {lab_pin.sym} -20 1250 0 0 {name=l108 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 20 1280 0 0 {name=l109 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 1250 0 0 {name=l110 sig_type=std_logic lab=vss}
T {20 uA, L 1u keeps the fold pole up} 30 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=M23 l=0.75u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l111 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 1250 0 0 {name=l112 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 320 1280 0 0 {name=l113 sig_type=std_logic lab=l1}
C {lab_pin.sym} 320 1250 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {CMFB load, 20 uA, degenerated by R6} 330 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=M24 l=0.75u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l115 sig_type=std_logic lab=t2}
C {lab_pin.sym} 580 1250 0 0 {name=l116 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 1280 0 0 {name=l117 sig_type=std_logic lab=l2}
C {lab_pin.sym} 620 1250 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {CMFB load, 20 uA, degenerated by R7} 630 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=M25 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l119 sig_type=std_logic lab=l1}
C {lab_pin.sym} 880 1250 0 0 {name=l120 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 1280 0 0 {name=l121 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 920 1250 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {cascode, wide for headroom} 930 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=M26 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l123 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1180 1250 0 0 {name=l124 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 1280 0 0 {name=l125 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1220 1250 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {cascode, wide for headroom} 1230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1250 0 0 {name=C3 model=cap_cmim w=43.3u l=43.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l127 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1500 1280 0 0 {name=l128 sig_type=std_logic lab=vss}
T {C2's grounded half, 2.8 pF, the common-mode load the CMFB is set for} 1530 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C4 model=cap_cmim w=43.3u l=43.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l129 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 0 1530 0 0 {name=l130 sig_type=std_logic lab=vss}
T {C2's grounded half, 2.8 pF, the common-mode load the CMFB is set for} 30 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l131 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 280 1500 0 0 {name=l132 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 1530 0 0 {name=l133 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 320 1500 0 0 {name=l134 sig_type=std_logic lab=vss}
T {reset switch} 330 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M28 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1530 0 0 {name=l137 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 620 1500 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {10 uA sense tail, L 1u as M6} 630 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=M29 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1530 0 0 {name=l141 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 920 1500 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {10 uA, as M28} 930 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M30 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l143 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1180 1500 0 0 {name=l144 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1220 1530 0 0 {name=l145 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 1500 0 0 {name=l146 sig_type=std_logic lab=cs1}
T {weak inversion, tail headroom at 1.08 V} 1230 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M31 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l147 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1480 1500 0 0 {name=l148 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1520 1530 0 0 {name=l149 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 1500 0 0 {name=l150 sig_type=std_logic lab=cs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=M32 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l151 sig_type=std_logic lab=cs2}
C {lab_pin.sym} -20 1750 0 0 {name=l152 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 20 1780 0 0 {name=l153 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1750 0 0 {name=l154 sig_type=std_logic lab=cs2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=M33 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l155 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 280 1750 0 0 {name=l156 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 1780 0 0 {name=l157 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 1750 0 0 {name=l158 sig_type=std_logic lab=cs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=M34 l=0.75u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l159 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 1750 0 0 {name=l160 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 1780 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1750 0 0 {name=l162 sig_type=std_logic lab=vss}
T {10 uA diode, L 0.75u for the x pole} 630 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=M35 l=0.75u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l163 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 1750 0 0 {name=l164 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 1780 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1750 0 0 {name=l166 sig_type=std_logic lab=vss}
T {10 uA diode, matches M34} 930 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l167 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 1750 0 0 {name=l168 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1780 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l170 sig_type=std_logic lab=vss}
T {parks y in pd} 1230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=M36 l=0.75u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l171 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 1750 0 0 {name=l172 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 1780 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l174 sig_type=std_logic lab=vss}
T {2.5 x, 25 uA} 1530 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M37 l=0.75u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l175 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 2000 0 0 {name=l176 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 2030 0 0 {name=l177 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 2000 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {load reference diode, 20 uA, with R8} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=M40 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l180 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 2030 0 0 {name=l181 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 320 2000 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {5 uA off the diode, so x swings it 0 to 45 uA} 330 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l184 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 2030 0 0 {name=l185 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 2000 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {parks the loads off in pd} 630 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l187 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 2000 0 0 {name=l188 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 2030 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l190 sig_type=std_logic lab=vss}
T {pd pull-down} 930 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M41 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 2000 0 0 {name=l192 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1220 2030 0 0 {name=l193 sig_type=std_logic lab=m5d}
C {lab_pin.sym} 1220 2000 0 0 {name=l194 sig_type=std_logic lab=vss}
T {holds M5's drain at the fold level} 1230 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C8 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l195 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1500 2030 0 0 {name=l196 sig_type=std_logic lab=vbcn}
T {pdb rise kicks vbcn toward its level} 1530 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2250 0 0 {name=R6 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2220 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2280 0 0 {name=l198 sig_type=std_logic lab=t1}
T {5 kohm, 0.1 V against load noise} 30 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2250 0 0 {name=R7 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2220 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2280 0 0 {name=l200 sig_type=std_logic lab=t2}
T {5 kohm} 330 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2250 0 0 {name=R8 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2220 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2280 0 0 {name=l202 sig_type=std_logic lab=t3}
T {5 kohm, matches R6 and R7} 630 2290 0 0 0.2 0.2 {}
T {sense, as M30} 1530 1540 0 0 0.2 0.2 {}
T {sense, as M30} 30 1790 0 0 0.2 0.2 {}
T {sense, as M30} 330 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2500 0 0 {name=C9 model=cap_cmim w=44.3u l=44.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l210 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 900 2530 0 0 {name=l211 sig_type=std_logic lab=v2n}
T {C2's floating part, 2.9 pF: 5.8 pF a side to the differential mode, none to the common mode} 930 2540 0 0 0.2 0.2 {}
