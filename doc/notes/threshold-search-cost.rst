Threshold search was too slow for the CI budget
===============================================

On the dynamic comparator the first-cut quantizer netlist has about 1200 MOS devices. One
transient of the earlier whole-quantizer search (one schedule, 66 cycles, 10 ps maximum time
step) ran 324 s at tt on one core and took 17,807 time points, 270 a cycle, so the maximum
step set almost every point. The search ran five such transients (two for the bracket ends,
three bisection rounds), 27 CPU minutes a range and corner, and eight searches would have
taken about 216 of the 200 CPU minutes that a whole CI run may use.

The search now differs in three ways.

* The maximum time step is 50 ps. The one-transient comparison took 110.5 s and 5043 points
  and gave the same 66 codes. At 100 ps the run stopped at 4.2 ns with 'timestep too small',
  and with method=gear at 89 ns, both times at the bench node vrail.
* A level held over several cycles adds no corners to the rail source, because every PWL
  corner is a breakpoint after which ngspice restarts with short steps (4.4 % fewer points).
* Only the bisection from above runs over the whole bracket. Both bracket ends are read
  from above first, three rounds follow, and the search from below then reads only the two
  ends of the interval found from above. When both ends decide as expected from below, the
  threshold from below lies in that interval, which keeps the resolution of 1.25 mV. A
  comparator that reads alike at both ends is read once more, one interval further in the
  direction that its decisions point, and where that fails too it is searched again from
  below over its whole bracket, with its ends checked first. Without a miss the search runs
  220 cycles in five transients instead of 330.

Every level is still held for a settling cycle and read in the next, and every pass is
monotonic, so each probe is approached from its own side.

The threshold benches also print the mean deviation of rail, set, setref, refp and refn
from their settled levels (the levels of their own sources) during integration, and
line_difference_mv, the largest difference between an input line (rail, set) and a
reference line (setref, refp, refn). The integration window is fixed at 0.4 ns from the
moment the internal ck rises through vdd/2, because the moment at which a comparator's
outputs part depends on which comparator is being probed. The mean is taken over every read
cycle of the search except the first.

Run time
--------

.. list-table::
   :header-rows: 1

   * - search, tt, fine range
     - transients
     - time points
     - CPU minutes
   * - earlier, 10 ps steps
     - 5
     - 88,000 (five of 17,600)
     - 27.0 on a quiet machine, 41.5 with seven other runs beside it
   * - present, 50 ps steps
     - 9, with one comparator searched again over its whole bracket
     - 17,624
     - 10.3 with seven other runs beside it

The earlier figures come from one of its transients, timed twice and multiplied by five. The
present search therefore takes about a fifth of the time points and a quarter of the CPU
time under the same load. Since those runs a comparator whose interval missed from below is
first read one interval further, which costs one short transient instead of four. On the
netlist of the next revision the fine-range bench took 9.7 minutes at tt with six transients
and 15,660 time points.

Thresholds against the earlier search
-------------------------------------

Both searches were run with five rounds (0.31 mV) on the same schematic netlist at tt, fine
range, the earlier one with 10 ps steps and the present one with 50 ps steps. No threshold
moved by more than 0.63 mV, which is also the largest difference between the two
directions of the earlier search.

.. list-table::
   :header-rows: 1

   * - comparator
     - ideal (mV)
     - earlier, above / below (mV)
     - present, above / below (mV)
   * - 0
     - +168
     - +161.44 / +161.44
     - +162.06 / +161.44
   * - 1
     - +144
     - +138.69 / +138.69
     - +139.31 / +138.69
   * - 3
     - +96
     - +92.56 / +92.56
     - +92.56 / +93.19
   * - 4
     - +72
     - +69.81 / +69.19
     - +69.81 / +69.81
   * - 7
     - 0
     - +0.94 / +0.31
     - +0.94 / +0.94
   * - 10 to 14
     - -72 to -168
     - from above 0.63 mV higher than from below
     - equal from both sides, each as the earlier search read from below

The other comparators read the same in both searches. The present search at the bench's
three rounds read every threshold within 1.56 mV of the five-round figures, as its
resolution of 1.25 mV allows. The comparison ran at tt alone, and the larger step has not
been tried at the slow and fast corners yet.

The figures come from threshold-bench development runs of 2026-12-25 on one saved copy of
the schematic netlist, whose folders under build/ are not kept.

Five rounds
-----------

The bench now runs five rounds (0.31 mV), because with three the transistor side alone could
hold up to 1.25 mV of the model rows' 2 mV (attempt 3 in "Model thresholds at the range
ends"). In the development run ``signoff sim signoff/aladroop.toml thresholds_fine --corner
tt`` of 2026-12-25 (slice 01 extracted) the search took ten transients and 9.5 CPU minutes
against six and 6.6 at three rounds, because more comparators read alike at both ends of
their finer interval from below and are read one interval further or searched again. At
that resolution the fine-range threshold error at tt was 5.31 mV against 6.25 mV read at
three rounds.
