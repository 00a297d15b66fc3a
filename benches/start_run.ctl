* bias start with the clock stopped, then the main run from the state it leaves
* The including deck saves its own nodes (and int1's, where it sets them) before this.
save v(xbias.n1) v(xbias.n2) v(xbias.nr) v(xbias.su) v(xbias.sp) v(xbias.va) v(xbias.vr) v(xbias.pc)
+ v(ib1) v(ib2) v(vicm) v(xs2.xint2.xota.vbn) v(xs2.xint2.xota.vbpc) v(xs2.xint2.xota.pcs)
tran 1n 300n 0 5n uic
let last = length(v(vicm)) - 1
let vbn2 = v(xs2.xint2.xota.vbn)[last]
let vicm_start = v(vicm)[last]
echo "start_vbn2_v = $&vbn2"
echo "start_vicm_v = $&vicm_start"
alterparam start_vbn2 = $&vbn2
alterparam start_vicm = $&vicm_start
alterparam tclk = 100n
let value = v(xbias.n1)[last]
alterparam start_xbias_n1 = $&value
let value = v(xbias.n2)[last]
alterparam start_xbias_n2 = $&value
let value = v(xbias.nr)[last]
alterparam start_xbias_nr = $&value
let value = v(xbias.su)[last]
alterparam start_xbias_su = $&value
let value = v(xbias.sp)[last]
alterparam start_xbias_sp = $&value
let value = v(xbias.va)[last]
alterparam start_xbias_va = $&value
let value = v(xbias.vr)[last]
alterparam start_xbias_vr = $&value
let value = v(xbias.pc)[last]
alterparam start_xbias_pc = $&value
let value = v(ib1)[last]
alterparam start_ib1 = $&value
let value = v(ib2)[last]
alterparam start_ib2 = $&value
let value = v(xs2.xint2.xota.vbpc)[last]
alterparam start_xs2_xint2_xota_vbpc = $&value
let value = v(xs2.xint2.xota.pcs)[last]
alterparam start_xs2_xint2_xota_pcs = $&value
