v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Ra1 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {12.5 mV unit, 9 uA string; equal units keep the tap ratios exact} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=Ra2 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=a2}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=Ra3 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=a3}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Ra4 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=a4}
C {lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=Ra5 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=Ra6 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=Ra7 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=Ra8 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1840 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Ra9 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=t1m7}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=a8}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=Ra10 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l28 sig_type=std_logic lab=a10}
C {lab_pin.sym} 260 230 0 0 {name=l29 sig_type=std_logic lab=t1m7}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=Ra11 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l31 sig_type=std_logic lab=t1m5}
C {lab_pin.sym} 520 230 0 0 {name=l32 sig_type=std_logic lab=a10}
C {lab_pin.sym} 540 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=Ra12 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l34 sig_type=std_logic lab=a12}
C {lab_pin.sym} 780 230 0 0 {name=l35 sig_type=std_logic lab=t1m5}
C {lab_pin.sym} 800 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=Ra13 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l37 sig_type=std_logic lab=t1m3}
C {lab_pin.sym} 1040 230 0 0 {name=l38 sig_type=std_logic lab=a12}
C {lab_pin.sym} 1060 200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=Ra14 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l40 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1300 230 0 0 {name=l41 sig_type=std_logic lab=t1m3}
C {lab_pin.sym} 1320 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=Ra15 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 0 {name=l43 sig_type=std_logic lab=t1m1}
C {lab_pin.sym} 1560 230 0 0 {name=l44 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1580 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=Ra16 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l46 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 230 0 0 {name=l47 sig_type=std_logic lab=t1m1}
C {lab_pin.sym} 1840 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Ra17 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l49 sig_type=std_logic lab=t1p1}
C {lab_pin.sym} 0 430 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=Ra18 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l52 sig_type=std_logic lab=a18}
C {lab_pin.sym} 260 430 0 0 {name=l53 sig_type=std_logic lab=t1p1}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=Ra19 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l55 sig_type=std_logic lab=t1p3}
C {lab_pin.sym} 520 430 0 0 {name=l56 sig_type=std_logic lab=a18}
C {lab_pin.sym} 540 400 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=Ra20 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l58 sig_type=std_logic lab=a20}
C {lab_pin.sym} 780 430 0 0 {name=l59 sig_type=std_logic lab=t1p3}
C {lab_pin.sym} 800 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=Ra21 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l61 sig_type=std_logic lab=t1p5}
C {lab_pin.sym} 1040 430 0 0 {name=l62 sig_type=std_logic lab=a20}
C {lab_pin.sym} 1060 400 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=Ra22 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l64 sig_type=std_logic lab=a22}
C {lab_pin.sym} 1300 430 0 0 {name=l65 sig_type=std_logic lab=t1p5}
C {lab_pin.sym} 1320 400 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=Ra23 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l67 sig_type=std_logic lab=t1p7}
C {lab_pin.sym} 1560 430 0 0 {name=l68 sig_type=std_logic lab=a22}
C {lab_pin.sym} 1580 400 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=Ra24 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l70 sig_type=std_logic lab=a24}
C {lab_pin.sym} 1820 430 0 0 {name=l71 sig_type=std_logic lab=t1p7}
C {lab_pin.sym} 1840 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Ra25 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l73 sig_type=std_logic lab=a25}
C {lab_pin.sym} 0 630 0 0 {name=l74 sig_type=std_logic lab=a24}
C {lab_pin.sym} 20 600 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=Ra26 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l76 sig_type=std_logic lab=a26}
C {lab_pin.sym} 260 630 0 0 {name=l77 sig_type=std_logic lab=a25}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=Ra27 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l79 sig_type=std_logic lab=a27}
C {lab_pin.sym} 520 630 0 0 {name=l80 sig_type=std_logic lab=a26}
C {lab_pin.sym} 540 600 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=Ra28 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l82 sig_type=std_logic lab=a28}
C {lab_pin.sym} 780 630 0 0 {name=l83 sig_type=std_logic lab=a27}
C {lab_pin.sym} 800 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=Ra29 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l85 sig_type=std_logic lab=a29}
C {lab_pin.sym} 1040 630 0 0 {name=l86 sig_type=std_logic lab=a28}
C {lab_pin.sym} 1060 600 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=Ra30 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l88 sig_type=std_logic lab=a30}
C {lab_pin.sym} 1300 630 0 0 {name=l89 sig_type=std_logic lab=a29}
C {lab_pin.sym} 1320 600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=Ra31 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l91 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1560 630 0 0 {name=l92 sig_type=std_logic lab=a30}
C {lab_pin.sym} 1580 600 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=Ra32 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l94 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 630 0 0 {name=l95 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1840 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rb1 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l97 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 1030 0 0 {name=l98 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=vss}
T {12.5 mV unit, 9 uA string; equal units keep the tap ratios exact} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=Rb2 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 0 {name=l100 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 1030 0 0 {name=l101 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 1000 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=Rb3 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_pin.sym} 520 1030 0 0 {name=l104 sig_type=std_logic lab=b2}
C {lab_pin.sym} 540 1000 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=Rb4 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 970 0 0 {name=l106 sig_type=std_logic lab=b4}
C {lab_pin.sym} 780 1030 0 0 {name=l107 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=Rb5 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l109 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1040 1030 0 0 {name=l110 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 1000 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=Rb6 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l112 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1300 1030 0 0 {name=l113 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1320 1000 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1000 0 0 {name=Rb7 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 970 0 0 {name=l115 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1560 1030 0 0 {name=l116 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1580 1000 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=Rb8 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l118 sig_type=std_logic lab=b8}
C {lab_pin.sym} 1820 1030 0 0 {name=l119 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1840 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rb9 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l121 sig_type=std_logic lab=t2m7}
C {lab_pin.sym} 0 1230 0 0 {name=l122 sig_type=std_logic lab=b8}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=Rb10 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l124 sig_type=std_logic lab=b10}
C {lab_pin.sym} 260 1230 0 0 {name=l125 sig_type=std_logic lab=t2m7}
C {lab_pin.sym} 280 1200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=Rb11 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l127 sig_type=std_logic lab=t2m5}
C {lab_pin.sym} 520 1230 0 0 {name=l128 sig_type=std_logic lab=b10}
C {lab_pin.sym} 540 1200 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=Rb12 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l130 sig_type=std_logic lab=b12}
C {lab_pin.sym} 780 1230 0 0 {name=l131 sig_type=std_logic lab=t2m5}
C {lab_pin.sym} 800 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=Rb13 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l133 sig_type=std_logic lab=t2m3}
C {lab_pin.sym} 1040 1230 0 0 {name=l134 sig_type=std_logic lab=b12}
C {lab_pin.sym} 1060 1200 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=Rb14 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l136 sig_type=std_logic lab=b14}
C {lab_pin.sym} 1300 1230 0 0 {name=l137 sig_type=std_logic lab=t2m3}
C {lab_pin.sym} 1320 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=Rb15 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l139 sig_type=std_logic lab=t2m1}
C {lab_pin.sym} 1560 1230 0 0 {name=l140 sig_type=std_logic lab=b14}
C {lab_pin.sym} 1580 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=Rb16 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l142 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 sig_type=std_logic lab=t2m1}
C {lab_pin.sym} 1840 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rb17 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l145 sig_type=std_logic lab=t2p1}
C {lab_pin.sym} 0 1430 0 0 {name=l146 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1400 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=Rb18 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l148 sig_type=std_logic lab=b18}
C {lab_pin.sym} 260 1430 0 0 {name=l149 sig_type=std_logic lab=t2p1}
C {lab_pin.sym} 280 1400 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=Rb19 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l151 sig_type=std_logic lab=t2p3}
C {lab_pin.sym} 520 1430 0 0 {name=l152 sig_type=std_logic lab=b18}
C {lab_pin.sym} 540 1400 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=Rb20 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l154 sig_type=std_logic lab=b20}
C {lab_pin.sym} 780 1430 0 0 {name=l155 sig_type=std_logic lab=t2p3}
C {lab_pin.sym} 800 1400 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=Rb21 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l157 sig_type=std_logic lab=t2p5}
C {lab_pin.sym} 1040 1430 0 0 {name=l158 sig_type=std_logic lab=b20}
C {lab_pin.sym} 1060 1400 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=Rb22 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l160 sig_type=std_logic lab=b22}
C {lab_pin.sym} 1300 1430 0 0 {name=l161 sig_type=std_logic lab=t2p5}
C {lab_pin.sym} 1320 1400 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=Rb23 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l163 sig_type=std_logic lab=t2p7}
C {lab_pin.sym} 1560 1430 0 0 {name=l164 sig_type=std_logic lab=b22}
C {lab_pin.sym} 1580 1400 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1400 0 0 {name=Rb24 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l166 sig_type=std_logic lab=b24}
C {lab_pin.sym} 1820 1430 0 0 {name=l167 sig_type=std_logic lab=t2p7}
C {lab_pin.sym} 1840 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rb25 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l169 sig_type=std_logic lab=b25}
C {lab_pin.sym} 0 1630 0 0 {name=l170 sig_type=std_logic lab=b24}
C {lab_pin.sym} 20 1600 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=Rb26 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l172 sig_type=std_logic lab=b26}
C {lab_pin.sym} 260 1630 0 0 {name=l173 sig_type=std_logic lab=b25}
C {lab_pin.sym} 280 1600 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=Rb27 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l175 sig_type=std_logic lab=b27}
C {lab_pin.sym} 520 1630 0 0 {name=l176 sig_type=std_logic lab=b26}
C {lab_pin.sym} 540 1600 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1600 0 0 {name=Rb28 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1570 0 0 {name=l178 sig_type=std_logic lab=b28}
C {lab_pin.sym} 780 1630 0 0 {name=l179 sig_type=std_logic lab=b27}
C {lab_pin.sym} 800 1600 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=Rb29 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l181 sig_type=std_logic lab=b29}
C {lab_pin.sym} 1040 1630 0 0 {name=l182 sig_type=std_logic lab=b28}
C {lab_pin.sym} 1060 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=Rb30 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l184 sig_type=std_logic lab=b30}
C {lab_pin.sym} 1300 1630 0 0 {name=l185 sig_type=std_logic lab=b29}
C {lab_pin.sym} 1320 1600 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1600 0 0 {name=Rb31 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1570 0 0 {name=l187 sig_type=std_logic lab=b31}
C {lab_pin.sym} 1560 1630 0 0 {name=l188 sig_type=std_logic lab=b30}
C {lab_pin.sym} 1580 1600 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1600 0 0 {name=Rb32 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1570 0 0 {name=l190 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 1630 0 0 {name=l191 sig_type=std_logic lab=b31}
C {lab_pin.sym} 1840 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l385 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 4030 0 0 {name=l386 sig_type=std_logic lab=vss}
T {7 pF, one of three that hold vcm through the park charge} 20 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 4000 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3970 0 0 {name=l387 sig_type=std_logic lab=t1m7}
C {lab_pin.sym} 260 4030 0 0 {name=l388 sig_type=std_logic lab=vss}
T {tap decoupling} 280 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4000 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l389 sig_type=std_logic lab=t1m5}
C {lab_pin.sym} 520 4030 0 0 {name=l390 sig_type=std_logic lab=vss}
T {tap decoupling} 540 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 4000 0 0 {name=C4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3970 0 0 {name=l391 sig_type=std_logic lab=t1m3}
C {lab_pin.sym} 780 4030 0 0 {name=l392 sig_type=std_logic lab=vss}
T {tap decoupling} 800 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4000 0 0 {name=C5 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3970 0 0 {name=l393 sig_type=std_logic lab=t1m1}
C {lab_pin.sym} 1040 4030 0 0 {name=l394 sig_type=std_logic lab=vss}
T {tap decoupling} 1060 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 4000 0 0 {name=C6 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3970 0 0 {name=l395 sig_type=std_logic lab=t1p1}
C {lab_pin.sym} 1300 4030 0 0 {name=l396 sig_type=std_logic lab=vss}
T {tap decoupling} 1320 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 4000 0 0 {name=C7 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3970 0 0 {name=l397 sig_type=std_logic lab=t1p3}
C {lab_pin.sym} 1560 4030 0 0 {name=l398 sig_type=std_logic lab=vss}
T {tap decoupling} 1580 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 4000 0 0 {name=C8 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 0 {name=l399 sig_type=std_logic lab=t1p5}
C {lab_pin.sym} 1820 4030 0 0 {name=l400 sig_type=std_logic lab=vss}
T {tap decoupling} 1840 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 4000 0 0 {name=C9 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 3970 0 0 {name=l401 sig_type=std_logic lab=t1p7}
C {lab_pin.sym} 2080 4030 0 0 {name=l402 sig_type=std_logic lab=vss}
T {tap decoupling} 2100 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=C10 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l403 sig_type=std_logic lab=t2m7}
C {lab_pin.sym} 0 4230 0 0 {name=l404 sig_type=std_logic lab=vss}
T {tap decoupling} 20 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 4200 0 0 {name=C11 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 4170 0 0 {name=l405 sig_type=std_logic lab=t2m5}
C {lab_pin.sym} 260 4230 0 0 {name=l406 sig_type=std_logic lab=vss}
T {tap decoupling} 280 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4200 0 0 {name=C12 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 4170 0 0 {name=l407 sig_type=std_logic lab=t2m3}
C {lab_pin.sym} 520 4230 0 0 {name=l408 sig_type=std_logic lab=vss}
T {tap decoupling} 540 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 4200 0 0 {name=C13 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 4170 0 0 {name=l409 sig_type=std_logic lab=t2m1}
C {lab_pin.sym} 780 4230 0 0 {name=l410 sig_type=std_logic lab=vss}
T {tap decoupling} 800 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4200 0 0 {name=C14 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4170 0 0 {name=l411 sig_type=std_logic lab=t2p1}
C {lab_pin.sym} 1040 4230 0 0 {name=l412 sig_type=std_logic lab=vss}
T {tap decoupling} 1060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 4200 0 0 {name=C15 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 4170 0 0 {name=l413 sig_type=std_logic lab=t2p3}
C {lab_pin.sym} 1300 4230 0 0 {name=l414 sig_type=std_logic lab=vss}
T {tap decoupling} 1320 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 4200 0 0 {name=C16 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 4170 0 0 {name=l415 sig_type=std_logic lab=t2p5}
C {lab_pin.sym} 1560 4230 0 0 {name=l416 sig_type=std_logic lab=vss}
T {tap decoupling} 1580 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 4200 0 0 {name=C17 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=l417 sig_type=std_logic lab=t2p7}
C {lab_pin.sym} 1820 4230 0 0 {name=l418 sig_type=std_logic lab=vss}
T {tap decoupling} 1840 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4400 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l419 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 4430 0 0 {name=l420 sig_type=std_logic lab=vss}
T {reference wiring} 20 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 4400 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 4370 0 0 {name=l421 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 260 4430 0 0 {name=l422 sig_type=std_logic lab=vss}
T {reference wiring} 280 4340 0 0 0.2 0.2 {}
T {Two equal strings, one for each quantizer, because the stage-1 taps sit at alpha = 0.5 and so at the same levels as the stage-2 taps. Both midpoints are vcm, which halves its source resistance.} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p4 lab=t1m7}
C {opin.sym} -400 160 0 0 {name=p5 lab=t1m5}
C {opin.sym} -400 200 0 0 {name=p6 lab=t1m3}
C {opin.sym} -400 240 0 0 {name=p7 lab=t1m1}
C {opin.sym} -400 280 0 0 {name=p8 lab=t1p1}
C {opin.sym} -400 320 0 0 {name=p9 lab=t1p3}
C {opin.sym} -400 360 0 0 {name=p10 lab=t1p5}
C {opin.sym} -400 400 0 0 {name=p11 lab=t1p7}
C {opin.sym} -400 440 0 0 {name=p12 lab=t2m7}
C {opin.sym} -400 480 0 0 {name=p13 lab=t2m5}
C {opin.sym} -400 520 0 0 {name=p14 lab=t2m3}
C {opin.sym} -400 560 0 0 {name=p15 lab=t2m1}
C {opin.sym} -400 600 0 0 {name=p16 lab=t2p1}
C {opin.sym} -400 640 0 0 {name=p17 lab=t2p3}
C {opin.sym} -400 680 0 0 {name=p18 lab=t2p5}
C {opin.sym} -400 720 0 0 {name=p19 lab=t2p7}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 4600 0 0 {name=C1b model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4570 0 0 {name=l5000 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 4630 0 0 {name=l5001 sig_type=std_logic lab=vss}
T {7 pF, second part of the vcm capacitor} 20 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=C1c model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l5002 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 5030 0 0 {name=l5003 sig_type=std_logic lab=vss}
T {7 pF, third part, for the kick of the q1 island's 16 um park and plate gates at each p2 edge} 20 4940 0 0 0.2 0.2 {}
