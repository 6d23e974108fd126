* aladroop_srlatch: output latch, set when outl falls and reset when outr falls
.subckt aladroop_srlatch outl outr q vdd vss

* output inverters
* both latch outputs see the same small gate whatever the stored state; the trip point sits
* low, so that the common-mode fall of both outputs at slow_cold trips neither. Twice the
* first widths, because the drawn set and reset wiring slowed the extracted slice by 0.15 ns
xmsn set outl vss vss sg13_lv_nmos w=2u l=0.13u
xmsp set outl vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrn reset outr vss vss sg13_lv_nmos w=2u l=0.13u
xmrp reset outr vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbn setb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbp setb set vdd vdd sg13_lv_pmos w=1u l=0.13u

* output driver, pulled up by setb and down by reset
xmdp q setb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdn q reset vss vss sg13_lv_nmos w=1u l=0.13u

* keeper, holds q through the reset phase and yields to the driver
xmkn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmkp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmhn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u
xmhp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends aladroop_srlatch
