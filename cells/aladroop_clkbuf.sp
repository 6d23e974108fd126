* aladroop_clkbuf: clock phases of the 15 slices
.subckt aladroop_clkbuf clk ck ckb vdd vss

* ckb, the reset switches and the ck driver
* taken one stage from the pin, so that the reset switches open before the footers close
xmn1 ckb clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmp1 ckb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2

* ck, 15 footers, precharges, equalizers and neutralizers, about 0.9 pF with the wire
xmn2 ck ckb vss vss sg13_lv_nmos w=32u l=0.13u ng=4
xmp2 ck ckb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8

* wire estimates
cwck ck vss 30f
cwckb ckb vss 20f
.ends aladroop_clkbuf
