Slow regeneration at slow_cold
==============================

At slow_cold the latch PMOS carry under 1 uA/um until their gate drive passes 0.5 V, so the
outputs of the first dynamic cut fell together to about 0.5 V before they parted, and the
latch NMOS sources had by then fallen with the bank drains. Regeneration ran at about 70 ps a
time constant from a differential of 2 mV, and comparator 1 of the slice-alone bench took
1.13 to 1.17 ns from the clock pin to a rising q, against 1.0 ns. A NOR output latch added
about 0.2 ns to the rising edge of q through its series PMOS.

Three changes brought it to 0.72 to 0.90 ns in the same bench: the latch PMOS are 6u/0.13u,
which carries more current than 0.2 um at low gate drive; the output latch drives q from its
set and reset inverters directly, with a small keeper, so both edges take two stages; and a
bypass grounds the latch NMOS sources about 0.1 ns into the decision, so that the latch
regenerates with full gate drive. The clock buffer drives ckd through a NOR of ckb and its
delayed copy, so ckd rises late and falls with the undelayed edge, before the precharge
starts.

These figures come from slice-alone development runs of 2026-12-25 on the schematic (the
bypass clock from an ideal delay), whose folders were not kept.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - tt (ns)
     - slow_cold (ns)
     - slow_hot (ns)
     - fast_hot (ns)
   * - first dynamic cut, NOR output latch (slice alone)
     - 0.65 to 0.80
     - 1.03 to 1.17
     - not run
     - wrong decision at 12 mV
   * - latch PMOS 6u/0.13u and the push-pull output latch (slice alone)
     - wrong decision at 12 mV about the nominal threshold
     - 0.85 to 1.01
     - not run
     - wrong decision
   * - with the bypass 0.1 ns into the decision (slice alone)
     - not run
     - 0.72 to 0.90
     - not run
     - not run
   * - the design as it stands, whole quantizer, decision bench (clean-clone CI run of commit 72f6022)
     - 0.716
     - 1.209
     - 1.170
     - no figure: comparator 1 reads below its bracket after the full-scale cycles

The slice-alone figures were taken about the nominal threshold, and the whole-quantizer
figures about comparator 1's own threshold after full-scale decisions, which the slice-alone
runs did not have. The row stays unmet at the slow corners; the memory of a full-scale
decision (design review case C2) comes on top of the slow regeneration there.

Core without bypass
-------------------

The bypass went with finding R3.1, and the kept core (commit b8dca9f) decides in 0.962 ns at
tt and 1.357 ns at slow_cold in the decision bench (``signoff sim`` of the decision bench on
the schematic, 2026-12-26). Its last deck at slow_cold was run again with the clock, the
phases and comparator 1's inner nodes saved, and the rising decision at 12 mV splits as
follows, counted from clk at vdd/2.

.. list-table::
   :header-rows: 1

   * - event
     - time (ps)
   * - ckb falls through vdd/2
     - 71
   * - ck rises through 0.4 V, where the footer starts to conduct
     - 169
   * - the outputs fall together through vdd/2
     - 800
   * - the outputs differ by 100 mV
     - 1009
   * - q rises through vdd/2
     - 1357 (1275 for a falling q)

The outputs fall together for about 0.6 ns before they part, because the latch PMOS only
engage once the outputs have fallen by about abs(Vtp), and all the charge of the outputs,
the latch sources and the bank drains goes through the elements. The difference then grows
about 2.5 times every 100 ps, a time constant near 110 ps with both latch devices near their
thresholds at 1.08 V. The clock is a sixth of the delay.

.. list-table::
   :header-rows: 1

   * - attempt on the kept core, slow_cold
     - change
     - rising q (ps)
     - falling q (ps)
   * - D1
     - clock buffer 1.5 times as wide in both stages, ck through vdd/2 at 153 ps
     - 1310
     - 1216
   * - D2
     - D1 with the footer at 20u, as in the comparator study
     - 1272
     - 1175
   * - D3
     - D1 with the latch NMOS and PMOS at 0.13u instead of 0.2u
     - 1329
     - 1251
   * - D4, kept
     - clock buffer as before, footer at 20u and neutralizers of 7.6 fF instead of 18 fF,
       which take 0.37 pF off ck
     - 1279 (decision bench)
     -
   * - D5, kept
     - the output latch's input inverters at twice their widths (2u and 1u), after the drawn
       set and reset wiring was found to slow the extracted slice
     - slice_decision at tt on the extracted slice, 1060.4 against 1110.8 without it
     -

D5 was run as ``signoff sim signoff/aladroop_slice_01.toml slice_decision --corner tt`` on
the extracted slice, with and without the change on the tree of commit 4dd6e78, where at
slow_cold both stop on an undecided read. D1 to D3 ran the same deck (levels of the bench's run, the whole quantizer on the schematic)
with one cell edited in the run folder's netlist, and D4 the decision bench itself through
``signoff sim`` on the schematic, all on 2026-12-26. None comes within 0.27 ns of the limit.
The drive of the footer path is worth about 50 ps and a footer of twice the width about 40
ps more, while the common fall of the outputs and the slow regeneration at 1.08 V take
0.9 ns. D1's wider clock buffer drew 3.567 mW at tt, so D4 gets its faster ck from the lighter
load instead, at 3.482 mW. The row stays unmet at the slow corners with the figure of the clean-clone
CI run.

Extracted slice at the slow corners
-----------------------------------

With slice 01 drawn and extracted, its outputs part 1.0 to 1.2 ns after the edge at slow_cold,
near the end of the high phase, and the drawn wiring adds about 0.2 ns at tt (Extracted and
schematic, in "Offset of comparator 1"). When ck falls before the output latch has been set,
its input inverters return to their reset state and the weak keeper leaves q between levels
at the read. In the clean-clone CI run of commit ccad55c this stopped the decision and
slice_decision benches at slow_cold and slow_hot, 26 of 30 offset samples at slow_cold and all
30 at slow_hot, the threshold searches, the range toggle at slow_hot and the ramp at slow_hot,
where comparator 1 had not decided at 81.25 ns. The widened output latch (D5) gains about
50 ps at tt, which does not change this. Cause and candidate fixes are the design review's
findings V1 and V7: a faster common fall of the outputs, or an evaluation phase longer than
the reset phase with an output latch that regenerates on its own.
