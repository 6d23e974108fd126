* aladroop_core: cross-coupled latch, reset switch and supply footer of one comparator
.subckt aladroop_core outl outr bankl bankr tail rst en vdd vss

* latch nmos, sources on the triode banks
xm4l outl outr bankl vss sg13_lv_nmos w=2u l=0.5u ng=2
xm4r outr outl bankr vss sg13_lv_nmos w=2u l=0.5u ng=2

* latch pmos
xm5l outl outr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xm5r outr outl vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2

* reset switch, sized at slow_cold where its gate is about 0.1 V above threshold
xm6 outl rst outr vss sg13_lv_nmos w=2u l=0.13u ng=2

* footer: the branches draw current only while clk is high, so the reset phase costs no static power
xm7 tail en vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* wire estimates
cwl outl vss 4f
cwr outr vss 4f
cwbl bankl vss 6f
cwbr bankr vss 6f
.ends aladroop_core
