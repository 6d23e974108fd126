* aladroop_bias: cascode gate voltage from a replica of a bank and its cascode
.subckt aladroop_bias setref vb vdd vss

* saturated elements, the replica current
* two elements in saturation against six in triode put the replica bank near 0.2 of the
* setref overdrive
xms0 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xms1 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* pmos mirror
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo vb pg vdd vdd sg13_lv_pmos w=4u l=1u

* replica cascode, the current density of a slice cascode for six of its 28 elements a side
xmc vb vb rbank vss sg13_lv_nmos w=8.57u l=0.5u

* replica bank
xmt0 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt1 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt2 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt3 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt4 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt5 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* decoupling
xcvb vb vss cap_cmim w=82u l=82u
.ends aladroop_bias
