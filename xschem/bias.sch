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
T {PTAT core unit, weak inversion, long for DIBL} 40 45 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {PTAT share of ib1, 2x unit, holds gm when hot} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1900 0 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {PTAT share of ib2, 1x unit} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 2260 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 260 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {with M16 wins over M7 once both cores run} 40 305 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M16 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 780 0 0 {name=l56 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 810 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l58 sig_type=std_logic lab=vss}
T {series pull-down, su falls only when both cores run} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l71 sig_type=std_logic lab=va}
C {lab_pin.sym} 1260 780 0 0 {name=l72 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1300 810 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {its Vgs across R6 sets the current} 1320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l75 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 780 0 0 {name=l76 sig_type=std_logic lab=va}
C {lab_pin.sym} 1620 810 0 0 {name=l77 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1620 780 0 0 {name=l78 sig_type=std_logic lab=vss}
T {follower onto R6, closes the loop} 1640 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=R6 w=1e-6 l=180e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l79 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1920 810 0 0 {name=l80 sig_type=std_logic lab=vss}
T {45k, about 9 uA from the Vgs of M12} 1960 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 780 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l81 sig_type=std_logic lab=va}
C {lab_pin.sym} 2240 810 0 0 {name=l82 sig_type=std_logic lab=vss}
T {dominant pole of the threshold loop} 2280 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M14 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l83 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -20 1040 0 0 {name=l84 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1070 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l86 sig_type=std_logic lab=vss}
T {threshold share of ib1, 3x, does not fall at ss_cold} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l87 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 300 1040 0 0 {name=l88 sig_type=std_logic lab=vr}
C {lab_pin.sym} 340 1070 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l90 sig_type=std_logic lab=vss}
T {threshold share of ib2, half unit} 360 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l92 sig_type=std_logic lab=pc}
C {lab_pin.sym} 660 810 0 0 {name=l93 sig_type=std_logic lab=pc}
C {lab_pin.sym} 660 780 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {threshold core mirror diode} 680 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l96 sig_type=std_logic lab=pc}
C {lab_pin.sym} 980 810 0 0 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 980 780 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {mirror, long for supply rejection} 1000 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l100 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 810 0 0 {name=l101 sig_type=std_logic lab=va}
C {lab_pin.sym} 340 780 0 0 {name=l102 sig_type=std_logic lab=vss}
T {lifts va from zero until the core runs} 360 825 0 0 0.2 0.2 {}
T {Each output is a PTAT share from the beta multiplier (M1 to M4, R1) plus a threshold share, the Vgs of M12 across R6 (M10 to M13). The threshold share holds up at ss_cold where the PTAT share falls to 63% of tt, so ib1 stays at 81% of tt there. M7 keeps su high until both cores run, and M9 and M17 start them} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {opin.sym} -400 80 0 0 {name=p3 lab=vicm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
