v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefn}
T {455 ohm unit, 14 uA string} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=n1}
T {455 ohm unit, 14 uA string} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R3 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=n2}
T {455 ohm unit, 14 uA string} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=n4}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=n3}
T {455 ohm unit, 14 uA string} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R5 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=n4}
T {455 ohm unit, 14 uA string} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R6 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=n5}
T {455 ohm unit, 14 uA string} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R7 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1560 30 0 0 {name=l14 sig_type=std_logic lab=n6}
T {455 ohm unit, 14 uA string} 1580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R8 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1820 30 0 0 {name=l16 sig_type=std_logic lab=n7}
T {455 ohm unit, 14 uA string} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R9 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=n9}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=n8}
T {455 ohm unit, 14 uA string} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R10 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l19 sig_type=std_logic lab=n10}
C {lab_pin.sym} 260 230 0 0 {name=l20 sig_type=std_logic lab=n9}
T {455 ohm unit, 14 uA string} 280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R11 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l21 sig_type=std_logic lab=t1m7}
C {lab_pin.sym} 520 230 0 0 {name=l22 sig_type=std_logic lab=n10}
T {455 ohm unit, 14 uA string} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R12 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l23 sig_type=std_logic lab=n12}
C {lab_pin.sym} 780 230 0 0 {name=l24 sig_type=std_logic lab=t1m7}
T {455 ohm unit, 14 uA string} 800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R13 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l25 sig_type=std_logic lab=n13}
C {lab_pin.sym} 1040 230 0 0 {name=l26 sig_type=std_logic lab=n12}
T {455 ohm unit, 14 uA string} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R14 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l27 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1300 230 0 0 {name=l28 sig_type=std_logic lab=n13}
T {455 ohm unit, 14 uA string} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=R15 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 0 {name=l29 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1560 230 0 0 {name=l30 sig_type=std_logic lab=n14}
T {455 ohm unit, 14 uA string} 1580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=R16 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l31 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1820 230 0 0 {name=l32 sig_type=std_logic lab=n15}
T {455 ohm unit, 14 uA string} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R17 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=t1m5}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=n16}
T {455 ohm unit, 14 uA string} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R18 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l35 sig_type=std_logic lab=t2m7}
C {lab_pin.sym} 260 430 0 0 {name=l36 sig_type=std_logic lab=t1m5}
T {455 ohm unit, 14 uA string} 280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=R19 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l37 sig_type=std_logic lab=n19}
C {lab_pin.sym} 520 430 0 0 {name=l38 sig_type=std_logic lab=t2m7}
T {455 ohm unit, 14 uA string} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=R20 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l39 sig_type=std_logic lab=n20}
C {lab_pin.sym} 780 430 0 0 {name=l40 sig_type=std_logic lab=n19}
T {455 ohm unit, 14 uA string} 800 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R21 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l41 sig_type=std_logic lab=n21}
C {lab_pin.sym} 1040 430 0 0 {name=l42 sig_type=std_logic lab=n20}
T {455 ohm unit, 14 uA string} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=R22 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l43 sig_type=std_logic lab=t2m5}
C {lab_pin.sym} 1300 430 0 0 {name=l44 sig_type=std_logic lab=n21}
T {455 ohm unit, 14 uA string} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=R23 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l45 sig_type=std_logic lab=t1m3}
C {lab_pin.sym} 1560 430 0 0 {name=l46 sig_type=std_logic lab=t2m5}
T {455 ohm unit, 14 uA string} 1580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=R24 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l47 sig_type=std_logic lab=n24}
C {lab_pin.sym} 1820 430 0 0 {name=l48 sig_type=std_logic lab=t1m3}
T {455 ohm unit, 14 uA string} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R25 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=n25}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=n24}
T {455 ohm unit, 14 uA string} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=R26 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l51 sig_type=std_logic lab=t2m3}
C {lab_pin.sym} 260 630 0 0 {name=l52 sig_type=std_logic lab=n25}
T {455 ohm unit, 14 uA string} 280 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=R27 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l53 sig_type=std_logic lab=n27}
C {lab_pin.sym} 520 630 0 0 {name=l54 sig_type=std_logic lab=t2m3}
T {455 ohm unit, 14 uA string} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R28 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l55 sig_type=std_logic lab=n28}
C {lab_pin.sym} 780 630 0 0 {name=l56 sig_type=std_logic lab=n27}
T {455 ohm unit, 14 uA string} 800 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=R29 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l57 sig_type=std_logic lab=t1m1}
C {lab_pin.sym} 1040 630 0 0 {name=l58 sig_type=std_logic lab=n28}
T {455 ohm unit, 14 uA string} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R30 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l59 sig_type=std_logic lab=t2m1}
C {lab_pin.sym} 1300 630 0 0 {name=l60 sig_type=std_logic lab=t1m1}
T {455 ohm unit, 14 uA string} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=R31 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l61 sig_type=std_logic lab=n31}
C {lab_pin.sym} 1560 630 0 0 {name=l62 sig_type=std_logic lab=t2m1}
T {455 ohm unit, 14 uA string} 1580 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=R32 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 630 0 0 {name=l64 sig_type=std_logic lab=n31}
T {455 ohm unit, 14 uA string} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R33 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l65 sig_type=std_logic lab=n33}
C {lab_pin.sym} 0 830 0 0 {name=l66 sig_type=std_logic lab=vcm}
T {455 ohm unit, 14 uA string} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=R34 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l67 sig_type=std_logic lab=t2p1}
C {lab_pin.sym} 260 830 0 0 {name=l68 sig_type=std_logic lab=n33}
T {455 ohm unit, 14 uA string} 280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=R35 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l69 sig_type=std_logic lab=t1p1}
C {lab_pin.sym} 520 830 0 0 {name=l70 sig_type=std_logic lab=t2p1}
T {455 ohm unit, 14 uA string} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=R36 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l71 sig_type=std_logic lab=n36}
C {lab_pin.sym} 780 830 0 0 {name=l72 sig_type=std_logic lab=t1p1}
T {455 ohm unit, 14 uA string} 800 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R37 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l73 sig_type=std_logic lab=n37}
C {lab_pin.sym} 1040 830 0 0 {name=l74 sig_type=std_logic lab=n36}
T {455 ohm unit, 14 uA string} 1060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=R38 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l75 sig_type=std_logic lab=t2p3}
C {lab_pin.sym} 1300 830 0 0 {name=l76 sig_type=std_logic lab=n37}
T {455 ohm unit, 14 uA string} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=R39 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l77 sig_type=std_logic lab=n39}
C {lab_pin.sym} 1560 830 0 0 {name=l78 sig_type=std_logic lab=t2p3}
T {455 ohm unit, 14 uA string} 1580 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 800 0 0 {name=R40 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 770 0 0 {name=l79 sig_type=std_logic lab=n40}
C {lab_pin.sym} 1820 830 0 0 {name=l80 sig_type=std_logic lab=n39}
T {455 ohm unit, 14 uA string} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R41 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l81 sig_type=std_logic lab=t1p3}
C {lab_pin.sym} 0 1030 0 0 {name=l82 sig_type=std_logic lab=n40}
T {455 ohm unit, 14 uA string} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=R42 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 0 {name=l83 sig_type=std_logic lab=t2p5}
C {lab_pin.sym} 260 1030 0 0 {name=l84 sig_type=std_logic lab=t1p3}
T {455 ohm unit, 14 uA string} 280 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=R43 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l85 sig_type=std_logic lab=n43}
C {lab_pin.sym} 520 1030 0 0 {name=l86 sig_type=std_logic lab=t2p5}
T {455 ohm unit, 14 uA string} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=R44 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 970 0 0 {name=l87 sig_type=std_logic lab=n44}
C {lab_pin.sym} 780 1030 0 0 {name=l88 sig_type=std_logic lab=n43}
T {455 ohm unit, 14 uA string} 800 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=R45 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l89 sig_type=std_logic lab=n45}
C {lab_pin.sym} 1040 1030 0 0 {name=l90 sig_type=std_logic lab=n44}
T {455 ohm unit, 14 uA string} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=R46 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l91 sig_type=std_logic lab=t2p7}
C {lab_pin.sym} 1300 1030 0 0 {name=l92 sig_type=std_logic lab=n45}
T {455 ohm unit, 14 uA string} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1000 0 0 {name=R47 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 970 0 0 {name=l93 sig_type=std_logic lab=t1p5}
C {lab_pin.sym} 1560 1030 0 0 {name=l94 sig_type=std_logic lab=t2p7}
T {455 ohm unit, 14 uA string} 1580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=R48 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l95 sig_type=std_logic lab=n48}
C {lab_pin.sym} 1820 1030 0 0 {name=l96 sig_type=std_logic lab=t1p5}
T {455 ohm unit, 14 uA string} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R49 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l97 sig_type=std_logic lab=n49}
C {lab_pin.sym} 0 1230 0 0 {name=l98 sig_type=std_logic lab=n48}
T {455 ohm unit, 14 uA string} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=R50 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l99 sig_type=std_logic lab=n50}
C {lab_pin.sym} 260 1230 0 0 {name=l100 sig_type=std_logic lab=n49}
T {455 ohm unit, 14 uA string} 280 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=R51 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l101 sig_type=std_logic lab=n51}
C {lab_pin.sym} 520 1230 0 0 {name=l102 sig_type=std_logic lab=n50}
T {455 ohm unit, 14 uA string} 540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=R52 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l103 sig_type=std_logic lab=n52}
C {lab_pin.sym} 780 1230 0 0 {name=l104 sig_type=std_logic lab=n51}
T {455 ohm unit, 14 uA string} 800 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=R53 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l105 sig_type=std_logic lab=t1p7}
C {lab_pin.sym} 1040 1230 0 0 {name=l106 sig_type=std_logic lab=n52}
T {455 ohm unit, 14 uA string} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=R54 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l107 sig_type=std_logic lab=n54}
C {lab_pin.sym} 1300 1230 0 0 {name=l108 sig_type=std_logic lab=t1p7}
T {455 ohm unit, 14 uA string} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=R55 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l109 sig_type=std_logic lab=n55}
C {lab_pin.sym} 1560 1230 0 0 {name=l110 sig_type=std_logic lab=n54}
T {455 ohm unit, 14 uA string} 1580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=R56 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l111 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1820 1230 0 0 {name=l112 sig_type=std_logic lab=n55}
T {455 ohm unit, 14 uA string} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R57 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l113 sig_type=std_logic lab=n57}
C {lab_pin.sym} 0 1430 0 0 {name=l114 sig_type=std_logic lab=n56}
T {455 ohm unit, 14 uA string} 20 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=R58 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l115 sig_type=std_logic lab=n58}
C {lab_pin.sym} 260 1430 0 0 {name=l116 sig_type=std_logic lab=n57}
T {455 ohm unit, 14 uA string} 280 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=R59 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l117 sig_type=std_logic lab=n59}
C {lab_pin.sym} 520 1430 0 0 {name=l118 sig_type=std_logic lab=n58}
T {455 ohm unit, 14 uA string} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=R60 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l119 sig_type=std_logic lab=n60}
C {lab_pin.sym} 780 1430 0 0 {name=l120 sig_type=std_logic lab=n59}
T {455 ohm unit, 14 uA string} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=R61 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l121 sig_type=std_logic lab=n61}
C {lab_pin.sym} 1040 1430 0 0 {name=l122 sig_type=std_logic lab=n60}
T {455 ohm unit, 14 uA string} 1060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=R62 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l123 sig_type=std_logic lab=n62}
C {lab_pin.sym} 1300 1430 0 0 {name=l124 sig_type=std_logic lab=n61}
T {455 ohm unit, 14 uA string} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=R63 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l125 sig_type=std_logic lab=n63}
C {lab_pin.sym} 1560 1430 0 0 {name=l126 sig_type=std_logic lab=n62}
T {455 ohm unit, 14 uA string} 1580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1400 0 0 {name=R64 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l127 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 1430 0 0 {name=l128 sig_type=std_logic lab=n63}
T {455 ohm unit, 14 uA string} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1630 0 0 {name=l130 sig_type=std_logic lab=vss}
T {3 pF, parking charge of q1, C_x and C_v} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l131 sig_type=std_logic lab=t1m7}
C {lab_pin.sym} 260 1630 0 0 {name=l132 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 280 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l133 sig_type=std_logic lab=t1m5}
C {lab_pin.sym} 520 1630 0 0 {name=l134 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=C4 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1570 0 0 {name=l135 sig_type=std_logic lab=t1m3}
C {lab_pin.sym} 780 1630 0 0 {name=l136 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 800 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=C5 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l137 sig_type=std_logic lab=t1m1}
C {lab_pin.sym} 1040 1630 0 0 {name=l138 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1600 0 0 {name=C6 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l139 sig_type=std_logic lab=t1p1}
C {lab_pin.sym} 1300 1630 0 0 {name=l140 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 1320 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=C7 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l141 sig_type=std_logic lab=t1p3}
C {lab_pin.sym} 1560 1630 0 0 {name=l142 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 1580 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1600 0 0 {name=C8 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l143 sig_type=std_logic lab=t1p5}
C {lab_pin.sym} 1820 1630 0 0 {name=l144 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C9 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l145 sig_type=std_logic lab=t1p7}
C {lab_pin.sym} 0 1830 0 0 {name=l146 sig_type=std_logic lab=vss}
T {kick per gate close to floating q1} 20 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1800 0 0 {name=C10 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l147 sig_type=std_logic lab=t2m7}
C {lab_pin.sym} 260 1830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 280 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1800 0 0 {name=C11 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l149 sig_type=std_logic lab=t2m5}
C {lab_pin.sym} 520 1830 0 0 {name=l150 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1800 0 0 {name=C12 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l151 sig_type=std_logic lab=t2m3}
C {lab_pin.sym} 780 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 800 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=C13 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l153 sig_type=std_logic lab=t2m1}
C {lab_pin.sym} 1040 1830 0 0 {name=l154 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 1060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1800 0 0 {name=C14 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l155 sig_type=std_logic lab=t2p1}
C {lab_pin.sym} 1300 1830 0 0 {name=l156 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1800 0 0 {name=C15 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l157 sig_type=std_logic lab=t2p3}
C {lab_pin.sym} 1560 1830 0 0 {name=l158 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 1580 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1800 0 0 {name=C16 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l159 sig_type=std_logic lab=t2p5}
C {lab_pin.sym} 1820 1830 0 0 {name=l160 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 1840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C17 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l161 sig_type=std_logic lab=t2p7}
C {lab_pin.sym} 0 2030 0 0 {name=l162 sig_type=std_logic lab=vss}
T {minimum, kick per gate close to x2} 20 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l163 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 260 2030 0 0 {name=l164 sig_type=std_logic lab=vss}
T {reference wiring} 280 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l165 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 520 2030 0 0 {name=l166 sig_type=std_logic lab=vss}
T {reference wiring} 540 1940 0 0 0.2 0.2 {}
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
