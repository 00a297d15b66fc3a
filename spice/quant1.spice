* stage-1 quantizer: summing capacitors, stage-2 feedback units and eight comparators

.subckt quant1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd vss

* C_x, 32 units per side, plates to x1 in p1 and to vcm in p2d
* Units are the smallest valid MIM (7 um). The comparators' hold capacitors
* bring alpha to 0.5 without a trim capacitor, where the stage-1 taps sit at
* 0.5 (2k-9)/8 FS.
xcxp0 q1p cxp cap_cmim w=7u l=7u
xcxp1 q1p cxp cap_cmim w=7u l=7u
xcxp2 q1p cxp cap_cmim w=7u l=7u
xcxp3 q1p cxp cap_cmim w=7u l=7u
xcxp4 q1p cxp cap_cmim w=7u l=7u
xcxp5 q1p cxp cap_cmim w=7u l=7u
xcxp6 q1p cxp cap_cmim w=7u l=7u
xcxp7 q1p cxp cap_cmim w=7u l=7u
xcxp8 q1p cxp cap_cmim w=7u l=7u
xcxp9 q1p cxp cap_cmim w=7u l=7u
xcxp10 q1p cxp cap_cmim w=7u l=7u
xcxp11 q1p cxp cap_cmim w=7u l=7u
xcxp12 q1p cxp cap_cmim w=7u l=7u
xcxp13 q1p cxp cap_cmim w=7u l=7u
xcxp14 q1p cxp cap_cmim w=7u l=7u
xcxp15 q1p cxp cap_cmim w=7u l=7u
xcxp16 q1p cxp cap_cmim w=7u l=7u
xcxp17 q1p cxp cap_cmim w=7u l=7u
xcxp18 q1p cxp cap_cmim w=7u l=7u
xcxp19 q1p cxp cap_cmim w=7u l=7u
xcxp20 q1p cxp cap_cmim w=7u l=7u
xcxp21 q1p cxp cap_cmim w=7u l=7u
xcxp22 q1p cxp cap_cmim w=7u l=7u
xcxp23 q1p cxp cap_cmim w=7u l=7u
xcxp24 q1p cxp cap_cmim w=7u l=7u
xcxp25 q1p cxp cap_cmim w=7u l=7u
xcxp26 q1p cxp cap_cmim w=7u l=7u
xcxp27 q1p cxp cap_cmim w=7u l=7u
xcxp28 q1p cxp cap_cmim w=7u l=7u
xcxp29 q1p cxp cap_cmim w=7u l=7u
xcxp30 q1p cxp cap_cmim w=7u l=7u
xcxp31 q1p cxp cap_cmim w=7u l=7u
xcxn0 q1n cxn cap_cmim w=7u l=7u
xcxn1 q1n cxn cap_cmim w=7u l=7u
xcxn2 q1n cxn cap_cmim w=7u l=7u
xcxn3 q1n cxn cap_cmim w=7u l=7u
xcxn4 q1n cxn cap_cmim w=7u l=7u
xcxn5 q1n cxn cap_cmim w=7u l=7u
xcxn6 q1n cxn cap_cmim w=7u l=7u
xcxn7 q1n cxn cap_cmim w=7u l=7u
xcxn8 q1n cxn cap_cmim w=7u l=7u
xcxn9 q1n cxn cap_cmim w=7u l=7u
xcxn10 q1n cxn cap_cmim w=7u l=7u
xcxn11 q1n cxn cap_cmim w=7u l=7u
xcxn12 q1n cxn cap_cmim w=7u l=7u
xcxn13 q1n cxn cap_cmim w=7u l=7u
xcxn14 q1n cxn cap_cmim w=7u l=7u
xcxn15 q1n cxn cap_cmim w=7u l=7u
xcxn16 q1n cxn cap_cmim w=7u l=7u
xcxn17 q1n cxn cap_cmim w=7u l=7u
xcxn18 q1n cxn cap_cmim w=7u l=7u
xcxn19 q1n cxn cap_cmim w=7u l=7u
xcxn20 q1n cxn cap_cmim w=7u l=7u
xcxn21 q1n cxn cap_cmim w=7u l=7u
xcxn22 q1n cxn cap_cmim w=7u l=7u
xcxn23 q1n cxn cap_cmim w=7u l=7u
xcxn24 q1n cxn cap_cmim w=7u l=7u
xcxn25 q1n cxn cap_cmim w=7u l=7u
xcxn26 q1n cxn cap_cmim w=7u l=7u
xcxn27 q1n cxn cap_cmim w=7u l=7u
xcxn28 q1n cxn cap_cmim w=7u l=7u
xcxn29 q1n cxn cap_cmim w=7u l=7u
xcxn30 q1n cxn cap_cmim w=7u l=7u
xcxn31 q1n cxn cap_cmim w=7u l=7u
* The plate and park switches of the floating q1 island are transmission gates
* with equal NMOS and PMOS widths, so the channel charge and the clock
* feedthrough of the two halves cancel near mid-supply. The swtg cell (16 and
* 32 um) injected enough at p1 opening to lift the island 180 mV, and p2 then
* dumped that charge and its own channel charge into vcm at every clock.
* In p2, C_x is cleared through the park and plate gates in series. At 0.6 V
* and ss_cold the PMOS does nearly all the work (8/8 um is 7.8 kohm, the NMOS
* alone 68 kohm), so 8 um gates left 6% of the last sample on C_x, which
* pulled the stage-2 step to -0.56 LSB. 16 um gates are twice as fast and
* leave about 0.4%. Wider gates kick vcm harder at the p2 edges.
xsxpn x1p p1 cxp vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsxpp x1p p1b cxp vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1
xsxcpn vcm p2d cxp vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsxcpp vcm p2db cxp vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1
xsxnn x1n p1 cxn vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsxnp x1n p1b cxn vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1
xsxcnn vcm p2d cxn vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsxcnp vcm p2db cxn vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1

