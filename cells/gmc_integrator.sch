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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA diode, 1/7.5 of a sink} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pd pull-down} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=m5s}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {20 uA, sets vbp} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M65 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=m5s}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {stacks M5 off in pd against leakage} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {20 uA diode, fast wake-up} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 280 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pd pull-up} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 280 0 0 {name=l35 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 620 250 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {cuts the divider} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 250 0 0 {name=R1 w=0.5u l=102.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l37 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 900 280 0 0 {name=l38 sig_type=std_logic lab=vref}
T {v2 CM divider} 930 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 250 0 0 {name=R5 w=0.5u l=59.95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l39 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1200 280 0 0 {name=l40 sig_type=std_logic lab=vss}
T {v2 CM at 0.37 vdd} 1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M9 l=2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 280 0 0 {name=l43 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1520 250 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {15 uA, fast wake-up} 1530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 l=2u w=36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 20 530 0 0 {name=l47 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode replica} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R2 w=0.5u l=26.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l49 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 300 530 0 0 {name=l50 sig_type=std_logic lab=vss}
T {15 uA x 13k, folds near 0.25 V} 330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l51 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 580 500 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {pd pull-down} 630 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M12 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l55 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 880 500 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 530 0 0 {name=l57 sig_type=std_logic lab=m12s}
C {lab_pin.sym} 920 500 0 0 {name=l58 sig_type=std_logic lab=vss}
T {5 uA} 930 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l59 sig_type=std_logic lab=m12s}
C {lab_pin.sym} 1180 500 0 0 {name=l60 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {stacks M12 off in pd} 1230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l63 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 1480 500 0 0 {name=l64 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 530 0 0 {name=l65 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 500 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {cascode replica} 1530 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R3 w=0.5u l=117u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 780 0 0 {name=l68 sig_type=std_logic lab=pcs}
T {5 uA x 60k, load headroom} 30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l70 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 780 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 750 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {pd pull-up} 330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M15 l=2u w=33u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 780 0 0 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 750 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {tail 60 uA} 630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M16 l=2u w=33u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 750 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 780 0 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 750 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {tail 60 uA} 930 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M17 l=0.7u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 750 0 0 {name=l82 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1220 780 0 0 {name=l83 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1220 750 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {60 uA, gm/Id 20, area for offset} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M18 l=0.7u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 750 0 0 {name=l86 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1520 780 0 0 {name=l87 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1520 750 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {input pair} 1530 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R4 w=2u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 1030 0 0 {name=l90 sig_type=std_logic lab=s2}
T {360 ohm, gm R about 0.45} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M19 l=2u w=120u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l91 sig_type=std_logic lab=f1}
C {lab_pin.sym} 280 1000 0 0 {name=l92 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {72 uA, vdsat 0.13, area for offset} 330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M20 l=2u w=120u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l95 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 1000 0 0 {name=l96 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 1030 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {72 uA} 630 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M21 l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l99 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 880 1000 0 0 {name=l100 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 920 1030 0 0 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 920 1000 0 0 {name=l102 sig_type=std_logic lab=vss}
T {about 11 uA, L for gain} 930 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M22 l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l103 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1180 1000 0 0 {name=l104 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1220 1030 0 0 {name=l105 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {about 11 uA, L for gain} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M23 l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l108 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 1030 0 0 {name=l109 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1520 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {CMFB share, about 6 uA} 1530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M24 l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l112 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 1280 0 0 {name=l113 sig_type=std_logic lab=l2}
C {lab_pin.sym} 20 1250 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {CMFB share, about 6 uA} 30 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=M40 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1250 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1280 0 0 {name=l117 sig_type=std_logic lab=l1}
C {lab_pin.sym} 320 1250 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {fixed share, 4 uA} 330 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=M41 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1250 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1280 0 0 {name=l121 sig_type=std_logic lab=l2}
C {lab_pin.sym} 620 1250 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {fixed share, 4 uA} 630 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=M25 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l123 sig_type=std_logic lab=l1}
C {lab_pin.sym} 880 1250 0 0 {name=l124 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 1280 0 0 {name=l125 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 920 1250 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {cascode} 930 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=M26 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l127 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1180 1250 0 0 {name=l128 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 1280 0 0 {name=l129 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1220 1250 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {cascode} 1230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1250 0 0 {name=C3 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l131 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1500 1280 0 0 {name=l132 sig_type=std_logic lab=vss}
T {C2 as two grounded halves} 1530 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C4 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l133 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 0 1530 0 0 {name=l134 sig_type=std_logic lab=vss}
T {C2 as two grounded halves} 30 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l135 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 280 1500 0 0 {name=l136 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 1530 0 0 {name=l137 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 320 1500 0 0 {name=l138 sig_type=std_logic lab=vss}
T {reset switch} 330 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M28 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1530 0 0 {name=l141 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 620 1500 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {10 uA, sense tail} 630 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=M29 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1530 0 0 {name=l145 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 920 1500 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {10 uA} 930 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M30 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l147 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1180 1500 0 0 {name=l148 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1220 1530 0 0 {name=l149 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 1500 0 0 {name=l150 sig_type=std_logic lab=cs1}
T {sense} 1230 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M31 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l151 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1480 1500 0 0 {name=l152 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1520 1530 0 0 {name=l153 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 1500 0 0 {name=l154 sig_type=std_logic lab=cs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=M32 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l155 sig_type=std_logic lab=cs2}
C {lab_pin.sym} -20 1750 0 0 {name=l156 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 20 1780 0 0 {name=l157 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1750 0 0 {name=l158 sig_type=std_logic lab=cs2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=M33 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l159 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 280 1750 0 0 {name=l160 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 1780 0 0 {name=l161 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 1750 0 0 {name=l162 sig_type=std_logic lab=cs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l163 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 1750 0 0 {name=l164 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 1780 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1750 0 0 {name=l166 sig_type=std_logic lab=vss}
T {10 uA diode} 630 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=M35 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l167 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 1750 0 0 {name=l168 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 1780 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1750 0 0 {name=l170 sig_type=std_logic lab=vss}
T {diode 10 uA} 930 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l171 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 1750 0 0 {name=l172 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1780 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l174 sig_type=std_logic lab=vss}
T {parks y with vcmfb in pd} 1230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=M36 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l175 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 1750 0 0 {name=l176 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 1780 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l178 sig_type=std_logic lab=vss}
T {second stage} 1530 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M37 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l180 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 2030 0 0 {name=l181 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 2000 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {second-stage load, mirrors y} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M60 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l183 sig_type=std_logic lab=yp}
C {lab_pin.sym} 280 2000 0 0 {name=l184 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 2030 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l186 sig_type=std_logic lab=vss}
T {copies y so stage 2 balances at x = y} 330 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M61 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l188 sig_type=std_logic lab=yp}
C {lab_pin.sym} 620 2030 0 0 {name=l189 sig_type=std_logic lab=yp}
C {lab_pin.sym} 620 2000 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2000 0 0 {name=l192 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 2030 0 0 {name=l193 sig_type=std_logic lab=yp}
C {lab_pin.sym} 920 2000 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {pd pull-up} 930 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l195 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 2000 0 0 {name=l196 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 2030 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l198 sig_type=std_logic lab=vss}
T {parks vcmfb low in pd} 1230 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l199 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 2000 0 0 {name=l200 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 2030 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l202 sig_type=std_logic lab=vss}
T {pd pull-down} 1530 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l203 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 2250 0 0 {name=l204 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 20 2280 0 0 {name=l205 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 20 2250 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {presets the load gates under reset} 30 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=l207 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 280 2250 0 0 {name=l208 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 2280 0 0 {name=l209 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 2250 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {open in pd} 330 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2250 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=l211 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 580 2250 0 0 {name=l212 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 2280 0 0 {name=l213 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 620 2250 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2250 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l215 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 880 2250 0 0 {name=l216 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 2280 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 2250 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2250 0 0 {name=l220 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 2280 0 0 {name=l221 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1220 2250 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {strong divider, reset only} 1230 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2250 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 0 {name=l223 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1480 2250 0 0 {name=l224 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1520 2280 0 0 {name=l225 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1520 2250 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 2500 0 0 {name=R6 w=0.5u l=2.53u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2470 0 0 {name=l227 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 2530 0 0 {name=l228 sig_type=std_logic lab=vref2}
T {same ratio as R1, R5} 30 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 2500 0 0 {name=R7 w=0.5u l=1.53u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2470 0 0 {name=l229 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 300 2530 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l231 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 580 2500 0 0 {name=l232 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 2530 0 0 {name=l233 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 620 2500 0 0 {name=l234 sig_type=std_logic lab=vss}
T {holds v2 CM under reset} 630 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 0 {name=l235 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 880 2500 0 0 {name=l236 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 2530 0 0 {name=l237 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 920 2500 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2500 0 0 {name=l240 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 2530 0 0 {name=l241 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1220 2500 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {reset inverter} 1230 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l243 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1480 2500 0 0 {name=l244 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 2530 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2750 0 0 {name=C5 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l247 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 2780 0 0 {name=l248 sig_type=std_logic lab=vcmfb}
T {feed-forward zero} 30 2790 0 0 0.2 0.2 {}
