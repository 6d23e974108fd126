failed measure keeps its old value
v1 a 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 10n
meas tran vbmax max v(b)
meas tran x max v(b)
meas tran x when v(b)=5
print x
wrdata stale_measure.dat v(b)
.endc
.end
