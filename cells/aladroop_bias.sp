* aladroop_bias: cascode gate voltage from a replica of a bank and its cascode
.subckt aladroop_bias setref vb vdd vss

* saturated elements, the replica current
* two elements in saturation against three in triode put the replica bank near 0.4 of the
* setref overdrive, where the cascode share of the offset is small and the power row still holds
xms0 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xms1 pg setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* pmos mirror
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo vb pg vdd vdd sg13_lv_pmos w=4u l=1u

* replica cascode, the current density of a slice cascode for three of its 28 elements a side
xmc vb vb rbank vss sg13_lv_nmos w=4.29u l=0.5u

* replica bank
xmt0 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt1 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u
xmt2 rbank setref vss vss sg13_lv_nmos w=0.3u l=2.3u

* decoupling
xcvb vb vss cap_cmim w=82u l=82u
.ends aladroop_bias
