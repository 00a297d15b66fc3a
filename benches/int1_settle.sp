* int1_settle: stage-1 integrator, full-scale DAC step with zero input, six clocks after reset
.include spice/int1.spice
.include spice/dacsel.spice
.param nrst=10
* tran stops two clocks after the step; keep it in step with nrst
.param nstep={nrst + 6}
.options method=gear gmin=1e-9

* supply, references and input through their source impedances; the run starts from zero
* with a 100 ns ramp, because the summing nodes have no DC path for an operating point
vsup vdd 0 pwl(0 0 100n {vdd})
vrp vrp_src 0 pwl(0 0 100n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 100n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n
vip vip_src 0 pwl(0 0 100n 0.6)
rip vip_src vinp 100
vin vin_src 0 pwl(0 0 100n 0.6)
rin vin_src vinn 100

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {nrst*100n + 25n} {vdd} {nrst*100n + 25.2n} 0)
rrst rst_src rst 50
xinv rst rstb vdd 0 inv

* stage-1 code: mid scale (four ones), all ones in clock nstep; it changes at 50.5 ns like the latch
vlo lo_src 0 pwl(0 0 100n {vdd})
vst st_src 0 pwl(0 0 {nstep*100n + 50.5n} 0 {nstep*100n + 50.7n} {vdd})
vsb sb_src 0 pwl(0 {vdd} {nstep*100n + 50.5n} {vdd} {nstep*100n + 50.7n} 0)
vgnd gnd_src 0 0
rd0 lo_src d1_0 50
rd1 lo_src d1_1 50
rd2 lo_src d1_2 50
rd3 lo_src d1_3 50
rd4 st_src d1_4 50
rd5 st_src d1_5 50
rd6 st_src d1_6 50
rd7 st_src d1_7 50
rb0 gnd_src d1b_0 50
rb1 gnd_src d1b_1 50
rb2 gnd_src d1b_2 50
rb3 gnd_src d1b_3 50
rb4 sb_src d1b_4 50
rb5 sb_src d1b_5 50
rb6 sb_src d1b_6 50
rb7 sb_src d1b_7 50

* blocks around the integrator
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd 0 clkgen
xbias ib1 ib2 vicm vdd 0 bias
xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 0 ladder
vib2 vdd ib2 0
xsel d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd 0 dacsel
xint vinp vinn vicm vcm x1p x1n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 vdd 0 int1

* next stage: C_x and the stage-2 sampling units take x1 in p1 and sit at vcm in p2
xsxp x1p xlp p1 p1b vdd 0 swtg
xsxn x1n xln p1 p1b vdd 0 swtg
xrxp xlp vcm p2d p2db vdd 0 swtg
xrxn xln vcm p2d p2db vdd 0 swtg
cxp xlp vcm 2.4p
cxn xln vcm 2.4p
xs2p x1p x2lp p1d p1db vdd 0 swtg
xs2n x1n x2ln p1d p1db vdd 0 swtg
xr2p x2lp vcm p2d p2db vdd 0 swtg
xr2n x2ln vcm p2d p2db vdd 0 swtg
c2p x2lp vicm 1.5p
c2n x2ln vicm 1.5p

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd)
tran 0.1n 1.8u 0 1n uic
set wr_vecnames
set wr_singlescale
wrdata settle.txt v(x1p) v(x1n) v(p2) v(xint.inp) v(xint.inn) v(vdd)
.endc
.end
