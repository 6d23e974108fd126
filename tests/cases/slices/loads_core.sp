* small core for the gate-load tests
.subckt tcore outl outr bankl bankr tail vb ck vdd vss
xmp outl ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xm3l outl vb bankl vss sg13_lv_nmos w=10u l=0.5u ng=2
xm3r outr vb bankr vss sg13_lv_nmos w=10u l=0.5u ng=2
xm7 tail ck vss vss sg13_lv_nmos w=8u l=0.13u
cwt tail vss 6f
.ends tcore
