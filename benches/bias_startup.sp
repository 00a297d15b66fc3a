* bias_startup: bias start-up after a supply ramp, loaded by both OTAs

* supply held at 0 for 2 us, then a 1 us ramp, so the core starts from the zero-current state
vsup vdd 0 pwl(0 0 2u 0 3u {vdd})
vrstb rstb 0 0
vclk0 clklo 0 0

xbias ib1 ib2 vicm vdd 0 bias
vsense1 ib1 ib1o 0
vsense2 ib2 ib2o 0

* vcm, the ladder midpoint, through a ladder-like 5k source that follows the supply ramp
ecm vcmsrc 0 vdd 0 0.5
rcm vcmsrc vcm 5k
xccm vcm 0 cap_cmim w=36e-6 l=36e-6 m=1

* ota loads, held in reset
xota1 vicm vicm o1p o1n c1 c1 vcm clklo vdd clklo vdd vdd rstb ib1o vdd 0 ota1
xota2 vicm vicm o2p o2n c2 c2 vcm clklo vdd clklo vdd vdd rstb ib2o vdd 0 ota2

.control
set num_threads=1
option method=gear
save i(vsense1) i(vsense2) i(vsup) v(vicm) v(xbias.su) v(xbias.n1)
tran 5n 14u 0 10n

let ib = i(vsense1)
meas tran ifinal find ib at=14u
meas tran i2final find i(vsense2) at=14u
meas tran vicm_v find v(vicm) at=14u
meas tran isup find i(vsup) at=14u
meas tran su_peak max v(xbias.su) from=2u to=3u
meas tran su_end find v(xbias.su) at=14u
meas tran n1_end find v(xbias.n1) at=14u
let err = abs(ib - ifinal) / abs(ifinal)
meas tran tlast when err=0.02 cross=last
let settle_us = (tlast - 2u) * 1e6
let ib1_ua = -ifinal * 1e6
let ib2_ua = -i2final * 1e6
let idd_ua = -isup * 1e6
echo "settle_us = $&settle_us"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vicm_v = $&vicm_v"
echo "idd_total_ua = $&idd_ua"

* the start-up node rises with the ramp and is pulled down once the core runs
echo "startup_peak_v = $&su_peak"
echo "startup_end_v = $&su_end"
.endc
.end
