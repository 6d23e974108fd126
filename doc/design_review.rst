Design review
=============

The plan was reviewed before any circuit existed, and a second reading added four cases.
Each finding below states its failing case, how severe it was, what was changed and which
bench or test now covers it. Findings 11 and 12 came from the first simulations of the whole
quantizer and were reviewed in the same way, and finding 13 from its threshold search.
Figures in findings 1 to 10 and 4.1 to 4.4 are the review's hand estimates, not simulated.
Those in findings 11 to 13 come from development runs of 2026-12-24 on the schematic, whose
folders were not kept, and the measured figures quoted in the fix column come from the
clean-clone CI run of 2026-12-25 on the schematic unless they name another run. Findings 2,
3, 4.3, 9, 11 and 12 concern the static comparator of the first circuit, which was replaced by
a dynamic one (see "Static comparator replaced by a dynamic one"); they are kept as reviewed.
The second review, of the dynamic form, follows the first table.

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
     - thresholds benches print each line's mean deviation and line_difference_mv
   * - 9
     - Vds1 and the branch current move about 3 to 1 across corners, and the NMOS reset switch
       is barely on at slow_cold.
     - medium
     - The ramp bench prints Vds1, branch current and the lowest element's Vds/Vdsat. The
       switch is 16 um wide in two mirrored halves.
     - ramp (bank_vds_mv, reset_current_ua), decision (equalization_mv)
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
     - Each level is held for one settling cycle and read in the next.
     - thresholds benches

Second review: the dynamic comparator
-------------------------------------

The dynamic form was reviewed once before it was built, by a reader who saw only the
specification, its limits, the revised plan and the figures of the comparator forms tried
after the first circuit. Figures in the failing-case column are that review's hand
estimates. The fix column names what was built, and the figures quoted there come from the
runs that the notes and the README name.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - A reset switch that discharges the nodes below the latch NMOS to vss, or a bypass still
       on after the falling edge, opens a path from the precharge through the latch NMOS to
       vss for the whole low phase, about 75 uA a branch, 1.35 mW at tt.
     - high
     - The reset switch only joins the two bank drains and has no path to vss. The bypass
       gate ckd is a NOR of ckb and its delayed copy, so it falls with the undelayed edge,
       one stage after the clock pin, as the precharge gate does. They overlap by 80 to
       120 ps, which passes 1 to 4 fC a slice (case C4 below). No path to vss is on in the low
       phase, but its supply current stays at 1.7 to 2.3 mA to the end, because the floating
       bank drains and element sources are still recharging (case C2 below).
     - ramp (reset_current_ua, every corner), power at tt
   * - R2.2
     - Every edge kicks rail and set alike, while refp, refn and setref, decoupled by
       35.7 fF a gate, dip about a quarter as much. Through the element curvature the
       thresholds move by 4.7 to 9.3 mV at the range ends.
     - high
     - Neutralizers to ck on rail and set in every slice (18 fF of cap_cmim each), and
       smaller elements with a lower bank level, which halve the swing of the element
       sources. The remaining spread between corners, and the attempts that bound it, are in
       "Kick of the footer edge on the gate lines".
     - thresholds benches (line deviations, line_difference_mv, error_mv), every corner
   * - R2.3
     - The power budget did not close: clock gates of about 65 fF a slice and bank drains of
       about 0.53 pF with 1u/0.9u elements came to at least 3.85 mW.
     - high
     - Elements of 0.5u/2u, the replica bank at about 0.2 of the overdrive, a node list of
       the slice's energy beside the measured power ("Energy of a slice").
     - ramp power_mw at tt, doc/energy.rst
   * - R2.4
     - With wide elements the bank Vds at slow_cold falls to 0.06 to 0.08 V where the
       decision forms, which raises the referral of the latch and cascodes, and vb, holding
       30 cascodes, dips by about 0.16 V at each edge.
     - high
     - Part of this stands. A bypass grounds the latch NMOS sources once the decision has
       started, and vb is held by 10 pF of cap_cmim from a replica on setref, which the range
       pin does not move. The bank still collapses while the latch regenerates, so the
       cascodes and latch NMOS dominate the offset (see "Offset of comparator 1").
     - offset at every corner, make referral, toggle
   * - R2.5
     - Eight whole-quantizer threshold searches of 45 CPU minutes each do not fit 200 CPU
       minutes.
     - high
     - A 50 ps maximum time step and a search from below that reads only the ends of the
       interval found from above ("Threshold search was too slow for the CI budget"), and
       one transient a Monte Carlo sample in the offset bench.
     - the table "CI run time" in doc/

