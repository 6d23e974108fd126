Kickback from the other comparators overrode a slow decision
============================================================

On the whole quantizer at tt the end thresholds lay 25 to 37 mV outside their ideal values,
although the same slice alone was within 10 mV. During the regeneration of the comparator
nearest the input, the comparators that had already decided kicked rail against set by about
60 mV. Through the drain capacitance of its 14 input elements that move injected about 25 uA
into one bank, while 22 mV of input gives only about 1.2 uA of imbalance (58 uS of bank gm).

Each bank now carries seven gate capacitors on the opposite input (neutralizers, the same
device as an element with drain and source tied to the bank), so that a move of rail against
set injects the same charge into both banks. The end thresholds moved to within about 5 mV
of ideal in the same run, and the ramp at tt then showed all 16 codes.

The reference line of the set-point was built with 2 pF like refp and refn, although it
carries 308 gates against 56, and it still held 13 mV of kick at release. It now has
11 pF and 110 ohm, the same capacitance and time constant per gate as the other reference
lines, and the transmission gates grew so that refp and refn see about the same resistance.

The figures above come from ramp and threshold-bench development runs of 2026-12-24 on the schematic, whose folders were not kept.
