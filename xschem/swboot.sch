v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {feeds the first gate
charge from vdd, well
rides on top} 75 -625 0 0 0.2 0.2 {}
T {1 pF, 8 switch gates
lose about 10% of the
boost} 90 -480 0 0 0.2 0.2 {}
T {grounds bot as fast as
M9 pulls mid} 75 -240 0 0 0.2 0.2 {}
T {about 5 kohm, ramp
of about 0.5 ns} -560 -320 0 0 0.2 0.2 {}
T {54 fF, sets the
ramp with the
gates} -170 -120 0 0 0.2 0.2 {}
T {small, limits the top
droop at turn-on} 300 -540 0 1 0.2 0.2 {}
T {cascode, wide to
hold g at 0} 470 -130 0 0 0.2 0.2 {}
T {holds g at 0 against
the DAC edges} 470 30 0 0 0.2 0.2 {}
T {weak, holds M4 off
while ck is low} 765 -640 0 0 0.2 0.2 {}
T {minimum, takes x
fully to bot} 620 -230 0 1 0.2 0.2 {}
T {keeps M4 on once
the gate is
boosted} 880 -230 0 1 0.2 0.2 {}
T {falling gate offsets
the ck kick on x} 1075 -360 0 0 0.2 0.2 {}
T {M1 lifts bot to in, 1 pF settles in 1 ns} 1420 40 0 0 0.2 0.2 {}
T {M10 to M17 under 300 ohm at ss_cold} 1640 40 0 0 0.2 0.2 {}
T {p-well of M1, M6, M7, M8 and
the sampling switches} 1560 170 0 0 0.2 0.2 {}
T {estimated wire loads, C2 on the gate line to eight switches} 2070 330 0 0 0.2 0.2 {}
T {The sampling switches, M1, M6, M7 and the cascode M8 sit in one isolated p-well tied to bot, which follows in while ck
is high and rests at 0 otherwise} -420 -1100 0 0 0.3 0.3 {}
T {M8 once had a well of its own at mid. Its isolbox gave a false operating point at ff_cold (mid at -0.67 V, well diode in
breakdown), so M8 now shares the bot well} -420 -1030 0 0 0.3 0.3 {}
T {M3 and M9 share the ckbd ramp. At turn-off bot and mid then fall together, so g never sits far above bot and the mid
junction in the bot well stays reverse biased} -420 -960 0 0 0.3 0.3 {}
T {The ramp is passive because an inverter here kicked its output a few mV beyond the rails} -420 -890 0 0 0.3 0.3 {}
T {M18 starts the turn-on and its falling gate pulls x down, against the kick from the rising ck through M5 and M7. Alone
it leaves x near |Vtp| and the turn-on stalls at ss_cold, so the small M7 finishes the job} -420 -820 0 0 0.3 0.3 {}
C {iopin.sym} 1400 -200 0 1 {name=p1 lab=in}
C {iopin.sym} 1720 -20 0 0 {name=p2 lab=b0}
C {iopin.sym} 1940 -20 0 0 {name=p3 lab=b1}
C {iopin.sym} 2160 -20 0 0 {name=p4 lab=b2}
C {iopin.sym} 2380 -20 0 0 {name=p5 lab=b3}
C {iopin.sym} 2600 -20 0 0 {name=p6 lab=b4}
C {iopin.sym} 2820 -20 0 0 {name=p7 lab=b5}
C {iopin.sym} 3040 -20 0 0 {name=p8 lab=b6}
C {iopin.sym} 3260 -20 0 0 {name=p9 lab=b7}
C {ipin.sym} -420 -40 0 0 {name=p10 lab=ck}
C {ipin.sym} -420 -380 0 0 {name=p11 lab=ckb}
C {iopin.sym} -420 -700 0 1 {name=p12 lab=vdd}
C {iopin.sym} -420 300 0 1 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -470 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -320 -300 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -180 -170 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -460 0 1 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 -600 0 1 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -400 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -400 0 1 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -100 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -100 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -100 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -100 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -100 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -100 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -100 0 0 {name=M17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 1500 180 0 0 {name=D1 model=isolbox l=16u w=24u spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 240 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2250 240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2400 240 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2550 240 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_wire.sym} 0 -530 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_wire.sym} -250 -200 1 1 {name=l3 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 390 -100 0 1 {name=l4 sig_type=std_logic lab=bot}
C {lab_wire.sym} 320 -250 0 0 {name=l5 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 320 -15 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 60 0 0 {name=l8 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 1080 -400 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -600 0 1 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 610 -400 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 860 -400 0 0 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 1190 -400 0 1 {name=l13 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 540 -500 1 1 {name=l14 sig_type=std_logic lab=x}
C {lab_wire.sym} 120 -300 1 1 {name=l15 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1460 -100 0 0 {name=l16 sig_type=std_logic lab=g}
C {lab_pin.sym} 1500 -20 3 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1790 -100 0 1 {name=l18 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1680 -100 0 0 {name=l19 sig_type=std_logic lab=g}
C {lab_pin.sym} 2010 -100 0 1 {name=l20 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1900 -100 0 0 {name=l21 sig_type=std_logic lab=g}
C {lab_pin.sym} 2230 -100 0 1 {name=l22 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2120 -100 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 2450 -100 0 1 {name=l24 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2340 -100 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 2670 -100 0 1 {name=l26 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2560 -100 0 0 {name=l27 sig_type=std_logic lab=g}
C {lab_pin.sym} 2890 -100 0 1 {name=l28 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2780 -100 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 3110 -100 0 1 {name=l30 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3000 -100 0 0 {name=l31 sig_type=std_logic lab=g}
C {lab_pin.sym} 3330 -100 0 1 {name=l32 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3220 -100 0 0 {name=l33 sig_type=std_logic lab=g}
C {lab_pin.sym} 1500 120 0 0 {name=l34 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1500 180 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 240 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 210 1 0 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 2250 210 1 0 {name=l38 sig_type=std_logic lab=top}
C {lab_pin.sym} 2400 210 1 0 {name=l39 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2550 210 1 0 {name=l40 sig_type=std_logic lab=x}
N 0 -600 0 -570 {}
N 0 -200 0 -170 {}
N 0 -630 0 -700 {}
N 0 -170 0 300 {}
N 0 -570 0 -530 {}
N 0 -530 0 -500 {}
N 0 -440 0 -300 {}
N 0 -300 0 -230 {}
N -320 -330 -320 -380 {}
N -320 -380 -420 -380 {}
N -320 -270 -320 -200 {}
N -320 -200 -250 -200 {}
N -250 -200 -180 -200 {}
N -180 -200 -40 -200 {}
N -180 -140 -180 300 {}
N 320 -460 320 -490 {}
N 320 -100 390 -100 {}
N 320 60 320 90 {}
N 320 90 320 300 {}
N 320 -490 320 -530 {}
N 320 -530 0 -530 {}
N 320 -430 320 -250 {}
N 320 -250 320 -130 {}
N 320 -70 320 -15 {}
N 320 -15 320 30 {}
N 650 -600 650 -630 {}
N 650 -400 650 -370 {}
N 900 -400 900 -370 {}
N 1150 -400 1080 -400 {}
N 650 -630 650 -700 {}
N 650 -570 650 -500 {}
N 650 -500 900 -500 {}
N 900 -500 1150 -500 {}
N 900 -500 900 -430 {}
N 1150 -500 1150 -430 {}
N 650 -500 650 -430 {}
N 360 -460 420 -460 {}
N 420 -460 420 -500 {}
N 420 -500 540 -500 {}
N 540 -500 650 -500 {}
N 650 -370 650 -300 {}
N 650 -300 900 -300 {}
N 900 -300 1150 -300 {}
N 1150 -300 1150 -370 {}
N 900 -370 900 -300 {}
N 0 -300 120 -300 {}
N 120 -300 650 -300 {}
N 1500 -100 1500 -70 {}
N 1500 -130 1500 -200 {}
N 1500 -70 1500 -20 {}
N 1720 -100 1790 -100 {}
N 1720 -130 1720 -200 {}
N 1720 -70 1720 -20 {}
N 1940 -100 2010 -100 {}
N 1940 -130 1940 -200 {}
N 1940 -70 1940 -20 {}
N 2160 -100 2230 -100 {}
N 2160 -130 2160 -200 {}
N 2160 -70 2160 -20 {}
N 2380 -100 2450 -100 {}
N 2380 -130 2380 -200 {}
N 2380 -70 2380 -20 {}
N 2600 -100 2670 -100 {}
N 2600 -130 2600 -200 {}
N 2600 -70 2600 -20 {}
N 2820 -100 2890 -100 {}
N 2820 -130 2820 -200 {}
N 2820 -70 2820 -20 {}
N 3040 -100 3110 -100 {}
N 3040 -130 3040 -200 {}
N 3040 -70 3040 -20 {}
N 3260 -100 3330 -100 {}
N 3260 -130 3260 -200 {}
N 3260 -70 3260 -20 {}
N 1400 -200 1500 -200 {}
N 1500 -200 1720 -200 {}
N 1720 -200 1940 -200 {}
N 1940 -200 2160 -200 {}
N 2160 -200 2380 -200 {}
N 2380 -200 2600 -200 {}
N 2600 -200 2820 -200 {}
N 2820 -200 3040 -200 {}
N 3040 -200 3260 -200 {}
N 2100 270 2100 300 {}
N 2250 270 2250 300 {}
N 2400 270 2400 300 {}
N 2550 270 2550 300 {}
N -420 -700 0 -700 {}
N 0 -700 650 -700 {}
N -420 300 -180 300 {}
N -180 300 0 300 {}
N 0 300 320 300 {}
N 320 300 2100 300 {}
N 2100 300 2250 300 {}
N 2250 300 2400 300 {}
N 2400 300 2550 300 {}
