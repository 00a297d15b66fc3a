v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=51.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode, about 9 uA in at tt, low density} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M4 l=1u w=25.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {half of ibias to the sink replica} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M6 l=1u w=3.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one sink finger, its Vds near the fold node} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=pcs}
T {about 0.17 V across M22 at ss_hot} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M9 l=1u w=25.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {M20 density, so Vsd of M22 = I R1} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M10 l=1u w=3.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {sink copy, pulls the PMOS diode} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {holds vbn against CMFB kicks} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M11 l=1u w=614.4u ng=77 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2260 30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {tail 12 x ibias, 100 uA at tt} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M12 l=0.75u w=72u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=tail}
T {weak inversion for gm, low Vsg} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M13 l=0.75u w=72u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 260 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 290 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 340 260 0 0 {name=l36 sig_type=std_logic lab=tail}
T {weak inversion for gm, low Vsg} 360 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M14 l=1u w=107.52u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l37 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 260 0 0 {name=l38 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 660 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {CMFB sink, 28 fingers of the M6 unit, 7/6 of the tail} 680 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M15 l=1u w=107.52u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 sig_type=std_logic lab=fn}
C {lab_pin.sym} 940 260 0 0 {name=l42 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 980 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {CMFB sink, 28 fingers of the M6 unit, 7/6 of the tail} 1000 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M18 l=0.5u w=25.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 260 0 0 {name=l46 sig_type=std_logic lab=boostp}
C {lab_pin.sym} 1300 290 0 0 {name=l47 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1300 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {boosted cascode, short for a fast fold node} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M19 l=0.5u w=25.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 260 0 0 {name=l50 sig_type=std_logic lab=boostn}
C {lab_pin.sym} 1620 290 0 0 {name=l51 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1620 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {boosted cascode, short for a fast fold node} 1640 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l53 sig_type=std_logic lab=boostp}
C {lab_pin.sym} 1900 260 0 0 {name=l54 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1940 290 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {booster, its Vgs sets the fold node near 0.28 V} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=M17 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l57 sig_type=std_logic lab=boostn}
C {lab_pin.sym} 2220 260 0 0 {name=l58 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2260 290 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {booster, its Vgs sets the fold node near 0.28 V} 2280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M24 l=1u w=25.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 550 0 0 {name=l63 sig_type=std_logic lab=boostp}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {booster load, half of ibias} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M25 l=1u w=25.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 550 0 0 {name=l67 sig_type=std_logic lab=boostn}
C {lab_pin.sym} 340 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {booster load, half of ibias} 360 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M20 l=1u w=409.6u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l69 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 520 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 660 550 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {L = 1 um, weak inversion for swing} 680 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M21 l=1u w=409.6u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l73 sig_type=std_logic lab=un}
C {lab_pin.sym} 940 520 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 550 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 520 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {L = 1 um, weak inversion for swing} 1000 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M22 l=1u w=409.6u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 550 0 0 {name=l79 sig_type=std_logic lab=up}
C {lab_pin.sym} 1300 520 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {branch 2/3 of the tail, so a slewing fold node keeps its cascode on} 1320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M23 l=1u w=409.6u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 550 0 0 {name=l83 sig_type=std_logic lab=un}
C {lab_pin.sym} 1620 520 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {branch 2/3 of the tail, so a slewing fold node keeps its cascode on} 1640 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 520 0 0 {name=C2 model=cap_cmim w=8.56e-6 l=8.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 550 0 0 {name=l86 sig_type=std_logic lab=cmsense}
T {sense 110 fF} 1960 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 520 0 0 {name=C3 model=cap_cmim w=8.56e-6 l=8.56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 490 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2240 550 0 0 {name=l88 sig_type=std_logic lab=cmsense}
T {sense 110 fF} 2280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C4 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l89 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 810 0 0 {name=l90 sig_type=std_logic lab=ag}
T {refresh 55 fF, half of sense} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C5 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l91 sig_type=std_logic lab=an}
C {lab_pin.sym} 320 810 0 0 {name=l92 sig_type=std_logic lab=ag}
T {refresh 55 fF, half of sense} 360 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l93 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 780 0 0 {name=l94 sig_type=std_logic lab=p1}
C {lab_pin.sym} 660 810 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 780 0 0 {name=l96 sig_type=std_logic lab=vss}
T {small plate switch} 680 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 940 780 0 0 {name=l98 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 980 810 0 0 {name=l99 sig_type=std_logic lab=ap}
C {lab_pin.sym} 980 780 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {small plate switch} 1000 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l101 sig_type=std_logic lab=an}
C {lab_pin.sym} 1260 780 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1300 810 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1300 780 0 0 {name=l104 sig_type=std_logic lab=vss}
T {small plate switch} 1320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 780 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1620 810 0 0 {name=l107 sig_type=std_logic lab=an}
C {lab_pin.sym} 1620 780 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {small plate switch} 1640 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l109 sig_type=std_logic lab=ag}
C {lab_pin.sym} 1900 780 0 0 {name=l110 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1940 810 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 780 0 0 {name=l112 sig_type=std_logic lab=vss}
T {small plate switch} 1960 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 780 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 780 0 0 {name=l114 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2260 810 0 0 {name=l115 sig_type=std_logic lab=ag}
C {lab_pin.sym} 2260 780 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {small plate switch} 2280 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l117 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1040 0 0 {name=l118 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 1070 0 0 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1040 0 0 {name=l120 sig_type=std_logic lab=vss}
T {small plate switch} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 1040 0 0 {name=l122 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 340 1070 0 0 {name=l123 sig_type=std_logic lab=ap}
C {lab_pin.sym} 340 1040 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {small plate switch} 360 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l125 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 1040 0 0 {name=l126 sig_type=std_logic lab=p2}
C {lab_pin.sym} 660 1070 0 0 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 1040 0 0 {name=l128 sig_type=std_logic lab=vss}
T {small plate switch} 680 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l129 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 1040 0 0 {name=l130 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 980 1070 0 0 {name=l131 sig_type=std_logic lab=an}
C {lab_pin.sym} 980 1040 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {small plate switch} 1000 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l133 sig_type=std_logic lab=ag}
C {lab_pin.sym} 1260 1040 0 0 {name=l134 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1300 1070 0 0 {name=l135 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 1300 1040 0 0 {name=l136 sig_type=std_logic lab=vss}
T {small plate switch} 1320 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l137 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 1580 1040 0 0 {name=l138 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1620 1070 0 0 {name=l139 sig_type=std_logic lab=ag}
C {lab_pin.sym} 1620 1040 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {small plate switch} 1640 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1040 0 0 {name=C6 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l141 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1920 1070 0 0 {name=l142 sig_type=std_logic lab=bg}
T {refresh 55 fF, half of sense} 1960 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1040 0 0 {name=C7 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1010 0 0 {name=l143 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2240 1070 0 0 {name=l144 sig_type=std_logic lab=bg}
T {refresh 55 fF, half of sense} 2280 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l145 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 1300 0 0 {name=l146 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 1330 0 0 {name=l147 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {small plate switch} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l149 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 1300 0 0 {name=l150 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 340 1330 0 0 {name=l151 sig_type=std_logic lab=bp}
C {lab_pin.sym} 340 1300 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {small plate switch} 360 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l153 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1300 0 0 {name=l154 sig_type=std_logic lab=p2}
C {lab_pin.sym} 660 1330 0 0 {name=l155 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {small plate switch} 680 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 940 1300 0 0 {name=l158 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 980 1330 0 0 {name=l159 sig_type=std_logic lab=bn}
C {lab_pin.sym} 980 1300 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {small plate switch} 1000 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l161 sig_type=std_logic lab=bg}
C {lab_pin.sym} 1260 1300 0 0 {name=l162 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1300 1330 0 0 {name=l163 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
T {small plate switch} 1320 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 1300 0 0 {name=l166 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1620 1330 0 0 {name=l167 sig_type=std_logic lab=bg}
C {lab_pin.sym} 1620 1300 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {small plate switch} 1640 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 0 {name=l169 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1900 1300 0 0 {name=l170 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1940 1330 0 0 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1940 1300 0 0 {name=l172 sig_type=std_logic lab=vss}
T {small plate switch} 1960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1300 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 0 {name=l173 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 1300 0 0 {name=l174 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2260 1330 0 0 {name=l175 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2260 1300 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {small plate switch} 2280 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l177 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1560 0 0 {name=l178 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1590 0 0 {name=l179 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1560 0 0 {name=l180 sig_type=std_logic lab=vss}
T {small plate switch} 40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 1560 0 0 {name=l182 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 340 1590 0 0 {name=l183 sig_type=std_logic lab=bn}
C {lab_pin.sym} 340 1560 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {small plate switch} 360 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l185 sig_type=std_logic lab=bg}
C {lab_pin.sym} 620 1560 0 0 {name=l186 sig_type=std_logic lab=p1}
C {lab_pin.sym} 660 1590 0 0 {name=l187 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 660 1560 0 0 {name=l188 sig_type=std_logic lab=vss}
T {small plate switch} 680 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l189 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 940 1560 0 0 {name=l190 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 980 1590 0 0 {name=l191 sig_type=std_logic lab=bg}
C {lab_pin.sym} 980 1560 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {small plate switch} 1000 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 1850 0 0 {name=l218 sig_type=std_logic lab=vss}
T {estimated wire load} 680 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1820 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 1850 0 0 {name=l220 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1820 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l221 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1280 1850 0 0 {name=l222 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1820 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 0 {name=l223 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1600 1850 0 0 {name=l224 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 1820 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1790 0 0 {name=l225 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1920 1850 0 0 {name=l226 sig_type=std_logic lab=vss}
T {estimated wire load} 1960 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 1820 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 0 {name=l227 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 2240 1850 0 0 {name=l228 sig_type=std_logic lab=vss}
T {estimated wire load} 2280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l229 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 0 2110 0 0 {name=l230 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2080 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l231 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 2110 0 0 {name=l232 sig_type=std_logic lab=vss}
T {estimated wire load} 360 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2080 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l233 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 2110 0 0 {name=l234 sig_type=std_logic lab=vss}
T {estimated wire load} 680 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2080 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 2050 0 0 {name=l235 sig_type=std_logic lab=boostp}
C {lab_pin.sym} 960 2110 0 0 {name=l236 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2080 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l237 sig_type=std_logic lab=boostn}
C {lab_pin.sym} 1280 2110 0 0 {name=l238 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 2125 0 0 0.2 0.2 {}
T {In reset only the outp-outn and inp-inn shorts act; the clocked CMFB settles the common mode, and nothing is drawn from vcm} -400 -760 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=cmsense}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cmctl}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=p2b}
C {ipin.sym} -400 440 0 0 {name=p12 lab=rst}
C {ipin.sym} -400 480 0 0 {name=p13 lab=rstb}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ibias}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
