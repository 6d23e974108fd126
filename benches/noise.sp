aladroop noise: comparator 1 in its integration phase, input-referred, an estimate from .noise
.option num_threads=1
.param vset=0.95 threshold=0.144 span=0.168 vtp=0.35

* ngspice has no periodic noise analysis, so the integration phase is linearized: ck high
* (precharge off, footer on), ckb low, and the outputs held at vdd - |Vtp|, where
* the latch pmos turn on and the decision forms. The hold is bench-only: a 1 H inductor from
* each output to a source is a short at the operating point and open above about 1 kHz.
* The input-referred density is integrated up to 2 GHz, the noise bandwidth 1/(2 T) of an
* integration lasting T = 250 ps. The result is an estimate, not a measurement.
vdd vdd 0 {vdd}
vrail rail 0 dc {vset+threshold} ac 1
vset set 0 {vset}
vsetref setref 0 {vset}
vrefp refp 0 {vset+span}
vrefn refn 0 {vset-span}
vck ck 0 {vdd}
vckb ckb 0 0

xbias setref vb vdd 0 aladroop_bias
xdut rail set setref refp refn vb ck ckb q vdd 0 aladroop_slice_01
cload q 0 5f

* bench-only operating point of the outputs
vholdl holdl 0 {vdd-vtp}
vholdr holdr 0 {vdd-vtp}
lholdl xdut.outl holdl 1
lholdr xdut.outr holdr 1

.control
set num_threads=1
op
let out_level_mv = (v(xdut.outl) + v(xdut.outr)) / 2 * 1000
let bank_vds_mv = v(xdut.bankl) * 1000
noise v(xdut.outl, xdut.outr) vrail dec 40 1meg 2g
* ngspice gives inoise_total as an rms voltage, not a square; the integral of the density
* squared over the same points agreed within 2 % at slow_cold
setplot noise2
let input_mv = inoise_total * 1000
let out_level_mv = op1.out_level_mv
let bank_vds_mv = op1.bank_vds_mv
print input_mv out_level_mv bank_vds_mv
.endc
.end
