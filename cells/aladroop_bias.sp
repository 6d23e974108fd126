* aladroop_bias: cascode gate voltage from a replica of a bank and its cascode
.subckt aladroop_bias setref vb vdd vss

* saturated elements, the replica current
* two elements in saturation against six in triode put the replica bank near 0.2 of the
* setref overdrive, which keeps the element sources' swing and the kick of every edge small
xms0 pg setref vss vss sg13_lv_nmos w=0.5u l=2u
xms1 pg setref vss vss sg13_lv_nmos w=0.5u l=2u

* pmos mirror, one to five
* five output legs, each the size of the diode, so each carries the pair's current at the
* same density. vb's 10 pF then charges five times faster from power-up, at 140 uA more
* (tt), and its impedance against the edge kick is a fifth.
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo0 vb pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo1 vb pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo2 vb pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo3 vb pg vdd vdd sg13_lv_pmos w=4u l=1u
xmpo4 vb pg vdd vdd sg13_lv_pmos w=4u l=1u

* replica cascodes, one a leg, each at the current density of a slice cascode for six of
* its 28 elements a side
xmc0 vb vb rbank vss sg13_lv_nmos w=2.14u l=0.5u
xmc1 vb vb rbank vss sg13_lv_nmos w=2.14u l=0.5u
xmc2 vb vb rbank vss sg13_lv_nmos w=2.14u l=0.5u
xmc3 vb vb rbank vss sg13_lv_nmos w=2.14u l=0.5u
xmc4 vb vb rbank vss sg13_lv_nmos w=2.14u l=0.5u

* replica bank, six elements a leg
xmt00 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt01 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt02 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt03 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt04 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt05 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt06 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt07 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt08 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt09 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt10 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt11 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt12 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt13 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt14 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt15 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt16 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt17 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt18 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt19 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt20 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt21 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt22 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt23 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt24 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt25 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt26 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt27 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt28 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u
xmt29 rbank setref vss vss sg13_lv_nmos w=0.5u l=2u

* decoupling
xcvb vb vss cap_cmim w=82u l=82u
.ends aladroop_bias
