* aladroop_clkbuf: clock phases of the 15 slices
.subckt aladroop_clkbuf clk ck ckb vdd vss

* ckb, the reset switches and the ck driver
* taken one stage from the pin, so that the reset switches open before the footers close
xmn1 ckb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 ckb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ck, 15 footers, precharges and equalizers, about 0.3 pF with the wire
xmn2 ck ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmp2 ck ckb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

* wire estimates
cwck ck vss 30f
cwckb ckb vss 20f
.ends aladroop_clkbuf
