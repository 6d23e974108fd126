* aladroop_clkbuf: clock phases of the 15 slices
.subckt aladroop_clkbuf clk ck ckb ckd vdd vss

* ckb, the reset switches and the phase drivers
* taken one stage from the pin, so that the reset switches open before the footers close
xmn1 ckb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 ckb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ck, 15 footers, precharges, equalizers and neutralizers, about 0.8 pF with the wire
xmn2 ck ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xmp2 ck ckb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4

* bypass delay
xmn3 d1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 d1 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn4 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp4 d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ckd, 30 bypass gates
* a nor of ckb and its delayed copy rises late and falls with ckb
xmn5 ckd ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn6 ckd d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp5 ckd ckb p1 vdd sg13_lv_pmos w=10u l=0.13u ng=2
xmp6 p1 d2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* wire estimates
cwck ck vss 30f
cwckb ckb vss 20f
cwckd ckd vss 20f
cwd d2 vss 1f
.ends aladroop_clkbuf