* C_v, one unit per stage-2 bit and side: the plate takes the selected reference in p1
* through a balanced 4 um gate and vcm in p2d through a balanced 1 um gate, both
* far faster than a phase on a 75 fF plate even at ss_cold.
xsel2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ r2p_0 r2p_1 r2p_2 r2p_3 r2p_4 r2p_5 r2p_6 r2p_7 r2n_0 r2n_1 r2n_2 r2n_3 r2n_4 r2n_5 r2n_6 r2n_7
+ vrefp vrefn vdd vss dacsel
xcvp0 q1p cvp0 cap_cmim w=7u l=7u
xcvn0 q1n cvn0 cap_cmim w=7u l=7u
xsvprn0 r2p_0 p1 cvp0 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp0 r2p_0 p1b cvp0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn0 vcm p2d cvp0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp0 vcm p2db cvp0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn0 r2n_0 p1 cvn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp0 r2n_0 p1b cvn0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn0 vcm p2d cvn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp0 vcm p2db cvn0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp1 q1p cvp1 cap_cmim w=7u l=7u
xcvn1 q1n cvn1 cap_cmim w=7u l=7u
xsvprn1 r2p_1 p1 cvp1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp1 r2p_1 p1b cvp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn1 vcm p2d cvp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp1 vcm p2db cvp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn1 r2n_1 p1 cvn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp1 r2n_1 p1b cvn1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn1 vcm p2d cvn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp1 vcm p2db cvn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp2 q1p cvp2 cap_cmim w=7u l=7u
xcvn2 q1n cvn2 cap_cmim w=7u l=7u
xsvprn2 r2p_2 p1 cvp2 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp2 r2p_2 p1b cvp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn2 vcm p2d cvp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp2 vcm p2db cvp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn2 r2n_2 p1 cvn2 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp2 r2n_2 p1b cvn2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn2 vcm p2d cvn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp2 vcm p2db cvn2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp3 q1p cvp3 cap_cmim w=7u l=7u
xcvn3 q1n cvn3 cap_cmim w=7u l=7u
xsvprn3 r2p_3 p1 cvp3 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp3 r2p_3 p1b cvp3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn3 vcm p2d cvp3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp3 vcm p2db cvp3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn3 r2n_3 p1 cvn3 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp3 r2n_3 p1b cvn3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn3 vcm p2d cvn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp3 vcm p2db cvn3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp4 q1p cvp4 cap_cmim w=7u l=7u
xcvn4 q1n cvn4 cap_cmim w=7u l=7u
xsvprn4 r2p_4 p1 cvp4 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp4 r2p_4 p1b cvp4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn4 vcm p2d cvp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp4 vcm p2db cvp4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn4 r2n_4 p1 cvn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp4 r2n_4 p1b cvn4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn4 vcm p2d cvn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp4 vcm p2db cvn4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp5 q1p cvp5 cap_cmim w=7u l=7u
xcvn5 q1n cvn5 cap_cmim w=7u l=7u
xsvprn5 r2p_5 p1 cvp5 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp5 r2p_5 p1b cvp5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn5 vcm p2d cvp5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp5 vcm p2db cvp5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn5 r2n_5 p1 cvn5 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp5 r2n_5 p1b cvn5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn5 vcm p2d cvn5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp5 vcm p2db cvn5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp6 q1p cvp6 cap_cmim w=7u l=7u
xcvn6 q1n cvn6 cap_cmim w=7u l=7u
xsvprn6 r2p_6 p1 cvp6 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp6 r2p_6 p1b cvp6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn6 vcm p2d cvp6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp6 vcm p2db cvp6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn6 r2n_6 p1 cvn6 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp6 r2n_6 p1b cvn6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn6 vcm p2d cvn6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp6 vcm p2db cvn6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcvp7 q1p cvp7 cap_cmim w=7u l=7u
xcvn7 q1n cvn7 cap_cmim w=7u l=7u
xsvprn7 r2p_7 p1 cvp7 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvprp7 r2p_7 p1b cvp7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvpcn7 vcm p2d cvp7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp7 vcm p2db cvp7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsvnrn7 r2n_7 p1 cvn7 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsvnrp7 r2n_7 p1b cvn7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmvncn7 vcm p2d cvn7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp7 vcm p2db cvn7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* summing nodes parked at vcm in p2
xsqpn vcm p2 q1p vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsqpp vcm p2b q1p vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1
xsqnn vcm p2 q1n vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
xsqnp vcm p2b q1n vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1

