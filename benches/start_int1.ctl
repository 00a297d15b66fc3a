* int1's CMFB and cascode bias from the end of the first run
let vbn1 = v(xint.xota.vbn)[last]
echo "start_vbn1_v = $&vbn1"
alterparam start_vbn1 = $&vbn1
let value = v(xint.xota.vbpc)[last]
alterparam start_xint_xota_vbpc = $&value
let value = v(xint.xota.pcs)[last]
alterparam start_xint_xota_pcs = $&value
