deck with an unknown subcircuit
v1 a 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
xq a b nosuch
.control
tran 0.1n 10n
wrdata unknown_subckt.dat v(a)
.endc
.end
