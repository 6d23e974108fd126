Slow corners: no headroom for the banks and a weak reset switch
===============================================================

At slow_cold the latch stack takes nearly all of the 1.08 V supply, so the banks keep about
40 mV of Vds1 in the settled reset phase (16 mV on average over the ramp), against 118 mV at
tt. The input bank gm falls to 23 uS, and the two halves of the reset switch give only
0.35 mS against 1.42 mS of latch gm, so the shorted latch is not stable and starts to decide
while the banks are still settling. The ramp at slow_cold shows 13 codes.

The static form was replaced by a dynamic comparator for this reason (see "Static comparator
replaced by a dynamic one"). The Vds1, gm and switch figures come from a reset-phase
operating-point script of the static form, removed with it (run on 2026-12-24, schematic, tt
and slow_cold), and the 16 mV and 13 codes from the ramp bench at slow_cold in the clean-clone CI
run of 2026-12-25 (schematic).