* wiring
xwqp q1p vss cparasitic C=20f
xwqn q1n vss cparasitic C=20f
xwxp cxp vss cparasitic C=10f
xwxn cxn vss cparasitic C=10f
xwl1 l1 vss cparasitic C=30f

* comparator k decides at alpha*(2k-9)/8 FS
xcmp0 q1p q1n t1m7 t1p7 l1 d1_0 d1b_0 trk1 trk1b vdd vss cmp
xcmp1 q1p q1n t1m5 t1p5 l1 d1_1 d1b_1 trk1 trk1b vdd vss cmp
xcmp2 q1p q1n t1m3 t1p3 l1 d1_2 d1b_2 trk1 trk1b vdd vss cmp
xcmp3 q1p q1n t1m1 t1p1 l1 d1_3 d1b_3 trk1 trk1b vdd vss cmp
xcmp4 q1p q1n t1p1 t1m1 l1 d1_4 d1b_4 trk1 trk1b vdd vss cmp
xcmp5 q1p q1n t1p3 t1m3 l1 d1_5 d1b_5 trk1 trk1b vdd vss cmp
xcmp6 q1p q1n t1p5 t1m5 l1 d1_6 d1b_6 trk1 trk1b vdd vss cmp
xcmp7 q1p q1n t1p7 t1m7 l1 d1_7 d1b_7 trk1 trk1b vdd vss cmp

.ends quant1
