Kick of the footer edge on the gate lines
=========================================

In reset the element sources float up to the bank drains, about 0.2 V at slow_cold and
0.35 V at fast_hot, and at the rising edge the footer pulls them to ground while the bank
drains follow. Through the gate capacitance of 840 elements this pulls every gate line down
and pushes it up again at the falling edge. Rail and set carry no decoupling, so on the
first cut they swung by -85 to +150 mV about their levels at tt, while refp, refn and
setref, which carry 35.7 fF of MIM a gate, swung by about a quarter of that. The input
elements then sat below the reference elements while the decision formed, and every
threshold moved towards zero.

Each slice therefore carries a neutralizer on rail and one on set, a capacitor to ck, which
puts back most of the charge at each edge. A linear capacitor gives a charge in proportion to
vdd, while the kick follows the level that the element sources float to, so one size cannot
hold all corners. A MOS capacitor, whose channel charge follows the overdrive, tracked the
corners better but moved the positive and negative ends unequally, because its charge on rail
follows the rail level too. The chosen neutralizer is a 3.5 by 3.5 um cap_cmim (18 fF).

Attempts
--------

Each attempt was screened on the whole quantizer in the fine range by reading every
comparator at its ideal threshold T ± 6 mV and T ± 3 mV, each level held a settling cycle.
A comparator is marked "inward" or "outward" where it failed the ±6 mV reading, and the
count of comparators within 6 mV is given. These were development runs of 2026-12-25 on the
schematic, whose folders were not kept; the figures of the design as it stands come from
the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - slow_cold
     - fast_hot
     - power at tt (mW)
   * - no neutralizer, 0.6u/2u elements
     - 3 of 15 (0 to 5 and 9 to 14 inward)
     - not run
     - not run
     - 3.19 (ramp)
   * - cap_cmim 3.5 um (18 fF), 0.6u/2u
     - 10 of 15 (0 and 11 to 14 inward)
     - not run
     - not run
     - 3.57 (ramp)
   * - cap_cmim 4.5 um (30 fF), 0.6u/2u
     - 13 of 15 (0 and 1 outward)
     - 5 of 15 (0 to 4 and 9 to 14 outward)
     - 15 of 15, all within 3 mV
     - 3.80
   * - MOS capacitor 1.5u/3.4u, 0.5u/2u
     - 1 of 15 (all others outward)
     - 1 of 15
     - 1 of 15
     - 3.83
   * - cap_cmim 3.5 um, 0.5u/2u, replica bank at 0.2 of the overdrive
     - 14 of 15 (14 inward)
     - 13 of 15 (0 and 1 outward)
     - 8 of 15 (0 to 2 and 11 to 14 inward)
     - 2.93
   * - cap_cmim 2.5 um and a MOS capacitor of one element, 0.5u/2u
     - ends outward (0, 1, 13, 14 read)
     - ends outward
     - ends outward
     - 2.88
   * - MOS capacitor of one element, 0.5u/2u
     - 0 and 1 outward, 13 and 14 within 3 mV
     - 0 and 1 outward, 13 and 14 within 6 mV
     - all four ends outward
     - 2.68

The fifth attempt is the design as it stands. What remains is the spread between the corners,
which a neutralizer whose charge follows the floating level of the element sources (for
example one driven by a clock whose high level comes from a replica of that level) could
close.
