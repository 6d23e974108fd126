* slice 00 for the gate-load tests
.subckt aladroop_slice_00 rail set vb ck q vdd vss
xmil0 bankl rail tail vss sg13_lv_nmos w=0.6u l=2u
xmil1 bankl rail tail vss sg13_lv_nmos w=0.6u l=2u
xmir0 bankr set tail vss sg13_lv_nmos w=0.6u l=2u

cwrail rail vss 1f
xcn rail ck cap_cmim w=3u l=3u
xcore outl outr bankl bankr tail vb ck vdd vss tcore
.ends aladroop_slice_00
