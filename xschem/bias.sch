v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit, weak inversion, long for DIBL} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4x unit, ln 4 across R1} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {18k sets 5 uA and gm} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {mirror, long for supply rejection} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {mirror diode} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {5x unit, 25 uA for ota1} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1900 0 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2x unit, 10 uA for ota2} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 2260 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 260 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wins over M7 at ss_cold once running} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 260 0 0 {name=l36 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {kicks the mirror on from zero} 360 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=l40 sig_type=std_logic lab=d1}
T {unit 15k of four, 20 uA} 680 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R3 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 290 0 0 {name=l42 sig_type=std_logic lab=d2}
T {unit 15k of four, 20 uA} 1000 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R4 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1280 290 0 0 {name=l44 sig_type=std_logic lab=vicm}
T {unit 15k of four, 20 uA} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R5 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l45 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1600 290 0 0 {name=l46 sig_type=std_logic lab=vss}
T {unit 15k of four, 20 uA} 1640 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 260 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l47 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1920 290 0 0 {name=l48 sig_type=std_logic lab=vss}
T {3.8 pF feeds the top-plate charge} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 260 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l49 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2240 290 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 2280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l51 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 0 550 0 0 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 520 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l53 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 320 550 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 360 565 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {opin.sym} -400 80 0 0 {name=p3 lab=vicm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
