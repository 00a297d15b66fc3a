v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=b0}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=b1}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=b2}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=b3}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=b4}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=b5}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=b6}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=b7}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=ck}
C {ipin.sym} -600 0 0 0 {name=p11 lab=ckb}
C {iopin.sym} -600 40 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p13 lab=vss}
T {The sampling switches, M1, M6, M7 and the cascode M8 sit in one isolated p-well tied to bot, which follows in while ck is high and rests at 0 otherwise} -400 -760 0 0 0.2 0.2 {}
T {M8 once had a well of its own at mid. Its isolbox gave a false operating point at ff_cold (mid at -0.67 V, well diode in breakdown), so M8 now shares the bot well} -400 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l14 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -370 0 0 {name=l15 sig_type=std_logic lab=bot}
T {1 pF, 8 switch gates lose about 10% of the boost} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 280 -400 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 -400 0 0 {name=l19 sig_type=std_logic lab=top}
T {feeds the first gate charge from vdd, well rides on top} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l20 sig_type=std_logic lab=bot}
C {lab_pin.sym} 620 -370 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 620 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {grounds bot as fast as M9 pulls mid} 640 -410 0 0 0.2 0.2 {}
T {M3 and M9 share the ckbd ramp. At turn-off bot and mid then fall together, so g never sits far above bot and the mid junction in the bot well stays reverse biased} 900 -560 0 0 0.2 0.2 {}
T {The ramp is passive because an inverter here kicked its output a few mV beyond the rails} 900 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l24 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 900 -370 0 0 {name=l25 sig_type=std_logic lab=ckbd}
T {about 5 kohm, ramp of about 0.5 ns} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l26 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 1100 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
T {54 fF, sets the ramp with the gates} 1140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l28 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 30 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l31 sig_type=std_logic lab=top}
T {small, limits the top droop at turn-on} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {weak, holds M4 off while ck is low} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l36 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l37 sig_type=std_logic lab=bot}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 0 0 0 {name=l39 sig_type=std_logic lab=bot}
T {keeps M4 on once the gate is boosted} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 30 0 0 {name=l41 sig_type=std_logic lab=bot}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 0 0 0 {name=l43 sig_type=std_logic lab=bot}
T {minimum, takes x fully to bot} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 30 0 0 {name=l45 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {falling gate offsets the ck kick on x} 1240 -10 0 0 0.2 0.2 {}
T {M18 starts the turn-on and its falling gate pulls x down, against the kick from the rising ck through M5 and M7. Alone it leaves x near |Vtp| and the turn-on stalls at ss_cold, so the small M7 finishes the job} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l48 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l49 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 300 0 0 {name=l51 sig_type=std_logic lab=bot}
T {lifts bot to in, 1 pF settles in 1 ns} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l52 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 330 0 0 {name=l53 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l55 sig_type=std_logic lab=bot}
T {cascode, wide to hold g at 0} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l56 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l58 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 620 300 0 0 {name=l59 sig_type=std_logic lab=vss}
T {holds g at 0 against the DAC edges} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l60 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 730 0 0 {name=l61 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 700 0 0 {name=l62 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 700 0 0 {name=l63 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l64 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 730 0 0 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 700 0 0 {name=l66 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 700 0 0 {name=l67 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l68 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 730 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 700 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 700 0 0 {name=l71 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l72 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 730 0 0 {name=l73 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 700 0 0 {name=l74 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 700 0 0 {name=l75 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l76 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 730 0 0 {name=l77 sig_type=std_logic lab=b4}
C {lab_pin.sym} 780 700 0 0 {name=l78 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 700 0 0 {name=l79 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l80 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 730 0 0 {name=l81 sig_type=std_logic lab=b5}
C {lab_pin.sym} 980 700 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 700 0 0 {name=l83 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 1040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l84 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 730 0 0 {name=l85 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1180 700 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 1220 700 0 0 {name=l87 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l88 sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 730 0 0 {name=l89 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1380 700 0 0 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 700 0 0 {name=l91 sig_type=std_logic lab=bot}
T {under 300 ohm at ss_cold} 1440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 1100 0 0 {name=D1 model=isolbox l=16u w=24u spiceprefix=X}
C {lab_pin.sym} 0 1040 0 0 {name=l92 sig_type=std_logic lab=bot}
C {lab_pin.sym} 0 1100 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1160 0 0 {name=l94 sig_type=std_logic lab=vss}
T {p-well of M1, M6, M7, M8 and the sampling switches} 50 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l95 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 1130 0 0 {name=l96 sig_type=std_logic lab=vss}
T {gate line to eight switches} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 1130 0 0 {name=l98 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l99 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1200 1130 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 1130 0 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 1090 0 0 0.2 0.2 {}
