* aladroop_srlatch: output latch, set when outr rises and reset when outl rises
.subckt aladroop_srlatch outl outr q vdd vss

* high-threshold detectors, quiet at the reset and balance levels of the latch
* 4 um of pmos against 0.6 um of nmos puts the trip near 0.7 vdd, above the balance
* level of the outputs (0.59 V at tt, 0.75 V at fast_hot)
xmdrn setn outr vss vss sg13_lv_nmos w=0.6u l=0.25u
xmdrp setn outr vdd vdd sg13_lv_pmos w=4u l=0.13u
xmdln resetn outl vss vss sg13_lv_nmos w=0.6u l=0.25u
xmdlp resetn outl vdd vdd sg13_lv_pmos w=4u l=0.13u

* nand latch
xmn1 qi setn n1 vss sg13_lv_nmos w=1u l=0.13u
xmn2 n1 qbi vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 qi setn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp2 qi qbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn3 qbi resetn n2 vss sg13_lv_nmos w=1u l=0.13u
xmn4 n2 qi vss vss sg13_lv_nmos w=1u l=0.13u
xmp3 qbi resetn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp4 qbi qi vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output driver, with a matching dummy load on qi
xmon q qbi vss vss sg13_lv_nmos w=1u l=0.13u
xmop q qbi vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdn dummy qi vss vss sg13_lv_nmos w=1u l=0.13u
xmdp dummy qi vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
cws setn vss 1f
cwr resetn vss 1f
cwq q vss 3f
.ends aladroop_srlatch
