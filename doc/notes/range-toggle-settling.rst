Reference settling after a range change
=======================================

The toggle bench holds rail - set mid-code and switches the range pin 50 ps before a clock
edge, coarse to fine at ±156 mV and fine to coarse at ±208 mV. After the switch refp and refn
move by 56 mV through the selector's transmission gates and the 500 ohm, 2 pF filter of each
line. At fast_hot the slowest case was fine to coarse at +208 mV, where comparator 0 (ideal
+224 mV coarse) read the input as above its threshold for four cycles and gave the right code
only from the fifth, against at most four cycles.

The waves of that run (``signoff sim signoff/aladroop.toml toggle --corner fast_hot`` on
commit 97a76f9, with refp, refn and the input lines saved) showed refp 11 mV short of its
periodic level one cycle after the switch, 2 mV short after two cycles and within 0.4 mV
after three. Comparator 0 lies within a few millivolts of +208 mV in the coarse range at
fast_hot (see the coarse threshold error in the README), so it followed refp until the last
millivolt had settled. Each transmission gate added 100 ohm at refn's level at fast_hot and
265 ohm at slow_hot to the 500 ohm of the filter.

Each gate is now four times as wide in the nmos half and twice in the pmos half (64u, 16
fingers, in both), which brings it to 36 to 40 ohm at fast_hot and 40 to 132 ohm at
slow_hot (operating-point runs of one gate at 0.726, 0.95 and 1.174 V).

Attempts
--------

Whole quantizer, schematic, toggle bench. The first row is the clean-clone CI run of commit
72f6022 (fast_hot again on 97a76f9); the second comes from development runs of
``signoff sim`` of 2026-12-25 on a copy of the tree with the wider gates, whose folders were
not kept.

.. list-table::
   :header-rows: 1

   * - selector gates
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - nmos 16u, 4 fingers; pmos 32u, 8 fingers
     - 3 cycles
     - 4
     - 4
     - 5
   * - nmos and pmos 64u, 16 fingers
     - 3 cycles
     - 4
     - 4
     - 4
   * - the same, with slice 01 extracted (clean-clone CI run of commit 5140f9f)
     - 3 cycles
     - 4
     - 4
     - 4

With the five-leg replica bias of "Start-up of the replica bias" the toggle took 7 cycles at
fast_hot (clean-clone CI run of commit 9b13c8b), where comparator 14 drifted across -156 mV
over the cycles after the change, and that bias was not kept.

The row is met at every corner with the wider gates, but with no cycle to spare at three
corners. What is left is set by the end comparators' threshold errors, which put them within
a few millivolts of the ±208 mV levels.

Kept core
---------

With the kept core (no bypass, 7.6 fF neutralizers) the toggle took 3 cycles at tt and
slow_cold, 4 at slow_hot and 7 at fast_hot in the clean-clone CI run of commit 68786ec (whole
quantizer from its schematics with slice 01 extracted). At
fast_hot the case from fine to coarse gave code 15 at +208 mV and code 0 at -208 mV in all six
observed cycles, so 7 is the most the bench can print and no settling is seen: comparators 0
and 14 lie more than 16 mV inward of their coarse thresholds there. The coarse threshold search
of the same run stops at fast_hot with comparator 0 below +214 mV, and the input and reference
lines differ by 51.8 mV during integration at fast_hot against 36.7 mV at tt. The cause is
the kick of the footer edge on the lines ("Kick of the footer edge on the gate lines" and
"Element sources held low in reset"), not the selector, and the row stays pending with it.
