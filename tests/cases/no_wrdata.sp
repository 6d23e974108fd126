divider without wrdata
v1 a 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 10n
.endc
.end
