v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {clocked tail shared by both pairs} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M12 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bleed, settles the tail early in reset} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=xl}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {signal pair, area for 5 mV sigma} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M3 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=xr}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {signal pair, area for 5 mV sigma} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=grn}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {reference pair, equal to signal pair} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=grp}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {reference pair, equal to signal pair} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {latch nmos, long for matching} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M7 l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {latch nmos, long for matching} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l34 sig_type=std_logic lab=outl}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=outr}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {latch pmos, regeneration speed} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M9 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 230 0 0 {name=l38 sig_type=std_logic lab=outr}
C {lab_pin.sym} 240 200 0 0 {name=l39 sig_type=std_logic lab=outl}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {latch pmos, regeneration speed} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l42 sig_type=std_logic lab=outl}
C {lab_pin.sym} 500 200 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {reset, light load on outputs} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l46 sig_type=std_logic lab=outr}
C {lab_pin.sym} 760 200 0 0 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {reset, light load on outputs} 820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 230 0 0 {name=l50 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1020 200 0 0 {name=l51 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1060 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {minimum, little state-dependent load} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 230 0 0 {name=l54 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1280 200 0 0 {name=l55 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1320 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {feedback pull-up drives q} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l59 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {at vss, load free of the state} 1600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1840 230 0 0 {name=l62 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1800 200 0 0 {name=l63 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1840 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {series pull-down} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l66 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -20 400 0 0 {name=l67 sig_type=std_logic lab=outr}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, little state-dependent load} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 430 0 0 {name=l70 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 240 400 0 0 {name=l71 sig_type=std_logic lab=ql}
C {lab_pin.sym} 280 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {feedback pull-up drives qb} 300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 540 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l75 sig_type=std_logic lab=outr}
C {lab_pin.sym} 540 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {at vss, load free of the state} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 760 400 0 0 {name=l79 sig_type=std_logic lab=ql}
C {lab_pin.sym} 800 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {series pull-down} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l81 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1040 430 0 0 {name=l82 sig_type=std_logic lab=vss}
T {local wiring} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l83 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1300 430 0 0 {name=l84 sig_type=std_logic lab=vss}
T {local wiring} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 400 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l85 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1560 430 0 0 {name=l86 sig_type=std_logic lab=vss}
T {local wiring} 1580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 400 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l87 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1820 430 0 0 {name=l88 sig_type=std_logic lab=vss}
T {local wiring} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l89 sig_type=std_logic lab=ql}
C {lab_pin.sym} 0 630 0 0 {name=l90 sig_type=std_logic lab=vss}
T {latch wiring} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l91 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 260 630 0 0 {name=l92 sig_type=std_logic lab=vss}
T {latch wiring} 280 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l93 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 630 0 0 {name=l94 sig_type=std_logic lab=vss}
T {clock stub} 540 540 0 0 0.2 0.2 {}
T {The latch reads outl and outr through the bottom nmos of each nand and a minimum pmos, so its load on the core hardly depends on the stored bit.} -400 -200 0 0 0.2 0.2 {}
T {The bleed holds the tail a few hundred mV up in reset, so the input gates reach their reset charge before q1 is released.} -400 -170 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {ipin.sym} -400 280 0 0 {name=p10 lab=trk}
C {ipin.sym} -400 320 0 0 {name=p11 lab=trkb}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mtgpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l1000 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 830 0 0 {name=l1001 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 800 0 0 {name=l1002 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 800 0 0 {name=l1003 sig_type=std_logic lab=vss}
T {track, small for low injection} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=Mtgpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l1004 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 830 0 0 {name=l1005 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 800 0 0 {name=l1006 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 280 800 0 0 {name=l1007 sig_type=std_logic lab=vdd}
T {track, carries mid-supply at ss_cold} 300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=Chgp model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l1008 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 830 0 0 {name=l1009 sig_type=std_logic lab=vss}
T {hold, about 5 x the gate} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mtgnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l1010 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 830 0 0 {name=l1011 sig_type=std_logic lab=gn}
C {lab_pin.sym} 780 800 0 0 {name=l1012 sig_type=std_logic lab=trk}
C {lab_pin.sym} 820 800 0 0 {name=l1013 sig_type=std_logic lab=vss}
T {track, small for low injection} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 800 0 0 {name=Mtgnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l1014 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 830 0 0 {name=l1015 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 800 0 0 {name=l1016 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1080 800 0 0 {name=l1017 sig_type=std_logic lab=vdd}
T {track, carries mid-supply at ss_cold} 1100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 800 0 0 {name=Chgn model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l1018 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 830 0 0 {name=l1019 sig_type=std_logic lab=vss}
T {hold, about 5 x the gate} 1340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mtgrpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l1020 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1620 830 0 0 {name=l1021 sig_type=std_logic lab=grp}
C {lab_pin.sym} 1580 800 0 0 {name=l1022 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1620 800 0 0 {name=l1023 sig_type=std_logic lab=vss}
T {track, small for low injection} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 800 0 0 {name=Mtgrpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l1024 sig_type=std_logic lab=grp}
C {lab_pin.sym} 1880 830 0 0 {name=l1025 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1840 800 0 0 {name=l1026 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1880 800 0 0 {name=l1027 sig_type=std_logic lab=vdd}
T {track, carries mid-supply at ss_cold} 1900 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 800 0 0 {name=Chgrp model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l1028 sig_type=std_logic lab=grp}
C {lab_pin.sym} 2120 830 0 0 {name=l1029 sig_type=std_logic lab=vss}
T {hold, about 5 x the gate} 2140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=Mtgrnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l1030 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2420 830 0 0 {name=l1031 sig_type=std_logic lab=grn}
C {lab_pin.sym} 2380 800 0 0 {name=l1032 sig_type=std_logic lab=trk}
C {lab_pin.sym} 2420 800 0 0 {name=l1033 sig_type=std_logic lab=vss}
T {track, small for low injection} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 800 0 0 {name=Mtgrnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 770 0 0 {name=l1034 sig_type=std_logic lab=grn}
C {lab_pin.sym} 2680 830 0 0 {name=l1035 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2640 800 0 0 {name=l1036 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2680 800 0 0 {name=l1037 sig_type=std_logic lab=vdd}
T {track, carries mid-supply at ss_cold} 2700 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 800 0 0 {name=Chgrn model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 770 0 0 {name=l1038 sig_type=std_logic lab=grn}
C {lab_pin.sym} 2920 830 0 0 {name=l1039 sig_type=std_logic lab=vss}
T {hold, about 5 x the gate} 2940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mbqip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l1040 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l1041 sig_type=std_logic lab=qi}
C {lab_pin.sym} -20 1000 0 0 {name=l1042 sig_type=std_logic lab=ql}
C {lab_pin.sym} 20 1000 0 0 {name=l1043 sig_type=std_logic lab=vdd}
T {first stage, light on the latch} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=Mbqin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l1044 sig_type=std_logic lab=qi}
C {lab_pin.sym} 280 1030 0 0 {name=l1045 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1000 0 0 {name=l1046 sig_type=std_logic lab=ql}
C {lab_pin.sym} 280 1000 0 0 {name=l1047 sig_type=std_logic lab=vss}
T {half the pmos} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=Mbqp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l1048 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1030 0 0 {name=l1049 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 1000 0 0 {name=l1050 sig_type=std_logic lab=qi}
C {lab_pin.sym} 540 1000 0 0 {name=l1051 sig_type=std_logic lab=vdd}
T {drives the 100 fF DAC select} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=Mbqn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l1052 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 1030 0 0 {name=l1053 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1000 0 0 {name=l1054 sig_type=std_logic lab=qi}
C {lab_pin.sym} 800 1000 0 0 {name=l1055 sig_type=std_logic lab=vss}
T {half the pmos} 820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=Mbqbip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l1056 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1030 0 0 {name=l1057 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1020 1000 0 0 {name=l1058 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1060 1000 0 0 {name=l1059 sig_type=std_logic lab=vdd}
T {first stage, light on the latch} 1080 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=Mbqbin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l1060 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1320 1030 0 0 {name=l1061 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l1062 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1320 1000 0 0 {name=l1063 sig_type=std_logic lab=vss}
T {half the pmos} 1340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=Mbqbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l1064 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1030 0 0 {name=l1065 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 1000 0 0 {name=l1066 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1580 1000 0 0 {name=l1067 sig_type=std_logic lab=vdd}
T {drives the 100 fF DAC select} 1600 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=Mbqbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l1068 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1840 1030 0 0 {name=l1069 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1000 0 0 {name=l1070 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1840 1000 0 0 {name=l1071 sig_type=std_logic lab=vss}
T {half the pmos} 1860 940 0 0 0.2 0.2 {}
T {Every input gate has its own switch and hold capacitor, so the strobe and reset kicks land on the hold capacitors while the track switches are open, and never on q1 or x2.} -400 -230 0 0 0.2 0.2 {}
