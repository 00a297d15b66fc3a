v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -360 0 0 {name=p2 lab=p1}
C {opin.sym} -600 -320 0 0 {name=p3 lab=p1b}
C {opin.sym} -600 -280 0 0 {name=p4 lab=p1d}
C {opin.sym} -600 -240 0 0 {name=p5 lab=p1db}
C {opin.sym} -600 -200 0 0 {name=p6 lab=p2}
C {opin.sym} -600 -160 0 0 {name=p7 lab=p2b}
C {opin.sym} -600 -120 0 0 {name=p8 lab=p2d}
C {opin.sym} -600 -80 0 0 {name=p9 lab=p2db}
C {opin.sym} -600 -40 0 0 {name=p10 lab=l1}
C {opin.sym} -600 0 0 0 {name=p11 lab=l2}
C {opin.sym} -600 40 0 0 {name=p14 lab=trk1}
C {opin.sym} -600 80 0 0 {name=p15 lab=trk1b}
C {opin.sym} -600 120 0 0 {name=p16 lab=trk2}
C {opin.sym} -600 160 0 0 {name=p17 lab=trk2b}
C {iopin.sym} -600 200 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p13 lab=vss}
C {inv.sym} 0 -1200 0 0 {name=xi1}
C {lab_pin.sym} -60 -1200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 -1200 0 0 {name=l15 sig_type=std_logic lab=clkb0}
C {lab_pin.sym} -20 -1240 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1160 0 0 {name=l17 sig_type=std_logic lab=vss}
C {inv.sym} 200 -1200 0 0 {name=xi2}
C {lab_pin.sym} 140 -1200 0 0 {name=l18 sig_type=std_logic lab=clkb0}
C {lab_pin.sym} 260 -1200 0 0 {name=l19 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 180 -1240 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -1160 0 0 {name=l21 sig_type=std_logic lab=vss}
T {p1 opens a little after CLK falls, so that L1 strobes first} 0 -1320 0 0 0.2 0.2 {}
C {inv.sym} 500 -1200 0 0 {name=dka}
C {lab_pin.sym} 440 -1200 0 0 {name=l22 sig_type=std_logic lab=clkb0}
C {lab_pin.sym} 560 -1200 0 0 {name=l23 sig_type=std_logic lab=dk_r}
C {lab_pin.sym} 480 -1240 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -1160 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 650 -1200 0 0 {name=Rdk w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -1230 0 0 {name=l26 sig_type=std_logic lab=dk_r}
C {lab_pin.sym} 650 -1170 0 0 {name=l27 sig_type=std_logic lab=dk_c}
T {0.8 ns, p1 opens after L1} 690 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -1200 0 0 {name=Cdk model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -1230 0 0 {name=l28 sig_type=std_logic lab=dk_c}
C {lab_pin.sym} 800 -1170 0 0 {name=l29 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 840 -1210 0 0 0.2 0.2 {}
C {inv.sym} 950 -1200 0 0 {name=dkb}
C {lab_pin.sym} 890 -1200 0 0 {name=l30 sig_type=std_logic lab=dk_c}
C {lab_pin.sym} 1010 -1200 0 0 {name=l31 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 930 -1240 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 -1160 0 0 {name=l33 sig_type=std_logic lab=vss}
C {nor2.sym} 0 -800 0 0 {name=xn1}
C {lab_pin.sym} -60 -810 0 0 {name=l34 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} -60 -790 0 0 {name=l35 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 60 -810 0 0 {name=l36 sig_type=std_logic lab=p1x}
C {lab_pin.sym} -20 -850 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -750 0 0 {name=l38 sig_type=std_logic lab=vss}
C {nor2.sym} 0 -400 0 0 {name=xn2}
C {lab_pin.sym} -60 -410 0 0 {name=l39 sig_type=std_logic lab=clkt}
C {lab_pin.sym} -60 -390 0 0 {name=l40 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 60 -410 0 0 {name=l41 sig_type=std_logic lab=p2x}
C {lab_pin.sym} -20 -450 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l43 sig_type=std_logic lab=vss}
T {Feedback is taken from the loaded p1d and p2d outputs, so the gap holds whatever the load} 300 -900 0 0 0.2 0.2 {}
C {inv.sym} 400 -800 0 0 {name=df2a}
C {lab_pin.sym} 340 -800 0 0 {name=l44 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 460 -800 0 0 {name=l45 sig_type=std_logic lab=df2_r}
C {lab_pin.sym} 380 -840 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -760 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 550 -800 0 0 {name=Rdf2 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -830 0 0 {name=l48 sig_type=std_logic lab=df2_r}
C {lab_pin.sym} 550 -770 0 0 {name=l49 sig_type=std_logic lab=df2_c}
T {gap p2d to p1, about 1 ns} 590 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -800 0 0 {name=Cdf2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -830 0 0 {name=l50 sig_type=std_logic lab=df2_c}
C {lab_pin.sym} 700 -770 0 0 {name=l51 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 740 -810 0 0 0.2 0.2 {}
C {inv.sym} 850 -800 0 0 {name=df2b}
C {lab_pin.sym} 790 -800 0 0 {name=l52 sig_type=std_logic lab=df2_c}
C {lab_pin.sym} 910 -800 0 0 {name=l53 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 830 -840 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -760 0 0 {name=l55 sig_type=std_logic lab=vss}
C {inv.sym} 400 -400 0 0 {name=df1a}
C {lab_pin.sym} 340 -400 0 0 {name=l56 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 -400 0 0 {name=l57 sig_type=std_logic lab=df1_r}
C {lab_pin.sym} 380 -440 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -360 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 550 -400 0 0 {name=Rdf1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l60 sig_type=std_logic lab=df1_r}
C {lab_pin.sym} 550 -370 0 0 {name=l61 sig_type=std_logic lab=df1_c}
T {gap p1d to p2, about 1.5 ns} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=Cdf1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=l62 sig_type=std_logic lab=df1_c}
C {lab_pin.sym} 700 -370 0 0 {name=l63 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 740 -410 0 0 0.2 0.2 {}
C {inv.sym} 850 -400 0 0 {name=df1b}
C {lab_pin.sym} 790 -400 0 0 {name=l64 sig_type=std_logic lab=df1_c}
C {lab_pin.sym} 910 -400 0 0 {name=l65 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 830 -440 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -360 0 0 {name=l67 sig_type=std_logic lab=vss}
C {inv.sym} 1100 -800 0 0 {name=dd1a}
C {lab_pin.sym} 1040 -800 0 0 {name=l68 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 1160 -800 0 0 {name=l69 sig_type=std_logic lab=dd1_r}
C {lab_pin.sym} 1080 -840 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -760 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1250 -800 0 0 {name=Rdd1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -830 0 0 {name=l72 sig_type=std_logic lab=dd1_r}
C {lab_pin.sym} 1250 -770 0 0 {name=l73 sig_type=std_logic lab=dd1_c}
T {p1d opens 0.5 ns after p1} 1290 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=Cdd1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l74 sig_type=std_logic lab=dd1_c}
C {lab_pin.sym} 1400 -770 0 0 {name=l75 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 1440 -810 0 0 0.2 0.2 {}
C {inv.sym} 1550 -800 0 0 {name=dd1b}
C {lab_pin.sym} 1490 -800 0 0 {name=l76 sig_type=std_logic lab=dd1_c}
C {lab_pin.sym} 1610 -800 0 0 {name=l77 sig_type=std_logic lab=p1xd}
C {lab_pin.sym} 1530 -840 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 -760 0 0 {name=l79 sig_type=std_logic lab=vss}
C {inv.sym} 1100 -400 0 0 {name=dd2a}
C {lab_pin.sym} 1040 -400 0 0 {name=l80 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 1160 -400 0 0 {name=l81 sig_type=std_logic lab=dd2_r}
C {lab_pin.sym} 1080 -440 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -360 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1250 -400 0 0 {name=Rdd2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -430 0 0 {name=l84 sig_type=std_logic lab=dd2_r}
C {lab_pin.sym} 1250 -370 0 0 {name=l85 sig_type=std_logic lab=dd2_c}
T {p2d opens 0.5 ns after p2} 1290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=Cdd2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l86 sig_type=std_logic lab=dd2_c}
C {lab_pin.sym} 1400 -370 0 0 {name=l87 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 1440 -410 0 0 0.2 0.2 {}
C {inv.sym} 1550 -400 0 0 {name=dd2b}
C {lab_pin.sym} 1490 -400 0 0 {name=l88 sig_type=std_logic lab=dd2_c}
C {lab_pin.sym} 1610 -400 0 0 {name=l89 sig_type=std_logic lab=p2xd}
C {lab_pin.sym} 1530 -440 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 -360 0 0 {name=l91 sig_type=std_logic lab=vss}
C {nor2.sym} 1700 -800 0 0 {name=xn3}
C {lab_pin.sym} 1640 -810 0 0 {name=l92 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 1640 -790 0 0 {name=l93 sig_type=std_logic lab=p1xd}
C {lab_pin.sym} 1760 -810 0 0 {name=l94 sig_type=std_logic lab=p1dx}
C {lab_pin.sym} 1680 -850 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -750 0 0 {name=l96 sig_type=std_logic lab=vss}
C {nor2.sym} 1700 -400 0 0 {name=xn4}
C {lab_pin.sym} 1640 -410 0 0 {name=l97 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 1640 -390 0 0 {name=l98 sig_type=std_logic lab=p2xd}
C {lab_pin.sym} 1760 -410 0 0 {name=l99 sig_type=std_logic lab=p2dx}
C {lab_pin.sym} 1680 -450 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -350 0 0 {name=l101 sig_type=std_logic lab=vss}
C {inv.sym} 1100 -1200 0 0 {name=dl2a}
C {lab_pin.sym} 1040 -1200 0 0 {name=l102 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 1160 -1200 0 0 {name=l103 sig_type=std_logic lab=dl2_r}
C {lab_pin.sym} 1080 -1240 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -1160 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1250 -1200 0 0 {name=Rdl2 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -1230 0 0 {name=l106 sig_type=std_logic lab=dl2_r}
C {lab_pin.sym} 1250 -1170 0 0 {name=l107 sig_type=std_logic lab=dl2_c}
T {L2 midway between p2 open and p1 close} 1290 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1200 0 0 {name=Cdl2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1230 0 0 {name=l108 sig_type=std_logic lab=dl2_c}
C {lab_pin.sym} 1400 -1170 0 0 {name=l109 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 1440 -1210 0 0 0.2 0.2 {}
C {inv.sym} 1550 -1200 0 0 {name=dl2b}
C {lab_pin.sym} 1490 -1200 0 0 {name=l110 sig_type=std_logic lab=dl2_c}
C {lab_pin.sym} 1610 -1200 0 0 {name=l111 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1530 -1240 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 -1160 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=dp1m1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l115 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} -20 -60 0 0 {name=l116 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 20 -60 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=dp1m1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l118 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} 20 90 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l120 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 20 60 0 0 {name=l121 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=dp1o1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l123 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 -60 0 0 {name=l124 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} 620 -60 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=dp1o1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l126 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 90 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l128 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} 620 60 0 0 {name=l129 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=Cdp1w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l130 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1200 -70 0 0 {name=l131 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=dp1m2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l133 sig_type=std_logic lab=dp1_b2}
C {lab_pin.sym} 280 -60 0 0 {name=l134 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} 320 -60 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=dp1m2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l136 sig_type=std_logic lab=dp1_b2}
C {lab_pin.sym} 320 90 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l138 sig_type=std_logic lab=dp1_b1}
C {lab_pin.sym} 320 60 0 0 {name=l139 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=dp1o2p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l141 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 880 -60 0 0 {name=l142 sig_type=std_logic lab=dp1_b2}
C {lab_pin.sym} 920 -60 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=dp1o2n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l144 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 920 90 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l146 sig_type=std_logic lab=dp1_b2}
C {lab_pin.sym} 920 60 0 0 {name=l147 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=Cdp1w2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l148 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1200 130 0 0 {name=l149 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=dp1dm1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 370 0 0 {name=l151 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} -20 340 0 0 {name=l152 sig_type=std_logic lab=p1dx}
C {lab_pin.sym} 20 340 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=dp1dm1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l154 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} 20 490 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 460 0 0 {name=l156 sig_type=std_logic lab=p1dx}
C {lab_pin.sym} 20 460 0 0 {name=l157 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=dp1do1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 370 0 0 {name=l159 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 580 340 0 0 {name=l160 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} 620 340 0 0 {name=l161 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=dp1do1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l162 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 620 490 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 460 0 0 {name=l164 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} 620 460 0 0 {name=l165 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cdp1dw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l166 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1200 330 0 0 {name=l167 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=dp1dm2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 370 0 0 {name=l169 sig_type=std_logic lab=dp1d_b2}
C {lab_pin.sym} 280 340 0 0 {name=l170 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} 320 340 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=dp1dm2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l172 sig_type=std_logic lab=dp1d_b2}
C {lab_pin.sym} 320 490 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l174 sig_type=std_logic lab=dp1d_b1}
C {lab_pin.sym} 320 460 0 0 {name=l175 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=dp1do2p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 370 0 0 {name=l177 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 880 340 0 0 {name=l178 sig_type=std_logic lab=dp1d_b2}
C {lab_pin.sym} 920 340 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=dp1do2n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l180 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 920 490 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 460 0 0 {name=l182 sig_type=std_logic lab=dp1d_b2}
C {lab_pin.sym} 920 460 0 0 {name=l183 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=Cdp1dw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l184 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1200 530 0 0 {name=l185 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=dp2m1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 770 0 0 {name=l187 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} -20 740 0 0 {name=l188 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 20 740 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=dp2m1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l190 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} 20 890 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 860 0 0 {name=l192 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 20 860 0 0 {name=l193 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=dp2o1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 770 0 0 {name=l195 sig_type=std_logic lab=p2}
C {lab_pin.sym} 580 740 0 0 {name=l196 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} 620 740 0 0 {name=l197 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=dp2o1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l198 sig_type=std_logic lab=p2}
C {lab_pin.sym} 620 890 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 860 0 0 {name=l200 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} 620 860 0 0 {name=l201 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=Cdp2w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l202 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1200 730 0 0 {name=l203 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=dp2m2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 770 0 0 {name=l205 sig_type=std_logic lab=dp2_b2}
C {lab_pin.sym} 280 740 0 0 {name=l206 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} 320 740 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=dp2m2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l208 sig_type=std_logic lab=dp2_b2}
C {lab_pin.sym} 320 890 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 860 0 0 {name=l210 sig_type=std_logic lab=dp2_b1}
C {lab_pin.sym} 320 860 0 0 {name=l211 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 740 0 0 {name=dp2o2p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 770 0 0 {name=l213 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 880 740 0 0 {name=l214 sig_type=std_logic lab=dp2_b2}
C {lab_pin.sym} 920 740 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=dp2o2n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l216 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 920 890 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 860 0 0 {name=l218 sig_type=std_logic lab=dp2_b2}
C {lab_pin.sym} 920 860 0 0 {name=l219 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=Cdp2w2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l220 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1200 930 0 0 {name=l221 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=dp2dm1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l223 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} -20 1140 0 0 {name=l224 sig_type=std_logic lab=p2dx}
C {lab_pin.sym} 20 1140 0 0 {name=l225 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=dp2dm1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l226 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} 20 1290 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1260 0 0 {name=l228 sig_type=std_logic lab=p2dx}
C {lab_pin.sym} 20 1260 0 0 {name=l229 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1140 0 0 {name=dp2do1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1170 0 0 {name=l231 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 580 1140 0 0 {name=l232 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} 620 1140 0 0 {name=l233 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1260 0 0 {name=dp2do1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l234 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 620 1290 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1260 0 0 {name=l236 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} 620 1260 0 0 {name=l237 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=Cdp2dw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l238 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 1200 1130 0 0 {name=l239 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=dp2dm2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1170 0 0 {name=l241 sig_type=std_logic lab=dp2d_b2}
C {lab_pin.sym} 280 1140 0 0 {name=l242 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} 320 1140 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=dp2dm2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l244 sig_type=std_logic lab=dp2d_b2}
C {lab_pin.sym} 320 1290 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1260 0 0 {name=l246 sig_type=std_logic lab=dp2d_b1}
C {lab_pin.sym} 320 1260 0 0 {name=l247 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1140 0 0 {name=dp2do2p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1170 0 0 {name=l249 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 880 1140 0 0 {name=l250 sig_type=std_logic lab=dp2d_b2}
C {lab_pin.sym} 920 1140 0 0 {name=l251 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=dp2do2n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l252 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 920 1290 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1260 0 0 {name=l254 sig_type=std_logic lab=dp2d_b2}
C {lab_pin.sym} 920 1260 0 0 {name=l255 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=Cdp2dw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l256 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1200 1330 0 0 {name=l257 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=dl1m1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1570 0 0 {name=l259 sig_type=std_logic lab=dl1_b1}
C {lab_pin.sym} -20 1540 0 0 {name=l260 sig_type=std_logic lab=l1d}
C {lab_pin.sym} 20 1540 0 0 {name=l261 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=dl1m1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l262 sig_type=std_logic lab=dl1_b1}
C {lab_pin.sym} 20 1690 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1660 0 0 {name=l264 sig_type=std_logic lab=l1d}
C {lab_pin.sym} 20 1660 0 0 {name=l265 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=dl1o1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1570 0 0 {name=l267 sig_type=std_logic lab=l1}
C {lab_pin.sym} 580 1540 0 0 {name=l268 sig_type=std_logic lab=dl1_b1}
C {lab_pin.sym} 620 1540 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=dl1o1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l270 sig_type=std_logic lab=l1}
C {lab_pin.sym} 620 1690 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1660 0 0 {name=l272 sig_type=std_logic lab=dl1_b1}
C {lab_pin.sym} 620 1660 0 0 {name=l273 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=Cdl1w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l274 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1200 1530 0 0 {name=l275 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=dl2m1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1970 0 0 {name=l277 sig_type=std_logic lab=dl2_b1}
C {lab_pin.sym} -20 1940 0 0 {name=l278 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 20 1940 0 0 {name=l279 sig_type=std_logic lab=vdd}
T {fanout 7 into the output stage} 40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=dl2m1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l280 sig_type=std_logic lab=dl2_b1}
C {lab_pin.sym} 20 2090 0 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2060 0 0 {name=l282 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 20 2060 0 0 {name=l283 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1940 0 0 {name=dl2o1p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1970 0 0 {name=l285 sig_type=std_logic lab=l2}
C {lab_pin.sym} 580 1940 0 0 {name=l286 sig_type=std_logic lab=dl2_b1}
C {lab_pin.sym} 620 1940 0 0 {name=l287 sig_type=std_logic lab=vdd}
T {0.3 ns edge into 1 pF at ss_cold} 640 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2060 0 0 {name=dl2o1n l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l288 sig_type=std_logic lab=l2}
C {lab_pin.sym} 620 2090 0 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2060 0 0 {name=l290 sig_type=std_logic lab=dl2_b1}
C {lab_pin.sym} 620 2060 0 0 {name=l291 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=Cdl2w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l292 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1200 1930 0 0 {name=l293 sig_type=std_logic lab=vss}
T {output wiring in the block} 1240 1890 0 0 0.2 0.2 {}
C {nor2.sym} 0 2300 0 0 {name=xn5}
C {lab_pin.sym} -60 2290 0 0 {name=l1000 sig_type=std_logic lab=clkt}
C {lab_pin.sym} -60 2310 0 0 {name=l1001 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 60 2290 0 0 {name=l1002 sig_type=std_logic lab=l1x}
C {lab_pin.sym} -20 2250 0 0 {name=l1003 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2350 0 0 {name=l1004 sig_type=std_logic lab=vss}
T {L1 is a pulse from the falling clock edge to p2 closing, so the comparators reset before trk1 reconnects them to q1} 0 2180 0 0 0.2 0.2 {}
C {inv.sym} 300 2300 0 0 {name=dl1a}
C {lab_pin.sym} 240 2300 0 0 {name=l1005 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 360 2300 0 0 {name=l1006 sig_type=std_logic lab=dl1_r}
C {lab_pin.sym} 280 2260 0 0 {name=l1007 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2340 0 0 {name=l1008 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 450 2300 0 0 {name=Rdl1 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2270 0 0 {name=l1009 sig_type=std_logic lab=dl1_r}
C {lab_pin.sym} 450 2330 0 0 {name=l1010 sig_type=std_logic lab=dl1_c}
T {0.2 ns, trk1 opens first} 490 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2300 0 0 {name=Cdl1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l1011 sig_type=std_logic lab=dl1_c}
C {lab_pin.sym} 600 2330 0 0 {name=l1012 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 620 2240 0 0 0.2 0.2 {}
C {inv.sym} 750 2300 0 0 {name=dl1b}
C {lab_pin.sym} 690 2300 0 0 {name=l1013 sig_type=std_logic lab=dl1_c}
C {lab_pin.sym} 810 2300 0 0 {name=l1014 sig_type=std_logic lab=l1d}
C {lab_pin.sym} 730 2260 0 0 {name=l1015 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 2340 0 0 {name=l1016 sig_type=std_logic lab=vss}
C {inv.sym} 0 2600 0 0 {name=dp2ta}
C {lab_pin.sym} -60 2600 0 0 {name=l1017 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 60 2600 0 0 {name=l1018 sig_type=std_logic lab=dp2t_r}
C {lab_pin.sym} -20 2560 0 0 {name=l1019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l1020 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 150 2600 0 0 {name=Rdp2t w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2570 0 0 {name=l1021 sig_type=std_logic lab=dp2t_r}
C {lab_pin.sym} 150 2630 0 0 {name=l1022 sig_type=std_logic lab=dp2t_c}
T {about 2 ns, the comparator tails recover before trk1 closes} 190 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=Cdp2t model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l1023 sig_type=std_logic lab=dp2t_c}
C {lab_pin.sym} 300 2630 0 0 {name=l1024 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 320 2540 0 0 0.2 0.2 {}
C {inv.sym} 450 2600 0 0 {name=dp2tb}
C {lab_pin.sym} 390 2600 0 0 {name=l1025 sig_type=std_logic lab=dp2t_c}
C {lab_pin.sym} 510 2600 0 0 {name=l1026 sig_type=std_logic lab=p2dd}
C {lab_pin.sym} 430 2560 0 0 {name=l1027 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 2640 0 0 {name=l1028 sig_type=std_logic lab=vss}
C {nor2.sym} 800 2600 0 0 {name=xn6}
C {lab_pin.sym} 740 2590 0 0 {name=l1029 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 740 2610 0 0 {name=l1030 sig_type=std_logic lab=p2dd}
C {lab_pin.sym} 860 2590 0 0 {name=l1031 sig_type=std_logic lab=trk1x}
C {lab_pin.sym} 780 2550 0 0 {name=l1032 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2650 0 0 {name=l1033 sig_type=std_logic lab=vss}
T {trk1 tracks q1 from p2d closing until the falling clock edge, while q1 is parked or settling} 0 2480 0 0 0.2 0.2 {}
C {nor2.sym} 0 2900 0 0 {name=xn7}
C {lab_pin.sym} -60 2890 0 0 {name=l1034 sig_type=std_logic lab=clkt}
C {lab_pin.sym} -60 2910 0 0 {name=l1035 sig_type=std_logic lab=l2dd}
C {lab_pin.sym} 60 2890 0 0 {name=l1036 sig_type=std_logic lab=trk2x}
C {lab_pin.sym} -20 2850 0 0 {name=l1037 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2950 0 0 {name=l1038 sig_type=std_logic lab=vss}
T {trk2 holds x2 from the rising clock edge until 2 ns after L2 falls, so x2 takes only a small reset kick back, before OTA2 settles in p2} 0 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=dtrk1m1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l1039 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3230 0 0 {name=l1040 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} -20 3200 0 0 {name=l1041 sig_type=std_logic lab=trk1x}
C {lab_pin.sym} 20 3200 0 0 {name=l1042 sig_type=std_logic lab=vdd}
T {fanout 4 into the output stage} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=dtrk1m1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 0 {name=l1043 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} 20 3350 0 0 {name=l1044 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3320 0 0 {name=l1045 sig_type=std_logic lab=trk1x}
C {lab_pin.sym} 20 3320 0 0 {name=l1046 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=dtrk1o1p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3230 0 0 {name=l1048 sig_type=std_logic lab=trk1b}
C {lab_pin.sym} 580 3200 0 0 {name=l1049 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} 620 3200 0 0 {name=l1050 sig_type=std_logic lab=vdd}
T {0.2 ns edge into 0.3 pF} 640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3320 0 0 {name=dtrk1o1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3290 0 0 {name=l1051 sig_type=std_logic lab=trk1b}
C {lab_pin.sym} 620 3350 0 0 {name=l1052 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3320 0 0 {name=l1053 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} 620 3320 0 0 {name=l1054 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=dtrk1m2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l1055 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3230 0 0 {name=l1056 sig_type=std_logic lab=dtrk1_b2}
C {lab_pin.sym} 280 3200 0 0 {name=l1057 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} 320 3200 0 0 {name=l1058 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3320 0 0 {name=dtrk1m2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3290 0 0 {name=l1059 sig_type=std_logic lab=dtrk1_b2}
C {lab_pin.sym} 320 3350 0 0 {name=l1060 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3320 0 0 {name=l1061 sig_type=std_logic lab=dtrk1_b1}
C {lab_pin.sym} 320 3320 0 0 {name=l1062 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=dtrk1o2p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l1063 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3230 0 0 {name=l1064 sig_type=std_logic lab=trk1}
C {lab_pin.sym} 880 3200 0 0 {name=l1065 sig_type=std_logic lab=dtrk1_b2}
C {lab_pin.sym} 920 3200 0 0 {name=l1066 sig_type=std_logic lab=vdd}
T {0.2 ns edge into 0.3 pF} 940 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3320 0 0 {name=dtrk1o2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3290 0 0 {name=l1067 sig_type=std_logic lab=trk1}
C {lab_pin.sym} 920 3350 0 0 {name=l1068 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3320 0 0 {name=l1069 sig_type=std_logic lab=dtrk1_b2}
C {lab_pin.sym} 920 3320 0 0 {name=l1070 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3160 0 0 {name=Cdtrk1w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3130 0 0 {name=l1071 sig_type=std_logic lab=trk1b}
C {lab_pin.sym} 1200 3190 0 0 {name=l1072 sig_type=std_logic lab=vss}
T {output wiring in the block} 1220 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3360 0 0 {name=Cdtrk1w2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3330 0 0 {name=l1073 sig_type=std_logic lab=trk1}
C {lab_pin.sym} 1200 3390 0 0 {name=l1074 sig_type=std_logic lab=vss}
T {output wiring in the block} 1220 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=dtrk2m1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l1075 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3630 0 0 {name=l1076 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} -20 3600 0 0 {name=l1077 sig_type=std_logic lab=trk2x}
C {lab_pin.sym} 20 3600 0 0 {name=l1078 sig_type=std_logic lab=vdd}
T {fanout 4 into the output stage} 40 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3720 0 0 {name=dtrk2m1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 0 {name=l1079 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} 20 3750 0 0 {name=l1080 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3720 0 0 {name=l1081 sig_type=std_logic lab=trk2x}
C {lab_pin.sym} 20 3720 0 0 {name=l1082 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 40 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=dtrk2o1p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l1083 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3630 0 0 {name=l1084 sig_type=std_logic lab=trk2}
C {lab_pin.sym} 580 3600 0 0 {name=l1085 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} 620 3600 0 0 {name=l1086 sig_type=std_logic lab=vdd}
T {0.2 ns edge into 0.3 pF} 640 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3720 0 0 {name=dtrk2o1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3690 0 0 {name=l1087 sig_type=std_logic lab=trk2}
C {lab_pin.sym} 620 3750 0 0 {name=l1088 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3720 0 0 {name=l1089 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} 620 3720 0 0 {name=l1090 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 640 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=dtrk2m2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 0 {name=l1091 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3630 0 0 {name=l1092 sig_type=std_logic lab=dtrk2_b2}
C {lab_pin.sym} 280 3600 0 0 {name=l1093 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} 320 3600 0 0 {name=l1094 sig_type=std_logic lab=vdd}
T {as m1, balances the two legs} 340 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3720 0 0 {name=dtrk2m2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3690 0 0 {name=l1095 sig_type=std_logic lab=dtrk2_b2}
C {lab_pin.sym} 320 3750 0 0 {name=l1096 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3720 0 0 {name=l1097 sig_type=std_logic lab=dtrk2_b1}
C {lab_pin.sym} 320 3720 0 0 {name=l1098 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 340 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3600 0 0 {name=dtrk2o2p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l1099 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3630 0 0 {name=l1100 sig_type=std_logic lab=trk2b}
C {lab_pin.sym} 880 3600 0 0 {name=l1101 sig_type=std_logic lab=dtrk2_b2}
C {lab_pin.sym} 920 3600 0 0 {name=l1102 sig_type=std_logic lab=vdd}
T {0.2 ns edge into 0.3 pF} 940 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3720 0 0 {name=dtrk2o2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3690 0 0 {name=l1103 sig_type=std_logic lab=trk2b}
C {lab_pin.sym} 920 3750 0 0 {name=l1104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3720 0 0 {name=l1105 sig_type=std_logic lab=dtrk2_b2}
C {lab_pin.sym} 920 3720 0 0 {name=l1106 sig_type=std_logic lab=vss}
T {half the pmos, equal edges} 940 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3560 0 0 {name=Cdtrk2w1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3530 0 0 {name=l1107 sig_type=std_logic lab=trk2}
C {lab_pin.sym} 1200 3590 0 0 {name=l1108 sig_type=std_logic lab=vss}
T {output wiring in the block} 1220 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3760 0 0 {name=Cdtrk2w2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3730 0 0 {name=l1109 sig_type=std_logic lab=trk2b}
C {lab_pin.sym} 1200 3790 0 0 {name=l1110 sig_type=std_logic lab=vss}
T {output wiring in the block} 1220 3700 0 0 0.2 0.2 {}
C {inv.sym} 1000 2900 0 0 {name=dl2ta}
C {lab_pin.sym} 940 2900 0 0 {name=l3000 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1060 2900 0 0 {name=l3001 sig_type=std_logic lab=dl2t_r}
C {lab_pin.sym} 980 2860 0 0 {name=l3002 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2940 0 0 {name=l3003 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1150 2900 0 0 {name=Rdl2t w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 2870 0 0 {name=l3004 sig_type=std_logic lab=dl2t_r}
C {lab_pin.sym} 1150 2930 0 0 {name=l3005 sig_type=std_logic lab=dl2t_c}
T {about 2 ns, the comparator tails recover before trk2 closes} 1190 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2900 0 0 {name=Cdl2t model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2870 0 0 {name=l3006 sig_type=std_logic lab=dl2t_c}
C {lab_pin.sym} 1300 2930 0 0 {name=l3007 sig_type=std_logic lab=vss}
T {sets the delay with the rppd} 1320 2840 0 0 0.2 0.2 {}
C {inv.sym} 1450 2900 0 0 {name=dl2tb}
C {lab_pin.sym} 1390 2900 0 0 {name=l3008 sig_type=std_logic lab=dl2t_c}
C {lab_pin.sym} 1510 2900 0 0 {name=l3009 sig_type=std_logic lab=l2dd}
C {lab_pin.sym} 1430 2860 0 0 {name=l3010 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 2940 0 0 {name=l3011 sig_type=std_logic lab=vss}
