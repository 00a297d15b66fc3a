* stage-1 quantizer: summing capacitors, stage-2 feedback units and eight comparators

.subckt quant1 q1p q1n x1p x1n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7
+ t1m7 t1m5 t1m3 t1m1 t1p1 t1p3 t1p5 t1p7 vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd vss

* C_x, 32 units per side, plates to x1 in p1 and to vcm in p2d
* Units are the smallest valid MIM (7 um). The comparators' hold capacitors
* bring alpha near 0.5, and the trim capacitors below set it there, because
* the stage-1 taps sit at 0.5 (2k-9)/8 FS.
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
xsxp x1p cxp p1 p1b vdd vss swtg
xsxcp vcm cxp p2d p2db vdd vss swtg
xsxn x1n cxn p1 p1b vdd vss swtg
xsxcn vcm cxn p2d p2db vdd vss swtg

* C_v, one unit per stage-2 bit and side: the plate takes the selected reference in p1
* and vcm in p2d. The vcm side is a small transmission gate (1 and 2 um), because a
* 75 fF plate settles in a few ns through it even at ss_cold, and the large swtg
* injected about 0.1 pC into vcm at each p2d edge.
xsel2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7
+ r2p_0 r2p_1 r2p_2 r2p_3 r2p_4 r2p_5 r2p_6 r2p_7 r2n_0 r2n_1 r2n_2 r2n_3 r2n_4 r2n_5 r2n_6 r2n_7
+ vrefp vrefn vdd vss dacsel
xcvp0 q1p cvp0 cap_cmim w=7u l=7u
xcvn0 q1n cvn0 cap_cmim w=7u l=7u
xsvpr0 r2p_0 cvp0 p1 p1b vdd vss swtg
xmvpcn0 vcm p2d cvp0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp0 vcm p2db cvp0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr0 r2n_0 cvn0 p1 p1b vdd vss swtg
xmvncn0 vcm p2d cvn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp0 vcm p2db cvn0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp1 q1p cvp1 cap_cmim w=7u l=7u
xcvn1 q1n cvn1 cap_cmim w=7u l=7u
xsvpr1 r2p_1 cvp1 p1 p1b vdd vss swtg
xmvpcn1 vcm p2d cvp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp1 vcm p2db cvp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr1 r2n_1 cvn1 p1 p1b vdd vss swtg
xmvncn1 vcm p2d cvn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp1 vcm p2db cvn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp2 q1p cvp2 cap_cmim w=7u l=7u
xcvn2 q1n cvn2 cap_cmim w=7u l=7u
xsvpr2 r2p_2 cvp2 p1 p1b vdd vss swtg
xmvpcn2 vcm p2d cvp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp2 vcm p2db cvp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr2 r2n_2 cvn2 p1 p1b vdd vss swtg
xmvncn2 vcm p2d cvn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp2 vcm p2db cvn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp3 q1p cvp3 cap_cmim w=7u l=7u
xcvn3 q1n cvn3 cap_cmim w=7u l=7u
xsvpr3 r2p_3 cvp3 p1 p1b vdd vss swtg
xmvpcn3 vcm p2d cvp3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp3 vcm p2db cvp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr3 r2n_3 cvn3 p1 p1b vdd vss swtg
xmvncn3 vcm p2d cvn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp3 vcm p2db cvn3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp4 q1p cvp4 cap_cmim w=7u l=7u
xcvn4 q1n cvn4 cap_cmim w=7u l=7u
xsvpr4 r2p_4 cvp4 p1 p1b vdd vss swtg
xmvpcn4 vcm p2d cvp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp4 vcm p2db cvp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr4 r2n_4 cvn4 p1 p1b vdd vss swtg
xmvncn4 vcm p2d cvn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp4 vcm p2db cvn4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp5 q1p cvp5 cap_cmim w=7u l=7u
xcvn5 q1n cvn5 cap_cmim w=7u l=7u
xsvpr5 r2p_5 cvp5 p1 p1b vdd vss swtg
xmvpcn5 vcm p2d cvp5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp5 vcm p2db cvp5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr5 r2n_5 cvn5 p1 p1b vdd vss swtg
xmvncn5 vcm p2d cvn5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp5 vcm p2db cvn5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp6 q1p cvp6 cap_cmim w=7u l=7u
xcvn6 q1n cvn6 cap_cmim w=7u l=7u
xsvpr6 r2p_6 cvp6 p1 p1b vdd vss swtg
xmvpcn6 vcm p2d cvp6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp6 vcm p2db cvp6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr6 r2n_6 cvn6 p1 p1b vdd vss swtg
xmvncn6 vcm p2d cvn6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp6 vcm p2db cvn6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcvp7 q1p cvp7 cap_cmim w=7u l=7u
xcvn7 q1n cvn7 cap_cmim w=7u l=7u
xsvpr7 r2p_7 cvp7 p1 p1b vdd vss swtg
xmvpcn7 vcm p2d cvp7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvpcp7 vcm p2db cvp7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsvnr7 r2n_7 cvn7 p1 p1b vdd vss swtg
xmvncn7 vcm p2d cvn7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvncp7 vcm p2db cvn7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* summing nodes parked at vcm in p2; an NMOS alone is 41 kohm at ss_cold
xsqp vcm q1p p2 p2b vdd vss swtg
xsqn vcm q1n p2 p2b vdd vss swtg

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
