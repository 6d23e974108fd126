* aladroop_clkbuf: clock buffer for the 15 slices
.subckt aladroop_clkbuf clk rst enb vdd vss

* input inverters
xmn1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2 clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u
xmp2 clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u

* rst driver, 15 reset switches and the wire
xmn3 rst clkd vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp3 rst clkd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* collapse delay
xmn4 d1 clkb vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp4 d1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmn5 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp5 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmn6 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp6 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmn7 d4 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp7 d4 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* header pulse
* the headers open for about 0.3 ns after the falling edge, so that the shorted latch collapses
* and forgets its last decision, then close again so that the branch currents settle before
* the rising edge releases the switch
xmn8 pulse clkd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn9 pulse d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp8 pulse clkd p1 vdd sg13_lv_pmos w=2u l=0.13u
xmp9 p1 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn10 pulseb pulse vss vss sg13_lv_nmos w=1u l=0.13u
xmp10 pulseb pulse vdd vdd sg13_lv_pmos w=2u l=0.13u

* enb driver, 15 headers and the wire
xmn11 enb pulseb vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmp11 enb pulseb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* wire estimates
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwd3 d3 vss 1f
cwd4 d4 vss 1f
cwp pulse vss 1f
cwen enb vss 30f
cwrst rst vss 30f
.ends aladroop_clkbuf
