* aladroop_bias: cascode gate voltage from a replica of a bank and its cascode
.subckt aladroop_bias setref vb vdd vss

* saturated elements, the replica current
* two elements in saturation against four in triode, because the clocked vb settles about 60 mV
* above the operating point, and with three in triode the settled quantizer drew 3.83 mW at tt
xms0 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xms1 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* pmos mirror
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo vb pg vdd vdd sg13_lv_pmos w=4u l=1u

* replica cascode, a slice cascode's width for three of its 28 elements a side; against four
* in the replica bank it lifts vb by about 30 mV over a cascode sized for four
xmc vb vb rbank vss sg13_lv_nmos w=4.29u l=0.5u

* replica bank
xmt0 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt1 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt2 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt3 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* decoupling
xcvb vb vss cap_cmim w=82u l=82u
.ends aladroop_bias
