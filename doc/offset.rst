Offset of comparator 1
======================

The offset of comparator 1 was measured on the schematic with the offset bench, which
bisects the threshold of slice 01 alone, with its clock buffer, its input and reference
networks and the gate loads of the other 14 slices. The bracket is ±300 mV around the ideal
+144 mV, in nine rounds (1.2 mV resolution). Each corner ran the 30 fixed-seed samples of
``signoff sim signoff/aladroop.toml offset --corner CORNER`` (run on 2026-12-24, with the
networks of the top level).

.. list-table::
   :header-rows: 1

   * - corner
     - samples inside the bracket
     - mean (mV)
     - sigma of those inside (mV)
     - range (mV)
     - outside the bracket
   * - tt
     - 29 of 30
     - 158
     - 76
     - 38 to 296
     - 1 above +444 mV
   * - slow_cold
     - 18 of 30
     - 103
     - 162
     - -135 to +367
     - 10 above +444 mV, 2 below -156 mV

The samples outside the bracket are left out of the sigma, so both figures understate it.
The specification's limit is 8 mV on the extracted slice, so the row is unmet by about a
factor of 10 at tt and is listed in signoff/pending.

Reset-phase transconductances
-----------------------------

``make gm`` prints the small-signal operating point of comparator 1 in the settled reset
phase (schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - corner
     - branch current (uA)
     - Vds1 (mV)
     - gm M4 (mS)
     - gm M5 (mS)
     - reset switch (mS)
     - gm of the rail bank (uS)
   * - tt
     - 112.9
     - 118.4
     - 1.33
     - 1.24
     - 1.61
     - 58.4
   * - slow_cold
     - 41.3
     - 39.7
     - 0.72
     - 0.70
     - 0.35
     - 22.6

With the outputs shorted, a threshold step of a latch device moves the branch current by its
gm, and the rail bank must move it back. A latch mismatch therefore reaches the input
multiplied by gm4/gm_in (23 at tt, 32 at slow_cold) for M4 and gm5/gm_in (21 and 31) for
M5. The kit's 3.9 mV um and 2.2 mV um give a pair difference of 3.9 mV for M4 (10 um by
0.2 um) and 1.4 mV for M5 (24 um by 0.2 um). Referred to the input that is 89 mV and 30 mV at
tt, about 94 mV together, which is close to the 76 mV measured. At slow_cold the same sum
gives 132 mV. The measured spread is larger there, because the reset switch (0.35 mS) is
weaker than the latch (1.42 mS) and the latch begins to decide before release.

Comparison with the plan
------------------------

The plan put the latch share alone above 8 mV and the bank share at 4.6 mV, and expected the
offset row to need three recorded attempts. The measurement confirms that the latch
dominates, but by about ten times the plan's figure. The plan took gm_in as about 1/V of
branch current (113 uS at tt), where the rail bank gives 58 uS because half of the current of
a side flows in the reference elements. The latch also runs at 12/V of gm/I to meet the
decision time, at the upper end of the plan's 10 to 25/V.

The referred offset of a latch device scales as gm·sigma(Vth)/gm_in, which at a fixed current
falls as 1/L for the latch devices and rises with the bank's share of gm. Longer latch devices
slow the decision, and a larger bank loads the rail beyond its 2.5 pF budget. Both are left
to the offset attempts of the next milestone, which are recorded in doc/notes as they are
made.
