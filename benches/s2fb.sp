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
xint1 vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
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

* start state
* A cap_cmim takes its .ic on the inner node behind its 55 mohm plate resistor; on the outer node
* the resistor overrides it. vcm settles with a time constant of about 200 ns, int1's summing
* nodes and both CMFB loops over ten clocks or more, so every capacitor starts with the charge
* it holds in operation. vbn of each OTA and vicm depend on the corner: a first run of 300 ns
* with the clock stopped lets the bias start, and the main run takes them from its end.
.param start_vicm={vdd/4} start_vbn1=0.33 start_vbn2=0.33 tclk=1u
* bias nodes, zero in the first run, from its end in the main run
.param start_xbias_n1=0 start_xbias_n2=0 start_xbias_nr=0 start_xbias_su=0 start_xbias_sp=0 start_xbias_va=0 start_xbias_vr=0 start_xbias_pc=0 start_ib1=0 start_ib2=0 start_xint1_xota_vbpc=0 start_xint1_xota_pcs=0 start_xs2_xint2_xota_vbpc=0 start_xs2_xint2_xota_pcs=0
.ic v(xbias.n1)={start_xbias_n1} v(xbias.n2)={start_xbias_n2} v(xbias.nr)={start_xbias_nr} v(xbias.su)={start_xbias_su}
.ic v(xbias.sp)={start_xbias_sp} v(xbias.va)={start_xbias_va} v(xbias.vr)={start_xbias_vr} v(xbias.pc)={start_xbias_pc}
.ic v(ib1)={start_ib1} v(ib2)={start_ib2} v(xint1.xota.vbpc)={start_xint1_xota_vbpc} v(xint1.xota.pcs)={start_xint1_xota_pcs}
.ic v(xs2.xint2.xota.vbpc)={start_xs2_xint2_xota_vbpc} v(xs2.xint2.xota.pcs)={start_xs2_xint2_xota_pcs}
.ic v(vdd)={vdd} v(vrefp)=0.8 v(vrefn)=0.4
* ladder: vcm and the taps at their divider values
.ic v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6 v(vcm)=0.6 v(xlad.xc2.1)=0.5125
.ic v(xlad.xc3.1)=0.5375 v(xlad.xc4.1)=0.5625 v(xlad.xc5.1)=0.5875 v(xlad.xc6.1)=0.6125
.ic v(xlad.xc7.1)=0.6375 v(xlad.xc8.1)=0.6625 v(xlad.xc9.1)=0.6875 v(xlad.xc10.1)=0.5125
.ic v(xlad.xc11.1)=0.5375 v(xlad.xc12.1)=0.5625 v(xlad.xc13.1)=0.5875 v(xlad.xc14.1)=0.6125
.ic v(xlad.xc15.1)=0.6375 v(xlad.xc16.1)=0.6625 v(xlad.xc17.1)=0.6875
* vicm, and int1's summing nodes where the input common mode puts them; x1 at vcm
.ic v(xbias.xc1.1)={start_vicm} v(x1p)=0.6 v(x1n)=0.6 v(xint1.xcip0.1)={start_vicm}
.ic v(xint1.xcip1.1)={start_vicm} v(xint1.xcip2.1)={start_vicm} v(xint1.xcip3.1)={start_vicm} v(xint1.xcip4.1)={start_vicm}
.ic v(xint1.xcip5.1)={start_vicm} v(xint1.xcip6.1)={start_vicm} v(xint1.xcip7.1)={start_vicm} v(xint1.xcin0.1)={start_vicm}
.ic v(xint1.xcin1.1)={start_vicm} v(xint1.xcin2.1)={start_vicm} v(xint1.xcin3.1)={start_vicm} v(xint1.xcin4.1)={start_vicm}
.ic v(xint1.xcin5.1)={start_vicm} v(xint1.xcin6.1)={start_vicm} v(xint1.xcin7.1)={start_vicm} v(xint1.xcsp0.1)={start_vicm}
.ic v(xint1.xcsp1.1)={start_vicm} v(xint1.xcsp2.1)={start_vicm} v(xint1.xcsp3.1)={start_vicm} v(xint1.xcsp4.1)={start_vicm}
.ic v(xint1.xcsp5.1)={start_vicm} v(xint1.xcsp6.1)={start_vicm} v(xint1.xcsp7.1)={start_vicm} v(xint1.xcsn0.1)={start_vicm}
.ic v(xint1.xcsn1.1)={start_vicm} v(xint1.xcsn2.1)={start_vicm} v(xint1.xcsn3.1)={start_vicm} v(xint1.xcsn4.1)={start_vicm}
.ic v(xint1.xcsn5.1)={start_vicm} v(xint1.xcsn6.1)={start_vicm} v(xint1.xcsn7.1)={start_vicm} v(xint1.bp0)=0.6
.ic v(xint1.bp1)=0.6 v(xint1.bp2)=0.6 v(xint1.bp3)=0.6 v(xint1.bp4)=0.6
.ic v(xint1.bp5)=0.6 v(xint1.bp6)=0.6 v(xint1.bp7)=0.6 v(xint1.bn0)=0.6
.ic v(xint1.bn1)=0.6 v(xint1.bn2)=0.6 v(xint1.bn3)=0.6 v(xint1.bn4)=0.6
.ic v(xint1.bn5)=0.6 v(xint1.bn6)=0.6 v(xint1.bn7)=0.6
* CMFB capacitors of both OTAs charged to vcm - vbn, vbn read from the first run
.ic v(xint1.xota.xc2.1)=0.6 v(xint1.xota.xc3.1)=0.6 v(xint1.xota.xc4.1)=0.6 v(xint1.xota.xc5.1)=0.6
.ic v(xint1.xota.xc6.1)=0.6 v(xint1.xota.xc7.1)=0.6 v(xint1.xota.xc1.1)={start_vbn1} v(xint1.xota.ag)={start_vbn1}
.ic v(xint1.xota.bg)={start_vbn1} v(xint1.cmfb)={start_vbn1}
.ic v(xs2.xint2.xota.xc2.1)=0.6 v(xs2.xint2.xota.xc3.1)=0.6 v(xs2.xint2.xota.xc4.1)=0.6 v(xs2.xint2.xota.xc5.1)=0.6
.ic v(xs2.xint2.xota.xc6.1)=0.6 v(xs2.xint2.xota.xc7.1)=0.6 v(xs2.xint2.xota.xc1.1)={start_vbn2} v(xs2.xint2.xota.ag)={start_vbn2}
.ic v(xs2.xint2.xota.bg)={start_vbn2} v(xs2.xint2.cmfb)={start_vbn2}
.ic v(x2p)=0.6 v(x2n)=0.6 v(xs2.xint2.xcip.1)={start_vicm} v(xs2.xint2.xcin.1)={start_vicm}
* the q1 island parked at vcm
.ic v(q1p)=0.6 v(q1n)=0.6 v(xq1.cxp)=0.6 v(xq1.cxn)=0.6
.ic v(xq1.xcxp0.1)=0.6 v(xq1.xcxp1.1)=0.6 v(xq1.xcxp2.1)=0.6 v(xq1.xcxp3.1)=0.6
.ic v(xq1.xcxp4.1)=0.6 v(xq1.xcxp5.1)=0.6 v(xq1.xcxp6.1)=0.6 v(xq1.xcxp7.1)=0.6
.ic v(xq1.xcxp8.1)=0.6 v(xq1.xcxp9.1)=0.6 v(xq1.xcxp10.1)=0.6 v(xq1.xcxp11.1)=0.6
.ic v(xq1.xcxp12.1)=0.6 v(xq1.xcxp13.1)=0.6 v(xq1.xcxp14.1)=0.6 v(xq1.xcxp15.1)=0.6
.ic v(xq1.xcxp16.1)=0.6 v(xq1.xcxp17.1)=0.6 v(xq1.xcxp18.1)=0.6 v(xq1.xcxp19.1)=0.6
.ic v(xq1.xcxp20.1)=0.6 v(xq1.xcxp21.1)=0.6 v(xq1.xcxp22.1)=0.6 v(xq1.xcxp23.1)=0.6
.ic v(xq1.xcxp24.1)=0.6 v(xq1.xcxp25.1)=0.6 v(xq1.xcxp26.1)=0.6 v(xq1.xcxp27.1)=0.6
.ic v(xq1.xcxp28.1)=0.6 v(xq1.xcxp29.1)=0.6 v(xq1.xcxp30.1)=0.6 v(xq1.xcxp31.1)=0.6
.ic v(xq1.xcxn0.1)=0.6 v(xq1.xcxn1.1)=0.6 v(xq1.xcxn2.1)=0.6 v(xq1.xcxn3.1)=0.6
.ic v(xq1.xcxn4.1)=0.6 v(xq1.xcxn5.1)=0.6 v(xq1.xcxn6.1)=0.6 v(xq1.xcxn7.1)=0.6
.ic v(xq1.xcxn8.1)=0.6 v(xq1.xcxn9.1)=0.6 v(xq1.xcxn10.1)=0.6 v(xq1.xcxn11.1)=0.6
.ic v(xq1.xcxn12.1)=0.6 v(xq1.xcxn13.1)=0.6 v(xq1.xcxn14.1)=0.6 v(xq1.xcxn15.1)=0.6
.ic v(xq1.xcxn16.1)=0.6 v(xq1.xcxn17.1)=0.6 v(xq1.xcxn18.1)=0.6 v(xq1.xcxn19.1)=0.6
.ic v(xq1.xcxn20.1)=0.6 v(xq1.xcxn21.1)=0.6 v(xq1.xcxn22.1)=0.6 v(xq1.xcxn23.1)=0.6
.ic v(xq1.xcxn24.1)=0.6 v(xq1.xcxn25.1)=0.6 v(xq1.xcxn26.1)=0.6 v(xq1.xcxn27.1)=0.6
.ic v(xq1.xcxn28.1)=0.6 v(xq1.xcxn29.1)=0.6 v(xq1.xcxn30.1)=0.6 v(xq1.xcxn31.1)=0.6
.ic v(xq1.xcvp0.1)=0.6 v(xq1.xcvp1.1)=0.6 v(xq1.xcvp2.1)=0.6 v(xq1.xcvp3.1)=0.6
.ic v(xq1.xcvp4.1)=0.6 v(xq1.xcvp5.1)=0.6 v(xq1.xcvp6.1)=0.6 v(xq1.xcvp7.1)=0.6
.ic v(xq1.xcvn0.1)=0.6 v(xq1.xcvn1.1)=0.6 v(xq1.xcvn2.1)=0.6 v(xq1.xcvn3.1)=0.6
.ic v(xq1.xcvn4.1)=0.6 v(xq1.xcvn5.1)=0.6 v(xq1.xcvn6.1)=0.6 v(xq1.xcvn7.1)=0.6
.ic v(xq1.cvp0)=0.6 v(xq1.cvp1)=0.6 v(xq1.cvp2)=0.6 v(xq1.cvp3)=0.6
.ic v(xq1.cvp4)=0.6 v(xq1.cvp5)=0.6 v(xq1.cvp6)=0.6 v(xq1.cvp7)=0.6
.ic v(xq1.cvn0)=0.6 v(xq1.cvn1)=0.6 v(xq1.cvn2)=0.6 v(xq1.cvn3)=0.6
.ic v(xq1.cvn4)=0.6 v(xq1.cvn5)=0.6 v(xq1.cvn6)=0.6 v(xq1.cvn7)=0.6
* hold capacitors of the sixteen comparators: signal side at vcm, tap side at its tap
.ic v(xq1.xcmp0.xchgp.1)=0.6 v(xq1.xcmp0.xchgn.1)=0.6 v(xq1.xcmp0.xchgrp.1)=0.5125 v(xq1.xcmp0.xchgrn.1)=0.6875
.ic v(xq1.xcmp1.xchgp.1)=0.6 v(xq1.xcmp1.xchgn.1)=0.6 v(xq1.xcmp1.xchgrp.1)=0.5375 v(xq1.xcmp1.xchgrn.1)=0.6625
.ic v(xq1.xcmp2.xchgp.1)=0.6 v(xq1.xcmp2.xchgn.1)=0.6 v(xq1.xcmp2.xchgrp.1)=0.5625 v(xq1.xcmp2.xchgrn.1)=0.6375
.ic v(xq1.xcmp3.xchgp.1)=0.6 v(xq1.xcmp3.xchgn.1)=0.6 v(xq1.xcmp3.xchgrp.1)=0.5875 v(xq1.xcmp3.xchgrn.1)=0.6125
.ic v(xq1.xcmp4.xchgp.1)=0.6 v(xq1.xcmp4.xchgn.1)=0.6 v(xq1.xcmp4.xchgrp.1)=0.6125 v(xq1.xcmp4.xchgrn.1)=0.5875
.ic v(xq1.xcmp5.xchgp.1)=0.6 v(xq1.xcmp5.xchgn.1)=0.6 v(xq1.xcmp5.xchgrp.1)=0.6375 v(xq1.xcmp5.xchgrn.1)=0.5625
.ic v(xq1.xcmp6.xchgp.1)=0.6 v(xq1.xcmp6.xchgn.1)=0.6 v(xq1.xcmp6.xchgrp.1)=0.6625 v(xq1.xcmp6.xchgrn.1)=0.5375
.ic v(xq1.xcmp7.xchgp.1)=0.6 v(xq1.xcmp7.xchgn.1)=0.6 v(xq1.xcmp7.xchgrp.1)=0.6875 v(xq1.xcmp7.xchgrn.1)=0.5125
.ic v(xs2.xq2.xcmp0.xchgp.1)=0.6 v(xs2.xq2.xcmp0.xchgn.1)=0.6 v(xs2.xq2.xcmp0.xchgrp.1)=0.5125 v(xs2.xq2.xcmp0.xchgrn.1)=0.6875
.ic v(xs2.xq2.xcmp1.xchgp.1)=0.6 v(xs2.xq2.xcmp1.xchgn.1)=0.6 v(xs2.xq2.xcmp1.xchgrp.1)=0.5375 v(xs2.xq2.xcmp1.xchgrn.1)=0.6625
.ic v(xs2.xq2.xcmp2.xchgp.1)=0.6 v(xs2.xq2.xcmp2.xchgn.1)=0.6 v(xs2.xq2.xcmp2.xchgrp.1)=0.5625 v(xs2.xq2.xcmp2.xchgrn.1)=0.6375
.ic v(xs2.xq2.xcmp3.xchgp.1)=0.6 v(xs2.xq2.xcmp3.xchgn.1)=0.6 v(xs2.xq2.xcmp3.xchgrp.1)=0.5875 v(xs2.xq2.xcmp3.xchgrn.1)=0.6125
.ic v(xs2.xq2.xcmp4.xchgp.1)=0.6 v(xs2.xq2.xcmp4.xchgn.1)=0.6 v(xs2.xq2.xcmp4.xchgrp.1)=0.6125 v(xs2.xq2.xcmp4.xchgrn.1)=0.5875
.ic v(xs2.xq2.xcmp5.xchgp.1)=0.6 v(xs2.xq2.xcmp5.xchgn.1)=0.6 v(xs2.xq2.xcmp5.xchgrp.1)=0.6375 v(xs2.xq2.xcmp5.xchgrn.1)=0.5625
.ic v(xs2.xq2.xcmp6.xchgp.1)=0.6 v(xs2.xq2.xcmp6.xchgn.1)=0.6 v(xs2.xq2.xcmp6.xchgrp.1)=0.6625 v(xs2.xq2.xcmp6.xchgrn.1)=0.5375
.ic v(xs2.xq2.xcmp7.xchgp.1)=0.6 v(xs2.xq2.xcmp7.xchgn.1)=0.6 v(xs2.xq2.xcmp7.xchgrp.1)=0.6875 v(xs2.xq2.xcmp7.xchgrn.1)=0.5125

