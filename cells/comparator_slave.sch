v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator slave stage} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=mp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=mn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clkb}
C {opin.sym} -300 160 0 0 {name=p5 lab=sp}
C {opin.sym} -300 200 0 0 {name=p6 lab=sn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=bias}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small: kickback into master sets trip points} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=mn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=st}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small: kickback into master sets trip points} 480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MST w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA track current} 900 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RSP w=0.5u l=25u m=1 b=0 model=rppd body=vdd spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 30 0 0 {name=l14 sig_type=std_logic lab=sp}
T {13 k load} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RSN w=0.5u l=25u m=1 b=0 model=rppd body=vdd spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l16 sig_type=std_logic lab=sn}
T {13 k load} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MSL1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 200 0 0 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 230 0 1 {name=l19 sig_type=std_logic lab=slt}
C {lab_pin.sym} 440 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {latch} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MSL2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 200 0 0 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 230 0 1 {name=l23 sig_type=std_logic lab=slt}
C {lab_pin.sym} 860 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {latch} 900 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MSLT w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l25 sig_type=std_logic lab=slt}
C {lab_pin.sym} 1240 200 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 230 0 1 {name=l27 sig_type=std_logic lab=slx}
C {lab_pin.sym} 1280 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch enable, CLK low} 1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSLS w=32u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=slx}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {80 uA: low level near 0.3 V} 60 330 0 0 0.2 0.2 {}
