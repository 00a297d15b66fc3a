* s2fb: stage-2 feedback through the real loop, stage-2 code stepped from all zeros to all ones
.include spice/int1.spice
.include spice/dacsel.spice
.include spice/quant1.spice
.include spice/int2.spice
.include spice/quant2.spice
.include spice/stage2.spice
* Reset ends 25 ns into clock nrst. The stage-1 code then holds x1 and x2 at zero for one
* clock, and codes 5, 3, 2, 6 follow, so that (u = 0)
*   clock na-2: x1 0 -> -0.25 FS, x2 0 -> -1.5 FS
*   clock na-1: x1 -0.25 -> 0, x2 stays at -1.5 (stage-2 code all zeros in clock na)
*   clock na:   x1 0 -> 0.5, x2 -1.5 -> +1.5 (stage-2 code all ones in clock na+1)
* x2 in loop units; the circuit holds it at half scale. benches/s2fb_post.py reads clocks
* na and na+1, and the tran stop below is na + 1 clocks and 60 ns.
.param nrst=3
.param na={nrst + 3}
.options klu method=gear gmin=1e-9

* supply and references through their source impedances, on from a uic start (no DC path on
* the summing nodes); a 100 ns ramp stalled the time step at ss_cold in swboot's isolated-well
* diode as the logic passed its threshold. The slow nodes start at their working values (.ic
* below), so that two reset clocks are enough.
vsup vdd 0 {vdd}
vrp vrp_src 0 0.8
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 0.4
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* zero input, 100 ohm per side
vip vip_src 0 pwl(0 0 0.1n 0.6)
rip vip_src vinp 100
vin vin_src 0 pwl(0 0 0.1n 0.6)
rin vin_src vinn 100

* clock and reset
vclk clk_src 0 pulse(0 {vdd} {tclk} 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {nrst*100n + 25n} {vdd} {nrst*100n + 25.2n} 0)
rrst rst_src rst 50
xinv rst rstb vdd 0 inv

* stage-1 code, changing 50.5 ns into each clock like the latch
.param te={50.5n}
.param tr={0.2n}
vone one_src 0 pwl(0 0 0.1n {vdd})
vzero zero_src 0 0
* d1_2 is low in clock na (code 2)
vc2 c2_src 0 pwl(0 0 0.1n {vdd} {na*100n + te} {vdd} {na*100n + te + tr} 0
+ {(na+1)*100n + te} 0 {(na+1)*100n + te + tr} {vdd})
vb2 b2_src 0 pwl(0 0 {na*100n + te} 0 {na*100n + te + tr} {vdd}
+ {(na+1)*100n + te} {vdd} {(na+1)*100n + te + tr} 0)
* d1_3 is low in clocks na-1 and na (codes 3 and 2)
vc3 c3_src 0 pwl(0 0 0.1n {vdd} {(na-1)*100n + te} {vdd} {(na-1)*100n + te + tr} 0
+ {(na+1)*100n + te} 0 {(na+1)*100n + te + tr} {vdd})
vb3 b3_src 0 pwl(0 0 {(na-1)*100n + te} 0 {(na-1)*100n + te + tr} {vdd}
+ {(na+1)*100n + te} {vdd} {(na+1)*100n + te + tr} 0)
* d1_4 is high in clocks na-2 and na+1 (codes 5 and 6)
vc4 c4_src 0 pwl(0 0 {(na-2)*100n + te} 0 {(na-2)*100n + te + tr} {vdd}
+ {(na-1)*100n + te} {vdd} {(na-1)*100n + te + tr} 0
+ {(na+1)*100n + te} 0 {(na+1)*100n + te + tr} {vdd})
vb4 b4_src 0 pwl(0 0 0.1n {vdd} {(na-2)*100n + te} {vdd} {(na-2)*100n + te + tr} 0
+ {(na-1)*100n + te} 0 {(na-1)*100n + te + tr} {vdd}
+ {(na+1)*100n + te} {vdd} {(na+1)*100n + te + tr} 0)
* d1_5 is high in clock na+1 (code 6)
vc5 c5_src 0 pwl(0 0 {(na+1)*100n + te} 0 {(na+1)*100n + te + tr} {vdd})
vb5 b5_src 0 pwl(0 0 0.1n {vdd} {(na+1)*100n + te} {vdd} {(na+1)*100n + te + tr} 0)
rd0 one_src d1_0 50
rd1 one_src d1_1 50
rd2 c2_src d1_2 50
rd3 c3_src d1_3 50
rd4 c4_src d1_4 50
rd5 c5_src d1_5 50
rd6 zero_src d1_6 50
rd7 zero_src d1_7 50
rb0 zero_src d1b_0 50
rb1 zero_src d1b_1 50
rb2 b2_src d1b_2 50
rb3 b3_src d1b_3 50
rb4 b4_src d1b_4 50
rb5 b5_src d1b_5 50
rb6 one_src d1b_6 50
rb7 one_src d1b_7 50

* clocks, bias, ladder
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd 0 clkgen
xbias ib1 ib2 vicm vdd 0 bias
xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 0 ladder

* stage 1 on the sourced code, wired as in smash_top
xsel d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd 0 dacsel
xint vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 vdd 0 int1
xq1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1b_0 o1b_1 o1b_2 o1b_3 o1b_4 o1b_5 o1b_6 o1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd 0 quant1

* the stage-1 comparators drive a select of their own, the load they see in smash_top
xload o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1b_0 o1b_1 o1b_2 o1b_3 o1b_4 o1b_5 o1b_6 o1b_7
+ lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 lp_6 lp_7 ln_0 ln_1 ln_2 ln_3 ln_4 ln_5 ln_6 ln_7 vrefp vrefn vdd 0 dacsel

* stage 2
xs2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7
+ p1 p1b p1d p1db p2 p2b p2d p2db l2 rst rstb ib2 trk2 trk2b vdd 0 stage2

* wire loads of the long shared nets, as in smash_top
xwrp vrefp 0 cparasitic c=50f
xwrn vrefn 0 cparasitic c=50f
xwcm vcm 0 cparasitic c=50f
xwic vicm 0 cparasitic c=30f

* start state: every slow capacitor at its working charge, the bias from a first run
.param vicm_in=0.6
.include benches/start_state.inc
.include benches/start_int1.inc

.control
set num_threads=1
save v(q1p) v(q1n) v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn) v(p2) v(l1) v(l2) v(trk1) v(vdd)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
save v(xint.xota.vbn) v(xint.xota.vbpc) v(xint.xota.pcs)
.include benches/start_run.ctl
.include benches/start_int1.ctl
reset
tran 0.1n 760n 0 1n uic
rusage all
set wr_vecnames
set wr_singlescale
wrdata s2fb.txt v(q1p) v(q1n) v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn) v(p2) v(l1) v(l2) v(trk1) v(vdd)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
.endc
.end
