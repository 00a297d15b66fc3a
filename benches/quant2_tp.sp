* quant2_tp: transition points of the stage-2 quantizer

.include spice/quant2.spice

vdd vdd 0 {vdd}
vss vss 0 0

* references, 10 ohm and 1 nH each
vrp vrp_src 0 0.8
rrp vrp_src vrp_mid 10
lrp vrp_mid vrefp 1n
vrn vrn_src 0 0.4
rrn vrn_src vrn_mid 10
lrn vrn_mid vrefn 1n

* x2 from a stand-in for OTA2 in its hold phase: 0.8 mS with the 0.5 pF
* feedback capacitor at a feedback factor of about 0.7 gives 1.8 kohm, and
* 0.5 pF of load plus the feedback path give 0.65 pF; its common-mode
* loop holds x2 at the ladder's vcm
evcm x2cm 0 vcm 0 1
vx2p x2p_src x2cm pwl(0 0 1 0)
vx2n x2n_src x2cm pwl(0 0 1 0)
rx2p x2p_src x2p 1.8k
rx2n x2n_src x2n 1.8k
cx2p x2p 0 0.65p
cx2n x2n 0 0.65p

* strobe through 50 ohm, 0.2 ns edges, rising 2.5 ns after CLK
vl2 l2_src 0 pulse(0 {vdd} 2.4n 0.2n 0.2n 49.6n 100n)
rl2 l2_src l2 50

xlad vrefp vrefn vcm t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 vss ladder

xq2 x2p x2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ t2m7 t2m5 t2m3 t2m1 t2p1 t2p3 t2p5 t2p7 l2 vdd vss quant2

* loads of the thermometer outputs, one DAC driver each and wiring
xld2_0 d2_0 vss cparasitic C=20f
xld2_1 d2_1 vss cparasitic C=20f
xld2_2 d2_2 vss cparasitic C=20f
xld2_3 d2_3 vss cparasitic C=20f
xld2_4 d2_4 vss cparasitic C=20f
xld2_5 d2_5 vss cparasitic C=20f
xld2_6 d2_6 vss cparasitic C=20f
xld2_7 d2_7 vss cparasitic C=20f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(vdd)

* Clock j (1 to 8) tries comparator j at the middle of its window.
* x2 changes at 60 ns of the clock before.
let ideal = vector(8)
let lo = vector(8)
let hi = vector(8)
let j = 0
while j < 8
  let ideal[j] = (2 * j - 7) / 16
  let lo[j] = ideal[j] - 0.09375
  let hi[j] = ideal[j] + 0.09375
  let j = j + 1
end
let step = 0
while step < 6
  let x = (lo + hi) / 2
  let tp = vector(36)
  let tn = vector(36)
  let tp[1] = 0
  let tn[1] = 0
  let prev = 0
  let j = 0
  while j < 8
    let ia = 4 * j + 2
    let tp[ia] = j * 100e-9 + 60e-9
    let tn[ia] = tp[ia]
    let ia = ia + 1
    let tp[ia] = 0.2 * prev
    let tn[ia] = -0.2 * prev
    let ia = ia + 1
    let tp[ia] = j * 100e-9 + 60.2e-9
    let tn[ia] = tp[ia]
    let ia = ia + 1
    let tp[ia] = 0.2 * x[j]
    let tn[ia] = -0.2 * x[j]
    let prev = x[j]
    let j = j + 1
  end
  let tp[34] = 1e-6
  let tp[35] = 0.2 * prev
  let tn[34] = 1e-6
  let tn[35] = -0.2 * prev
  alter @vx2p[pwl] = tp
  alter @vx2n[pwl] = tn
  tran 1n 896n 0 10n
  let vh = 0.5 * v(vdd)[0]
  let j = 0
  while j < 8
    let tread = j * 100e-9 + 150e-9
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
    if dq > vh
      let hi[j] = x[j]
    else
      let lo[j] = x[j]
    end
    let j = j + 1
  end
  destroy all
  let step = step + 1
end

* one stage-2 LSB is 0.125 FS at the analog x2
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
echo "tp_err_lsb = $&tperr"
.endc
.end
