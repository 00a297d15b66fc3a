* int1: stage-1 integrator, eight 600 fF units per side shared by the input and DAC1
.subckt int1 vinp vinn vicm vcm x1p x1n
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib vdd vss

* amplifier, common-mode loop closed here
xota inp inn x1p x1n cmfb cmfb vcm p1 p1b p2 p2b rst rstb ib vdd vss ota1

* feedback, eight units per side so that a1 = Cs/Ci tracks
xcip0 inn x1p cap_cmim w=20u l=20u
xcin0 inp x1n cap_cmim w=20u l=20u
xcip1 inn x1p cap_cmim w=20u l=20u
xcin1 inp x1n cap_cmim w=20u l=20u
xcip2 inn x1p cap_cmim w=20u l=20u
xcin2 inp x1n cap_cmim w=20u l=20u
xcip3 inn x1p cap_cmim w=20u l=20u
xcin3 inp x1n cap_cmim w=20u l=20u
xcip4 inn x1p cap_cmim w=20u l=20u
xcin4 inp x1n cap_cmim w=20u l=20u
xcip5 inn x1p cap_cmim w=20u l=20u
xcin5 inp x1n cap_cmim w=20u l=20u
xcip6 inn x1p cap_cmim w=20u l=20u
xcin6 inp x1n cap_cmim w=20u l=20u
xcip7 inn x1p cap_cmim w=20u l=20u
xcin7 inp x1n cap_cmim w=20u l=20u

* top plates: vicm in p1, summing nodes in p2, two unit switches each
xtp1pa tpp vicm p1 vss swn
xtp1pb tpp vicm p1 vss swn
xtp1na tpn vicm p1 vss swn
xtp1nb tpn vicm p1 vss swn
xtp2pa tpp inn p2 vss swn
xtp2pb tpp inn p2 vss swn
xtp2na tpn inp p2 vss swn
xtp2nb tpn inp p2 vss swn

* reset: differential shorts keep each capacitor's common-mode charge
xrso x1p x1n rst rstb vdd vss swtg
xrsi inp inn rst vss swn

* input sampling, bottom plates
xbtp vinp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 p1d p1db vdd vss swboot
xbtn vinn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 p1d p1db vdd vss swboot

* unit 0
xcsp0 tpp bp0 cap_cmim w=20u l=20u
xcsn0 tpn bn0 cap_cmim w=20u l=20u
xsdp0 bp0 rp_0 p2d p2db vdd vss swtg
xsdn0 bn0 rn_0 p2d p2db vdd vss swtg
xwbp0 bp0 vss cparasitic c=4f
xwbn0 bn0 vss cparasitic c=4f
* unit 1
xcsp1 tpp bp1 cap_cmim w=20u l=20u
xcsn1 tpn bn1 cap_cmim w=20u l=20u
xsdp1 bp1 rp_1 p2d p2db vdd vss swtg
xsdn1 bn1 rn_1 p2d p2db vdd vss swtg
xwbp1 bp1 vss cparasitic c=4f
xwbn1 bn1 vss cparasitic c=4f
* unit 2
xcsp2 tpp bp2 cap_cmim w=20u l=20u
xcsn2 tpn bn2 cap_cmim w=20u l=20u
xsdp2 bp2 rp_2 p2d p2db vdd vss swtg
xsdn2 bn2 rn_2 p2d p2db vdd vss swtg
xwbp2 bp2 vss cparasitic c=4f
xwbn2 bn2 vss cparasitic c=4f
* unit 3
xcsp3 tpp bp3 cap_cmim w=20u l=20u
xcsn3 tpn bn3 cap_cmim w=20u l=20u
xsdp3 bp3 rp_3 p2d p2db vdd vss swtg
xsdn3 bn3 rn_3 p2d p2db vdd vss swtg
xwbp3 bp3 vss cparasitic c=4f
xwbn3 bn3 vss cparasitic c=4f
* unit 4
xcsp4 tpp bp4 cap_cmim w=20u l=20u
xcsn4 tpn bn4 cap_cmim w=20u l=20u
xsdp4 bp4 rp_4 p2d p2db vdd vss swtg
xsdn4 bn4 rn_4 p2d p2db vdd vss swtg
xwbp4 bp4 vss cparasitic c=4f
xwbn4 bn4 vss cparasitic c=4f
* unit 5
xcsp5 tpp bp5 cap_cmim w=20u l=20u
xcsn5 tpn bn5 cap_cmim w=20u l=20u
xsdp5 bp5 rp_5 p2d p2db vdd vss swtg
xsdn5 bn5 rn_5 p2d p2db vdd vss swtg
xwbp5 bp5 vss cparasitic c=4f
xwbn5 bn5 vss cparasitic c=4f
* unit 6
xcsp6 tpp bp6 cap_cmim w=20u l=20u
xcsn6 tpn bn6 cap_cmim w=20u l=20u
xsdp6 bp6 rp_6 p2d p2db vdd vss swtg
xsdn6 bn6 rn_6 p2d p2db vdd vss swtg
xwbp6 bp6 vss cparasitic c=4f
xwbn6 bn6 vss cparasitic c=4f
* unit 7
xcsp7 tpp bp7 cap_cmim w=20u l=20u
xcsn7 tpn bn7 cap_cmim w=20u l=20u
xsdp7 bp7 rp_7 p2d p2db vdd vss swtg
xsdn7 bn7 rn_7 p2d p2db vdd vss swtg
xwbp7 bp7 vss cparasitic c=4f
xwbn7 bn7 vss cparasitic c=4f

* wire loads
xwsp inp vss cparasitic c=20f
xwsn inn vss cparasitic c=20f
xwtp tpp vss cparasitic c=30f
xwtn tpn vss cparasitic c=30f
xwop x1p vss cparasitic c=40f
xwon x1n vss cparasitic c=40f
.ends int1
