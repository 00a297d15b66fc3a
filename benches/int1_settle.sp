* int1_settle: stage-1 integrator, full-scale DAC step with zero input, two clocks after reset
.include spice/int1.spice
.include spice/dacsel.spice
.include spice/quant1.spice
.include spice/quant2.spice
.include spice/int2.spice
.include spice/stage2.spice
.param nrst=3
* tran stops 20 ns after the step clock; keep it in step with nrst
.param nstep={nrst + 2}
.param vicm_in=0.6
.options klu method=gear gmin=1e-9

.include benches/int1_settle_blocks.inc

* start state of int1
* Its summing nodes, both CMFB loops and OTA1's bias nodes take ten clocks or more from zero, so
* every capacitor starts with the charge it holds in operation, which lets two reset clocks do.
.param start_vbn1=0.33 start_xint_xota_vbpc=0 start_xint_xota_pcs=0
.ic v(xint.xota.vbpc)={start_xint_xota_vbpc} v(xint.xota.pcs)={start_xint_xota_pcs}
* summing nodes where the input common mode puts them
.ic v(xint.xcip0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcip1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcip5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcin1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcin5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsp1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsp5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsn1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsn5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn7.1)={start_vicm + 0.6 - vicm_in} v(xint.bp0)=0.6
.ic v(xint.bp1)=0.6 v(xint.bp2)=0.6 v(xint.bp3)=0.6 v(xint.bp4)=0.6
.ic v(xint.bp5)=0.6 v(xint.bp6)=0.6 v(xint.bp7)=0.6 v(xint.bn0)=0.6
.ic v(xint.bn1)=0.6 v(xint.bn2)=0.6 v(xint.bn3)=0.6 v(xint.bn4)=0.6
.ic v(xint.bn5)=0.6 v(xint.bn6)=0.6 v(xint.bn7)=0.6
* CMFB capacitors charged to vcm - vbn, vbn read from the first run
.ic v(xint.xota.xc2.1)=0.6 v(xint.xota.xc3.1)=0.6 v(xint.xota.xc4.1)=0.6 v(xint.xota.xc5.1)=0.6
.ic v(xint.xota.xc6.1)=0.6 v(xint.xota.xc7.1)=0.6 v(xint.xota.xc1.1)={start_vbn1} v(xint.xota.ag)={start_vbn1}
.ic v(xint.xota.bg)={start_vbn1} v(xint.cmfb)={start_vbn1}

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
save v(xint.xota.vbn) v(xs2.xint2.xota.vbn) v(vicm)
save v(xbias.n1) v(xbias.n2) v(xbias.nr) v(xbias.su) v(xbias.sp) v(xbias.va) v(xbias.vr) v(xbias.pc) v(ib1) v(ib2) v(xint.xota.vbpc) v(xint.xota.pcs) v(xs2.xint2.xota.vbpc) v(xs2.xint2.xota.pcs)

* bias start with the clock stopped, then the run from the state it leaves
tran 1n 300n 0 5n uic
let last = length(v(vicm)) - 1
let vbn1 = v(xint.xota.vbn)[last]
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
let value = v(xint.xota.vbpc)[last]
alterparam start_xint_xota_vbpc = $&value
let value = v(xint.xota.pcs)[last]
alterparam start_xint_xota_pcs = $&value
let value = v(xs2.xint2.xota.vbpc)[last]
alterparam start_xs2_xint2_xota_vbpc = $&value
let value = v(xs2.xint2.xota.pcs)[last]
alterparam start_xs2_xint2_xota_pcs = $&value
reset
tran 0.1n 620n 0 1n uic
rusage all
set wr_vecnames
set wr_singlescale
wrdata settle.txt v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
.endc
.end
