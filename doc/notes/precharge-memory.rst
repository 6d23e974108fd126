Latch state held through reset at slow_cold
===========================================

With only the two 2 um precharge PMOS, the latch of the first dynamic cut kept its last
decision through the reset phase at slow_cold: at the next rising edge its outputs stood at
0.71 and 1.04 V. The low output's latch NMOS, whose gate the other output held at vdd, sank
the precharge current into the floating bank and tail capacitance, which could take charge
for the whole reset phase. A PMOS equalizer between the outputs, on while ck is low, now
shorts them, and the outputs reach vdd together.

This was seen in slice-alone development runs of 2026-12-25 on the schematic, whose folders
were not kept.
