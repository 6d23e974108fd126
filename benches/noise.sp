aladroop noise: comparator 1 in its settled reset phase at balance, input-referred (an estimate)
.option num_threads=1
.param vset=0.95 threshold=0.144

* ngspice has no periodic noise analysis, so the estimate takes the linear reset phase just
* before release, where the input imbalance is set, and integrates the input-referred density
* up to 400 MHz, the bandwidth of the 200 ohm input network. This is an estimate only.
vdd vdd 0 {vdd}
vrail vrail 0 dc {vset+threshold} ac 1
vset vset 0 {vset}
xrrail vrail rail 0 rppd w=2u l=1.28u
xrset vset set 0 rppd w=2u l=1.28u
xrsetref vset setref 0 rppd w=2u l=3.6u
xcsetref setref 0 cap_cmim w=36.5u l=36.5u
vrefp refp 0 {vset+0.168}
vrefn refn 0 {vset-0.168}
vrst rst 0 {vdd}
venb enb 0 0
xdut rail set setref refp refn rst enb q vdd 0 aladroop_slice_01
cload q 0 5f

.control
set num_threads=1
noise v(xdut.outl, xdut.outr) vrail dec 20 1meg 400meg
setplot noise2
let input_mv = sqrt(inoise_total) * 1000
let density_nv = noise1.inoise_spectrum[0] * 1e9
print input_mv density_nv
.endc
.end
