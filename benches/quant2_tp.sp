* quant2_tp: transition points of the stage-2 quantizer on the real second integrator
.include spice/int2.spice
.include spice/dacsel.spice
.include spice/quant2.spice
.include spice/stage2.spice
.options method=gear reltol=1e-3 trtol=15 gmin=1e-9 klu rshunt=1e9
* Three halvings of a one-LSB window leave each point within 0.06 LSB when
* every trial lands in its window. reltol 2e-3 was a third cheaper, but its
* searches stopped with "timestep too small" behind the reference inductor
* at a clock edge (at tt, and once at ss_cold). rshunt puts 1 nS from every
* node to ground (a few uV a clock on the floating nodes), because that ss_cold
* stop showed a singular matrix in a ladder resistor.

* supply and references switched on at the uic start
vsup vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vrp vrp_src 0 pwl(0 0 1n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 1n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* clock n rises at 200 ns + n x 100 ns; reset holds both integrator sides
* until 25 ns into clock 0
vclk clk_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
rrst rst_src rst 50
xinv rst rstb vdd vss inv

* x1 from a source through OTA1's closed-loop output impedance in its hold phase
* (1 / (beta gm) with beta 0.5 and gm 2 mS)
vx1p x1p_src 0 pwl(0 0 1n 0.6)
vx1n x1n_src 0 pwl(0 0 1n 0.6)
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k

* stage-1 code for the DAC1 copy held at mid scale (four ones), so x2 steps by 3 x1
vhi hi_src 0 pwl(0 0 1n {vdd})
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
* The ladder, vicm and the hold capacitors start at their levels. cap_cmim
* keeps its charge on an inner node behind 55 mohm, so the .ic goes there.
.ic v(vcm)=0.6 v(t1p1)=0.6125 v(t1p3)=0.6375 v(t1p5)=0.6625 v(t1p7)=0.6875
+ v(t1m1)=0.5875 v(t1m3)=0.5625 v(t1m5)=0.5375 v(t1m7)=0.5125
+ v(t2p1)=0.6125 v(t2p3)=0.6375 v(t2p5)=0.6625 v(t2p7)=0.6875
+ v(t2m1)=0.5875 v(t2m3)=0.5625 v(t2m5)=0.5375 v(t2m7)=0.5125
.ic v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6 v(xlad.xc1c.1)=0.6
.ic v(xlad.xc2.1)=0.5125 v(xlad.xc3.1)=0.5375 v(xlad.xc4.1)=0.5625 v(xlad.xc5.1)=0.5875
.ic v(xlad.xc6.1)=0.6125 v(xlad.xc7.1)=0.6375 v(xlad.xc8.1)=0.6625 v(xlad.xc9.1)=0.6875
.ic v(xlad.xc10.1)=0.5125 v(xlad.xc11.1)=0.5375 v(xlad.xc12.1)=0.5625 v(xlad.xc13.1)=0.5875
.ic v(xlad.xc14.1)=0.6125 v(xlad.xc15.1)=0.6375 v(xlad.xc16.1)=0.6625 v(xlad.xc17.1)=0.6875
.ic v(vicm)={vdd/4} v(xbias.xc1.1)={vdd/4}
.ic v(xs2.xq2.xcmp0.xchgp.1)=0.6 v(xs2.xq2.xcmp0.xchgn.1)=0.6 v(xs2.xq2.xcmp0.xchgrp.1)=0.5125 v(xs2.xq2.xcmp0.xchgrn.1)=0.6875
.ic v(xs2.xq2.xcmp1.xchgp.1)=0.6 v(xs2.xq2.xcmp1.xchgn.1)=0.6 v(xs2.xq2.xcmp1.xchgrp.1)=0.5375 v(xs2.xq2.xcmp1.xchgrn.1)=0.6625
.ic v(xs2.xq2.xcmp2.xchgp.1)=0.6 v(xs2.xq2.xcmp2.xchgn.1)=0.6 v(xs2.xq2.xcmp2.xchgrp.1)=0.5625 v(xs2.xq2.xcmp2.xchgrn.1)=0.6375
.ic v(xs2.xq2.xcmp3.xchgp.1)=0.6 v(xs2.xq2.xcmp3.xchgn.1)=0.6 v(xs2.xq2.xcmp3.xchgrp.1)=0.5875 v(xs2.xq2.xcmp3.xchgrn.1)=0.6125
.ic v(xs2.xq2.xcmp4.xchgp.1)=0.6 v(xs2.xq2.xcmp4.xchgn.1)=0.6 v(xs2.xq2.xcmp4.xchgrp.1)=0.6125 v(xs2.xq2.xcmp4.xchgrn.1)=0.5875
.ic v(xs2.xq2.xcmp5.xchgp.1)=0.6 v(xs2.xq2.xcmp5.xchgn.1)=0.6 v(xs2.xq2.xcmp5.xchgrp.1)=0.6375 v(xs2.xq2.xcmp5.xchgrn.1)=0.5625
.ic v(xs2.xq2.xcmp6.xchgp.1)=0.6 v(xs2.xq2.xcmp6.xchgn.1)=0.6 v(xs2.xq2.xcmp6.xchgrp.1)=0.6625 v(xs2.xq2.xcmp6.xchgrn.1)=0.5375
.ic v(xs2.xq2.xcmp7.xchgp.1)=0.6 v(xs2.xq2.xcmp7.xchgn.1)=0.6 v(xs2.xq2.xcmp7.xchgrp.1)=0.6875 v(xs2.xq2.xcmp7.xchgrn.1)=0.5125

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

* One transient holds the whole search. Trial i runs in clock first + i on
* comparator order[i]. Its x2 is built in the clock before from the x1 set
* from 60 to 70 ns of the clock before that (in p2, where its edge costs time
* points and matters to nothing), so x1 carries each clock's x2 step over 3.
* The run pauses 46 ns into every trial clock, reads that trial, halves its
* comparator's window and sets x1 for trial i + 2 from the x2 just measured.
* The order walks up and down the thresholds, so x2 never steps more than two
* LSB, and a comparator's trials are at least two clocks apart.
* The windows keep the x2 measured at each strobe, so the integrator's own
* gain error only moves the trial points and never the result. Steps come
* out about 0.85 of nominal at ss_cold, so each trial is aimed with a straight
* line fitted to all the x2 steps so far against their x1. The first trial
* comes six clocks after the reset, when x2's common mode has come within a
* few mV of the taps'.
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
compose order values 0 1 2 3 4 5 6 7 6 7 5 4 3 2 1 0 1 0 2 3 4 5 6 7 0 0
let nbase = 24
let ntrial = 26
let last = ntrial - 1
let first = 6
let tend = 200e-9 + (first + ntrial - 1) * 100e-9 + 50e-9

* x1 ramps, one for each trial, first two from the ideal points
let dx = vector(ntrial) * 0
let dx[0] = 0.4 * ideal[order[0]] / 3
let dx[1] = 0.4 * (ideal[order[1]] - ideal[order[0]]) / 3
let tp = vector(4 * ntrial + 6)
let tn = vector(4 * ntrial + 6)
let tp[0] = 0
let tn[0] = 0
let tp[1] = 0
let tn[1] = 0
let tp[2] = 1e-9
let tn[2] = 1e-9
let tp[3] = 0.6
let tn[3] = 0.6
let prev = 0
let i = 0
while i < ntrial
  let ia = 4 * i + 4
  let tp[ia] = 200e-9 + (first + i - 2) * 100e-9 + 60e-9
  let tn[ia] = tp[ia]
  let tp[ia + 1] = 0.6 + prev / 2
  let tn[ia + 1] = 0.6 - prev / 2
  let tp[ia + 2] = tp[ia] + 10e-9
  let tn[ia + 2] = tp[ia + 2]
  let tp[ia + 3] = 0.6 + dx[i] / 2
  let tn[ia + 3] = 0.6 - dx[i] / 2
  let prev = dx[i]
  let i = i + 1
end
let tp[4 * ntrial + 4] = tend + 1e-6
let tn[4 * ntrial + 4] = tend + 1e-6
let tp[4 * ntrial + 5] = 0.6 + prev / 2
let tn[4 * ntrial + 5] = 0.6 - prev / 2
alter @vx1p[pwl] = tp
alter @vx1n[pwl] = tn

let cmerr = 0
let gain = 1
let shift = 0
let x2last = 0
let sn = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let tpause = 200e-9 + first * 100e-9 + 46e-9
stop when time > $&tpause
tran 1n $&tend 0 10n uic
let i = 0
while i <= last
  let k = order[i]
  let tstrobe = 200e-9 + (first + i) * 100e-9 + 0.2e-9
  let tread = tstrobe + 45e-9
  if time[length(time) - 1] < tread
    echo "the search transient stopped early"
    quit 1
  end
  let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let x2d = v(x2p) - v(x2n)
  let cmv = v(x2p) + v(x2n) - v(t2p1) - v(t2m1)
  meas tran x2s find x2d at=$&tstrobe
  meas tran cms find cmv at=$&tstrobe
  if abs(cms) > abs(cmerr)
    let cmerr = cms
  end
  if k = 0
    meas tran dq find v(d2_0) at=$&tread
  end
  if k = 1
    meas tran dq find v(d2_1) at=$&tread
  end
  if k = 2
    meas tran dq find v(d2_2) at=$&tread
  end
  if k = 3
    meas tran dq find v(d2_3) at=$&tread
  end
  if k = 4
    meas tran dq find v(d2_4) at=$&tread
  end
  if k = 5
    meas tran dq find v(d2_5) at=$&tread
  end
  if k = 6
    meas tran dq find v(d2_6) at=$&tread
  end
  if k = 7
    meas tran dq find v(d2_7) at=$&tread
  end
* a decision outside the window, from hysteresis or a repeated point, is kept out
  let xs = x2s / 0.4
  let cmsmv = 500 * cms
  echo "trial $&i comparator $&k x2 $&xs FS decision $&dq cm $&cmsmv mV"
  if dq > vh
    if xs > lo[k]
      if xs < hi[k]
        let hi[k] = xs
      end
    end
  else
    if xs < hi[k]
      if xs > lo[k]
        let lo[k] = xs
      end
    end
  end

* step fit: x2 step = gain * 3 dx + shift
  let sn = sn + 1
  let sx = sx + 3 * dx[i]
  let sy = sy + x2s - x2last
  let sxx = sxx + 9 * dx[i] * dx[i]
  let sxy = sxy + 3 * dx[i] * (x2s - x2last)
  let x2last = x2s
  if sn > 2
    let den = sn * sxx - sx * sx
    if den > 1e-6
      let gain = (sn * sxy - sx * sy) / den
      let shift = (sy - gain * sx) / sn
    end
    if gain < 0.6
      let gain = 0.6
    end
    if gain > 1.2
      let gain = 1.2
    end
  end

* After the three rounds, two spare clocks go to windows still wider than an
* eighth of an LSB (where a trial missed its aim), the one reaching furthest
* from its ideal point first, since that one sets the figure. Steps that cross
* x2 = 0 come out up to a fifth larger than the fit at ss_cold, so some
* windows stay wider, and the log gives each one.
  if i + 2 >= nbase
    if i + 2 <= last
      let k2 = -1
      let reach = 0
      let j = 0
      while j < 8
        if j ne order[i + 1]
          if hi[j] - lo[j] > 0.0157
            let rj = abs(lo[j] - ideal[j])
            if abs(hi[j] - ideal[j]) > rj
              let rj = abs(hi[j] - ideal[j])
            end
            if rj > reach
              let reach = rj
              let k2 = j
            end
          end
        end
        let j = j + 1
      end
      if k2 < 0
        let last = i + 1
      else
        let order[i + 2] = k2
      end
    end
  end
  if i + 2 <= last
    let k2 = order[i + 2]
    let target = 0.4 * (lo[k2] + hi[k2]) / 2
    let x2next = x2s + 3 * gain * dx[i + 1] + shift
    let dx[i + 2] = (target - x2next - shift) / (3 * gain)
    let ia = 4 * (i + 2) + 4
    let tp[ia + 3] = 0.6 + dx[i + 2] / 2
    let tn[ia + 3] = 0.6 - dx[i + 2] / 2
    let tp[ia + 5] = tp[ia + 3]
    let tn[ia + 5] = tn[ia + 3]
    alter @vx1p[pwl] = tp
    alter @vx1n[pwl] = tn
  end
  delete all
  if i < last
    let tpause = tpause + 100e-9
    stop when time > $&tpause
    resume
  end
  let i = i + 1
end
let used = last + 1
echo "trials = $&used"

* one stage-2 LSB is 0.125 FS at the analog x2
let found = (lo + hi) / 2
let err = (found - ideal) / 0.125
let worst = 0
let j = 0
while j < 8
  let tpk = found[j]
  let ek = err[j]
  let wk = (hi[j] - lo[j]) / 0.125
  echo "tp$&j = $&tpk FS, error $&ek LSB, window $&wk LSB"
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
