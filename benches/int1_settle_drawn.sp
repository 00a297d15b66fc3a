* int1_settle_drawn: extracted stage-1 integrator, full-scale DAC step with zero input after reset
.include spice/int1.spice
.include spice/dacsel.spice
.include spice/quant1.spice
.include spice/quant2.spice
.include spice/int2.spice
.include spice/stage2.spice
.param nrst=3
* tran stops 20 ns after the step clock; keep it in step with nrst and int1_post.py's argument
.param nstep={nrst + 2}
.param vicm_in=0.6
.options klu method=gear gmin=1e-9

.include benches/int1_settle_blocks.inc

* int1 starts from zero
* Its extracted capacitors have no inner node that an .ic could reach, so int1 gets no .ic at all
* and the reset clocks charge its summing nodes and CMFB capacitors instead. The CMFB settles
* within two clocks, while the input common mode still drifts by a few mV a clock, which moves
* the settling time by less than 0.1 ns (29.79, 29.87 and 29.83 ns at ss_cold with three, five
* and eight reset clocks), so three do.

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
save v(xs2.xint2.xota.vbn) v(vicm)
save v(xbias.n1) v(xbias.n2) v(xbias.nr) v(xbias.su) v(xbias.sp) v(xbias.va) v(xbias.vr) v(xbias.pc) v(ib1) v(ib2) v(xs2.xint2.xota.vbpc) v(xs2.xint2.xota.pcs)

* bias start with the clock stopped, then the run from the state it leaves
tran 1n 300n 0 5n uic
let last = length(v(vicm)) - 1
let vbn2 = v(xs2.xint2.xota.vbn)[last]
let vicm_start = v(vicm)[last]
echo "start_vbn2_v = $&vbn2"
echo "start_vicm_v = $&vicm_start"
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
