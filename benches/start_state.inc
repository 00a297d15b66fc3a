* start state outside int1, shared by the short benches of the loop around it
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
.ic v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6 v(xlad.xc1c.1)=0.6 v(vcm)=0.6 v(xlad.xc2.1)=0.5125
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
