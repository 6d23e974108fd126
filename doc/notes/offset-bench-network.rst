Offset bench kept an old set-point reference network
====================================================

The offset bench copies the input and reference networks of the top level around slice 01.
When the set-point reference line of the top level grew to 110 ohm and 11 pF (see "Kickback
from the other comparators overrode a slow decision"), the bench kept the earlier 500 ohm and
2 pF, so its samples ran with a slower, more kicked setref than the quantizer has. It was
seen while reading the bench before the offset runs of 2026-12-24, and no figure of that
network was kept or reported.

The bench now uses the top level's network (rppd 4 um by 1.43 um and cap_cmim 85.6 um square),
and the offset figures of "Offset of comparator 1" were taken with it.

Neutralizers of the other slices
--------------------------------

The slice-alone bench loads every line with the gates of the other 14 slices, counted from
their netlists, and it copied their neutralizers as they are, from rail and set to ck. In the
whole quantizer each neutralizer answers the kick of its own slice, but in the bench only one
slice kicks, so the copies put back about fifteen times its charge. Rail and set then sat
about 62 mV above their levels during integration at tt and slow_cold, and comparator 1's
systematic threshold read +180 mV at tt against +161 mV with only its own neutralizers
(slice-alone development runs of 2026-12-25 on the schematic, recorded in "Element sources
held low in reset"). The offset, decision and noise figures taken with that bench before
this change carry the same bias.

The bench now keeps the other slices' neutralizers as load on their lines but ties their
clock ends to vss, so the slice under test sees its own kick against its own neutralizer, in
the ratio of the whole quantizer.
