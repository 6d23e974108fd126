* aladroop_refsel: range select of the two reference pairs, with their filters
.subckt aladroop_refsel vrefp_f vrefn_f vrefp_c vrefn_c range refp refn vdd vss

* range inverter
xmn1 rangeb range vss vss sg13_lv_nmos w=2u l=0.13u
xmp1 rangeb range vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* transmission gates, range low picks fine
* the lines sit at 0.73 to 1.17 V, where the nmos half is nearly off at 1.08 V. Each gate is
* 130 ohm or less at slow_hot and 40 ohm or less at fast_hot, against 265 and 100 ohm at half
* the width, which left comparator 0 wrong for a fifth cycle after a range change at fast_hot
xmnpf selp rangeb vrefp_f vss sg13_lv_nmos w=64u l=0.13u ng=16
xmppf selp range vrefp_f vdd sg13_lv_pmos w=64u l=0.13u ng=16
xmnpc selp range vrefp_c vss sg13_lv_nmos w=64u l=0.13u ng=16
xmppc selp rangeb vrefp_c vdd sg13_lv_pmos w=64u l=0.13u ng=16
xmnnf seln rangeb vrefn_f vss sg13_lv_nmos w=64u l=0.13u ng=16
xmpnf seln range vrefn_f vdd sg13_lv_pmos w=64u l=0.13u ng=16
xmnnc seln range vrefn_c vss sg13_lv_nmos w=64u l=0.13u ng=16
xmpnc seln rangeb vrefn_c vdd sg13_lv_pmos w=64u l=0.13u ng=16

* filters, 500 ohm and 2 pF per line
xrp selp refp vss rppd w=2u l=3.6u
xrn seln refn vss rppd w=2u l=3.6u
xcp refp vss cap_cmim w=36.5u l=36.5u
xcn refn vss cap_cmim w=36.5u l=36.5u

* wire estimates
cwp selp vss 5f
cwn seln vss 5f
.ends aladroop_refsel
