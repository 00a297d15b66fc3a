v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mirror, long for
supply rejection} -75 -625 0 1 0.2 0.2 {}
T {PTAT core unit, weak
inversion, long for
DIBL} -75 -25 0 1 0.2 0.2 {}
T {mirror diode} 290 -680 0 0 0.2 0.2 {}
T {4x unit, ln 4
across R1} 450 -40 0 0 0.2 0.2 {}
T {18k sets 5
uA and gm} 120 100 0 0 0.2 0.2 {}
T {weak pull-up, about
0.1 uA} 675 -640 0 0 0.2 0.2 {}
T {with M16 wins over
M7 once both cores
run} 750 -325 0 0 0.2 0.2 {}
T {series pull-down, su
falls only when both
cores run} 750 -125 0 0 0.2 0.2 {}
T {kicks the mirror
on from zero} 330 -370 0 1 0.2 0.2 {}
T {threshold core
mirror diode} 925 -625 0 1 0.2 0.2 {}
T {mirror, long for
supply rejection} 1400 -630 0 0 0.2 0.2 {}
T {follower onto R6, closes
the loop} 1045 -280 0 0 0.2 0.2 {}
T {45k, about 9 uA
from the Vgs of
M12} 970 -70 0 1 0.2 0.2 {}
T {its Vgs across R6
sets the current} 1400 -105 0 0 0.2 0.2 {}
T {dominant pole
of the
threshold loop} 1510 -190 0 0 0.2 0.2 {}
T {lifts va from
zero until the
core runs} 1750 -475 0 0 0.2 0.2 {}
T {unit 15k of four, 20 uA} 2060 -660 0 0 0.2 0.2 {}
T {3.8 pF feeds the
top-plate charge} 2190 -140 0 0 0.2 0.2 {}
T {PTAT share of ib1, 2x
unit, holds gm when
hot} 2530 10 0 0 0.2 0.2 {}
T {threshold share of
ib1, 3x, does not fall
at ss_cold} 2750 60 0 0 0.2 0.2 {}
T {PTAT share of ib2, 1x
unit} 3030 10 0 0 0.2 0.2 {}
T {threshold share of
ib2, half unit} 3250 60 0 0 0.2 0.2 {}
T {estimated wire loads} 2130 320 0 0 0.2 0.2 {}
T {Each output is a PTAT share from the beta multiplier (M1 to M4, R1) plus a threshold share, the Vgs of M12 across R6
(M10 to M13). The threshold share holds up at ss_cold where the PTAT share falls to 63% of tt, so ib1 stays at 81% of tt
there. M7 keeps su high until both cores run, and M9 and M17 start them} -300 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 1 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 0 0 0 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 250 110 0 0 {name=R1 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -600 0 1 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -600 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -100 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 -100 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -600 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -400 0 1 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1950 -600 0 0 {name=R2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1950 -450 0 0 {name=R3 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1950 -300 0 0 {name=R4 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1950 -150 0 0 {name=R5 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2100 -170 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2150 240 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2280 240 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2410 240 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M16 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 -100 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -300 0 1 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R6 w=1e-6 l=180e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -200 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=M14 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -100 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -600 0 1 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -600 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -450 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2660 -330 0 0 {name=p1 lab=ib1}
C {iopin.sym} 3160 -330 0 0 {name=p2 lab=ib2}
C {opin.sym} 2250 -200 0 0 {name=p3 lab=vicm}
C {iopin.sym} -300 -700 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 250 55 0 1 {name=l2 sig_type=std_logic lab=nr}
C {lab_wire.sym} 0 -300 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_wire.sym} 250 -300 0 1 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 670 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -600 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -520 0 1 {name=l7 sig_type=std_logic lab=su}
C {lab_pin.sym} 560 -300 0 0 {name=l8 sig_type=std_logic lab=n1}
C {lab_wire.sym} 600 -200 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 560 -100 0 0 {name=l10 sig_type=std_logic lab=vr}
C {lab_pin.sym} 930 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 -450 0 0 {name=l13 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1100 -200 1 1 {name=l14 sig_type=std_logic lab=vr}
C {lab_wire.sym} 1250 -440 0 1 {name=l15 sig_type=std_logic lab=va}
C {lab_pin.sym} 1560 -450 0 0 {name=l16 sig_type=std_logic lab=su}
C {lab_wire.sym} 1950 -495 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1950 -345 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2510 -100 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2730 -100 0 0 {name=l20 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3010 -100 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3230 -100 0 0 {name=l22 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2150 210 1 0 {name=l23 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2280 210 1 0 {name=l24 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 2410 210 1 0 {name=l25 sig_type=std_logic lab=ib2}
N 0 -600 0 -630 {}
N 250 -600 250 -630 {}
N 0 0 0 30 {}
N 250 0 320 0 {}
N 0 -630 0 -700 {}
N 250 -630 250 -700 {}
N 0 30 0 300 {}
N 250 140 250 300 {}
N 40 -600 210 -600 {}
N 210 -600 210 -540 {}
N 210 -540 250 -540 {}
N 40 0 210 0 {}
N 40 0 40 -60 {}
N 40 -60 0 -60 {}
N 0 -570 0 -300 {}
N 0 -300 0 -60 {}
N 0 -60 0 -30 {}
N 250 -570 250 -540 {}
N 250 -540 250 -480 {}
N 250 -480 250 -300 {}
N 250 -300 250 -30 {}
N 250 30 250 55 {}
N 250 55 250 80 {}
N 600 -600 600 -630 {}
N 600 -300 670 -300 {}
N 600 -100 600 -70 {}
N 430 -400 430 -370 {}
N 600 -630 600 -700 {}
N 600 -70 600 300 {}
N 430 -370 430 300 {}
N 600 -570 600 -520 {}
N 600 -520 600 -400 {}
N 600 -400 600 -330 {}
N 470 -400 600 -400 {}
N 430 -430 430 -480 {}
N 430 -480 250 -480 {}
N 600 -270 600 -200 {}
N 600 -200 600 -130 {}
N 1000 -600 1000 -630 {}
N 1250 -600 1250 -630 {}
N 1000 -300 930 -300 {}
N 1250 -100 1250 -70 {}
N 1600 -450 1670 -450 {}
N 1000 -630 1000 -700 {}
N 1250 -630 1250 -700 {}
N 1000 -70 1000 300 {}
N 1250 -70 1250 300 {}
N 1420 -170 1420 300 {}
N 1600 -480 1600 -700 {}
N 1040 -600 1210 -600 {}
N 1040 -600 1040 -540 {}
N 1040 -540 1000 -540 {}
N 1000 -570 1000 -540 {}
N 1000 -540 1000 -450 {}
N 1000 -450 1000 -330 {}
N 1250 -570 1250 -440 {}
N 1250 -440 1250 -380 {}
N 1250 -380 1250 -300 {}
N 1250 -300 1250 -250 {}
N 1250 -250 1250 -130 {}
N 1040 -300 1250 -300 {}
N 1000 -270 1000 -200 {}
N 1000 -200 1000 -130 {}
N 1000 -200 1100 -200 {}
N 1100 -200 1210 -200 {}
N 1210 -200 1210 -100 {}
N 1250 -250 1420 -250 {}
N 1420 -250 1420 -230 {}
N 1600 -420 1600 -380 {}
N 1600 -380 1250 -380 {}
N 1950 -630 1950 -700 {}
N 1950 -120 1950 300 {}
N 1950 -570 1950 -495 {}
N 1950 -495 1950 -480 {}
N 1950 -420 1950 -345 {}
N 1950 -345 1950 -330 {}
N 1950 -270 1950 -200 {}
N 1950 -200 1950 -180 {}
N 1950 -200 2100 -200 {}
N 2100 -140 2100 300 {}
N 2100 -200 2250 -200 {}
N 2550 -100 2550 -70 {}
N 2550 -70 2550 300 {}
N 2770 -100 2770 -70 {}
N 2770 -70 2770 300 {}
N 2550 -130 2550 -250 {}
N 2550 -250 2660 -250 {}
N 2660 -250 2770 -250 {}
N 2770 -250 2770 -130 {}
N 2660 -250 2660 -330 {}
N 3050 -100 3050 -70 {}
N 3050 -70 3050 300 {}
N 3270 -100 3270 -70 {}
N 3270 -70 3270 300 {}
N 3050 -130 3050 -250 {}
N 3050 -250 3160 -250 {}
N 3160 -250 3270 -250 {}
N 3270 -250 3270 -130 {}
N 3160 -250 3160 -330 {}
N 2150 270 2150 300 {}
N 2280 270 2280 300 {}
N 2410 270 2410 300 {}
N -300 -700 0 -700 {}
N 0 -700 250 -700 {}
N 250 -700 600 -700 {}
N 600 -700 1000 -700 {}
N 1000 -700 1250 -700 {}
N 1250 -700 1600 -700 {}
N 1600 -700 1950 -700 {}
N -300 300 0 300 {}
N 0 300 250 300 {}
N 250 300 430 300 {}
N 430 300 600 300 {}
N 600 300 1000 300 {}
N 1000 300 1250 300 {}
N 1250 300 1420 300 {}
N 1420 300 1950 300 {}
N 1950 300 2100 300 {}
N 2100 300 2150 300 {}
N 2150 300 2280 300 {}
N 2280 300 2410 300 {}
N 2410 300 2550 300 {}
N 2550 300 2770 300 {}
N 2770 300 3050 300 {}
N 3050 300 3270 300 {}
