* Loop-breaking harness shared by the OTA benches. xdut drives gp gn outp outn cms cmc, and the
* replica xrep (same cell, same bias) presents the real input and cmctl load when a loop is cut.
* Every rcf* resistor is a configuration switch set from .control (1 ohm closed, 1e9 open).
* Each 1e9 H inductor has a 1 ohm rcf_d* across it through the transient, where a bare inductor acts
* as a current source and stalls the time step. The AC part opens them.

* setpoints, written from the transient-settled state
vset_sp set_sp 0 0.3
vset_sn set_sn 0 0.3
vset_cm set_cm 0 0.3
vset_ocm set_ocm 0 0.6
vset_od set_od 0 0

* DC servos, open above a few hertz through 1e9 H
esrv_p srv_p 0 value={v(set_sp) - 0.5*(v(outp) - v(outn) - v(set_od))}
esrv_n srv_n 0 value={v(set_sn) + 0.5*(v(outp) - v(outn) - v(set_od))}
esrv_cm srv_cm 0 value={v(set_cm) + 0.5*(v(outp) + v(outn)) - v(set_ocm)}
esrv_gp srv_gp 0 value={v(set_sp) - 0.5*(v(outp) - v(outn) - v(set_od))}
esrv_gn srv_gn 0 value={v(set_sn) + 0.5*(v(outp) - v(outn) - v(set_od))}

* summing nodes: to the OTA gates in closed loop, to the replica gates when the DM loop is cut
rcf_gp sp gp 1
rcf_gn sn gn 1
rcf_rp sp rgp 1e9
rcf_rn sn rgn 1e9
lsp srv_p lsp_m 1e9
rcf_dsp srv_p lsp_m 1
lsn srv_n lsn_m 1e9
rcf_dsn srv_n lsn_m 1
rcf_lsp lsp_m sp 1e9
rcf_lsn lsn_m sn 1e9

* DM test drive at the OTA gates
lgp srv_gp agp 1e9
rcf_dgp srv_gp agp 1
lgn srv_gn agn 1e9
rcf_dgn srv_gn agn 1
cbgp agp 0 1
cbgn agn 0 1
vtp tgp agp dc 0 ac 0
vtn tgn agn dc 0 ac 0
rcf_tp tgp gp 1e9
rcf_tn tgn gn 1e9

* common-mode loop: cms to cmc closed, or cmc driven and cms loaded by the replica cmctl
rcf_cc cms cmc 1
rcf_cr cms rcm 1e9
lcm srv_cm acm 1e9
rcf_dcm srv_cm acm 1
cbcm acm 0 1
vtcm tcm acm dc 0 ac 0
rcf_tc tcm cmc 1e9

* replica held at the settled outputs and cmctl; its gates rest at vicm while disconnected
lrop set_op rop 1e9
rcf_drop set_op rop 1
lron set_on ron 1e9
rcf_dron set_on ron 1
vset_op set_op 0 0.6
vset_on set_on 0 0.6
lrcm set_cm lrcm_m 1e9
rcf_drcm set_cm lrcm_m 1
rcf_rcm lrcm_m rcm 1
* The replica's own sense node is kept apart, so that its CMFB does not close on rcm.
lrcs set_cm rcs 1e9
rcf_drcs set_cm rcs 1
rrgp rgp vicm 1e9
rrgn rgn vicm 1e9
