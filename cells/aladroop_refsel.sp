* aladroop_refsel: range select of the two reference pairs, with their filters
.subckt aladroop_refsel vrefp_f vrefn_f vrefp_c vrefn_c range refp refn vdd vss

* range inverter
xmn1 rangeb range vss vss sg13_lv_nmos w=2u l=0.13u
xmp1 rangeb range vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* transmission gates, range low picks fine
* the lines sit at 0.73 to 1.17 V, where the nmos half is nearly off at 1.08 V, so the
* pmos half is sized for about 200 ohm at 0.73 V and slow_hot
xmnpf selp rangeb vrefp_f vss sg13_lv_nmos w=16u l=0.13u ng=4
xmppf selp range vrefp_f vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmnpc selp range vrefp_c vss sg13_lv_nmos w=16u l=0.13u ng=4
xmppc selp rangeb vrefp_c vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmnnf seln rangeb vrefn_f vss sg13_lv_nmos w=16u l=0.13u ng=4
xmpnf seln range vrefn_f vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmnnc seln range vrefn_c vss sg13_lv_nmos w=16u l=0.13u ng=4
xmpnc seln rangeb vrefn_c vdd sg13_lv_pmos w=32u l=0.13u ng=8

* filters, 500 ohm and 2 pF per line
xrp selp refp vss rppd w=2u l=3.6u
xrn seln refn vss rppd w=2u l=3.6u
xcp refp vss cap_cmim w=36.5u l=36.5u
xcn refn vss cap_cmim w=36.5u l=36.5u

* wire estimates
cwp selp vss 5f
cwn seln vss 5f
.ends aladroop_refsel