.control
set num_threads=1
save v(q1p) v(q1n) v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn) v(p2) v(l1) v(l2) v(trk1) v(vdd)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(xint1.xota.vbn) v(xs2.xint2.xota.vbn) v(vicm)
save v(xbias.n1) v(xbias.n2) v(xbias.nr) v(xbias.su) v(xbias.sp) v(xbias.va) v(xbias.vr) v(xbias.pc) v(ib1) v(ib2) v(xint1.xota.vbpc) v(xint1.xota.pcs) v(xs2.xint2.xota.vbpc) v(xs2.xint2.xota.pcs)

* bias start with the clock stopped, then the run from the state it leaves
tran 1n 300n 0 5n uic
let last = length(v(vicm)) - 1
let vbn1 = v(xint1.xota.vbn)[last]
let vbn2 = v(xs2.xint2.xota.vbn)[last]
let vicm_start = v(vicm)[last]
echo "start_vbn1_v = $&vbn1"
echo "start_vbn2_v = $&vbn2"
echo "start_vicm_v = $&vicm_start"
alterparam start_vbn1 = $&vbn1
alterparam start_vbn2 = $&vbn2
alterparam start_vicm = $&vicm_start
alterparam tclk = 100n
let value = v(xbias.n1)[last]
alterparam start_xbias_n1 = $&value
let value = v(xbias.n2)[last]
alterparam start_xbias_n2 = $&value
let value = v(xbias.nr)[last]
alterparam start_xbias_nr = $&value
let value = v(xbias.su)[last]
alterparam start_xbias_su = $&value
let value = v(xbias.sp)[last]
alterparam start_xbias_sp = $&value
let value = v(xbias.va)[last]
alterparam start_xbias_va = $&value
let value = v(xbias.vr)[last]
alterparam start_xbias_vr = $&value
let value = v(xbias.pc)[last]
alterparam start_xbias_pc = $&value
let value = v(ib1)[last]
alterparam start_ib1 = $&value
let value = v(ib2)[last]
alterparam start_ib2 = $&value
let value = v(xint1.xota.vbpc)[last]
alterparam start_xint1_xota_vbpc = $&value
let value = v(xint1.xota.pcs)[last]
alterparam start_xint1_xota_pcs = $&value
let value = v(xs2.xint2.xota.vbpc)[last]
alterparam start_xs2_xint2_xota_vbpc = $&value
let value = v(xs2.xint2.xota.pcs)[last]
alterparam start_xs2_xint2_xota_pcs = $&value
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
