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

* clock through 50 ohm, 0.2 ns edges, evaluations of 3 ns at 10 ns and 60 ns
vclk sclk 0 pulse(0 {vdd} 10n 0.2n 0.2n 3n 50n)
rclk sclk clk 50

* track switches open 0.5 ns before the strobe and close 2 ns after the
* reset, and then track for 44 ns, as trk1 does around l1
vtrk strk 0 pulse({vdd} 0 9.5n 0.2n 0.2n 5.5n 50n)
rtrk strk trk 50
vtrkb strkb 0 pulse(0 {vdd} 9.5n 0.2n 0.2n 5.5n 50n)
rtrkb strkb trkb 50

xdut inp inn refp refn clk q qb trk trkb vdd vss cmp

* DAC select load, four switch gates and wiring per output
xlq q vss cparasitic C=100f
xlqb qb vss cparasitic C=100f

* Kick copy: a second comparator whose inputs float on its share of q1
* (C_x and C_v over eight comparators, about 380 fF a side). A long rppd
* (about 0.5 Mohm) gives the node its DC level and is far too slow to refill it in a clock.
xkrp sinp kp vss rppd w=0.5e-6 l=1000e-6 m=1 b=0
xkrn sinn kn vss rppd w=0.5e-6 l=1000e-6 m=1 b=0
xkcp kp vss cap_cmim w=16e-6 l=16e-6 m=1
xkcn kn vss cap_cmim w=16e-6 l=16e-6 m=1
xkick kp kn refp refn kclk kq kqb trk trkb vdd vss cmp
vkclk skclk 0 pulse(0 {vdd} 10n 0.2n 0.2n 3n 50n)
rkclk skclk kclk 50
xlkq kq vss cparasitic C=100f
xlkqb kqb vss cparasitic C=100f

.options method=gear reltol=1e-4 trtol=12

.control
set num_threads=1
save v(q) v(clk) v(vdd) v(kp) v(kn) v(trk) i(vdd)

* Every trial decides a 20 mV input first and the trial input in the second
* cycle, so the search sees the comparator's memory of its last decision.
* The search runs once after a low decision, over +/-40 mV to 0.02 mV, and
* once after a high decision within 0.625 mV of the first trip point, where
* any hysteresis inside the row's limits lies. A hysteresis beyond it reads
* as the window's edge.
* The kick copy rests in reset during the search.
let vddv = @vdd[dc]
alter @vkclk[pulse] = [ 0 0 10n 0.2n 0.2n 3n 50n ]
let trip = vector(2)
let side = 0
while side < 2
  let prior = 0.02 * (2 * side - 1)
  if side = 0
    let lo = -0.04
    let hi = 0.04
    let steps = 12
  else
    let lo = trip[0] / 1000 - 0.000625
    let hi = trip[0] / 1000 + 0.000625
    let steps = 6
  end
  let step = 0
  while step < steps
    let mid = (lo + hi) / 2
    let vp0 = 0.6 + prior / 2
    let vn0 = 0.6 - prior / 2
    let vp = 0.6 + mid / 2
    let vn = 0.6 - mid / 2
    alter @vinp[pwl] = [ 0 $&vp0 16e-9 $&vp0 16.2e-9 $&vp ]
    alter @vinn[pwl] = [ 0 $&vn0 16e-9 $&vn0 16.2e-9 $&vn ]
* a maximum step is given, since ngspice otherwise steps at the 50 ps print step
    tran 50p 66n 0 1n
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
alter @vkclk[pulse] = [ 0 $&vddv 10n 0.2n 0.2n 3n 50n ]
let vp0 = 0.59
let vn0 = 0.61
let vp1 = 0.6 + (trip[0] + 1) / 2000
let vn1 = 0.6 - (trip[0] + 1) / 2000
alter @vinp[pwl] = [ 0 $&vp0 16e-9 $&vp0 16.2e-9 $&vp1 ]
alter @vinn[pwl] = [ 0 $&vn0 16e-9 $&vn0 16.2e-9 $&vn1 ]
tran 20p 100n 0 0.5n
let vh = 0.5 * v(vdd)[0]
meas tran tclk when v(clk)=$&vh rise=2
meas tran tq when v(q)=$&vh rise=1 from=50n
let tdec = (tq - tclk) * 1e9
echo "tdec_ns = $&tdec"

* floating-input kick: the step from just after the track switch opens to
* just before it closes covers the strobe and the reset, and the step over
* the opening edge is the switch's own injection
meas tran kp0 find v(kp) at=59.9n
meas tran kn0 find v(kn) at=59.9n
meas tran kp1 find v(kp) at=64.9n
meas tran kn1 find v(kn) at=64.9n
meas tran kpa find v(kp) at=59.3n
meas tran kna find v(kn) at=59.3n
let kick = 1000 * max(abs(kp1 - kp0), abs(kn1 - kn0))
let inject = 1000 * max(abs(kp0 - kpa), abs(kn0 - kna))
echo "strobe_kick_mv = $&kick"
echo "open_step_mv = $&inject"

* supply charge of one decide-and-reset cycle, both comparators, scaled to
* sixteen comparators at 10 MHz
meas tran qdd integ i(vdd) from=50n to=100n
let power16 = -qdd / 2 * v(vdd)[0] * 16 * 10e6 * 1000
echo "power16_mw = $&power16"
.endc
.end
