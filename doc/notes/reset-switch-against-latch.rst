Reset switch could not break a held decision
============================================

The first core kept its branch current through the reset phase behind an NMOS footer and
used a 2 um reset switch. A latch that had decided full swing stayed apart by 560 mV at the
next rising edge, because the PMOS of the high side kept charging it while the low side
discharged into the 0.45 pF of channel charge of its bank.

The fix takes the supply away instead of the ground: a PMOS header opens for about 0.3 ns
after the falling edge, so the shorted outputs fall together, and the reset switch grew to
16 um in two mirrored halves. The decision bench prints the output equalization at release,
0.66 mV at tt in the clean-clone CI run of 2026-12-25 (schematic).

The 560 mV figure comes from decision-bench development runs of 2026-12-24 on the schematic, whose folders were not kept.
