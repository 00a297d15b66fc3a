* int1_settle: supply, sources, clock and the blocks around int1, shared by both decks
* The including deck sets nrst, nstep, vicm_in and the start of int1 itself.

* supply and references
vsup vdd 0 {vdd}
vrp vrp_src 0 0.8
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 0.4
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n
vip vip_src 0 pwl(0 0 0.1n {vicm_in})
rip vip_src vinp 100
vin vin_src 0 pwl(0 0 0.1n {vicm_in})
rin vin_src vinn 100

* clock and reset
vclk clk_src 0 pulse(0 {vdd} {tclk} 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {nrst*100n + 25n} {vdd} {nrst*100n + 25.2n} 0)
rrst rst_src rst 50
xinv rst rstb vdd 0 inv

* stage-1 code from comparators strobed by l1, as the latch delivers it
* Their references come from the bench, so that their strobe kicks stay off vcm. Bits 0 to 3
* always see +100 mV. Bits 4 to 7 see -100 mV until 10 ns into the step clock and +100 mV
* after it, so the code steps from four ones to eight at the l1 of that clock. Each group of
* four identical comparators on identical inputs is one instance with m=4 driving its four
* select inputs, which is exact without mismatch and saves 216 devices.
vhi hi_src 0 pwl(0 0 0.1n 0.65)
vlo lo_src 0 pwl(0 0 0.1n 0.55)
vsp sp_src 0 pwl(0 0 0.1n 0.55 {nstep*100n + 10n} 0.55 {nstep*100n + 10.2n} 0.65)
vsn sn_src 0 pwl(0 0 0.1n 0.65 {nstep*100n + 10n} 0.65 {nstep*100n + 10.2n} 0.55)
vrb rb_src 0 pwl(0 0 0.1n 0.6)
rhi hi_src chi 100
rlo lo_src clo 100
rsp sp_src csp 100
rsn sn_src csn 100
rrb rb_src cref 100
xcblo chi clo cref cref l1 d1lo d1blo trk1 trk1b vdd 0 cmp m=4
xcbhi csp csn cref cref l1 d1hi d1bhi trk1 trk1b vdd 0 cmp m=4

* blocks around the integrator
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd 0 clkgen
xbias ib1 ib2 vicm vdd 0 bias
xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 0 ladder
xsel d1lo d1lo d1lo d1lo d1hi d1hi d1hi d1hi d1blo d1blo d1blo d1blo d1bhi d1bhi d1bhi d1bhi
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd 0 dacsel
xint vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 vdd 0 int1

* next stages as in smash_top: the stage-1 quantizer (C_x, C_v, comparators) and stage 2
* The quantizer's own code (dq) is left unconnected, so the loop stays open.
xq1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ dq_0 dq_1 dq_2 dq_3 dq_4 dq_5 dq_6 dq_7 dqb_0 dqb_1 dqb_2 dqb_3 dqb_4 dqb_5 dqb_6 dqb_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd 0 quant1
xs2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7
+ p1 p1b p1d p1db p2 p2b p2d p2db l2 rst rstb ib2 trk2 trk2b vdd 0 stage2

* wire loads of the shared nets, as in smash_top
xwrp vrefp 0 cparasitic c=50f
xwrn vrefn 0 cparasitic c=50f
xwcm vcm 0 cparasitic c=50f
xwic vicm 0 cparasitic c=30f

* start state outside int1
* A cap_cmim takes its .ic on the inner node behind its 55 mohm plate resistor. On the outer node
* the resistor overrides it. vcm settles with a time constant of about 200 ns and the CMFB loops
* over ten clocks or more, so every capacitor outside int1 starts with the charge it holds in
* operation. The bias and vbn depend on the corner: a first run of 300 ns with the clock stopped
* lets the bias start, and the main run takes their values from its end.
.param start_vicm={vdd/4} start_vbn2=0.33 tclk=1u
* bias nodes, zero in the first run, from its end in the main run
.param start_xbias_n1=0 start_xbias_n2=0 start_xbias_nr=0 start_xbias_su=0 start_xbias_sp=0 start_xbias_va=0 start_xbias_vr=0 start_xbias_pc=0
.param start_ib1=0 start_ib2=0 start_xs2_xint2_xota_vbpc=0 start_xs2_xint2_xota_pcs=0
.ic v(xbias.n1)={start_xbias_n1} v(xbias.n2)={start_xbias_n2} v(xbias.nr)={start_xbias_nr} v(xbias.su)={start_xbias_su}
.ic v(xbias.sp)={start_xbias_sp} v(xbias.va)={start_xbias_va} v(xbias.vr)={start_xbias_vr} v(xbias.pc)={start_xbias_pc}
.ic v(ib1)={start_ib1} v(ib2)={start_ib2}
.ic v(xs2.xint2.xota.vbpc)={start_xs2_xint2_xota_vbpc} v(xs2.xint2.xota.pcs)={start_xs2_xint2_xota_pcs}
.ic v(vdd)={vdd} v(vrefp)=0.8 v(vrefn)=0.4
* ladder: vcm and the taps at their divider values
.ic v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6 v(vcm)=0.6 v(xlad.xc2.1)=0.5125
.ic v(xlad.xc3.1)=0.5375 v(xlad.xc4.1)=0.5625 v(xlad.xc5.1)=0.5875 v(xlad.xc6.1)=0.6125
.ic v(xlad.xc7.1)=0.6375 v(xlad.xc8.1)=0.6625 v(xlad.xc9.1)=0.6875 v(xlad.xc10.1)=0.5125
.ic v(xlad.xc11.1)=0.5375 v(xlad.xc12.1)=0.5625 v(xlad.xc13.1)=0.5875 v(xlad.xc14.1)=0.6125
.ic v(xlad.xc15.1)=0.6375 v(xlad.xc16.1)=0.6625 v(xlad.xc17.1)=0.6875
* vicm, and x1 at vcm
.ic v(xbias.xc1.1)={start_vicm} v(x1p)=0.6 v(x1n)=0.6
* stage 2: CMFB capacitors charged to vcm - vbn, vbn read from the first run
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
