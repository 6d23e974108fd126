aladroop slice_decision: comparator 1 alone, 12 mV above and below its nominal threshold, clk pin to q
.include $ROOT/cells/aladroop_core.sp
.include $ROOT/cells/aladroop_srlatch.sp
.include $ROOT/cells/aladroop_clkbuf.sp
.include $ROOT/cells/aladroop_bias.sp
.include $ROOT/cells/aladroop_refsel.sp
.include $ROOT/cells/aladroop_slice_00.sp
.include $ROOT/cells/aladroop_slice_02.sp
.include $ROOT/cells/aladroop_slice_03.sp
.include $ROOT/cells/aladroop_slice_04.sp
.include $ROOT/cells/aladroop_slice_05.sp
.include $ROOT/cells/aladroop_slice_06.sp
.include $ROOT/cells/aladroop_slice_07.sp
.include $ROOT/cells/aladroop_slice_08.sp
.include $ROOT/cells/aladroop_slice_09.sp
.include $ROOT/cells/aladroop_slice_10.sp
.include $ROOT/cells/aladroop_slice_11.sp
.include $ROOT/cells/aladroop_slice_12.sp
.include $ROOT/cells/aladroop_slice_13.sp
.include $ROOT/cells/aladroop_slice_14.sp
.option num_threads=1
.param vset=0.95 threshold=0.144 overdrive=0.012

* supply and inputs, each through its own source impedance
* rail - set sits below the threshold for two lead cycles, then alternates above and below;
* each level changes 1 ns after a clock edge, as in the quantizer benches
vdd vdd 0 {vdd}
vrailsrc railsrc 0 pwl(0 {vset+threshold-overdrive} 4.75n {vset+threshold-overdrive}
+ 4.8n {vset+threshold+overdrive} 7.25n {vset+threshold+overdrive} 7.3n {vset+threshold-overdrive}
+ 9.75n {vset+threshold-overdrive} 9.8n {vset+threshold+overdrive} 12.25n {vset+threshold+overdrive}
+ 12.3n {vset+threshold-overdrive})
rrailsrc railsrc vrail 10
vsetsrc setsrc 0 {vset}
rsetsrc setsrc vset 10
vrefpf refpfsrc 0 {vset+0.168}
rrefpf refpfsrc vrefp_f 50
vrefnf refnfsrc 0 {vset-0.168}
rrefnf refnfsrc vrefn_f 50
vrefpc refpcsrc 0 {vset+0.224}
rrefpc refpcsrc vrefp_c 50
vrefnc refncsrc 0 {vset-0.224}
rrefnc refncsrc vrefn_c 50
vrange rangesrc 0 0
rrange rangesrc range 1k
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

* input networks as in the top level
xrrail vrail rail 0 rppd w=2u l=1.28u
xrset vset set 0 rppd w=2u l=1.28u
xrsetref vset setref 0 rppd w=4u l=1.43u
xcsetref setref 0 cap_cmim w=85.6u l=85.6u
xrefsel vrefp_f vrefn_f vrefp_c vrefn_c range refp refn vdd 0 aladroop_refsel
xclkbuf clk ck ckb ckd vdd 0 aladroop_clkbuf
xbias setref vb vdd 0 aladroop_bias

xdut rail set setref refp refn vb ck ckb ckd q vdd 0 aladroop_slice_01
cload q 0 5f

* the other 14 slices, the gate and clock loads of every line
xs00 rail set setref refp refn vb ck ckb ckd q00 vdd 0 aladroop_slice_00
xs02 rail set setref refp refn vb ck ckb ckd q02 vdd 0 aladroop_slice_02
xs03 rail set setref refp refn vb ck ckb ckd q03 vdd 0 aladroop_slice_03
xs04 rail set setref refp refn vb ck ckb ckd q04 vdd 0 aladroop_slice_04
xs05 rail set setref refp refn vb ck ckb ckd q05 vdd 0 aladroop_slice_05
xs06 rail set setref refp refn vb ck ckb ckd q06 vdd 0 aladroop_slice_06
xs07 rail set setref refp refn vb ck ckb ckd q07 vdd 0 aladroop_slice_07
xs08 rail set setref refp refn vb ck ckb ckd q08 vdd 0 aladroop_slice_08
xs09 rail set setref refp refn vb ck ckb ckd q09 vdd 0 aladroop_slice_09
xs10 rail set setref refp refn vb ck ckb ckd q10 vdd 0 aladroop_slice_10
xs11 rail set setref refp refn vb ck ckb ckd q11 vdd 0 aladroop_slice_11
xs12 rail set setref refp refn vb ck ckb ckd q12 vdd 0 aladroop_slice_12
xs13 rail set setref refp refn vb ck ckb ckd q13 vdd 0 aladroop_slice_13
xs14 rail set setref refp refn vb ck ckb ckd q14 vdd 0 aladroop_slice_14
cl00 q00 0 5f
cl02 q02 0 5f
cl03 q03 0 5f
cl04 q04 0 5f
cl05 q05 0 5f
cl06 q06 0 5f
cl07 q07 0 5f
cl08 q08 0 5f
cl09 q09 0 5f
cl10 q10 0 5f
cl11 q11 0 5f
cl12 q12 0 5f
cl13 q13 0 5f
cl14 q14 0 5f

* clk rises at 1.25 ns + 2.5 ns k; cycles 2 and 4 decide 1, cycles 3 and 5 decide 0
.meas tran clk2 when v(clk)={vdd/2} rise=3
.meas tran clk3 when v(clk)={vdd/2} rise=4
.meas tran clk4 when v(clk)={vdd/2} rise=5
.meas tran clk5 when v(clk)={vdd/2} rise=6
.meas tran q2 when v(q)={vdd/2} rise=1 td=6.2n
.meas tran q3 when v(q)={vdd/2} fall=1 td=8.7n
.meas tran q4 when v(q)={vdd/2} rise=1 td=11.2n
.meas tran q5 when v(q)={vdd/2} fall=1 td=13.7n
.meas tran rise_ns param='1e9*max(q2-clk2, q4-clk4)'
.meas tran fall_ns param='1e9*max(q3-clk3, q5-clk5)'
.meas tran time_ns param='max(rise_ns, fall_ns)'

.save v(clk) v(q)
.tran 10p 16.15n

.control
set num_threads=1
.endc
.end
