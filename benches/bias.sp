aladroop bias: vb from power-up with the clock running, the whole quantizer as its load
.include $ROOT/cells/aladroop.sp
.option num_threads=1
.param vset=0.95 tramp=5n

* supply and inputs, each through its own source impedance
* the supply ramps from zero, and the clock starts two cycles after the ramp
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrailsrc railsrc 0 {vset}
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
vclk clksrc 0 pulse(0 {vdd} 11.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

xdut vrail vset vrefp_f vrefn_f vrefp_c vrefn_c range clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vdd 0 aladroop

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

* vb is read 50 ps before every rising edge, when the kick of the last edge has decayed
* most; it has settled at the first sample from which every later one stays within
* 2 mV of the last. The run fails (no vb_settle_ns) unless that leaves 10 quiet cycles.
.control
set num_threads=1
save v(xdut.vb) v(clk)
* a 20 ps step limit, because 50 ps stopped the run at fast_hot on 'timestep too small' at
* vrail, with or without gear integration; linearize keeps the 50 ps grid
tran 50p 1201.2n 0 20p
* a uniform 50 ps grid, on which sample k sits at index 224 + 50 k (11.2 ns + 2.5 ns k)
linearize v(xdut.vb)
let vb = v(xdut.vb)
let cycles = 476
let last = 224 + 50 * (cycles - 1)
let vb_end = vb[last]
let settle = time[224]
let k = 0
while k < cycles
  let index = 224 + 50 * k
  if abs(vb[index] - vb_end) > 2m
    let settle = time[index] + 2.5n
  end
  let k = k + 1
end
let vb_mv = vb_end * 1000
print vb_mv
if settle < time[last] - 25n
  let vb_settle_ns = (settle - 5n) * 1e9
  print vb_settle_ns
else
  echo vb still moving 25 ns before the end of the run
end
.endc
.end
