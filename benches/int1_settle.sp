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

.include benches/start_int1.inc

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
save v(xint.xota.vbn) v(xint.xota.vbpc) v(xint.xota.pcs)
.include benches/start_run.ctl
.include benches/start_int1.ctl
reset
tran 0.1n 620n 0 1n uic
rusage all
set wr_vecnames
set wr_singlescale
wrdata settle.txt v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd) v(vcm) v(d1lo) v(d1hi)
.endc
.end
