* aladroop_bias: cascode gate voltage from a replica of a bank and its cascode
.subckt aladroop_bias setref vb vdd vss

* saturated elements, the replica current
* two elements in saturation against four in triode put the replica bank near 0.3 of the
* setref overdrive, about half the overdrive of the lowest reference gate
xms0 pg setref vss vss sg13_lv_nmos w=0.6u l=2u
xms1 pg setref vss vss sg13_lv_nmos w=0.6u l=2u

* pmos mirror
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo vb pg vdd vdd sg13_lv_pmos w=4u l=1u

* replica cascode, a seventh of a slice cascode for four of its 28 elements a side
xmc vb vb rbank vss sg13_lv_nmos w=1.43u l=0.5u

* replica bank
xmt0 rbank setref vss vss sg13_lv_nmos w=0.6u l=2u
xmt1 rbank setref vss vss sg13_lv_nmos w=0.6u l=2u
xmt2 rbank setref vss vss sg13_lv_nmos w=0.6u l=2u
xmt3 rbank setref vss vss sg13_lv_nmos w=0.6u l=2u

* decoupling
xcvb vb vss cap_cmim w=50u l=50u
.ends aladroop_bias
