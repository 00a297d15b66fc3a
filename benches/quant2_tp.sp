* quant2_tp: transition points of the stage-2 quantizer on the real second integrator
.include spice/int2.spice
.include spice/dacsel.spice
.include spice/quant2.spice
.include spice/stage2.spice
.options method=gear reltol=1e-3 gmin=1e-9
* Four halvings of a half-LSB window resolve each point to 0.06 LSB

* supply and references ramped from zero, because the summing nodes have no DC path
vsup vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vrp vrp_src 0 pwl(0 0 100n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 100n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* clock n rises at 200 ns + n x 100 ns; reset holds both integrator sides for one clock
* vcm starts low, because the .ic below does not reach the inner node of the
* ladder's cap_cmim, and reset loads it further (the OTA outputs are tied to
* it). It comes back with the ladder's time constant while x2's common mode
* follows it through the switched-capacitor CMFB a clock behind. The search therefore starts six clocks
* after the release, when x2 sits within a few mV of the taps' common mode.
vclk clk_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
rrst rst_src rst 50
xinv rst rstb vdd vss inv

* x1 from a source through OTA1's closed-loop output impedance in its hold phase
* (1 / (beta gm) with beta 0.5 and gm 2 mS)
vx1p x1p_src 0 pwl(0 0 100n 0.6)
vx1n x1n_src 0 pwl(0 0 100n 0.6)
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k

* stage-1 code for the DAC1 copy held at mid scale (four ones), so x2 steps by 3 x1
vhi hi_src 0 pwl(0 0 100n {vdd})
vlo lo_src 0 0
rd0 hi_src d1_0 50
rd1 hi_src d1_1 50
rd2 hi_src d1_2 50
rd3 hi_src d1_3 50
rd4 lo_src d1_4 50
rd5 lo_src d1_5 50
rd6 lo_src d1_6 50
rd7 lo_src d1_7 50
rb0 lo_src d1b_0 50
rb1 lo_src d1b_1 50
rb2 lo_src d1b_2 50
rb3 lo_src d1b_3 50
rb4 hi_src d1b_4 50
rb5 hi_src d1b_5 50
rb6 hi_src d1b_6 50
rb7 hi_src d1b_7 50

* blocks
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd vss clkgen
xbias ib1 ib2 vicm vdd vss bias
vib1 vdd ib1 0
* the ladder's large capacitors start at their levels, so the uic start does
* not leave vcm and the taps recovering through the whole test
.ic v(vcm)=0.6 v(t1p1)=0.6125 v(t1p3)=0.6375 v(t1p5)=0.6625 v(t1p7)=0.6875
+ v(t1m1)=0.5875 v(t1m3)=0.5625 v(t1m5)=0.5375 v(t1m7)=0.5125
+ v(t2p1)=0.6125 v(t2p3)=0.6375 v(t2p5)=0.6625 v(t2p7)=0.6875
+ v(t2m1)=0.5875 v(t2m3)=0.5625 v(t2m5)=0.5375 v(t2m7)=0.5125

xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 vss ladder
xsel d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7 vrefp vrefn vdd vss dacsel
xs2 x1p x1n vicm vcm x2p x2n rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7
+ p1 p1b p1d p1db p2 p2b p2d p2db l2 rst rstb ib2 trk2 trk2b vdd vss stage2

* C_v select of stage 1 on the code, and the stage-1 comparators on l1 and trk1
xsel2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ r2p_0 r2p_1 r2p_2 r2p_3 r2p_4 r2p_5 r2p_6 r2p_7 r2n_0 r2n_1 r2n_2 r2n_3 r2n_4 r2n_5 r2n_6 r2n_7
+ vrefp vrefn vdd vss dacsel
xlp1 p1 vss cparasitic C=600f
xlp1b p1b vss cparasitic C=600f
xlp1d p1d vss cparasitic C=600f
xlp1db p1db vss cparasitic C=600f
xlp2d p2d vss cparasitic C=600f
xlp2db p2db vss cparasitic C=600f
xll1 l1 vss cparasitic C=100f
xltrk1 trk1 vss cparasitic C=100f
xltrk1b trk1b vss cparasitic C=100f

