Threshold search read line settling as hysteresis
=================================================

The first whole-quantizer search held each level for one cycle, changing it 1.0 ns after an
edge. At tt it reported thresholds 5 to 7.5 mV apart from above and from below, and errors of
6.25 mV (fine) and 8.75 mV (coarse). The waves showed rail - set still 2.5 to 3.5 mV short of
each new level at release, with the sign of the last step: the rail network settles with
about 0.65 ns, and a 24 mV step keeps a tenth of itself after 1.5 ns.

Each level is now held for a settling cycle and read in the next, which doubles the cycles
of the search. What remains between the two directions is the comparator's own memory.
