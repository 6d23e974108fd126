Slow corners: no headroom for the banks and a weak reset switch
===============================================================

At slow_cold the latch stack takes nearly all of the 1.08 V supply, so the banks keep about
40 mV of Vds1 in the settled reset phase (16 mV on average over the ramp), against 118 mV at
tt. The input bank gm falls to 23 uS, and the two halves of the reset switch give only
0.35 mS against 1.42 mS of latch gm, so the shorted latch is not stable and starts to decide
while the banks are still settling. The ramp at slow_cold shows 13 codes.

This is still open and is listed in signoff/pending. The Vds1, gm and switch figures come
from `make gm` (python3 -m aladroop.offset_gm, run on 2026-12-24, schematic, tt and
slow_cold), and the 16 mV and 13 codes from the ramp bench at slow_cold in the clean-clone CI
run of 2026-12-25 (schematic). Ways to mend it include a wider switch, whose capacitance slows the decision at tt,
and narrower elements that leave more of the supply to Vds1.
