* start state of int1
* Its summing nodes, both CMFB loops and OTA1's bias nodes take ten clocks or more from zero, so
* every capacitor starts with the charge it holds in operation, which lets two reset clocks do.
.param start_vbn1=0.33 start_xint_xota_vbpc=0 start_xint_xota_pcs=0
.ic v(xint.xota.vbpc)={start_xint_xota_vbpc} v(xint.xota.pcs)={start_xint_xota_pcs}
* summing nodes where the input common mode puts them
.ic v(xint.xcip0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcip1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcip5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcip7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcin1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcin5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcin7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsp1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsp5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsp7.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn0.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsn1.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn2.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn3.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn4.1)={start_vicm + 0.6 - vicm_in}
.ic v(xint.xcsn5.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn6.1)={start_vicm + 0.6 - vicm_in} v(xint.xcsn7.1)={start_vicm + 0.6 - vicm_in} v(xint.bp0)=0.6
.ic v(xint.bp1)=0.6 v(xint.bp2)=0.6 v(xint.bp3)=0.6 v(xint.bp4)=0.6
.ic v(xint.bp5)=0.6 v(xint.bp6)=0.6 v(xint.bp7)=0.6 v(xint.bn0)=0.6
.ic v(xint.bn1)=0.6 v(xint.bn2)=0.6 v(xint.bn3)=0.6 v(xint.bn4)=0.6
.ic v(xint.bn5)=0.6 v(xint.bn6)=0.6 v(xint.bn7)=0.6
* CMFB capacitors charged to vcm - vbn, vbn read from the first run
.ic v(xint.xota.xc2.1)=0.6 v(xint.xota.xc3.1)=0.6 v(xint.xota.xc4.1)=0.6 v(xint.xota.xc5.1)=0.6
.ic v(xint.xota.xc6.1)=0.6 v(xint.xota.xc7.1)=0.6 v(xint.xota.xc1.1)={start_vbn1} v(xint.xota.ag)={start_vbn1}
.ic v(xint.xota.bg)={start_vbn1} v(xint.cmfb)={start_vbn1}
