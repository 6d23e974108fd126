* three-element banks for the gate counts of the model fitter
.subckt small_slice rail set setref refp refn vb ck ckb ckd q vdd vss
xmil0 bankl rail tail vss sg13_lv_nmos w=0.5u l=2u
xmil1 bankl rail tail vss sg13_lv_nmos w=0.5u l=2u
xmrl0 bankl setref tail vss sg13_lv_nmos w=0.5u l=2u
xmrl1 bankl refn tail vss sg13_lv_nmos w=0.5u l=2u
xmir0 bankr set tail vss sg13_lv_nmos w=0.5u l=2u
xmir1 bankr set tail vss sg13_lv_nmos w=0.5u l=2u
xmrr0 bankr refp tail vss sg13_lv_nmos w=0.5u l=2u
xmrr1 bankr refp tail vss sg13_lv_nmos w=0.5u l=2u
xcore outl outr bankl bankr tail vb ck ckb ckd vdd vss aladroop_core
.ends small_slice
