v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=g}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=gb}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {carries the low end of the range} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {twice nmos, carries the high end} 40 190 0 0 0.2 0.2 {}
T {Midrange (0.55 to 0.6 V) is the weak spot at slow corners} -200 300 0 0 0.2 0.2 {}
