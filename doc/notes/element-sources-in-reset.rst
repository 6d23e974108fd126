Element sources held low in reset
=================================

In the comparator core the footer under the element sources is off while ck is low, so the
sources float up to the bank drains (0.14 V at slow_cold, 0.2 V at tt in these runs) and are
pulled to vss at the rising edge. That swing kicks every gate line, costs most of a slice's
energy and is still being recharged at the next edge. Three ways of holding the element
sources and bank drains at vss in reset, with no path from the precharged outputs to vss,
were tried on the slice alone. None is kept, because each loses the gain of the banks while
the decision forms.

Variants
--------

Every variant removes the footer and ties the element sources to vss.

.. list-table::
   :header-rows: 1

   * - variant
     - change to the core
     - state in reset
   * - V1
     - an NMOS on ck (3u/0.13u) between each cascode source and its bank drain
     - bank drains at vss, cascode sources near 0.3 to 0.4 V
   * - V1 with equalizer
     - V1, and an NMOS on ckb (1u/0.13u) between the two cascode sources
     - as V1, with the cascode sources equal
   * - V2
     - an NMOS on ck (3u/0.13u) between each latch NMOS source and its cascode drain
     - cascode drains and bank drains at vss
   * - V3
     - cascode gates switched to vb by a transmission gate (2u/0.13u each) on ck and to vss by
       an NMOS (1u/0.13u) on ckb
     - cascodes off, bank drains at vss

The evaluate switches have the footer's width for each branch (6u for the pair), so the
clock load and the resistance that each bank sees stay those of the footer.

Results
-------

The figures come from development runs of the slice alone (comparator 1, fine range) on the
schematic, 2026-12-25, whose folders are in build/ and are not kept. "As is" is the bench as
the project runs it, where rail and set carry the neutralizers of all 15 slices but only one
slice kicks them. "Own" keeps the neutralizers of the slice under test alone, so that kick
and neutralizer are in the same ratio as in the whole quantizer; "none" has no neutralizers.
Rail and set deviations in the whole quantizer are about 15 times the "own" and "none"
figures. Each cell gives tt / slow_cold. The bench has since been changed to keep the other
slices' neutralizers as load with their clock ends on vss (see "Offset bench kept an old
set-point reference network"), which is close to "own".

.. list-table::
   :header-rows: 1

   * - circuit
     - threshold (mV)
     - sigma at tt, 10 seeds (mV)
     - decision at 12 mV (ns)
     - rail deviation (mV)
     - input against reference lines (mV)
     - slice energy a cycle (fJ)
     - common-mode drop at 10 mV split (mV)
     - slice current, last 0.45 ns of reset (uA)
   * - design, as is
     - 180.1 / 169.4
     - not run
     - 0.742 / 1.278
     - +62.0 / +60.1
     - 62.8 / 60.7
     - 426 / 276
     - 644 / 593
     - 161 / 196
   * - design, own
     - 161.4 / 155.5
     - 73.5
     - 0.679 / 1.125
     - +2.3 / +4.2
     - 2.5 / 4.2
     - 413 / 272
     - 634 / 586
     - 136 / 163
   * - design, none
     - 159.8 / 154.4
     - 77.7
     - 0.675 / 1.114
     - -2.8 / -1.0
     - 2.8 / 1.7
     - 413 / 272
     - 632 / 585
     - 135 / 160
   * - V1, none
     - 129.7 / 136.4, hysteresis 19.5 / 53.1
     - not run
     - 0.637 / 1.002
     - +1.2 / +0.9
     - 1.1 / 0.9
     - 212 / 139
     - 629 / 569
     - 4 / 8
   * - V1 with equalizer, own
     - 131.1 / 137.8
     - 115 (8 of 10 inside ±200 mV)
     - 0.687 / 1.137
     - +6.1 / +5.9
     - 6.1 / 5.9
     - 223 / 146
     - 644 / 592
     - 5 / 12
   * - V1 with equalizer, none
     - 128.8 / 135.4
     - 117 (4 of 10 inside ±200 mV)
     - 0.683 / 1.131
     - +1.2 / +0.9
     - 1.1 / 0.9
     - 224 / 147
     - 642 / 591
     - 5 / 11
   * - V2, own
     - 105.9 / 125.1
     - none of 10 inside ±200 mV
     - fails
     - +5.9 / +5.5
     - 5.9 / 5.6
     - 167 / 104
     - 630 / 591
     - 1 / 1
   * - V2, none
     - 97.9 / 119.8
     - not run
     - fails
     - +0.9 / +0.6
     - 0.8 / 0.6
     - 168 / 105
     - 625 / 590
     - 1 / 1
   * - V3, own
     - 128.8 / 140.9
     - not run
     - fails
     - +5.6 / +5.2
     - 5.6 / 5.3
     - 190 / 119
     - 656 / 597
     - 2 / 3
   * - V3, none
     - 128.2 / 135.8
     - not run
     - fails
     - +0.6 / +0.2
     - 0.6 / 0.2
     - 215 / 120
     - 657 / 597
     - 2 / 3

Threshold and sigma are bisected in one transient (±200 mV about the ideal +144 mV, 0.39 mV
resolution). The other columns come from one run of alternating steps 12 mV about the
corner's threshold, after full-scale cycles. Line deviations are averaged over the first
0.4 ns after ck rises. The common-mode drop is read where the outputs are first 10 mV apart.
A sigma from 10 seeds is uncertain by about a quarter, and where seeds fall outside the
bracket it is a lower bound.

Cause
-----

With the bank drains at vss in reset, the banks start each decision with no drain voltage.
They are charged from the cascode sources (V1) or from the outputs (V2, V3) while the bypass
already pulls the latch NMOS sources down, so the bank drains peak at 35 to 55 mV, against
about 0.1 V between bank drains and element sources in the design. The banks then turn
little input into branch current, and the mismatch of the devices above them is referred to
the input with a larger factor. V1 also kept 6 mV between its two cascode sources from the
last decision, which gave 20 to 53 mV of hysteresis; an equalizer on them removed it. V2 and
V3 have so little bank voltage that the latch decides alone: both read wrongly at 168 mV
(V2) or 12 mV above the threshold (V3). The cascode gates of V3 also charge from ground in
every cycle, which is slow through a switch from vb and would load vb from all 15 slices.

The holds do what was asked of them in reset. The slice energy falls by about half, the
current in the last part of reset (the likely seat of the memory after a full-scale
decision) falls from 135 to 200 uA to under 12 uA, and the kick changes sign and shrinks, so
that without neutralizers the input lines sit 1 mV from the reference lines per slice (about
15 mV in the whole quantizer, against 26 mV at tt and 53 mV at slow_cold in the sign-off
figures of the design as it stands). V1 with its equalizer decides within 17 ps of the design
at the same clock load, and faster than the design as it stands, because dropping the
neutralizers unloads ck.
The offset, which is already out of reach, is at least 1.5 times worse, so none of the
variants is used.

A hold can only pay if the banks keep their drain voltage during integration, for example
with the bypass removed or delayed while the bank drains charge, and the offset must then be
measured first.
