* clkgen_timing: clock generator edges and non-overlap into the real switch and comparator gates

* supply ramped in 1 ns from a uic start, clock through 50 ohm
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clksrc clk 50

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd vss clkgen

* quiet signal nodes for the loads
vqa qa 0 0.6
vqb qb 0 0.6
vqp qp 0 0.61
vqn qn 0 0.59

* Gate loads of every phase in the modulator, one real cell for each kind
* of load multiplied by its count, so the bench stays cheap. The OTAs'
* CMFB switches (twelve 0.5 um and 1 um gates on each of p1 and p2) are left
* out, because they add under 1% to those phases.
* p1: quant1 (C_x and C_v) and int2's two NMOS switches
xsp1 qa qb p1 p1b vdd vss swtg m=18
xnp1 qa qb p1 vss swn m=2
* p1d: int2's sampling units and the two input bootstraps
xsp1d qa qb p1d p1db vdd vss swtg m=16
xbtp qa qb qb qb qb qb qb qb qb p1d p1db vdd vss swboot
xbtn qa qb qb qb qb qb qb qb qb p1d p1db vdd vss swboot
* p2: the q1 park switches and int2's two NMOS switches
xsp2 qa qb p2 p2b vdd vss swtg m=2
xnp2 qa qb p2 vss swn m=2
* p2d: DAC1 in int1, int2's units and the stage-1 C_x and C_v plates
xsp2d qa qb p2d p2db vdd vss swtg m=50
* eight comparators on each strobe and track pair, deciding on quiet inputs
xc1 qp qn qa qa l1 c1q c1qb trk1 trk1b vdd vss cmp m=8
xc2 qp qn qa qa l2 c2q c2qb trk2 trk2b vdd vss cmp m=8

* wiring across the macro on every output
xw0 p1 vss cparasitic C=100f
xw1 p1b vss cparasitic C=100f
xw2 p1d vss cparasitic C=100f
xw3 p1db vss cparasitic C=100f
xw4 p2 vss cparasitic C=100f
xw5 p2b vss cparasitic C=100f
xw6 p2d vss cparasitic C=100f
xw7 p2db vss cparasitic C=100f
xw8 l1 vss cparasitic C=100f
xw9 l2 vss cparasitic C=100f
xw10 trk1 vss cparasitic C=100f
xw11 trk1b vss cparasitic C=100f
xw12 trk2 vss cparasitic C=100f
xw13 trk2b vss cparasitic C=100f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(l1) v(l2)
+ v(trk1) v(trk1b) v(trk2) v(trk2b) i(vdd)
tran 10p 360n 0 0.2n uic

* edges at half supply
let vth = v(vdd)[length(v(vdd)) - 1] / 2

* third whole period: CLK rises at 250 ns, falls at 300 ns
meas tran t_rise when v(clk)=$&vth rise=1 td=245n
meas tran t_fall when v(clk)=$&vth fall=1 td=295n

* rising CLK: p2 group opens, p1 group closes
meas tran p2_fall when v(p2)=$&vth fall=1 td=245n
meas tran p2d_fall when v(p2d)=$&vth fall=1 td=245n
meas tran p2b_rise when v(p2b)=$&vth rise=1 td=245n
meas tran p2db_rise when v(p2db)=$&vth rise=1 td=245n
meas tran p1_rise when v(p1)=$&vth rise=1 td=245n
meas tran p1d_rise when v(p1d)=$&vth rise=1 td=245n
meas tran p1b_fall when v(p1b)=$&vth fall=1 td=245n
meas tran p1db_fall when v(p1db)=$&vth fall=1 td=245n
meas tran l2_rise when v(l2)=$&vth rise=1 td=245n

