rppd noise: a kit poly resistor in .noise against 4kTR
.option num_threads=1
.temp 27

* resistance, from a second copy driven at 0.1 V
vtest a 0 0.1
xrtest a b 0 rppd w=2u l=1.28u
vmeter b 0 0

* noise at the open end of the first copy
vin in 0 dc 0 ac 1
xr in out 0 rppd w=2u l=1.28u
rload out 0 1e12 noisy=0

.control
set num_threads=1
op
let r_ohm = 0.1 / i(vmeter)
print r_ohm
noise v(out) vin lin 3 1meg 3meg
setplot noise1
let density_nv = onoise_spectrum[1] * 1e9
print density_nv
.endc
.end
