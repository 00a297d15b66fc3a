v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=gb}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {300 ohm at 0.8 V, ss_cold} 40 -10 0 0 0.2 0.2 {}
