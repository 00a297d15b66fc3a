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
.include benches/start_run.ctl
reset
tran 0.1n 620n 0 1n uic
rusage all
set wr_vecnames
set wr_singlescale
wrdata settle.txt v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
.endc
.end
