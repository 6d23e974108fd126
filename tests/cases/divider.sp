divider under a pulse
v1 a 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 10n
meas tran vbmax max v(b)
meas tran tcross when v(b)=0.3 rise=1
wrdata divider.dat v(a) v(b)
.endc
.end
