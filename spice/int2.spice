* int2: stage-2 integrator, samples x1 and subtracts V1 with a copy of DAC1
* x2 is held at half scale, so g = 6 comes from Cs2 = 3 x Ci2
.subckt int2 x1p x1n vicm vcm x2p x2n
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib vdd vss

* amplifier, common-mode loop closed here
xota inp inn x2p x2n cmfb cmfb vcm p1 p1b p2 p2b rst rstb ib vdd vss ota2

* feedback, 0.5 pF per side
xcip inn x2p cap_cmim w=18.2u l=18.2u
xcin inp x2n cap_cmim w=18.2u l=18.2u

* top plates: vicm in p1, summing nodes in p2
xtp1p tpp vicm p1 vss swn
xtp1n tpn vicm p1 vss swn
xtp2p tpp inn p2 vss swn
xtp2n tpn inp p2 vss swn

* reset: differential shorts
xrso x2p x2n rst rstb vdd vss swtg
xrsi inp inn rst vss swn

* unit 0, 187.5 fF (0.1% sigma)
xcsp0 tpp bp0 cap_cmim w=11.15u l=11.15u
xcsn0 tpn bn0 cap_cmim w=11.15u l=11.15u
xsxp0 bp0 x1p p1d p1db vdd vss swtg
xsxn0 bn0 x1n p1d p1db vdd vss swtg
xsdp0 bp0 rp_0 p2d p2db vdd vss swtg
xsdn0 bn0 rn_0 p2d p2db vdd vss swtg
xwbp0 bp0 vss cparasitic c=3f
xwbn0 bn0 vss cparasitic c=3f
* unit 1, 187.5 fF (0.1% sigma)
xcsp1 tpp bp1 cap_cmim w=11.15u l=11.15u
xcsn1 tpn bn1 cap_cmim w=11.15u l=11.15u
xsxp1 bp1 x1p p1d p1db vdd vss swtg
xsxn1 bn1 x1n p1d p1db vdd vss swtg
xsdp1 bp1 rp_1 p2d p2db vdd vss swtg
xsdn1 bn1 rn_1 p2d p2db vdd vss swtg
xwbp1 bp1 vss cparasitic c=3f
xwbn1 bn1 vss cparasitic c=3f
* unit 2, 187.5 fF (0.1% sigma)
xcsp2 tpp bp2 cap_cmim w=11.15u l=11.15u
xcsn2 tpn bn2 cap_cmim w=11.15u l=11.15u
xsxp2 bp2 x1p p1d p1db vdd vss swtg
xsxn2 bn2 x1n p1d p1db vdd vss swtg
xsdp2 bp2 rp_2 p2d p2db vdd vss swtg
xsdn2 bn2 rn_2 p2d p2db vdd vss swtg
xwbp2 bp2 vss cparasitic c=3f
xwbn2 bn2 vss cparasitic c=3f
* unit 3, 187.5 fF (0.1% sigma)
xcsp3 tpp bp3 cap_cmim w=11.15u l=11.15u
xcsn3 tpn bn3 cap_cmim w=11.15u l=11.15u
xsxp3 bp3 x1p p1d p1db vdd vss swtg
xsxn3 bn3 x1n p1d p1db vdd vss swtg
xsdp3 bp3 rp_3 p2d p2db vdd vss swtg
xsdn3 bn3 rn_3 p2d p2db vdd vss swtg
xwbp3 bp3 vss cparasitic c=3f
xwbn3 bn3 vss cparasitic c=3f
* unit 4, 187.5 fF (0.1% sigma)
xcsp4 tpp bp4 cap_cmim w=11.15u l=11.15u
xcsn4 tpn bn4 cap_cmim w=11.15u l=11.15u
xsxp4 bp4 x1p p1d p1db vdd vss swtg
xsxn4 bn4 x1n p1d p1db vdd vss swtg
xsdp4 bp4 rp_4 p2d p2db vdd vss swtg
xsdn4 bn4 rn_4 p2d p2db vdd vss swtg
xwbp4 bp4 vss cparasitic c=3f
xwbn4 bn4 vss cparasitic c=3f
* unit 5, 187.5 fF (0.1% sigma)
xcsp5 tpp bp5 cap_cmim w=11.15u l=11.15u
xcsn5 tpn bn5 cap_cmim w=11.15u l=11.15u
xsxp5 bp5 x1p p1d p1db vdd vss swtg
xsxn5 bn5 x1n p1d p1db vdd vss swtg
xsdp5 bp5 rp_5 p2d p2db vdd vss swtg
xsdn5 bn5 rn_5 p2d p2db vdd vss swtg
xwbp5 bp5 vss cparasitic c=3f
xwbn5 bn5 vss cparasitic c=3f
* unit 6, 187.5 fF (0.1% sigma)
xcsp6 tpp bp6 cap_cmim w=11.15u l=11.15u
xcsn6 tpn bn6 cap_cmim w=11.15u l=11.15u
xsxp6 bp6 x1p p1d p1db vdd vss swtg
xsxn6 bn6 x1n p1d p1db vdd vss swtg
xsdp6 bp6 rp_6 p2d p2db vdd vss swtg
xsdn6 bn6 rn_6 p2d p2db vdd vss swtg
xwbp6 bp6 vss cparasitic c=3f
xwbn6 bn6 vss cparasitic c=3f
* unit 7, 187.5 fF (0.1% sigma)
xcsp7 tpp bp7 cap_cmim w=11.15u l=11.15u
xcsn7 tpn bn7 cap_cmim w=11.15u l=11.15u
xsxp7 bp7 x1p p1d p1db vdd vss swtg
xsxn7 bn7 x1n p1d p1db vdd vss swtg
xsdp7 bp7 rp_7 p2d p2db vdd vss swtg
xsdn7 bn7 rn_7 p2d p2db vdd vss swtg
xwbp7 bp7 vss cparasitic c=3f
xwbn7 bn7 vss cparasitic c=3f

* wire loads
xwsp inp vss cparasitic c=10f
xwsn inn vss cparasitic c=10f
xwtp tpp vss cparasitic c=20f
xwtn tpn vss cparasitic c=20f
xwop x2p vss cparasitic c=30f
xwon x2n vss cparasitic c=30f
.ends int2
