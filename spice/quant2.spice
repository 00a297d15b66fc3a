* stage-2 quantizer: eight comparators on the second integrator's outputs

.subckt quant2 x2p x2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 l2 trk2 trk2b vdd vss

* comparator k decides at (2k-9)/16 FS
xcmp0 x2p x2n t2m7 t2p7 l2 d2_0 d2b_0 trk2 trk2b vdd vss cmp
xcmp1 x2p x2n t2m5 t2p5 l2 d2_1 d2b_1 trk2 trk2b vdd vss cmp
xcmp2 x2p x2n t2m3 t2p3 l2 d2_2 d2b_2 trk2 trk2b vdd vss cmp
xcmp3 x2p x2n t2m1 t2p1 l2 d2_3 d2b_3 trk2 trk2b vdd vss cmp
xcmp4 x2p x2n t2p1 t2m1 l2 d2_4 d2b_4 trk2 trk2b vdd vss cmp
xcmp5 x2p x2n t2p3 t2m3 l2 d2_5 d2b_5 trk2 trk2b vdd vss cmp
xcmp6 x2p x2n t2p5 t2m5 l2 d2_6 d2b_6 trk2 trk2b vdd vss cmp
xcmp7 x2p x2n t2p7 t2m7 l2 d2_7 d2b_7 trk2 trk2b vdd vss cmp

* wiring
xwxp x2p vss cparasitic C=20f
xwxn x2n vss cparasitic C=20f
xwl2 l2 vss cparasitic C=30f

.ends quant2
