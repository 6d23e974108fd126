Design review
=============

The plan was reviewed before any circuit existed, and a second reading added four cases.
Each finding below states its failing case, how severe it was, what was changed and which
bench or test now covers it. Findings 11 and 12 came from the first simulations of the whole
quantizer and were reviewed in the same way, and finding 13 from its threshold search.
Figures in findings 1 to 10 and 4.1 to 4.4 are the review's hand estimates, not simulated.
Those in findings 11 to 13 come from development runs of 2026-12-24 on the schematic, whose
folders were not kept, and the measured figures quoted in the fix column come from the
clean-clone CI run of 2026-12-25 on the schematic unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The rail is single-ended and the set-point fixed, so the element's curvature
       (k = 0.2 to 0.58 /V) moves a threshold T by about k·T², 11 to 33 mV at the range ends.
     - high
     - Reference elements tie to set + D, set and set - D with counts that cancel the
       second-order term (reference-bank table in cells/make_slices.py).
     - thresholds_fine and thresholds_coarse, every corner, each comparator printed
   * - 2
     - The latch runs at 10 to 25 /V of gm/I against about 1 /V for the banks, so latch
       mismatch reaches the input multiplied by 3 to 30.
     - high
     - None found by analysis that also meets power and decision time. Measured on the
       schematic at tt and slow_cold (about 76 mV sigma at tt, see "Offset of comparator
       1"). The row stays open and is not eased.
     - offset, 30 seeds
   * - 3
     - Regeneration from 12 mV needs about 200 uA a branch, which costs 3.6 mW of static
       power with a 50 % reset phase.
     - high
     - The latch supply is gated (finding 4.3 below).
     - ramp power_mw at tt, decision at every corner
   * - 4
     - Width mismatch of a 1 um² element gives a bank share of 4.6 mV, not 3.0 mV.
     - high
     - Taken into the offset estimate.
     - offset
   * - 5
     - The bisection returned a bracket edge for a threshold outside the bracket, and a failed
       run or stale measure drove it to an edge.
     - high
     - Both ends are simulated first, and a search fails on an ngspice error, a short run,
       a stale or missing measure or an output between 0.2 and 0.8 vdd.
     - tests/test_search.py, tests/test_spice.py, tests/test_ramp.py
   * - 6
     - The simulator figure was 7.6 us a device and time point, not 15 us, so the planned
       threshold benches took 122 CPU minutes.
     - high
     - Three bisection rounds a search, every bench with its own minutes. The clean-clone CI
       run of 2026-12-25 took 55 minutes on 8 cores, over the 30 aimed at and within 120.
       The threshold searches at tt and fast_hot (45 minutes each) are the longest path.
     - the table "CI run time" in doc/
   * - 7
     - No input was mid-code in both ranges, and the reference time constant was 3.6 to 4 ns.
     - medium
     - Superseded by case 4.4 below.
     - toggle, every corner
   * - 8
     - Kickback is differential and code-dependent.
     - medium
     - Superseded by case 4.2 and finding 11.
     - thresholds benches print kick_rail_mv and kick_ref_mv at release
   * - 9
     - Vds1 and the branch current move about 3 to 1 across corners, and the NMOS reset switch
       is barely on at slow_cold.
     - medium
     - The ramp bench prints Vds1, branch current and the lowest element's Vds/Vdsat. The
       switch is 16 um wide in two mirrored halves.
     - ramp (vds1_mv, branch_ua, vds_over_vdsat), decision (equalization_mv)
   * - 10
     - Padding the encoder's majority with 0 turns code 1 into 0, and with 1 turns 14 into 15.
     - low
     - Pad with 1 below therm[0] and 0 above therm[14].
     - not built yet (encoder), listed in signoff/pending
   * - 4.1
     - A search that alternates its approach hides hysteresis, for example 7 mV either way
       read as 3.3 mV.
     - high
     - Every threshold is bisected separately from above (descending pass) and from below
       (ascending pass), and the worse error is reported with the hysteresis.
     - thresholds benches (hysteresis_mv), tests/test_search.py
   * - 4.2
     - Rail (210 gates) and set (518 gates and 2 pF) recover from kickback at different rates,
       which moves every threshold by about 12 mV.
     - high
     - The right input banks have their own set line matched to rail (200 ohm, no capacitor).
       The 308 reference gates tied to the set-point sit on a separate line, setref, with the
       same capacitance and time constant per gate as refp and refn.
     - thresholds benches
   * - 4.3
     - The branch current that slow_cold needs draws about 10.6 mW at tt with a static reset,
       and a delayed reset never starts at slow_cold.
     - high
     - The reset switch is on through the whole low phase. A PMOS header cuts the latch supply
       for about 0.3 ns after the falling edge, which collapses the shorted latch, and then
       lets the branch currents settle before the rising edge releases the switch.
     - ramp power_mw at tt, decision
   * - 4.4
     - A range toggle at +84 mV needs only 0.7 reference time constants and hides a slow line.
     - medium
     - The toggle bench switches coarse to fine at ±156 mV and fine to coarse at ±208 mV and
       reports the slowest case.
     - toggle, every corner
   * - 11
     - The comparators that decide first kick rail against set by about 60 mV during the
       regeneration of a comparator near its threshold. Through the drain capacitance of its
       14 input elements this injects about 25 uA into one bank, twenty times the signal
       current at 22 mV, and moved the end thresholds by 25 to 37 mV at tt.
     - high
     - Each bank carries seven gate capacitors on the opposite input (neutralizers), so a move
       of rail against set injects the same charge into both banks.
     - ramp_typical, thresholds benches
   * - 12
     - With the latch supply gated from the rising edge, the switch opened before the bank
       nodes had settled, and the decision followed the charging transient, whose sign does
       not follow the input.
     - high
     - The header closes again 0.3 ns after the falling edge, so the branch currents settle
       for about 0.95 ns with the outputs shorted before the switch opens.
     - ramp, decision
   * - 13
     - The staircase of the threshold search stepped by one threshold spacing a cycle, and the
       rail network (about 0.65 ns with the gate load of 15 slices) left 2.5 to 3.5 mV of each
       24 mV step at the next release. Descending and ascending passes read thresholds 5 to
       7.5 mV apart, which looked like hysteresis of the comparator.
     - medium
     - Each level is held for one settling cycle and read in the next. The bench prints
       kick_rail_mv, the worst deviation of rail - set from its level at release.
     - thresholds benches
