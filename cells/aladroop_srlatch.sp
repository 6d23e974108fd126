* aladroop_srlatch: output latch, set when outl falls and reset when outr falls
.subckt aladroop_srlatch outl outr q vdd vss

* low-threshold detectors, quiet at the reset level near vdd/2
xmdln setp outl vss vss sg13_lv_nmos w=1u l=0.13u
xmdlp setp outl vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdrn resetp outr vss vss sg13_lv_nmos w=1u l=0.13u
xmdrp resetp outr vdd vdd sg13_lv_pmos w=0.3u l=1u

* nor latch
xmn1 qb setp vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp1 qb setp p1 vdd sg13_lv_pmos w=1u l=0.13u
xmp2 p1 qi vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn3 qi resetp vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn4 qi qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 qi resetp p2 vdd sg13_lv_pmos w=1u l=0.13u
xmp4 p2 qb vdd vdd sg13_lv_pmos w=1u l=0.13u

* output driver
xmon q qb vss vss sg13_lv_nmos w=1u l=0.13u
xmop q qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
cws setp vss 1f
cwr resetp vss 1f
cwq q vss 3f
.ends aladroop_srlatch
