* cmp_offset: input-referred offset and 1 mV decision time of one comparator

vdd vdd 0 {vdd}
vss vss 0 0

* inputs and references at 0.6 V common mode, 100 ohm per side
vinp sinp 0 pwl(0 0.6 1 0.6)
vinn sinn 0 pwl(0 0.6 1 0.6)
rinp sinp inp 100
rinn sinn inn 100
vrefp srefp 0 0.6
vrefn srefn 0 0.6
rrefp srefp refp 100
rrefn srefn refn 100

* clock through 50 ohm, 0.2 ns edges, evaluations at 1 ns and 11 ns
vclk sclk 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk sclk clk 50

xdut inp inn refp refn clk q qb vdd vss cmp

* next-stage load, two gate inputs and wiring per output
xlq q vss cparasitic C=10f
xlqb qb vss cparasitic C=10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q) v(clk) v(vdd)

* Every trial decides a 20 mV input first and the trial input in the second
* cycle, so the search sees the comparator's memory of its last decision.
* The search runs once after a low and once after a high decision.
let trip = vector(2)
let side = 0
while side < 2
  let prior = 0.02 * (2 * side - 1)
  let lo = -0.04
  let hi = 0.04
  let step = 0
  while step < 13
    let mid = (lo + hi) / 2
    let vp0 = 0.6 + prior / 2
    let vn0 = 0.6 - prior / 2
    let vp = 0.6 + mid / 2
    let vn = 0.6 - mid / 2
    alter @vinp[pwl] = [ 0 $&vp0 6e-9 $&vp0 6.2e-9 $&vp ]
    alter @vinn[pwl] = [ 0 $&vn0 6e-9 $&vn0 6.2e-9 $&vn ]
    tran 20p 17n
    let vh = 0.5 * v(vdd)[0]
    let qend = v(q)[length(v(q)) - 1]
    if qend > vh
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let trip[side] = 500 * (lo + hi)
  let side = side + 1
end
let offset = (trip[0] + trip[1]) / 2
let hyst = trip[1] - trip[0]
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hyst"

* decision time, q low after the first evaluation, then 1 mV past the trip point
let vp0 = 0.59
let vn0 = 0.61
let vp1 = 0.6 + (trip[0] + 1) / 2000
let vn1 = 0.6 - (trip[0] + 1) / 2000
alter @vinp[pwl] = [ 0 $&vp0 6e-9 $&vp0 6.2e-9 $&vp1 ]
alter @vinn[pwl] = [ 0 $&vn0 6e-9 $&vn0 6.2e-9 $&vn1 ]
tran 10p 17n
let vh = 0.5 * v(vdd)[0]
meas tran tclk when v(clk)=$&vh rise=2
meas tran tq when v(q)=$&vh rise=1 from=10n
let tdec = (tq - tclk) * 1e9
echo "tdec_ns = $&tdec"
.endc
.end
