* aladroop_core: precharged latch over cascoded banks, one comparator
.subckt aladroop_core outl outr bankl bankr tail vb ck ckb vdd vss

* precharge and output equalizer, on while ck is low
* half the study's width, because its gate load is on ck in every slice
xmpl outl ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpr outr ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xmeo outl ck outr vdd sg13_lv_pmos w=1u l=0.13u

* latch pmos
xm5l outl outr vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2
xm5r outr outl vdd vdd sg13_lv_pmos w=12u l=0.2u ng=2

* latch nmos
xm4l outl outr nl vss sg13_lv_nmos w=14u l=0.2u ng=2
xm4r outr outl nr vss sg13_lv_nmos w=14u l=0.2u ng=2

* equalizer below the latch
* a pmos, because body effect cuts an nmos off near the 0.8 V that these nodes reach in reset
xmeq nl ck nr vdd sg13_lv_pmos w=1u l=0.13u

* cascodes
xm3l nl vb bankl vss sg13_lv_nmos w=40u l=0.5u ng=4
xm3r nr vb bankr vss sg13_lv_nmos w=40u l=0.5u ng=4

* reset switch
* equalizes the bank drains, which sit near 0.3 V in reset where it has gate drive; it has
* no path to vss, so nothing flows while the outputs are precharged
xm6 bankl ckb bankr vss sg13_lv_nmos w=2u l=0.13u

* footer, shared by the element sources of both banks
* the study's 20u, paid for by the smaller neutralizers; it decides 80 ps sooner at slow_cold than 10u
xm7 tail ck vss vss sg13_lv_nmos w=20u l=0.13u ng=2
.ends aladroop_core
