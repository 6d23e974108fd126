* aladroop_core: cross-coupled latch, reset switch and supply header of one comparator
.subckt aladroop_core outl outr bankl bankr rst enb vdd vss

* latch nmos, sources on the triode banks
* L of 0.2 um has a lower threshold than 0.13 um in this kit, and 10 um carry the 110 uA of
* a branch at about 0.45 V of Vgs (12 uA/um at 0.5 V, tt), which leaves Vds1 to the banks
xm4l outl outr bankl vss sg13_lv_nmos w=10u l=0.2u ng=4
xm4r outr outl bankr vss sg13_lv_nmos w=10u l=0.2u ng=4

* latch pmos, 3.2 uA/um at 0.5 V (tt), sized for the same current at about 0.58 V
xm5l outl outr top vdd sg13_lv_pmos w=24u l=0.2u ng=8
xm5r outr outl top vdd sg13_lv_pmos w=24u l=0.2u ng=8

* reset switch
* 1.6 mS at tt, above half the latch gm of 2.6 mS, so the shorted latch holds still while the
* currents settle; two mirrored halves give both outputs the same junctions
xm6a outl rst outr vss sg13_lv_nmos w=8u l=0.13u ng=2
xm6b outr rst outl vss sg13_lv_nmos w=8u l=0.13u ng=2

* header
* the latch draws no current for a short pulse after the falling edge, so that the shorted
* outputs fall together and no regeneration can hold them apart; about 20 mV drop at tt
xm7 top enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* wire estimates
cwl outl vss 4f
cwr outr vss 4f
cwt top vss 4f
cwbl bankl vss 6f
cwbr bankr vss 6f
.ends aladroop_core
