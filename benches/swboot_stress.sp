swboot_stress: bootstrapped input switch, terminal voltages and on-resistance

* supply, references and top plates
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp0 0 0.8
rrp vrp0 vrp1 10
lrp vrp1 vrefp 1n
vrn vrn0 0 0.4
rrn vrn0 vrn1 10
lrn vrn1 vrefn 1n
vtp tp0 0 0.3
rtp tp0 tp 10

* input: 0.35 V, up to 0.85 V (both ends of the input pin range), held, back down, through 100 ohm
vin in0 0 pwl(0 0.35 100n 0.35 500n 0.85 700n 0.85 1000n 0.35 1100n 0.35)
rin in0 in 100

* clocks through 50 ohm, 0.2 ns edges: ck is p1d, the DAC switches close on p2
* The run starts in p2, so that every plate is driven before the first sample.
vck ck0 0 pulse(0 {vdd} 52n 0.2n 0.2n 49.3n 100n)
rck ck0 ck 50
vckb ckb0 0 pulse({vdd} 0 52n 0.2n 0.2n 49.3n 100n)
rckb ckb0 ckb 50
vp2 p20 0 pulse({vdd} 0 50.5n 0.2n 0.2n 52.3n 100n)
rp2 p20 p2 50
vp2b p2b0 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 52.3n 100n)
rp2b p2b0 p2b 50

xdut in b0 b1 b2 b3 b4 b5 b6 b7 ck ckb vdd vss swboot

* unit capacitors and their DAC switches: b0 to b3 reset to vrefp, b4 to b7 to vrefn
xc0 b0 tp cap_cmim w=20e-6 l=20e-6 m=1
xc1 b1 tp cap_cmim w=20e-6 l=20e-6 m=1
xc2 b2 tp cap_cmim w=20e-6 l=20e-6 m=1
xc3 b3 tp cap_cmim w=20e-6 l=20e-6 m=1
xc4 b4 tp cap_cmim w=20e-6 l=20e-6 m=1
xc5 b5 tp cap_cmim w=20e-6 l=20e-6 m=1
xc6 b6 tp cap_cmim w=20e-6 l=20e-6 m=1
xc7 b7 tp cap_cmim w=20e-6 l=20e-6 m=1
xd0 b0 vrefp p2b vdd swp
xd1 b1 vrefp p2b vdd swp
xd2 b2 vrefp p2b vdd swp
xd3 b3 vrefp p2b vdd swp
xd4 b4 vrefn p2 vss swn
xd5 b5 vrefn p2 vss swn
xd6 b6 vrefn p2 vss swn
xd7 b7 vrefn p2 vss swn

* on-resistance probe: 50 uA drawn from b7 against its twin b6
itest b7 vss pwl(0 0 10n 0 11n 50u)
bdiff ron_dv 0 v = v(b6) - v(b7)

.control
set num_threads=1
option method=gear
save v(in) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(ck) v(ckb) v(vdd) v(vss) v(ron_dv) i(vdd)
save v(xdut.bot) v(xdut.ckbd) v(xdut.g) v(xdut.mid) v(xdut.top) v(xdut.x)
tran 20p 1100n

