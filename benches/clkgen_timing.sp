clkgen_timing: clock generator edges, non-overlap and supply current into 1 pF loads

* supply and clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clksrc clk 50

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 vdd vss clkgen

* switch gates and wiring on every output
xl1 p1 vss cparasitic C=1p
xl2 p1b vss cparasitic C=1p
xl3 p1d vss cparasitic C=1p
xl4 p1db vss cparasitic C=1p
xl5 p2 vss cparasitic C=1p
xl6 p2b vss cparasitic C=1p
xl7 p2d vss cparasitic C=1p
xl8 p2db vss cparasitic C=1p
xl9 l1 vss cparasitic C=1p
xl10 l2 vss cparasitic C=1p

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(l1) v(l2) i(vdd)
tran 10p 460n

* edges at half supply
let vth = v(vdd)[0] / 2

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

* supply current over two whole periods
meas tran idd_avg avg i(vdd) from=250n to=450n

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
.endc

.end
