Threshold search read line settling as hysteresis
=================================================

The first whole-quantizer search held each level for one cycle, changing it 1.0 ns after an
edge. At tt it reported thresholds 5 to 7.5 mV apart from above and from below, and errors of
6.25 mV (fine) and 8.75 mV (coarse). The waves showed rail - set still 2.5 to 3.5 mV short of
each new level at release, with the sign of the last step: the rail network settles with
about 0.65 ns, and a 24 mV step keeps a tenth of itself after 1.5 ns.

Each level is now held for a settling cycle and read in the next, which doubles the cycles
of the search. In the clean-clone CI run of 2026-12-25 (schematic) the two directions read
at most 2.5 mV apart at tt and fast_hot, and the rail is within 1.2 mV of its level at
release at tt. The errors stayed at 6.25 mV (fine) and 8.75 mV (coarse), so the settling was
not their cause. They come from the end comparators and remain open in signoff/pending.

The figures of the first search come from threshold-bench development runs of 2026-12-24 on the schematic, whose folders were not kept.