* every terminal pair of every device except the wire estimates
let vmax_pair_v = 0
set worst = none
let pair = vecmax(abs(v(xdut.bot) - v(xdut.top)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-top of C1"
end
let pair = vecmax(abs(v(xdut.g) - v(xdut.top)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "g-top of M2"
end
let pair = vecmax(abs(v(xdut.g) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "g-vdd of M2"
end
let pair = vecmax(abs(v(xdut.top) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "top-vdd of M2"
end
let pair = vecmax(abs(v(xdut.bot) - v(xdut.ckbd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-ckbd of M3"
end
let pair = vecmax(abs(v(xdut.bot) - v(vss)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-vss of M3"
end
let pair = vecmax(abs(v(xdut.ckbd) - v(vss)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckbd-vss of M3"
end
let pair = vecmax(abs(v(ckb) - v(xdut.ckbd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckb-ckbd of R1"
end
let pair = vecmax(abs(v(ckb) - v(vss)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckb-vss of R1"
end
let pair = vecmax(abs(v(xdut.g) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "g-x of M4"
end
let pair = vecmax(abs(v(xdut.top) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "top-x of M4"
end
let pair = vecmax(abs(v(ck) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ck-vdd of M5"
end
let pair = vecmax(abs(v(ck) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ck-x of M5"
end
let pair = vecmax(abs(v(vdd) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "vdd-x of M5"
end
let pair = vecmax(abs(v(xdut.bot) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-g of M6"
end
let pair = vecmax(abs(v(xdut.bot) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-x of M6"
end
let pair = vecmax(abs(v(xdut.bot) - v(ck)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-ck of M7"
end
let pair = vecmax(abs(v(xdut.bot) - v(ckb)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-ckb of M18"
end
let pair = vecmax(abs(v(xdut.bot) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-vdd of M18"
end
let pair = vecmax(abs(v(ckb) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckb-vdd of M18"
end
let pair = vecmax(abs(v(ckb) - v(xdut.x)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckb-x of M18"
end
let pair = vecmax(abs(v(xdut.bot) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-in of M1"
end
let pair = vecmax(abs(v(xdut.g) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "g-in of M1"
end
let pair = vecmax(abs(v(xdut.bot) - v(xdut.mid)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "bot-mid of M8"
end
let pair = vecmax(abs(v(xdut.g) - v(xdut.mid)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "g-mid of M8"
end
let pair = vecmax(abs(v(xdut.mid) - v(vdd)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "mid-vdd of M8"
end
let pair = vecmax(abs(v(xdut.ckbd) - v(xdut.mid)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "ckbd-mid of M9"
end
let pair = vecmax(abs(v(xdut.mid) - v(vss)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "mid-vss of M9"
end
let pair = vecmax(abs(v(b0) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b0-bot of M10"
end
let pair = vecmax(abs(v(b0) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b0-g of M10"
end
let pair = vecmax(abs(v(b0) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b0-in of M10"
end
let pair = vecmax(abs(v(b1) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b1-bot of M11"
end
let pair = vecmax(abs(v(b1) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b1-g of M11"
end
let pair = vecmax(abs(v(b1) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b1-in of M11"
end
let pair = vecmax(abs(v(b2) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b2-bot of M12"
end
let pair = vecmax(abs(v(b2) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b2-g of M12"
end
let pair = vecmax(abs(v(b2) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b2-in of M12"
end
let pair = vecmax(abs(v(b3) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b3-bot of M13"
end
let pair = vecmax(abs(v(b3) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b3-g of M13"
end
let pair = vecmax(abs(v(b3) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b3-in of M13"
end
let pair = vecmax(abs(v(b4) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b4-bot of M14"
end
let pair = vecmax(abs(v(b4) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b4-g of M14"
end
let pair = vecmax(abs(v(b4) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b4-in of M14"
end
let pair = vecmax(abs(v(b5) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b5-bot of M15"
end
let pair = vecmax(abs(v(b5) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b5-g of M15"
end
let pair = vecmax(abs(v(b5) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b5-in of M15"
end
let pair = vecmax(abs(v(b6) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b6-bot of M16"
end
let pair = vecmax(abs(v(b6) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b6-g of M16"
end
let pair = vecmax(abs(v(b6) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b6-in of M16"
end
let pair = vecmax(abs(v(b7) - v(xdut.bot)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b7-bot of M17"
end
let pair = vecmax(abs(v(b7) - v(xdut.g)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b7-g of M17"
end
let pair = vecmax(abs(v(b7) - v(in)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "b7-in of M17"
end
let pair = vecmax(abs(v(vdd) - v(vss)))
if pair > vmax_pair_v
  let vmax_pair_v = pair
  set worst = "vdd-vss of D1"
end

* on-resistance at the end of each sampling phase, 1.5 ns before ck falls
* A failed find leaves dv at 1 V, which reads as 20 kohm.
let ron_ohm = 0
let k = 1
while k < 11
  let t_sample = k * 100n
  let dv = 1
  meas tran dv find v(ron_dv) at=$&t_sample
  let r = dv / 50u
  if r > ron_ohm
    let ron_ohm = r
  end
  let k = k + 1
end

* well of the boost PMOS against the substrate (n-well junction, not a MOS pair)
let vwell_v = vecmax(v(xdut.top))

meas tran idd_avg avg i(vdd) from=100n to=1000n
let idd_ua = -idd_avg * 1e6

echo "worst pair: $worst"
echo "vmax_pair_v = $&vmax_pair_v"
echo "ron_ohm = $&ron_ohm"
echo "vwell_v = $&vwell_v"
echo "idd_ua = $&idd_ua"
.endc

.end