Review of the dynamic comparator as built
-----------------------------------------

After the dynamic comparator was built, one reviewer who saw only the specification and the
project's own cells, benches and documents worked four cases through it, by reading, by hand
and with whole-quantizer transients on the schematic of 2026-12-25 (cells as committed in
40e3303, no mismatch, one run at a time, time steps of at most 20 ps), whose decks were not
kept. The figures below are that reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Bank Vds at slow_cold while the decision forms: 2 mV at 0.3 ns after the edge, a peak
       of 69 mV at 0.5 ns, and 17 to 29 mV when the outputs part by 3 mV (57 mV at tt). The
       element sources float to 0.15 to 0.2 V in reset and the footer pulls them down only
       during the integration, and the replica, which has no footer, sets 71 mV at slow_cold.
       A 5 mV gate step on the cascode, latch NMOS, latch PMOS or bypass flips a ±12 mV
       decision; the linearized referral of the cascode is 45 to 60.
     - high
     - None within this topology: the cascode's referral goes as 2(Vov - Vds)/Vds. The
       offset row stands out of reach with three recorded attempts ("Offset of comparator
       1"). A form without cascodes and bypass, whose banks feed the latch sources, keeps
       about 0.3 V more of Vds and is the next circuit to try.
     - offset at every corner, make referral
   * - C2
     - After a decision at +200 mV, comparator 1 decides 1 at T - 12 mV (and at T - 6 mV)
       at tt, slow_cold and fast_hot. Rail - set is 3.3 to 4.3 mV off at release and the
       reset switch leaves under 0.2 mV between the bank drains, so about 8 mV stays
       unexplained; moving the input 1.9 ns instead of 1.5 ns before the edge mends T - 12 mV
       but not T - 6 mV, so the memory decays with the time since the input moved. The reset
       nodes are still moving at the rising edge (outl 55 to 170 mV/ns), and the ramp bench's
       supply current in the last 0.5 ns of the low phase is 1.7 to 2.3 mA: the bank drains
       and element sources are still being recharged through the cascodes when the next
       decision starts, from a level that the last decision set.
     - medium
     - Open. The likely seat is the unfinished recharge of the bank drains and element
       sources; holding them at a fixed level in reset, or a stronger recharge path, is the
       candidate fix. The decision bench reads its ±12 mV cycles
       after a settling cycle that follows the full-scale cycles.
     - decision (full-scale cycles, a settling cycle, then ±12 mV)
   * - C3
     - After -200 mV, T + 12 mV decides 0, because rail (200 ohm into 210 gates and 15
       neutralizers, 0.58 to 0.65 ns) keeps 16 to 23 mV of the step at release.
     - low
     - A real rail does not swing 350 mV in one cycle. The benches hold a settling cycle after
       a full-scale step, and the datasheet gives the rail time constant.
     - decision, slice_decision
   * - C4
     - The bypass and the precharge overlap by 80 ps at tt and slow_cold and 120 ps at
       fast_hot at the falling edge (1.1 to 3.6 fC a slice), and by 40 ps at the rising edge at
       fast_hot; the comment on the bypass said that it opened first.
     - low
     - The comment now gives the overlap. Under 0.03 mW and no wrong decision. Driving ckd's
       falling edge from clk, a stage before ck, would remove it.
     - ramp reset_current_ua, power
   * - C5
     - vb settles from power-up in 343 ns (ff, 1.32 V, 0 C) to 845 ns (slow_hot) to 2 mV, and
       drifts by about 8 mV over the first ten cycles after the operating point in the
       benches. benches/bias.sp runs 201 ns, too short to show it.
     - low
     - A mirror with five output legs settled vb in 99 to 171 ns, but it moved comparator 0
       out of its bracket at the slow corners and the range toggle to 7 cycles at fast_hot
       in the clean-clone CI run of commit 9b13c8b, so the replica keeps its single leg
       ("Start-up of the replica bias"). The bias bench runs 1.2 us and shows vb settled at
       every corner: 488.7 ns at tt, 571.2 ns at slow_cold, 846.2 ns at slow_hot and 531.2 ns
       at fast_hot (``make bias`` on commit 5140f9f, slice 01 extracted). The datasheet's operating
       conditions say how the quantizer starts.
       Nothing in the replica can fail to start, because its current comes from elements
       whose gates are on setref.
     - make bias (every corner), make crossings
   * - C6
     - Comparator 1 lies about +7 mV off at slow_cold and -9 mV at fast_hot.
     - medium
     - The kick of the footer edge, with the attempts in "Kick of the footer edge on the
       gate lines"; listed in signoff/pending.
     - thresholds_fine and thresholds_coarse, every corner

The reviewer found no fault in these: the reset switch opens before the footer conducts at tt
(130 against 190 ps) and slow_cold (153 against 273 ps) and in the same 20 ps step at fast_hot,
with at most 0.12 mV between the bank drains at release; the cascodes keep 0.30 to 0.32 V of
Vds at slow_cold; vb lies between 576 and 624 mV over both temperature ends and both process
extremes; vb dips by 33 to 60 mV a cycle under 15 slices and is back within 4 mV at the next
rising edge, a dip common to both sides.

Review of the model and the encoder
-----------------------------------

The model and the encoder were read against the specification and the architecture, and each
case below was worked through with the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A bubble at a range end: a lone 0 at therm[0] under a 1 at therm[1], or a lone 1 at
       therm[14] over a 0 at therm[13]. Padding the majority the wrong way at the bottom turns
       code 1 into code 0.
     - high
     - The majority is padded with 1 below therm[0] and 0 above therm[14]. The testbench
       forces single bubbles at bits 0, 1, 13 and 14 and runs codes 0, 1, 14 and 15.
     - encoder (failures), and the planted fault that pads the bottom with 0, caught in the
       clean-clone CI run of commit 68e6ba9 (250 failures
       in a run on a patched copy)
   * - L2
     - Reset released against the first clock edges leaves an output register unknown.
     - high
     - Asynchronous active-low reset on every register, which sets code 0 and out_of_range.
       The reset test releases rst_n at 0.5, 1.25, 1.251, 2.5, 3.75 and 3.76 ns against
       edges at 1.25 and 3.75 ns and reads every output bit each 10 ps to 25 ns.
     - encoder (unknown_outputs)
   * - L3
     - The fastest decision (large overdrive at fast_hot) changes therm soon after the edge
       that samples it, a hold race at the encoder's input register.
     - medium
     - The SDC gives therm an input delay of 0.1 to 1.6 ns after the clock pin, from the
       100 ps that the output latch must hold and the decision time measured at the slow
       corners with its margin (finding R3.7), and the flow repairs hold at the fast corner.
     - flow (hold_slack_fast_ns)
   * - M1
     - The model's decision time near the metastability window: at the slow corners the
       clock-to-q time of the slice (1.39 ns at slow_cold) is longer than the clock's high
       phase, so a rule that drops a decision past the falling edge would never decide
       there.
     - high
     - decision_ns holds the output latch too, so a decision is dropped, and the bit keeps
       its value, only when it would land after the next rising edge. The decision law is
       fitted at 48 and 24 mV and carried to 12 mV, because the slice misses 12 mV after
       full-scale cycles at slow_hot (case C2).
     - pytest of the model (a decision past the high phase lands, one past the next edge
       does not, a slow regeneration at 0.1 mV keeps the bit)
   * - M2
     - The other slices' kick moves the whole-quantizer thresholds at the range ends by up
       to 32 mV from the slice-alone ones, which a term counted from the reference wiring
       does not capture.
     - high
     - Each slice is run a second time among the other fourteen lumped into two slices,
       whose footer edges kick the lines as in the whole quantizer, and the shift of its
       trip level is the model's kick term. Open: the model lies within 2.19 and 2.11 mV of
       the transistors at tt and 4.8 and 5.2 mV at slow_hot against 2 mV, after three
       recorded attempts in "Model thresholds at the range ends"; the rows stay unmet.
     - thresholds_fine and thresholds_coarse (model_error_mv)

Third review: offset, memory and kick
-------------------------------------

The landed dynamic comparator with its bypass, with slice 01 drawn, was read once more, with a
whole-quantizer run at tt, and its offset was measured again with the project's own offset
bench on copies of the core. The eight findings led to the core without bypass. Figures in the
fix column name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.1
     - The offset was set in the stack above the banks. The bank Vds while the outputs
       parted was 17 to 91 mV, so the cascode (referral above 20), the bypass (16.8) and the
       latch NMOS (10.8) set a sigma of 79.6 mV at tt and 106 mV at fast_hot (extracted).
     - high
     - The bypass is gone, and the replica of the bias block sets vb for the bank drains.
       Seven attempts on the bank Vds are recorded in "Offset of comparator 1"; the kept one,
       A7, has two saturated and four triode elements in the replica, set for the power of
       the settled quantizer, and reads 17.3 and 17.6 mV at tt and slow_cold on the
       schematic. The referral steps of the kept core read 10.1 for the cascode and
       2.8 for the latch NMOS at tt, and 0.07 to 0.09 for one element, so the banks take a
       large part in the decision.
     - offset at every corner, make referral, ramp (bank_vds_mv)
   * - R3.2
     - Memory after a full-scale input: -11.5 mV after +200 mV and +62 mV after -200 mV at
       tt, and the decision bench never judged the cycle after the full-scale cycles.
     - high
     - Without the bypass nothing grounds the latch sources while the outputs are still
       near each other. The decision and slice_decision benches judge every cycle after the
       full-scale cycles and print memory_mv and the reset residue of comparator 1.
     - decision, slice_decision (memory_mv, reset_residue_mv)
   * - R3.3
     - At fast_hot comparator 1 read 1 at 114 mV from the operating point for as long as
       the level was held, because the bypass grounded the latch sources while the outputs
       differed by under 1 mV.
     - high
     - The bypass is gone, and every whole-quantizer and slice bench starts from a settled
       state. The datasheet's operating conditions say how the quantizer starts.
     - decision, offset and slice_decision at fast_hot; make start-up
   * - R3.4
     - The offset row was called out of reach after attempts that did not act on the bank
       Vds, on the schematic, with a best figure that was not the row's worst corner.
     - high
     - Seven recorded attempts on the bank Vds, each with the offset sweep at tt and
       slow_cold, its power and its decision time ("Offset of comparator 1", Attempts). The
       row stays pending with the extracted slice's figure at its worst corner.
     - offset on the extracted slice at every corner; signoff/pending
   * - R3.5
     - The extracted slice read 79.6 mV against 53.2 mV for the schematic, and the core
       pairs were drawn mirrored side by side, the bypass fingers in opposite directions.
     - medium
     - Slice 01 is drawn again for the kept core: interdigitated pairs with equal
       source-drain directions, mirrored halves with left and right swapped, dummies at the
       ends of the pair rows. DRC and LVS are clean and the layout fault is still caught.
     - LVS, rules, offset on the extracted slice ("Extracted and schematic")
   * - R3.6
     - The 18 fF neutralizers kicked rail and set as hard as the elements did, and the input
       and reference lines differed by 26 to 55 mV during integration.
     - high
     - The kick was measured per line with and without the neutralizers (-78 fC at tt and
       -27 fC at slow_cold on rail without them, +69 and +105 fC with them), and the
       neutralizers are now 7.6 fF, which splits the error between the corners and takes
       0.37 pF off ck. The element sources still swing 0.24 to 0.36 V at the edge, which is
       the source that remains (signoff/pending).
     - thresholds_fine and thresholds_coarse (line_difference_mv at every corner)
   * - R3.7
     - The encoder's SDC gave therm 1.0 ns of input delay against a decision time of 1.37 to
       1.43 ns at the slow corners.
     - medium
     - The input delay is 1.6 ns, the slow-corner decision time at 12 mV with about 0.2 ns
       for smaller overdrives. The flow rerun gave 0.305 ns of setup slack at the slow corner
       (``make flow``, 2026-12-26).
     - flow (setup_slack_slow_ns)
   * - R3.8
     - The ramp counted distinct codes without checking their order or single-cycle
       sparkles.
     - low
     - The ramp prints nonmonotonic_steps and sparkles as figures.
     - ramp at every corner

Review of the kept core
~~~~~~~~~~~~~~~~~~~~~~~

Before the landing one reviewer of the project's own read the core of attempt A5 (commit
5be4285) and its benches, with whole-quantizer and slice-alone runs on the schematic at tt,
slow_cold and fast_hot, and found the following. The reviewer's runs lie outside the
repository, and their figures are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - At slow_cold nl and nr reach only 0.46 to 0.49 V by the end of the low phase, where
       the PMOS equalizer below the latch hardly conducts, and in a bench with the other
       slices lumped the two sides differ by up to ±5 mV (nl, nr) and ±8 mV (outputs) with
       the sign of the last decision, about -6 mV of threshold after -200 mV.
     - high
     - An NMOS on ckb beside the PMOS equalizer was tried in the decision bench's deck at
       slow_cold and left 0.6 to 1.6 mV between the sides against 0.01 to 0.24 mV without it
       (schematic, 2026-12-26), so it was not kept. Open, listed in signoff/pending.
     - decision and slice_decision (memory_mv, reset_residue_mv)
   * - V2
     - vb falls 65 to 70 mV through the high phase before the outputs part, and the clocked
       vb settles 55 to 62 mV above the operating point, so the edge charge of the cascode
       gates sets vb rather than the replica. The bank Vds near the threshold is 55 mV at
       slow_cold and 136 mV at tt.
     - high
     - The replica is set for the settled level that the power row allows (attempt A7). A
       driver of low impedance for vb is not built; open, listed in signoff/pending.
     - make energy (vb settled), ramp (bank_vds_mv)
   * - V3
     - The offset and slice_decision benches load vb with static gates of the other slices,
       so they run near the operating point's vb, without the dip and the settled shift of
       the quantizer.
     - medium
     - Open, listed in signoff/pending. The attempts table of "Offset of comparator 1" says
       which vb its figures were taken at.
     - offset, slice_decision
   * - V4
     - Every bench started from the operating point, so the power row passed at 3.48 mW on an
       unsettled vb against 3.82 mW settled.
     - high
     - Every bench now starts vb from a settled level, and the power of each attempt from A4
       on is given settled.
     - ramp (power), make energy
   * - V5
     - The decision bench skipped the full-scale and settling cycles and a first step without
       a transition, and neither bench printed the memory or the reset residue.
     - high
     - Both benches judge every cycle after the lead and print memory_mv and
       reset_residue_mv.
     - decision, slice_decision
   * - V6
     - The decision time is 1.0077 ns at fast_hot at 12 mV on the schematic.
     - high
     - Listed in signoff/pending with the CI figure; attempts in "Slow regeneration at
       slow_cold".
     - decision at fast_hot
   * - V7
     - At slow_cold a decision can still be forming when ck falls, and the keeper of the
       output latch (0.15u/0.5u) has too little loop gain to take q to a rail, so q can reach
       the encoder between levels (22 of 30 extracted offset samples).
     - medium
     - The output latch's input inverters are now twice as wide (attempt D5 in "Slow
       regeneration at slow_cold"). A keeper of 0.3u/0.13u was tried on the extracted slice
       on 2026-12-26 and read 1.072 ns at tt against 1.060 ns, while slice_decision at
       slow_cold still stopped on q at 0.60 V, so it was not kept. Open, listed in
       signoff/pending: an output latch that regenerates on its own, or a longer evaluation
       phase from the clock buffer.
     - offset and slice_decision at slow_cold on the extracted slice
   * - V8
     - The replica cascode is one 4.29u finger against the slice cascode's 10 um fingers,
       which carry 12 to 33 % more current per um at the same bias.
     - low
     - The comment gives the width's reason; the finger-width ratio is not corrected, because
       the settled vb is set by the edge charge more than by the replica (V2). Open, listed.
     - make energy (vb), ramp (bank_vds_mv)
   * - V9
     - The ramp's bank_vds_mv averages every decision (177 mV at tt) while the bank Vds near
       the threshold is 136 mV.
     - medium
     - The design review and the attempts table call it the average. Open, listed.
     - ramp
   * - V10
     - The pending list and several documents gave figures of the core with the bypass.
     - medium
     - Rewritten from the runs of this landing, each named.
     - signoff/pending at each landing
   * - V11
     - The offset bench does not judge the value of each trial's lead-in cycle.
     - low
     - None: a one-cycle lead-in is not settled and decides the rail's direction of travel as
       much as its level ("Offset bench"), so its value is printed and not judged.
     - offset
