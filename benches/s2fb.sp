* s2fb: stage-2 feedback, from an x1 step through int2, quant2 and C_v to the stage-1 quantizer input
.include spice/int2.spice
.include spice/dacsel.spice
.include spice/quant1.spice
.include spice/quant2.spice
.param nrst=10
* tran stops two clocks after the step; keep it in step with nrst
.param nstep={nrst + 3}
.options method=gear gmin=1e-9

* supply and references through their source impedances, ramped from zero (no DC path
* on the summing nodes)
vsup vdd 0 pwl(0 0 100n {vdd})
vrp vrp_src 0 pwl(0 0 100n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 100n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {nrst*100n + 25n} {vdd} {nrst*100n + 25.2n} 0)
rrst rst_src rst 50
xinv rst rstb vdd 0 inv

* x1 stands in for OTA1 through 200 ohm: zero, then +0.25 FS from 10 ns into clock nstep
vxp xp_src 0 pwl(0 0 100n 0.6 {nstep*100n + 10n} 0.6 {nstep*100n + 11n} 0.65)
rxp xp_src x1p 200
vxn xn_src 0 pwl(0 0 100n 0.6 {nstep*100n + 10n} 0.6 {nstep*100n + 11n} 0.55)
rxn xn_src x1n 200

* stage-1 code for the DAC1 copy held at mid scale (four ones)
vhi hi_src 0 pwl(0 0 100n {vdd})
vlo lo_src 0 0
rd0 hi_src d1_0 50
rd1 hi_src d1_1 50
rd2 hi_src d1_2 50
rd3 hi_src d1_3 50
rd4 lo_src d1_4 50
rd5 lo_src d1_5 50
rd6 lo_src d1_6 50
rd7 lo_src d1_7 50
rb0 lo_src d1b_0 50
rb1 lo_src d1b_1 50
rb2 lo_src d1b_2 50
rb3 lo_src d1b_3 50
rb4 hi_src d1b_4 50
rb5 hi_src d1b_5 50
rb6 hi_src d1b_6 50
rb7 hi_src d1b_7 50

* blocks
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd 0 clkgen
xbias ib1 ib2 vicm vdd 0 bias
vib1 vdd ib1 0
xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 0 ladder
xsel d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd 0 dacsel
xint2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2 vdd 0 int2
xq2 x2p x2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 l2 trk2 trk2b vdd 0 quant2
xq1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1b_0 o1b_1 o1b_2 o1b_3 o1b_4 o1b_5 o1b_6 o1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd 0 quant1

.control
set num_threads=1
save v(q1p) v(q1n) v(x2p) v(x2n) v(p2) v(l1) v(vdd)
tran 0.1n 1.5u 0 1n uic
set wr_vecnames
set wr_singlescale
wrdata s2fb.txt v(q1p) v(q1n) v(x2p) v(x2n) v(p2) v(l1) v(vdd)
.endc
.end
