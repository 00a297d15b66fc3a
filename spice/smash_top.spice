* smash_top: sturdy-MASH 1-1 modulator, stage-1 thermometer code d1 is the output
.subckt smash_top vdd vss vinp vinn vrefp vrefn clk rst
+ d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0

* clocks, reset, bias, references
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd vss clkgen
xrst rst rstb vdd vss inv
xbias ib1 ib2 vicm vdd vss bias
xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 vss ladder

* stage 1, its DAC references selected by the latched code for int1 and int2 alike
xsel1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd vss dacsel
xint1 vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 vdd vss int1
xq1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd vss quant1

* stage 2: integrates x1 - V1, its code returns to q1 through C_v
xs2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7
+ p1 p1b p1d p1db p2 p2b p2d p2db l2 rst rstb ib2 trk2 trk2b vdd vss stage2

* wire loads of the long shared nets
xwrp vrefp vss cparasitic c=50f
xwrn vrefn vss cparasitic c=50f
xwcm vcm vss cparasitic c=50f
xwic vicm vss cparasitic c=30f
.ends smash_top
