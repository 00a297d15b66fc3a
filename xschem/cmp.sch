v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reset, light load on
outputs} -595 -525 0 1 0.2 0.2 {}
T {reset, light load on
outputs} 595 -525 0 0 0.2 0.2 {}
T {M8, M9: latch
pmos, regeneration
speed} 220 -525 0 0 0.2 0.2 {}
T {M6, M7: latch
nmos, long for
matching} 220 -325 0 0 0.2 0.2 {}
T {M2, M3: signal pair,
area for 5 mV sigma} 560 -110 0 0 0.2 0.2 {}
T {M4, M5: reference pair,
equal to signal pair} 200 -20 0 0 0.2 0.2 {}
T {clocked tail shared by
both pairs} -115 140 0 0 0.2 0.2 {}
T {bleed, settles the
tail early in reset} 295 70 0 0 0.2 0.2 {}
T {Track switches are small for low injection, and the pmos
carries mid-supply at ss_cold. Each hold capacitor is about
5 x the gate it holds.} -2440 -560 0 0 0.2 0.2 {}
T {M13, M17 minimum, little state-dependent load. M14,
M18 feedback pull-ups drive q and qb. M15, M19 at
vss, load free of the state. M16, M20 series
pull-downs.} -2020 1130 0 0 0.2 0.2 {}
T {First stage light on the latch, second drives the 100 fF DAC
select. Each nmos is half its pmos.} -1040 1130 0 0 0.2 0.2 {}
T {estimated wire loads} -800 330 0 0 0.2 0.2 {}
T {The latch reads outl and outr through the bottom nmos of each nand and a minimum pmos, so its load on the core
hardly depends on the stored bit.} -2540 -900 0 0 0.3 0.3 {}
T {The bleed holds the tail a few hundred mV up in reset, so the input gates reach their reset charge before q1
is released.} -2540 -840 0 0 0.3 0.3 {}
T {Every input gate has its own switch and hold capacitor, so the strobe and reset kicks land on the hold
capacitors while the track switches are open, and never on q1 or x2.} -2540 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M12 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -100 0 0 {name=M2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 1 {name=M3 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 -100 0 1 {name=M4 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -100 0 0 {name=M5 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 -300 0 1 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -300 0 0 {name=M7 l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -130 -500 0 1 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 -500 0 0 {name=M9 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -500 0 0 {name=M10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 1 {name=M11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 600 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1820 600 0 1 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 950 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 800 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 600 0 1 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 600 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 950 0 1 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 800 0 1 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -800 240 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -690 240 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -580 240 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -470 240 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -360 240 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -250 240 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 240 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {ipin.sym} -2280 -430 0 0 {name=p1 lab=inp}
C {ipin.sym} -1860 -430 0 0 {name=p2 lab=inn}
C {ipin.sym} -1440 -430 0 0 {name=p3 lab=refp}
C {ipin.sym} -1020 -430 0 0 {name=p4 lab=refn}
C {ipin.sym} -2540 -20 0 0 {name=p5 lab=clk}
C {opin.sym} -720 750 0 0 {name=p6 lab=q}
C {opin.sym} -220 750 0 0 {name=p7 lab=qb}
C {ipin.sym} -2540 -100 0 0 {name=p10 lab=trk}
C {ipin.sym} -2540 -60 0 0 {name=p11 lab=trkb}
C {iopin.sym} -2540 -600 0 1 {name=p8 lab=vdd}
C {iopin.sym} -2540 300 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2420 -300 0 0 {name=Mtgpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2140 -300 2 0 {name=Mtgpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2280 -120 0 0 {name=Chgp model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -300 0 0 {name=Mtgnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1720 -300 2 0 {name=Mtgnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1860 -120 0 0 {name=Chgn model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1580 -300 0 0 {name=Mtgrpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -300 2 0 {name=Mtgrpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1440 -120 0 0 {name=Chgrp model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -300 0 0 {name=Mtgrnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -300 2 0 {name=Mtgrnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1020 -120 0 0 {name=Chgrn model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 620 0 0 {name=Mbqip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 880 0 0 {name=Mbqin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 620 0 0 {name=Mbqp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 880 0 0 {name=Mbqn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 620 0 0 {name=Mbqbip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 880 0 0 {name=Mbqbin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 620 0 0 {name=Mbqbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 880 0 0 {name=Mbqbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -350 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -150 -440 0 0 {name=l4 sig_type=std_logic lab=outl}
C {lab_pin.sym} -520 -500 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_wire.sym} -300 -200 1 1 {name=l6 sig_type=std_logic lab=xl}
C {lab_pin.sym} -460 -100 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} -110 -100 0 1 {name=l8 sig_type=std_logic lab=grn}
C {lab_pin.sym} 220 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 150 -440 0 1 {name=l12 sig_type=std_logic lab=outr}
C {lab_pin.sym} 520 -500 0 1 {name=l13 sig_type=std_logic lab=clk}
C {lab_wire.sym} 300 -200 1 1 {name=l14 sig_type=std_logic lab=xr}
C {lab_pin.sym} 460 -100 0 1 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 110 -100 0 0 {name=l16 sig_type=std_logic lab=grp}
C {lab_wire.sym} 60 -30 1 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 80 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 80 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2330 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2230 -300 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2440 -300 0 0 {name=l22 sig_type=std_logic lab=trk}
C {lab_pin.sym} -2120 -300 0 1 {name=l23 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -2180 -200 0 1 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} -1910 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1810 -300 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2020 -300 0 0 {name=l27 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1700 -300 0 1 {name=l28 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -1760 -200 0 1 {name=l29 sig_type=std_logic lab=gn}
C {lab_pin.sym} -1490 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1390 -300 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1600 -300 0 0 {name=l32 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1280 -300 0 1 {name=l33 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -1340 -200 0 1 {name=l34 sig_type=std_logic lab=grp}
C {lab_pin.sym} -1070 -300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -970 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -300 0 0 {name=l37 sig_type=std_logic lab=trk}
C {lab_pin.sym} -860 -300 0 1 {name=l38 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -920 -200 0 1 {name=l39 sig_type=std_logic lab=grn}
C {lab_pin.sym} -1930 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} -2000 875 0 1 {name=l41 sig_type=std_logic lab=nq}
C {lab_pin.sym} -2040 600 0 0 {name=l42 sig_type=std_logic lab=outl}
C {lab_pin.sym} -2040 950 0 0 {name=l43 sig_type=std_logic lab=outl}
C {lab_pin.sym} -2040 800 0 0 {name=l44 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -1410 800 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1340 875 0 0 {name=l46 sig_type=std_logic lab=nqb}
C {lab_pin.sym} -1300 600 0 1 {name=l47 sig_type=std_logic lab=outr}
C {lab_pin.sym} -1300 950 0 1 {name=l48 sig_type=std_logic lab=outr}
C {lab_pin.sym} -1300 800 0 1 {name=l49 sig_type=std_logic lab=ql}
C {lab_wire.sym} -1840 660 0 0 {name=l50 sig_type=std_logic lab=ql}
C {lab_wire.sym} -1500 660 0 1 {name=l51 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -1040 750 0 0 {name=l52 sig_type=std_logic lab=ql}
C {lab_wire.sym} -920 750 1 1 {name=l53 sig_type=std_logic lab=qi}
C {lab_pin.sym} -540 750 0 0 {name=l54 sig_type=std_logic lab=qlb}
C {lab_wire.sym} -420 750 1 1 {name=l55 sig_type=std_logic lab=qbi}
C {lab_pin.sym} -2200 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2200 1100 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 210 1 0 {name=l58 sig_type=std_logic lab=outl}
C {lab_pin.sym} -690 210 1 0 {name=l59 sig_type=std_logic lab=outr}
C {lab_pin.sym} -580 210 1 0 {name=l60 sig_type=std_logic lab=xl}
C {lab_pin.sym} -470 210 1 0 {name=l61 sig_type=std_logic lab=xr}
C {lab_pin.sym} -360 210 1 0 {name=l62 sig_type=std_logic lab=ql}
C {lab_pin.sym} -250 210 1 0 {name=l63 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -140 210 1 0 {name=l64 sig_type=std_logic lab=clk}
N -150 -500 -150 -530 {}
N -150 -530 -150 -600 {}
N -150 -300 -220 -300 {}
N -480 -500 -480 -530 {}
N -480 -530 -480 -600 {}
N -150 -100 -220 -100 {}
N -420 -100 -350 -100 {}
N -150 -470 -150 -440 {}
N -150 -440 -150 -420 {}
N -150 -420 -150 -380 {}
N -150 -380 -150 -330 {}
N -110 -500 -110 -400 {}
N -110 -400 -110 -300 {}
N -110 -400 150 -400 {}
N -480 -470 -480 -420 {}
N -480 -420 -150 -420 {}
N -150 -270 -150 -200 {}
N -150 -200 -150 -130 {}
N -420 -130 -420 -200 {}
N -420 -200 -300 -200 {}
N -300 -200 -150 -200 {}
N -150 -70 -150 -30 {}
N -420 -70 -420 -30 {}
N 150 -500 150 -530 {}
N 150 -530 150 -600 {}
N 150 -300 220 -300 {}
N 480 -500 480 -530 {}
N 480 -530 480 -600 {}
N 150 -100 220 -100 {}
N 420 -100 350 -100 {}
N 150 -470 150 -440 {}
N 150 -440 150 -420 {}
N 150 -420 150 -400 {}
N 150 -400 150 -330 {}
N 110 -500 110 -380 {}
N 110 -380 110 -300 {}
N 110 -380 -150 -380 {}
N 480 -470 480 -420 {}
N 480 -420 150 -420 {}
N 150 -270 150 -200 {}
N 150 -200 150 -130 {}
N 420 -130 420 -200 {}
N 420 -200 300 -200 {}
N 300 -200 150 -200 {}
N 150 -70 150 -30 {}
N 420 -70 420 -30 {}
N -420 -30 -150 -30 {}
N -150 -30 0 -30 {}
N 0 -30 60 -30 {}
N 60 -30 150 -30 {}
N 150 -30 220 -30 {}
N 220 -30 420 -30 {}
N 0 80 0 110 {}
N 0 110 0 300 {}
N 0 50 0 -30 {}
N 220 80 220 110 {}
N 220 110 220 300 {}
N 220 50 220 -30 {}
N -2400 -300 -2330 -300 {}
N -2160 -300 -2230 -300 {}
N -2400 -330 -2280 -330 {}
N -2280 -330 -2160 -330 {}
N -2400 -270 -2280 -270 {}
N -2280 -270 -2160 -270 {}
N -2280 -330 -2280 -430 {}
N -2280 -270 -2280 -200 {}
N -2280 -200 -2280 -150 {}
N -2280 -90 -2280 300 {}
N -2280 -200 -2180 -200 {}
N -1980 -300 -1910 -300 {}
N -1740 -300 -1810 -300 {}
N -1980 -330 -1860 -330 {}
N -1860 -330 -1740 -330 {}
N -1980 -270 -1860 -270 {}
N -1860 -270 -1740 -270 {}
N -1860 -330 -1860 -430 {}
N -1860 -270 -1860 -200 {}
N -1860 -200 -1860 -150 {}
N -1860 -90 -1860 300 {}
N -1860 -200 -1760 -200 {}
N -1560 -300 -1490 -300 {}
N -1320 -300 -1390 -300 {}
N -1560 -330 -1440 -330 {}
N -1440 -330 -1320 -330 {}
N -1560 -270 -1440 -270 {}
N -1440 -270 -1320 -270 {}
N -1440 -330 -1440 -430 {}
N -1440 -270 -1440 -200 {}
N -1440 -200 -1440 -150 {}
N -1440 -90 -1440 300 {}
N -1440 -200 -1340 -200 {}
N -1140 -300 -1070 -300 {}
N -900 -300 -970 -300 {}
N -1140 -330 -1020 -330 {}
N -1020 -330 -900 -330 {}
N -1140 -270 -1020 -270 {}
N -1020 -270 -900 -270 {}
N -1020 -330 -1020 -430 {}
N -1020 -270 -1020 -200 {}
N -1020 -200 -1020 -150 {}
N -1020 -90 -1020 300 {}
N -1020 -200 -920 -200 {}
N -2000 600 -2000 570 {}
N -2000 570 -2000 500 {}
N -1840 600 -1840 570 {}
N -1840 570 -1840 500 {}
N -2000 950 -2000 980 {}
N -2000 980 -2000 1100 {}
N -2000 800 -1930 800 {}
N -2000 630 -2000 680 {}
N -2000 680 -2000 770 {}
N -1840 630 -1840 660 {}
N -1840 660 -1840 680 {}
N -1840 680 -2000 680 {}
N -2000 830 -2000 875 {}
N -2000 875 -2000 920 {}
N -1340 600 -1340 570 {}
N -1340 570 -1340 500 {}
N -1500 600 -1500 570 {}
N -1500 570 -1500 500 {}
N -1340 950 -1340 980 {}
N -1340 980 -1340 1100 {}
N -1340 800 -1410 800 {}
N -1340 630 -1340 680 {}
N -1340 680 -1340 770 {}
N -1500 630 -1500 660 {}
N -1500 660 -1500 680 {}
N -1500 680 -1340 680 {}
N -1340 830 -1340 875 {}
N -1340 875 -1340 920 {}
N -1800 600 -1780 600 {}
N -1780 600 -1780 720 {}
N -1780 720 -1500 720 {}
N -1500 720 -1500 680 {}
N -1540 600 -1560 600 {}
N -1560 600 -1560 740 {}
N -1560 740 -1840 740 {}
N -1840 740 -1840 680 {}
N -1500 630 -1500 660 {}
N -1500 660 -1500 680 {}
N -1500 680 -1340 680 {}
N -1000 620 -1000 590 {}
N -1000 590 -1000 500 {}
N -1000 880 -1000 910 {}
N -1000 910 -1000 1100 {}
N -1000 650 -1000 750 {}
N -1000 750 -1000 850 {}
N -1040 620 -1040 750 {}
N -1040 750 -1040 880 {}
N -800 620 -800 590 {}
N -800 590 -800 500 {}
N -800 880 -800 910 {}
N -800 910 -800 1100 {}
N -800 650 -800 750 {}
N -800 750 -800 850 {}
N -840 620 -840 750 {}
N -840 750 -840 880 {}
N -1000 750 -920 750 {}
N -920 750 -840 750 {}
N -800 750 -720 750 {}
N -500 620 -500 590 {}
N -500 590 -500 500 {}
N -500 880 -500 910 {}
N -500 910 -500 1100 {}
N -500 650 -500 750 {}
N -500 750 -500 850 {}
N -540 620 -540 750 {}
N -540 750 -540 880 {}
N -300 620 -300 590 {}
N -300 590 -300 500 {}
N -300 880 -300 910 {}
N -300 910 -300 1100 {}
N -300 650 -300 750 {}
N -300 750 -300 850 {}
N -340 620 -340 750 {}
N -340 750 -340 880 {}
N -500 750 -420 750 {}
N -420 750 -340 750 {}
N -300 750 -220 750 {}
N -2200 500 -2000 500 {}
N -2000 500 -1840 500 {}
N -1840 500 -1500 500 {}
N -1500 500 -1340 500 {}
N -1340 500 -1000 500 {}
N -1000 500 -800 500 {}
N -800 500 -500 500 {}
N -500 500 -300 500 {}
N -2200 1100 -2000 1100 {}
N -2000 1100 -1340 1100 {}
N -1340 1100 -1000 1100 {}
N -1000 1100 -800 1100 {}
N -800 1100 -500 1100 {}
N -500 1100 -300 1100 {}
N -800 270 -800 300 {}
N -690 270 -690 300 {}
N -580 270 -580 300 {}
N -470 270 -470 300 {}
N -360 270 -360 300 {}
N -250 270 -250 300 {}
N -140 270 -140 300 {}
N -2540 -600 -480 -600 {}
N -480 -600 -150 -600 {}
N -150 -600 150 -600 {}
N 150 -600 480 -600 {}
N -2540 300 -2280 300 {}
N -2280 300 -1860 300 {}
N -1860 300 -1440 300 {}
N -1440 300 -1020 300 {}
N -1020 300 -800 300 {}
N -800 300 -690 300 {}
N -690 300 -580 300 {}
N -580 300 -470 300 {}
N -470 300 -360 300 {}
N -360 300 -250 300 {}
N -250 300 -140 300 {}
N -140 300 0 300 {}
N 0 300 220 300 {}
