v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=v1p}
C {opin.sym} -400 120 0 0 {name=p4 lab=v1n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=reset}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=v1p}
T {1.5k incl. 35 ohm heads, w 2u} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=v1n}
T {1.5k incl. 35 ohm heads, w 2u} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=119.7u l=119.7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=v1n}
T {Cd 4 x 21.5p} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=119.7u l=119.7u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=v1p}
T {plates alternate} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=119.7u l=119.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=v1n}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4 model=cap_cmim w=119.7u l=119.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=v1p}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C5 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l13 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 0 280 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Ccm 10p} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C6 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l15 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 300 280 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Ccm 10p} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M1 l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l17 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 580 250 0 0 {name=l18 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 280 0 0 {name=l19 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 620 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {reset switch across Cd, 1 ohm so v1 stays near 0.05 mV at 70% FS} 630 290 0 0 0.2 0.2 {}
