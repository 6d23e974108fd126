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
