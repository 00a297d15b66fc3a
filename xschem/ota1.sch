v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {M22, M23: branch 2/3 of
the tail, so a slewing
fold node keeps its
cascode on} 955 -625 0 0 0.2 0.2 {}
T {M20, M21: L = 1 um, weak
inversion for swing} 955 -485 0 0 0.2 0.2 {}
T {M18, M19: boosted cascode,
short for a fast fold node} 955 -345 0 0 0.2 0.2 {}
T {M60, M61: fixed part of
the sink, 20 fingers, out
of the CMFB reach. M14,
M15: CMFB part of the
sink, 8 fingers of the M6
unit} 955 -135 0 0 0.2 0.2 {}
T {M16, M17: booster,
its Vgs sets the
fold node near 0.28
V} 405 -125 0 1 0.2 0.2 {}
T {M24, M25: booster
load, half of ibias} 405 -625 0 1 0.2 0.2 {}
T {M13, M12: weak inversion for gm,
short for a small gate load} -120 -485 0 0 0.2 0.2 {}
T {tail 12 x ibias, 400
uA at tt} 75 -635 0 0 0.2 0.2 {}
T {reference diode, about
33 uA in at tt, low
density} -2225 -625 0 1 0.2 0.2 {}
T {half of ibias to the
sink replica} -1825 -625 0 0 0.2 0.2 {}
T {one sink finger, its
Vds near the fold node} -1975 -125 0 1 0.2 0.2 {}
T {about 0.14 V across
M22 at ss_hot, leaving
M20 room at the top of
the swing} -1410 -625 0 0 0.2 0.2 {}
T {M20 density, so Vsd of
M22 = I R1} -1425 -485 0 0 0.2 0.2 {}
T {sink copy, pulls the
PMOS diode} -1425 -125 0 0 0.2 0.2 {}
T {holds vbn against
CMFB kicks} -1670 -210 0 0 0.2 0.2 {}
T {estimated wire loads} -1000 70 0 0 0.2 0.2 {}
T {C2, C3: sense 200 fF,
small to spare the
output} -40 680 0 0 0.2 0.2 {}
T {C4 to C7: refresh 100 fF, half of sense} -1580 690 0 0 0.2 0.2 {}
T {plate switches, small for low charge injection} -1600 210 0 0 0.2 0.2 {}
T {rst and rstb are not used inside} -2150 550 0 0 0.2 0.2 {}
T {The sink carries 7/6 of the tail, so a slewing fold node keeps its cascode on. Most of it (M60, M61) sits on
vbn, out of reach of the CMFB, so a common-mode kick cannot starve a cascode while the output slews. In reset
only the outp-outn and inp-inn shorts act; the clocked CMFB settles the common mode, and nothing is drawn from
vcm} -2250 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2130 -600 0 1 {name=M1 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 -600 0 0 {name=M4 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1880 -100 0 1 {name=M6 l=1u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1500 -600 0 0 {name=R1 w=1e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -460 0 0 {name=M9 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 -100 0 0 {name=M10 l=1u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1760 -200 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=M11 l=1u w=1536u ng=192 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -460 0 0 {name=M12 l=0.5u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -460 0 1 {name=M13 l=0.5u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 1 {name=M14 l=1u w=76.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -100 0 0 {name=M15 l=1u w=76.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -320 0 0 {name=M18 l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -320 0 1 {name=M19 l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 1 {name=M16 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=M17 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 1 {name=M24 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -600 0 0 {name=M25 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -460 0 0 {name=M20 l=1u w=1024u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -460 0 1 {name=M21 l=1u w=1024u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -600 0 0 {name=M22 l=1u w=1024u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -600 0 1 {name=M23 l=1u w=1024u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -350 690 2 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 690 2 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1230 460 3 0 {name=C4 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -730 460 1 0 {name=C5 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 360 2 1 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 360 0 1 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 360 2 1 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 360 0 1 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 360 2 1 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 360 0 1 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 560 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 560 2 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 560 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 560 2 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 560 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 560 2 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 370 460 3 0 {name=C6 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 870 460 1 0 {name=C7 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 360 2 1 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 1 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 360 2 1 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 360 0 1 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 2 1 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 360 0 1 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 560 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 2 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 560 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 560 2 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 560 2 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -700 80 2 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -560 80 2 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 80 2 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -280 80 2 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 80 2 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 80 2 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 140 80 2 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 80 2 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 80 2 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 80 2 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 80 2 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 0 {name=M60 l=1u w=192u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -100 0 1 {name=M61 l=1u w=192u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -320 -460 0 0 {name=p1 lab=inp}
C {ipin.sym} 320 -460 0 1 {name=p2 lab=inn}
C {opin.sym} 1200 -390 0 0 {name=p3 lab=outp}
C {opin.sym} -1200 -390 0 1 {name=p4 lab=outn}
C {iopin.sym} -1300 660 0 1 {name=p5 lab=cmsense}
C {iopin.sym} -700 -100 0 1 {name=p6 lab=cmctl}
C {ipin.sym} -1480 300 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1950 300 0 0 {name=p8 lab=p1}
C {ipin.sym} -1950 340 0 0 {name=p9 lab=p1b}
C {ipin.sym} -1950 380 0 0 {name=p10 lab=p2}
C {ipin.sym} -1950 420 0 0 {name=p11 lab=p2b}
C {ipin.sym} -1950 460 0 0 {name=p12 lab=rst}
C {ipin.sym} -1950 500 0 0 {name=p13 lab=rstb}
C {iopin.sym} -2150 -480 0 1 {name=p14 lab=ibias}
C {iopin.sym} -2250 -700 0 1 {name=p15 lab=vdd}
C {iopin.sym} -2250 20 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 950 -460 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -320 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -600 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -600 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 -460 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 840 -100 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 -530 0 1 {name=l7 sig_type=std_logic lab=up}
C {lab_wire.sym} 660 -320 1 1 {name=l8 sig_type=std_logic lab=boostp}
C {lab_wire.sym} 720 -200 1 1 {name=l9 sig_type=std_logic lab=fp}
C {lab_pin.sym} -950 -460 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -950 -320 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 -600 0 1 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -520 -600 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -840 -460 0 1 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -840 -100 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -880 -530 0 0 {name=l16 sig_type=std_logic lab=un}
C {lab_wire.sym} -660 -320 1 1 {name=l17 sig_type=std_logic lab=boostn}
C {lab_wire.sym} -720 -200 1 1 {name=l18 sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 -100 0 1 {name=l19 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} -40 -600 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 120 -530 1 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1430 -460 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1620 -230 1 1 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1500 -530 0 1 {name=l24 sig_type=std_logic lab=pcs}
C {lab_pin.sym} -1400 -300 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -700 110 3 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -560 110 3 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 110 3 0 {name=l28 sig_type=std_logic lab=fp}
C {lab_pin.sym} -280 110 3 0 {name=l29 sig_type=std_logic lab=fn}
C {lab_pin.sym} -140 110 3 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 110 3 0 {name=l31 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 140 110 3 0 {name=l32 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 280 110 3 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 110 3 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 110 3 0 {name=l35 sig_type=std_logic lab=boostp}
C {lab_pin.sym} 700 110 3 0 {name=l36 sig_type=std_logic lab=boostn}
C {lab_pin.sym} -1530 360 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1430 360 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1640 360 0 0 {name=l39 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1320 360 0 1 {name=l40 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -1530 560 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1430 560 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1640 560 0 0 {name=l43 sig_type=std_logic lab=p2}
C {lab_pin.sym} -1320 560 0 1 {name=l44 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -1480 620 3 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1030 360 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -930 360 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 360 0 0 {name=l48 sig_type=std_logic lab=p1}
C {lab_pin.sym} -820 360 0 1 {name=l49 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -1030 560 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -930 560 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 560 0 0 {name=l52 sig_type=std_logic lab=p2}
C {lab_pin.sym} -820 560 0 1 {name=l53 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -980 300 1 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -530 360 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 360 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 360 0 0 {name=l57 sig_type=std_logic lab=p1}
C {lab_pin.sym} -320 360 0 1 {name=l58 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -530 560 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 560 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 560 0 0 {name=l61 sig_type=std_logic lab=p2}
C {lab_pin.sym} -320 560 0 1 {name=l62 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -480 620 3 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} -480 300 1 0 {name=l64 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 70 360 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 360 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 360 0 0 {name=l67 sig_type=std_logic lab=p2}
C {lab_pin.sym} 280 360 0 1 {name=l68 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 70 560 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 560 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 560 0 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 560 0 1 {name=l72 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 120 620 3 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 300 1 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 570 360 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 360 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 360 0 0 {name=l77 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 360 0 1 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 570 560 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 560 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 560 0 0 {name=l81 sig_type=std_logic lab=p1}
C {lab_pin.sym} 780 560 0 1 {name=l82 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 620 300 1 0 {name=l83 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1070 360 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 360 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 360 0 0 {name=l86 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 360 0 1 {name=l87 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1070 560 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 560 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 560 0 0 {name=l90 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 560 0 1 {name=l91 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1120 620 3 0 {name=l92 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 300 1 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -1480 420 1 1 {name=l94 sig_type=std_logic lab=ap}
C {lab_wire.sym} -980 420 1 1 {name=l95 sig_type=std_logic lab=ag}
C {lab_wire.sym} -480 420 1 1 {name=l96 sig_type=std_logic lab=an}
C {lab_wire.sym} 120 420 1 1 {name=l97 sig_type=std_logic lab=bp}
C {lab_wire.sym} 620 420 1 1 {name=l98 sig_type=std_logic lab=bg}
C {lab_wire.sym} 1120 420 1 1 {name=l99 sig_type=std_logic lab=bn}
C {lab_pin.sym} -350 720 3 0 {name=l100 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 720 3 0 {name=l101 sig_type=std_logic lab=outn}
N 880 -600 880 -630 {}
N 880 -460 950 -460 {}
N 880 -320 950 -320 {}
N 880 -100 880 -70 {}
N 660 -100 660 -70 {}
N 480 -100 480 -70 {}
N 480 -600 480 -630 {}
N 220 -460 220 -490 {}
N 880 -630 880 -700 {}
N 480 -630 480 -700 {}
N 880 -70 880 20 {}
N 660 -70 660 20 {}
N 480 -70 480 20 {}
N 880 -570 880 -530 {}
N 880 -530 880 -490 {}
N 880 -430 880 -390 {}
N 880 -390 880 -350 {}
N 880 -390 1200 -390 {}
N 880 -290 880 -200 {}
N 880 -200 880 -130 {}
N 220 -430 220 -200 {}
N 220 -200 520 -200 {}
N 520 -200 660 -200 {}
N 660 -200 720 -200 {}
N 720 -200 880 -200 {}
N 660 -130 660 -200 {}
N 520 -100 520 -200 {}
N 480 -570 480 -320 {}
N 480 -320 480 -130 {}
N 480 -320 660 -320 {}
N 660 -320 840 -320 {}
N 220 -490 220 -530 {}
N 260 -460 320 -460 {}
N -880 -600 -880 -630 {}
N -880 -460 -950 -460 {}
N -880 -320 -950 -320 {}
N -880 -100 -880 -70 {}
N -660 -100 -660 -70 {}
N -480 -100 -480 -70 {}
N -480 -600 -480 -630 {}
N -220 -460 -220 -490 {}
N -880 -630 -880 -700 {}
N -480 -630 -480 -700 {}
N -880 -70 -880 20 {}
N -660 -70 -660 20 {}
N -480 -70 -480 20 {}
N -880 -570 -880 -530 {}
N -880 -530 -880 -490 {}
N -880 -430 -880 -390 {}
N -880 -390 -880 -350 {}
N -880 -390 -1200 -390 {}
N -880 -290 -880 -200 {}
N -880 -200 -880 -130 {}
N -220 -430 -220 -200 {}
N -220 -200 -520 -200 {}
N -520 -200 -660 -200 {}
N -660 -200 -720 -200 {}
N -720 -200 -880 -200 {}
N -660 -130 -660 -200 {}
N -520 -100 -520 -200 {}
N -480 -570 -480 -320 {}
N -480 -320 -480 -130 {}
N -480 -320 -660 -320 {}
N -660 -320 -840 -320 {}
N -220 -490 -220 -530 {}
N -260 -460 -320 -460 {}
N 0 -600 0 -630 {}
N 0 -630 0 -700 {}
N 0 -570 0 -530 {}
N -220 -530 0 -530 {}
N 0 -530 120 -530 {}
N 120 -530 220 -530 {}
N -2150 -600 -2150 -630 {}
N -1900 -600 -1900 -630 {}
N -1900 -100 -1900 -70 {}
N -1500 -460 -1430 -460 {}
N -1500 -100 -1500 -70 {}
N -2150 -630 -2150 -700 {}
N -1900 -630 -1900 -700 {}
N -1500 -630 -1500 -700 {}
N -1900 -70 -1900 20 {}
N -1500 -70 -1500 20 {}
N -1760 -170 -1760 20 {}
N -2150 -570 -2150 -540 {}
N -2150 -540 -2150 -480 {}
N -2110 -600 -2110 -540 {}
N -2110 -540 -2150 -540 {}
N -2110 -600 -1940 -600 {}
N -1900 -570 -1900 -230 {}
N -1900 -230 -1900 -160 {}
N -1900 -160 -1900 -130 {}
N -1860 -100 -1860 -160 {}
N -1860 -160 -1900 -160 {}
N -1900 -230 -1760 -230 {}
N -1760 -230 -1620 -230 {}
N -1620 -230 -1540 -230 {}
N -1540 -230 -1540 -100 {}
N -1500 -570 -1500 -530 {}
N -1500 -530 -1500 -490 {}
N -1540 -460 -1540 -400 {}
N -1540 -400 -1500 -400 {}
N -1500 -430 -1500 -400 {}
N -1500 -400 -1500 -300 {}
N -1500 -300 -1500 -130 {}
N -1500 -300 -1400 -300 {}
N -2250 -700 -2150 -700 {}
N -2150 -700 -1900 -700 {}
N -1900 -700 -1500 -700 {}
N -1500 -700 -880 -700 {}
N -880 -700 -480 -700 {}
N -480 -700 0 -700 {}
N 0 -700 480 -700 {}
N 480 -700 880 -700 {}
N -2250 20 -1900 20 {}
N -1900 20 -1760 20 {}
N -1760 20 -1500 20 {}
N -1500 20 -880 20 {}
N -880 20 -700 20 {}
N -700 20 -660 20 {}
N -660 20 -560 20 {}
N -560 20 -480 20 {}
N -480 20 -420 20 {}
N -420 20 -280 20 {}
N -280 20 -140 20 {}
N -140 20 0 20 {}
N 0 20 140 20 {}
N 140 20 280 20 {}
N 280 20 420 20 {}
N 420 20 480 20 {}
N 480 20 560 20 {}
N 560 20 660 20 {}
N 660 20 700 20 {}
N 700 20 880 20 {}
N -700 50 -700 20 {}
N -560 50 -560 20 {}
N -420 50 -420 20 {}
N -280 50 -280 20 {}
N -140 50 -140 20 {}
N 0 50 0 20 {}
N 140 50 140 20 {}
N 280 50 280 20 {}
N 420 50 420 20 {}
N 560 50 560 20 {}
N 700 50 700 20 {}
N -1600 360 -1530 360 {}
N -1360 360 -1430 360 {}
N -1600 330 -1480 330 {}
N -1480 330 -1360 330 {}
N -1600 390 -1480 390 {}
N -1480 390 -1360 390 {}
N -1600 560 -1530 560 {}
N -1360 560 -1430 560 {}
N -1600 530 -1480 530 {}
N -1480 530 -1360 530 {}
N -1600 590 -1480 590 {}
N -1480 590 -1360 590 {}
N -1480 330 -1480 300 {}
N -1480 390 -1480 420 {}
N -1480 420 -1480 460 {}
N -1480 460 -1480 530 {}
N -1480 590 -1480 620 {}
N -1100 360 -1030 360 {}
N -860 360 -930 360 {}
N -1100 330 -980 330 {}
N -980 330 -860 330 {}
N -1100 390 -980 390 {}
N -980 390 -860 390 {}
N -1100 560 -1030 560 {}
N -860 560 -930 560 {}
N -1100 530 -980 530 {}
N -980 530 -860 530 {}
N -1100 590 -980 590 {}
N -980 590 -860 590 {}
N -980 330 -980 300 {}
N -980 390 -980 420 {}
N -980 420 -980 460 {}
N -980 460 -980 530 {}
N -600 360 -530 360 {}
N -360 360 -430 360 {}
N -600 330 -480 330 {}
N -480 330 -360 330 {}
N -600 390 -480 390 {}
N -480 390 -360 390 {}
N -600 560 -530 560 {}
N -360 560 -430 560 {}
N -600 530 -480 530 {}
N -480 530 -360 530 {}
N -600 590 -480 590 {}
N -480 590 -360 590 {}
N -480 330 -480 300 {}
N -480 390 -480 420 {}
N -480 420 -480 460 {}
N -480 460 -480 530 {}
N -480 590 -480 620 {}
N 0 360 70 360 {}
N 240 360 170 360 {}
N 0 330 120 330 {}
N 120 330 240 330 {}
N 0 390 120 390 {}
N 120 390 240 390 {}
N 0 560 70 560 {}
N 240 560 170 560 {}
N 0 530 120 530 {}
N 120 530 240 530 {}
N 0 590 120 590 {}
N 120 590 240 590 {}
N 120 330 120 300 {}
N 120 390 120 420 {}
N 120 420 120 460 {}
N 120 460 120 530 {}
N 120 590 120 620 {}
N 500 360 570 360 {}
N 740 360 670 360 {}
N 500 330 620 330 {}
N 620 330 740 330 {}
N 500 390 620 390 {}
N 620 390 740 390 {}
N 500 560 570 560 {}
N 740 560 670 560 {}
N 500 530 620 530 {}
N 620 530 740 530 {}
N 500 590 620 590 {}
N 620 590 740 590 {}
N 620 330 620 300 {}
N 620 390 620 420 {}
N 620 420 620 460 {}
N 620 460 620 530 {}
N 1000 360 1070 360 {}
N 1240 360 1170 360 {}
N 1000 330 1120 330 {}
N 1120 330 1240 330 {}
N 1000 390 1120 390 {}
N 1120 390 1240 390 {}
N 1000 560 1070 560 {}
N 1240 560 1170 560 {}
N 1000 530 1120 530 {}
N 1120 530 1240 530 {}
N 1000 590 1120 590 {}
N 1120 590 1240 590 {}
N 1120 330 1120 300 {}
N 1120 390 1120 420 {}
N 1120 420 1120 460 {}
N 1120 460 1120 530 {}
N 1120 590 1120 620 {}
N -1480 460 -1260 460 {}
N -1200 460 -980 460 {}
N -980 460 -760 460 {}
N -700 460 -480 460 {}
N 120 460 340 460 {}
N 400 460 620 460 {}
N 620 460 840 460 {}
N 900 460 1120 460 {}
N -980 590 -980 660 {}
N 620 590 620 660 {}
N -1300 660 -980 660 {}
N -980 660 -350 660 {}
N -350 660 -100 660 {}
N -100 660 620 660 {}
