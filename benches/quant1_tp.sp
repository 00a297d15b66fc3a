* quant1_tp: transition points of the stage-1 quantizer and its stage-2 step

.include spice/quant1.spice
.include spice/dacsel.spice

vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0

* references, 10 ohm and 1 nH each
vrp vrp_src 0 pwl(0 0 1n 0.8)
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 pwl(0 0 1n 0.4)
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* x1 through 200 ohm in place of the first integrator's output
vx1p x1p_src 0 pwl(0 0 1n 0.6)
vx1n x1n_src 0 pwl(0 0 1n 0.6)
rx1p x1p_src x1p 200
rx1n x1n_src x1n 200

* phases from the clock generator, CLK through 50 ohm with 0.2 ns edges,
* rising at 0.2 ns of every 100 ns period from 200 ns; the island sits in p2
* until then
vclk clk_src 0 pulse(0 {vdd} 200.1n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db l1 l2 trk1 trk1b trk2 trk2b vdd vss clkgen

* the rest of the phase loads in the modulator: int2's p1 switches, the
* bootstraps and int1 on p1d and p2d, the stage-2 comparators
xlp1 p1 vss cparasitic C=100f
xlp1b p1b vss cparasitic C=100f
xlp1d p1d vss cparasitic C=600f
xlp1db p1db vss cparasitic C=600f
xlp2d p2d vss cparasitic C=600f
xlp2db p2db vss cparasitic C=600f
xll2 l2 vss cparasitic C=100f
xltrk2 trk2 vss cparasitic C=100f
xltrk2b trk2b vss cparasitic C=100f

* stage-2 bits, mid code (four ones), the upper four switch to ones for clock 4
vd2_0 d2_0_src 0 {vdd}
rd2_0 d2_0_src d2_0 100
vd2b_0 d2b_0_src 0 0
rd2b_0 d2b_0_src d2b_0 100
vd2_1 d2_1_src 0 {vdd}
rd2_1 d2_1_src d2_1 100
vd2b_1 d2b_1_src 0 0
rd2b_1 d2b_1_src d2b_1 100
vd2_2 d2_2_src 0 {vdd}
rd2_2 d2_2_src d2_2 100
vd2b_2 d2b_2_src 0 0
rd2b_2 d2b_2_src d2b_2 100
vd2_3 d2_3_src 0 {vdd}
rd2_3 d2_3_src d2_3 100
vd2b_3 d2b_3_src 0 0
rd2b_3 d2b_3_src d2b_3 100
vd2_4 d2_4_src 0 pwl(0 0 602.9n 0 603.1n {vdd} 702.9n {vdd} 703.1n 0)
rd2_4 d2_4_src d2_4 100
vd2b_4 d2b_4_src 0 pwl(0 0 1n {vdd} 602.9n {vdd} 603.1n 0 702.9n 0 703.1n {vdd})
rd2b_4 d2b_4_src d2b_4 100
vd2_5 d2_5_src 0 pwl(0 0 602.9n 0 603.1n {vdd} 702.9n {vdd} 703.1n 0)
rd2_5 d2_5_src d2_5 100
vd2b_5 d2b_5_src 0 pwl(0 0 1n {vdd} 602.9n {vdd} 603.1n 0 702.9n 0 703.1n {vdd})
rd2b_5 d2b_5_src d2b_5 100
vd2_6 d2_6_src 0 pwl(0 0 602.9n 0 603.1n {vdd} 702.9n {vdd} 703.1n 0)
rd2_6 d2_6_src d2_6 100
vd2b_6 d2b_6_src 0 pwl(0 0 1n {vdd} 602.9n {vdd} 603.1n 0 702.9n 0 703.1n {vdd})
rd2b_6 d2b_6_src d2b_6 100
vd2_7 d2_7_src 0 pwl(0 0 602.9n 0 603.1n {vdd} 702.9n {vdd} 703.1n 0)
rd2_7 d2_7_src d2_7 100
vd2b_7 d2b_7_src 0 pwl(0 0 1n {vdd} 602.9n {vdd} 603.1n 0 702.9n 0 703.1n {vdd})
rd2b_7 d2b_7_src d2b_7 100

* the summing nodes, plates and hold capacitors start at their parked levels
.ic v(q1p)=0.6 v(q1n)=0.6 v(xq1.cxp)=0.6 v(xq1.cxn)=0.6
+ v(xq1.cvp0)=0.6 v(xq1.cvp1)=0.6 v(xq1.cvp2)=0.6 v(xq1.cvp3)=0.6
+ v(xq1.cvp4)=0.6 v(xq1.cvp5)=0.6 v(xq1.cvp6)=0.6 v(xq1.cvp7)=0.6
+ v(xq1.cvn0)=0.6 v(xq1.cvn1)=0.6 v(xq1.cvn2)=0.6 v(xq1.cvn3)=0.6
+ v(xq1.cvn4)=0.6 v(xq1.cvn5)=0.6 v(xq1.cvn6)=0.6 v(xq1.cvn7)=0.6
+ v(xq1.xcmp0.gp)=0.6 v(xq1.xcmp0.gn)=0.6 v(xq1.xcmp1.gp)=0.6 v(xq1.xcmp1.gn)=0.6
+ v(xq1.xcmp2.gp)=0.6 v(xq1.xcmp2.gn)=0.6 v(xq1.xcmp3.gp)=0.6 v(xq1.xcmp3.gn)=0.6
+ v(xq1.xcmp4.gp)=0.6 v(xq1.xcmp4.gn)=0.6 v(xq1.xcmp5.gp)=0.6 v(xq1.xcmp5.gn)=0.6
+ v(xq1.xcmp6.gp)=0.6 v(xq1.xcmp6.gn)=0.6 v(xq1.xcmp7.gp)=0.6 v(xq1.xcmp7.gn)=0.6
+ v(xq1.xcmp0.grp)=0.5125 v(xq1.xcmp0.grn)=0.6875 v(xq1.xcmp1.grp)=0.5375 v(xq1.xcmp1.grn)=0.6625
+ v(xq1.xcmp2.grp)=0.5625 v(xq1.xcmp2.grn)=0.6375 v(xq1.xcmp3.grp)=0.5875 v(xq1.xcmp3.grn)=0.6125
+ v(xq1.xcmp4.grp)=0.6125 v(xq1.xcmp4.grn)=0.5875 v(xq1.xcmp5.grp)=0.6375 v(xq1.xcmp5.grn)=0.5625
+ v(xq1.xcmp6.grp)=0.6625 v(xq1.xcmp6.grn)=0.5375 v(xq1.xcmp7.grp)=0.6875 v(xq1.xcmp7.grn)=0.5125

* the ladder's large capacitors start at their levels, so the uic start does
* not leave vcm and the taps recovering through the whole test
.ic v(vcm)=0.6 v(t1p1)=0.6125 v(t1p3)=0.6375 v(t1p5)=0.6625 v(t1p7)=0.6875
+ v(t1m1)=0.5875 v(t1m3)=0.5625 v(t1m5)=0.5375 v(t1m7)=0.5125
+ v(t2p1)=0.6125 v(t2p3)=0.6375 v(t2p5)=0.6625 v(t2p7)=0.6875
+ v(t2m1)=0.5875 v(t2m3)=0.5625 v(t2m5)=0.5375 v(t2m7)=0.5125

* cap_cmim holds its charge behind a 55 mohm resistor on an inner node, which
* the .ic above does not reach; vcm sagged to 20 mV at the start without these
.ic v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6 v(xlad.xc1c.1)=0.6
.ic v(xlad.xc2.1)=0.5125 v(xlad.xc3.1)=0.5375 v(xlad.xc4.1)=0.5625 v(xlad.xc5.1)=0.5875
.ic v(xlad.xc6.1)=0.6125 v(xlad.xc7.1)=0.6375 v(xlad.xc8.1)=0.6625 v(xlad.xc9.1)=0.6875
.ic v(xlad.xc10.1)=0.5125 v(xlad.xc11.1)=0.5375 v(xlad.xc12.1)=0.5625 v(xlad.xc13.1)=0.5875
.ic v(xlad.xc14.1)=0.6125 v(xlad.xc15.1)=0.6375 v(xlad.xc16.1)=0.6625 v(xlad.xc17.1)=0.6875
.ic v(xq1.xcmp0.xchgp.1)=0.6 v(xq1.xcmp0.xchgn.1)=0.6 v(xq1.xcmp0.xchgrp.1)=0.5125 v(xq1.xcmp0.xchgrn.1)=0.6875
.ic v(xq1.xcmp1.xchgp.1)=0.6 v(xq1.xcmp1.xchgn.1)=0.6 v(xq1.xcmp1.xchgrp.1)=0.5375 v(xq1.xcmp1.xchgrn.1)=0.6625
.ic v(xq1.xcmp2.xchgp.1)=0.6 v(xq1.xcmp2.xchgn.1)=0.6 v(xq1.xcmp2.xchgrp.1)=0.5625 v(xq1.xcmp2.xchgrn.1)=0.6375
.ic v(xq1.xcmp3.xchgp.1)=0.6 v(xq1.xcmp3.xchgn.1)=0.6 v(xq1.xcmp3.xchgrp.1)=0.5875 v(xq1.xcmp3.xchgrn.1)=0.6125
.ic v(xq1.xcmp4.xchgp.1)=0.6 v(xq1.xcmp4.xchgn.1)=0.6 v(xq1.xcmp4.xchgrp.1)=0.6125 v(xq1.xcmp4.xchgrn.1)=0.5875
.ic v(xq1.xcmp5.xchgp.1)=0.6 v(xq1.xcmp5.xchgn.1)=0.6 v(xq1.xcmp5.xchgrp.1)=0.6375 v(xq1.xcmp5.xchgrn.1)=0.5625
.ic v(xq1.xcmp6.xchgp.1)=0.6 v(xq1.xcmp6.xchgn.1)=0.6 v(xq1.xcmp6.xchgrp.1)=0.6625 v(xq1.xcmp6.xchgrn.1)=0.5375
.ic v(xq1.xcmp7.xchgp.1)=0.6 v(xq1.xcmp7.xchgn.1)=0.6 v(xq1.xcmp7.xchgrp.1)=0.6875 v(xq1.xcmp7.xchgrn.1)=0.5125

xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 vss ladder

xq1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn
+ p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd vss quant1

* loads of the thermometer outputs
xld1_0 d1_0 vss cparasitic C=20f
xld1_1 d1_1 vss cparasitic C=20f
xld1_2 d1_2 vss cparasitic C=20f
xld1_3 d1_3 vss cparasitic C=20f
xld1_4 d1_4 vss cparasitic C=20f
xld1_5 d1_5 vss cparasitic C=20f
xld1_6 d1_6 vss cparasitic C=20f
xld1_7 d1_7 vss cparasitic C=20f


.options method=gear reltol=2e-3 trtol=15 klu
* Three halvings of a one-LSB window leave each point within 0.06 LSB. reltol
* 2e-3 and trtol 15 cut the time points by 2.3 against reltol 1e-3 and move the
* held comparator inputs and vcm by under 0.2 mV at ss_cold. KLU gives the
* same waveforms in two thirds of the time.

.control
set num_threads=1
save v(x1p) v(x1n) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(q1p) v(q1n) v(vcm) v(vdd)
+ v(t1p1) v(t1m1)

* Trial j (0 to 7) tries comparator j, trial 8 tries comparator 4 with the
* stage-2 bits all ones. Clock c holds trial order[c]. Trial 8 runs between
* comparators 3 and 4, near the x1 of comparator 3, so neither it nor trial 4
* follows more than a one-LSB step of x1, and the part of the last sample
* left on q1 (a few % after a full-scale step at ss_cold) stays out of the
* stage-2 step. x1 moves from 60 to 70 ns of the clock before, in p2, where
* its edge costs time points and matters to nothing.
compose order values 0 1 2 3 8 4 5 6 7
let ideal = vector(9)
let lo = vector(9)
let hi = vector(9)
let j = 0
while j < 8
  let ideal[j] = (2 * j - 7) / 8
  let lo[j] = ideal[j] - 0.125
  let hi[j] = ideal[j] + 0.125
  let j = j + 1
end
let ideal[8] = 0.125 - 0.25
let lo[8] = ideal[8] - 0.125
let hi[8] = ideal[8] + 0.125
let cmerr = 0
let cmkick = 0
let vcmmove = 0
let alpha = 0
let good = 0
let step = 0
while step < 3
  let x = (lo + hi) / 2
  let tp = vector(42)
  let tn = vector(42)
  let tp[2] = 1e-9
  let tn[2] = 1e-9
  let tp[3] = 0.6
  let tn[3] = 0.6
  let prev = 0
  let c = 0
  while c < 9
    let j = order[c]
    let ia = 4 * c + 4
    let tp[ia] = 100e-9 + c * 100e-9 + 60e-9
    let tn[ia] = tp[ia]
    let ia = ia + 1
    let tp[ia] = 0.6 + 0.2 * prev
    let tn[ia] = 0.6 - 0.2 * prev
    let ia = ia + 1
    let tp[ia] = 100e-9 + c * 100e-9 + 70e-9
    let tn[ia] = tp[ia]
    let ia = ia + 1
    let tp[ia] = 0.6 + 0.2 * x[j]
    let tn[ia] = 0.6 - 0.2 * x[j]
    let prev = x[j]
    let c = c + 1
  end
  let tp[40] = 2e-6
  let tp[41] = 0.6 + 0.2 * prev
  let tn[40] = 2e-6
  let tn[41] = 0.6 - 0.2 * prev
  alter @vx1p[pwl] = tp
  alter @vx1n[pwl] = tn
  tran 1n 1100.5n 0 10n uic
  if v(vdd)[length(v(vdd)) - 1] > 0.5
    let good = good + 1
  end
  let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let cmv = v(q1p) + v(q1n) - v(t1p1) - v(t1m1)
  let qdiff = v(q1p) - v(q1n)
  let xdiff = v(x1p) - v(x1n)
  let c = 0
  while c < 9
    let j = order[c]
    let k = j
    if j = 8
      let k = 4
    end
    let tread = 200e-9 + c * 100e-9 + 95e-9
    if k = 0
      meas tran dq find v(d1_0) at=$&tread
    end
    if k = 1
      meas tran dq find v(d1_1) at=$&tread
    end
    if k = 2
      meas tran dq find v(d1_2) at=$&tread
    end
    if k = 3
      meas tran dq find v(d1_3) at=$&tread
    end
    if k = 4
      meas tran dq find v(d1_4) at=$&tread
    end
    if k = 5
      meas tran dq find v(d1_5) at=$&tread
    end
    if k = 6
      meas tran dq find v(d1_6) at=$&tread
    end
    if k = 7
      meas tran dq find v(d1_7) at=$&tread
    end
    if dq > vh
      let hi[j] = x[j]
    else
      let lo[j] = x[j]
    end
    let tstrobe = 200e-9 + c * 100e-9 + 50.2e-9
    let tkick = 200e-9 + c * 100e-9 + 51.2e-9
    if j = 0
      meas tran qlow find qdiff at=$&tstrobe
      meas tran xlow find xdiff at=$&tstrobe
    end
    if j = 7
      meas tran qhigh find qdiff at=$&tstrobe
      meas tran xhigh find xdiff at=$&tstrobe
    end
    meas tran cms find cmv at=$&tstrobe
    meas tran cmk find cmv at=$&tkick
    if abs(cms) > abs(cmerr)
      let cmerr = cms
    end
    if abs(cmk) > abs(cmkick)
      let cmkick = cmk
    end
* vcm movement from the fourth clock on, 500 ns after the uic start, when the
* ladder has recovered from the start-up charge of the hold capacitors
    if c > 2
      let tc0 = 200e-9 + c * 100e-9 + 0.2e-9
      let tc1 = 200e-9 + c * 100e-9 + 100.2e-9
      meas tran vcmhi max v(vcm) from=$&tc0 to=$&tc1
      meas tran vcmlo min v(vcm) from=$&tc0 to=$&tc1
      if vcmhi - vcmlo > vcmmove
        let vcmmove = vcmhi - vcmlo
      end
    end
    let c = c + 1
  end
* alpha from the q1 and x1 differences of comparators 0 and 7
  let alpha = (qhigh - qlow) / (xhigh - xlow)
  destroy all
  let step = step + 1
end

if good < 3
  echo "a transient of the search failed"
  quit 1
end

let found = (lo + hi) / 2
let err = (found - ideal) / 0.25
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
let v2step = (found[8] - found[4]) / 0.25
let cmerrmv = 500 * cmerr
let cmkickmv = 500 * cmkick
echo "tp_err_lsb = $&tperr"
echo "v2_step_lsb = $&v2step"
echo "q1cm_err_mv = $&cmerrmv"
echo "q1cm_kick_mv = $&cmkickmv"
echo "alpha_meas = $&alpha"
let vcmmovemv = 1000 * vcmmove
echo "vcm_move_mv = $&vcmmovemv"
.endc
.end
