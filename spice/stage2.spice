* stage2: second integrator and its flash, wired as in the modulator
.subckt stage2 x1p x1n vicm vcm x2p x2n
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7
+ p1 p1b p1d p1db p2 p2b p2d p2db l2 rst rstb ib trk2 trk2b vdd vss

* integrates x1 - V1
xint2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib vdd vss int2

* V2 = Q9(x2)
xq2 x2p x2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 l2 trk2 trk2b vdd vss quant2
.ends stage2
