v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=b}
C {opin.sym} -600 -320 0 0 {name=p3 lab=y}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {two in series, 2x width} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {two in series, 2x width} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l17 sig_type=std_logic lab=vss}
T {matches the inverter pull-down} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 200 0 0 {name=l21 sig_type=std_logic lab=vss}
T {matches the inverter pull-down} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {estimated wire load} 440 -10 0 0 0.2 0.2 {}
