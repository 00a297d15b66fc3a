* whole-modulator bench: sources through their impedances, the modulator, output loads
* The clock plan (8 reset, 16 settling and 128 window clocks) is also in benches/modulator.py.
* The run starts with uic and the supply switched on in 0.1 ns: an .op of the whole modulator
* does not converge, and a slow ramp stalls the time step while the logic passes its threshold.
* benches/mod_dc.py adds .ic lines that start vcm, the taps, the q1 island and the comparators'
* hold capacitors at their working charge, and points every rppd at a copy of the kit's model
* with its contact resistances outside the r3_cmc device (benches/rppd_split.py), which keeps
* the time step from stalling where Newton iterates ran wild at those inner contact nodes.

* solver
* KLU saves a few percent of the run and keeps the codes. Gear with a gmin of 1e-9 S (1 nA at
* 1 V, under 20 uV on an integrating node in a phase) cured an early stall in operation. The
* ff_cold runs stalled at a rising clock edge (3.2 us) with the default absolute tolerances;
* abstol 1e-10 A and vntol 10 uV ran the same case through. Both stay far below what a
* 128-clock mean can see: 100 pA for 50 ns is 1.5 uV on a summing node, and 10 uV is 0.0025%
* of full scale. A maximum step of 20 ns instead of 5 ns saved under 2% of the Newton
* iterations and moved x2 by up to 0.05 FS.
.options klu method=gear trtol=12 chgtol=1e-13 gmin=1e-9 abstol=1e-10 vntol=1e-5

* supply and references, 10 ohm and 1 nH each
vsup vdd 0 pwl(0 0 0.1n {vdd})
vrp vrp_src 0 pwl(0 0 0.1n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 0.1n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* input, 100 ohm per side, dcin in full-scale units (0.4 V differential)
vip vip_src 0 pwl(0 0 0.1n {0.6 + 0.2*dcin})
rip vip_src vinp 100
vin vin_src 0 pwl(0 0 0.1n {0.6 - 0.2*dcin})
rin vin_src vinn 100

* clock 10 MHz through 50 ohm, rising at multiples of 100 ns from 200 ns; reset released
* 25 ns into clock 8
vclk clk_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 825n {vdd} 825.2n 0)
rrst rst_src rst 50

xdut vdd 0 vinp vinn vrefp vrefn clk rst
+ d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 smash_top

* logic loads on the outputs
cl10 d1_0 0 10f
cl11 d1_1 0 10f
cl12 d1_2 0 10f
cl13 d1_3 0 10f
cl14 d1_4 0 10f
cl15 d1_5 0 10f
cl16 d1_6 0 10f
cl17 d1_7 0 10f
cl20 d2_0 0 10f
cl21 d2_1 0 10f
cl22 d2_2 0 10f
cl23 d2_3 0 10f
cl24 d2_4 0 10f
cl25 d2_5 0 10f
cl26 d2_6 0 10f
cl27 d2_7 0 10f

* The stop time is 152 clocks and 10 ns (the last window clock's x1 and x2 are read at the
* next p2 opening). The table keeps the raw time points, so the charge of every clock is
* integrated over what the solver accepted.
.control
set num_threads=1
save v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm) v(xdut.p2) v(xdut.l1) v(xdut.l2)
+ v(vrefp) v(vrefn) v(vdd) v(vrp_src) v(vrn_src) i(vsup) i(vrp) i(vrn)
tran 0.5n 15.21u 0 5n uic
rusage all
set wr_vecnames
set wr_singlescale
wrdata mod.txt v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm) v(xdut.p2) v(xdut.l1) v(xdut.l2)
+ v(vrefp) v(vrefn) v(vdd) v(vrp_src) v(vrn_src) i(vsup) i(vrp) i(vrn)
.endc
