* dacsel: reference select of an eight-unit DAC, driven by the latched code
* rp_k is vrefp for a one and vrefn for a zero; rn_k is the opposite
.subckt dacsel d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 db_0 db_1 db_2 db_3 db_4 db_5 db_6 db_7
+ rp_0 rp_1 rp_2 rp_3 rp_4 rp_5 rp_6 rp_7 rn_0 rn_1 rn_2 rn_3 rn_4 rn_5 rn_6 rn_7
+ vrefp vrefn vdd vss
xpp0 rp_0 vrefp db_0 vdd swp
xpn0 rp_0 vrefn db_0 vss swn
xnp0 rn_0 vrefp d_0 vdd swp
xnn0 rn_0 vrefn d_0 vss swn
xpp1 rp_1 vrefp db_1 vdd swp
xpn1 rp_1 vrefn db_1 vss swn
xnp1 rn_1 vrefp d_1 vdd swp
xnn1 rn_1 vrefn d_1 vss swn
xpp2 rp_2 vrefp db_2 vdd swp
xpn2 rp_2 vrefn db_2 vss swn
xnp2 rn_2 vrefp d_2 vdd swp
xnn2 rn_2 vrefn d_2 vss swn
xpp3 rp_3 vrefp db_3 vdd swp
xpn3 rp_3 vrefn db_3 vss swn
xnp3 rn_3 vrefp d_3 vdd swp
xnn3 rn_3 vrefn d_3 vss swn
xpp4 rp_4 vrefp db_4 vdd swp
xpn4 rp_4 vrefn db_4 vss swn
xnp4 rn_4 vrefp d_4 vdd swp
xnn4 rn_4 vrefn d_4 vss swn
xpp5 rp_5 vrefp db_5 vdd swp
xpn5 rp_5 vrefn db_5 vss swn
xnp5 rn_5 vrefp d_5 vdd swp
xnn5 rn_5 vrefn d_5 vss swn
xpp6 rp_6 vrefp db_6 vdd swp
xpn6 rp_6 vrefn db_6 vss swn
xnp6 rn_6 vrefp d_6 vdd swp
xnn6 rn_6 vrefn d_6 vss swn
xpp7 rp_7 vrefp db_7 vdd swp
xpn7 rp_7 vrefn db_7 vss swn
xnp7 rn_7 vrefp d_7 vdd swp
xnn7 rn_7 vrefn d_7 vss swn
.ends dacsel
