v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {opin.sym} -600 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x nmos for equal edges} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {default drive} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {estimated wire load} 340 -10 0 0 0.2 0.2 {}