.control
set num_threads=1
save v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(vdd)
+ v(x2p) v(x2n) v(t2p1) v(t2m1)

* Clock 6 + j tries comparator j. Its x2 is built in clock 5 + j from the x1
* set at 60 ns of clock 4 + j and held for one clock, so x1 carries each
* clock's x2 step over 3.
* The search keeps the x2 measured at each strobe, so the integrator's own
* gain error only moves the trial points and never the result.
let ideal = vector(8)
let lo = vector(8)
let hi = vector(8)
let j = 0
while j < 8
  let ideal[j] = (2 * j - 7) / 16
  let lo[j] = ideal[j] - 0.0625
  let hi[j] = ideal[j] + 0.0625
  let j = j + 1
end
let cmerr = 0
let good = 0
let step = 0
while step < 4
  let x = (lo + hi) / 2
  let tp = vector(38)
  let tn = vector(38)
  let tp[2] = 100e-9
  let tn[2] = 100e-9
  let tp[3] = 0.6
  let tn[3] = 0.6
  let vp = 0.6
  let vn = 0.6
  let prev = 0
  let j = 0
  while j < 8
    let dx1 = 0.4 * (x[j] - prev) / 3
    let ia = 4 * j + 4
    let tp[ia] = 200e-9 + (4 + j) * 100e-9 + 60e-9
    let tn[ia] = tp[ia]
    let tp[ia + 1] = vp
    let tn[ia + 1] = vn
    let tp[ia + 2] = tp[ia] + 0.2e-9
    let tn[ia + 2] = tp[ia + 2]
    let vp = 0.6 + dx1 / 2
    let vn = 0.6 - dx1 / 2
    let tp[ia + 3] = vp
    let tn[ia + 3] = vn
    let prev = x[j]
    let j = j + 1
  end
  let tp[36] = 2e-6
  let tp[37] = vp
  let tn[36] = 2e-6
  let tn[37] = vn
  alter @vx1p[pwl] = tp
  alter @vx1n[pwl] = tn
  tran 1n 1.55u 0 10n uic
  if v(vdd)[length(v(vdd)) - 1] > 0.5
    let good = good + 1
  end
  let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let x2d = v(x2p) - v(x2n)
  let cmv = v(x2p) + v(x2n) - v(t2p1) - v(t2m1)
  let j = 0
  while j < 8
    let tstrobe = 200e-9 + (6 + j) * 100e-9 + 0.2e-9
    let tread = tstrobe + 45e-9
    meas tran x2s find x2d at=$&tstrobe
    meas tran cms find cmv at=$&tstrobe
    if abs(cms) > abs(cmerr)
      let cmerr = cms
    end
    if j = 0
      meas tran dq find v(d2_0) at=$&tread
    end
    if j = 1
      meas tran dq find v(d2_1) at=$&tread
    end
    if j = 2
      meas tran dq find v(d2_2) at=$&tread
    end
    if j = 3
      meas tran dq find v(d2_3) at=$&tread
    end
    if j = 4
      meas tran dq find v(d2_4) at=$&tread
    end
    if j = 5
      meas tran dq find v(d2_5) at=$&tread
    end
    if j = 6
      meas tran dq find v(d2_6) at=$&tread
    end
    if j = 7
      meas tran dq find v(d2_7) at=$&tread
    end
    let xs = x2s / 0.4
    if dq > vh
      let hi[j] = xs
    else
      let lo[j] = xs
    end
    let j = j + 1
  end
  destroy all
  let step = step + 1
end

* one stage-2 LSB is 0.125 FS at the analog x2
if good < 4
  echo "a transient of the search failed"
  quit 1
end

let found = (lo + hi) / 2
let err = (found - ideal) / 0.125
let worst = 0
let j = 0
while j < 8
  let tpk = found[j]
  let ek = err[j]
  echo "tp$&j = $&tpk FS, error $&ek LSB"
  if abs(ek) > abs(worst)
    let worst = ek
  end
  let j = j + 1
end
let tperr = abs(worst)
let cmerrmv = 500 * cmerr
echo "tp_err_lsb = $&tperr"
echo "x2cm_err_mv = $&cmerrmv"
.endc
.end
