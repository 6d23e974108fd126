* aladroop_srlatch: output latch, set when outl falls and reset when outr falls
.subckt aladroop_srlatch outl outr q vdd vss

* output inverters
* both latch outputs see the same small gate, whatever the stored state
xmsn set outl vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp set outl vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrn reset outr vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrp reset outr vdd vdd sg13_lv_pmos w=1u l=0.13u

* nor latch, holds while both inverter outputs are low in reset
xmn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp1 qb set p1 vdd sg13_lv_pmos w=2u l=0.13u
xmp2 p1 q vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 q reset p2 vdd sg13_lv_pmos w=2u l=0.13u
xmp4 p2 qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
cws set vss 1f
cwr reset vss 1f
cwq q vss 3f
.ends aladroop_srlatch
