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

.include benches/start_state.inc
