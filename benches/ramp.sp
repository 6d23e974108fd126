aladroop ramp: fine range, 400 MS/s, rail swept from -200 mV to +200 mV about the set-point
.include $ROOT/cells/aladroop.sp
.option num_threads=1
.param vset=0.95 span=0.2 tlead=5n tramp=90n

* supply and inputs, each through its own source impedance
vdd vdd 0 {vdd}
vrailsrc railsrc 0 pwl(0 {vset-span} {tlead} {vset-span} {tlead+tramp} {vset+span})
rrailsrc railsrc vrail 10
cvrail vrail 0 0.2p
vsetsrc setsrc 0 {vset}
rsetsrc setsrc vset 10
cvset vset 0 0.2p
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

xdut vrail vset vrefp_f vrefn_f vrefp_c vrefn_c range clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vdd 0 aladroop

* vb starts at its clocked level, found by the secant steps in the control section
.param vbstart=0
.ic v(xdut.vb)={vbstart}

* encoder input load
cl0 therm0 0 5f
cl1 therm1 0 5f
cl2 therm2 0 5f
cl3 therm3 0 5f
cl4 therm4 0 5f
cl5 therm5 0 5f
cl6 therm6 0 5f
cl7 therm7 0 5f
cl8 therm8 0 5f
cl9 therm9 0 5f
cl10 therm10 0 5f
cl11 therm11 0 5f
cl12 therm12 0 5f
cl13 therm13 0 5f
cl14 therm14 0 5f

.control
set num_threads=1
op
let vb_point = v(xdut.vb)
set vb_point = $&vb_point
set vb_s0 = 0
set vb_s1 = 3.000000e-02
let vb_start = $vb_point + $vb_s0
alterparam vbstart = $&vb_start
reset
tran 10p 2.375100e-08 0 5e-11
meas tran vb_early0 find v(xdut.vb) at=8.750000e-09
meas tran vb_late0 find v(xdut.vb) at=2.375000e-08
let vb_drift = vb_late0 - vb_early0
set vb_d0 = $&vb_drift
let vb_start = $vb_point + $vb_s1
alterparam vbstart = $&vb_start
reset
tran 10p 2.375100e-08 0 5e-11
meas tran vb_early1 find v(xdut.vb) at=8.750000e-09
meas tran vb_late1 find v(xdut.vb) at=2.375000e-08
let vb_drift = vb_late1 - vb_early1
set vb_d1 = $&vb_drift
let vb_next = $vb_s1 - $vb_d1 * ($vb_s1 - $vb_s0) / ($vb_d1 - $vb_d0)
set vb_s2 = $&vb_next
let vb_start = $vb_point + $vb_s2
alterparam vbstart = $&vb_start
reset
tran 10p 2.375100e-08 0 5e-11
meas tran vb_early2 find v(xdut.vb) at=8.750000e-09
meas tran vb_late2 find v(xdut.vb) at=2.375000e-08
let vb_drift = vb_late2 - vb_early2
set vb_d2 = $&vb_drift
let vb_step = $vb_s2 - $vb_d2 * ($vb_s2 - $vb_s1) / ($vb_d2 - $vb_d1)
echo vb_start_step = $&vb_step
let vb_start = $vb_point + vb_step
alterparam vbstart = $&vb_start
reset
save therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd#branch xdut.ck xdut.xslice01.outl xdut.xslice01.outr xdut.xslice01.bankl xdut.xslice01.bankr xdut.xslice01.tail xdut.vb
tran 10p 96.25n
wrdata ramp.dat therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 i(vdd) xdut.ck xdut.xslice01.outl xdut.xslice01.outr xdut.xslice01.bankl xdut.xslice01.bankr xdut.xslice01.tail xdut.vb
.endc
.end