* falling CLK: p1 group opens, p2 group closes
meas tran p1_fall when v(p1)=$&vth fall=1 td=295n
meas tran p1d_fall when v(p1d)=$&vth fall=1 td=295n
meas tran p1b_rise when v(p1b)=$&vth rise=1 td=295n
meas tran p1db_rise when v(p1db)=$&vth rise=1 td=295n
meas tran p2_rise when v(p2)=$&vth rise=1 td=295n
meas tran p2d_rise when v(p2d)=$&vth rise=1 td=295n
meas tran p2b_fall when v(p2b)=$&vth fall=1 td=295n
meas tran p2db_fall when v(p2db)=$&vth fall=1 td=295n
meas tran l1_rise when v(l1)=$&vth rise=1 td=295n
meas tran l1_fall when v(l1)=$&vth fall=1 td=295n

* track switches: open at the later of the two edges, closed at the earlier
meas tran trk1_fall when v(trk1)=$&vth fall=1 td=295n
meas tran trk1b_rise when v(trk1b)=$&vth rise=1 td=295n
meas tran trk1_rise when v(trk1)=$&vth rise=1 td=295n
meas tran trk1b_fall when v(trk1b)=$&vth fall=1 td=295n
meas tran trk2_fall when v(trk2)=$&vth fall=1 td=245n
meas tran trk2b_rise when v(trk2b)=$&vth rise=1 td=245n

* supply current over one whole period
meas tran idd_avg avg i(vdd) from=250n to=350n

let p2_open_ns = (p2_fall - t_rise) * 1e9
let p1_close_ns = (p1_rise - t_rise) * 1e9
let l2_rise_ns = (l2_rise - t_rise) * 1e9
let l1_rise_ns = (l1_rise - t_fall) * 1e9
let p1_open_ns = (p1_fall - t_fall) * 1e9
let p2_close_ns = (p2_rise - t_fall) * 1e9

* a group is off once its last edge has passed, on at its first edge
let off2 = max(max(p2_fall, p2d_fall), max(p2b_rise, p2db_rise))
let on1 = min(min(p1_rise, p1d_rise), min(p1b_fall, p1db_fall))
let off1 = max(max(p1_fall, p1d_fall), max(p1b_rise, p1db_rise))
let on2 = min(min(p2_rise, p2d_rise), min(p2b_fall, p2db_fall))
let gap_a = on1 - off2
let gap_b = on2 - off1
let gap12_ns = min(gap_a, gap_b) * 1e9
* l2 must strobe after p2 opens and before p1 closes, where x2 is still
let l2_window_ns = min(l2_rise_ns - p2_open_ns, p1_close_ns - l2_rise_ns)
let l1_margin_ns = (p1_fall - l1_rise) * 1e9
let idd_ua = -idd_avg * 1e6
let trk1_open = max(trk1_fall, trk1b_rise)
let trk1_close = min(trk1_rise, trk1b_fall)
let trk2_open = max(trk2_fall, trk2b_rise)
let trk1_lead_ns = (l1_rise - trk1_open) * 1e9
let l1_reset_ns = (trk1_close - l1_fall) * 1e9
let trk2_lead_ns = (l2_rise - trk2_open) * 1e9

* edge order sanity: the third rise must lie in the window the deck expects
if (t_rise < 240n) | (t_rise > 260n)
  echo "clkgen_timing: clock edge out of window"
  quit 1
end

echo "p2_open_ns = $&p2_open_ns"
echo "p1_close_ns = $&p1_close_ns"
echo "l2_rise_ns = $&l2_rise_ns"
echo "l1_rise_ns = $&l1_rise_ns"
echo "p1_open_ns = $&p1_open_ns"
echo "p2_close_ns = $&p2_close_ns"
echo "gap12_ns = $&gap12_ns"
echo "l1_margin_ns = $&l1_margin_ns"
echo "l2_window_ns = $&l2_window_ns"
echo "idd_ua = $&idd_ua"
echo "trk1_lead_ns = $&trk1_lead_ns"
echo "l1_reset_ns = $&l1_reset_ns"
echo "trk2_lead_ns = $&trk2_lead_ns"
.endc

.end
