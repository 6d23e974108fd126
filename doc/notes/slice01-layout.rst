Drawn slice 01
==============

layout/slice01.py draws aladroop_slice_01 with gdstk from the instance lines of the slice,
aladroop_core and aladroop_srlatch, so every width, length, finger count and net comes from
the schematic. It writes build/gds/aladroop_slice_01.gds, which is never committed.
layout/picture.py renders doc/slice01_layout.png from that file with the kit's layer colours
(``make picture``).

.. image:: ../slice01_layout.png

Second drawing
--------------

The slice was drawn again for the core without bypass (design review findings R3.5 and V7).
The floorplan below is that of the first drawing, with these changes. The bypass row is gone,
and the footer sits in the cascode row with one finger on each side of the reset switch. The
output latch's input inverters (xmsn, xmrn, xmsp, xmrp) moved from the latch rows into the
output latch rows, whose pmos row is drawn upside down so that the tracks of both rows lie
between them. Single-finger pairs are drawn in one direction and every fingered device has as
many fingers one way as the other, the pairs are interdigitated (not common-centroid), and
dummies sit at both ends of the precharge, latch and cascode rows. Each bank drain track spans
only its own contacts, the bank spines are 4 um apart and 4 um from the tail spine, each tail
track sits 2 um from the first gate line, and straps are 0.16 um wide up to their via. The
extracted wiring per net fell from 42 to 34 fF on each bank drain (14.4 to 6.2 fF between
them), from 20 to 17 fF on each output and from 19 to 12 fF on nl and nr, as listed in
"Extracted and schematic" of "Offset of comparator 1".

In the clean-clone CI run of commit 68786ec the second drawing gave DRC 0, LVS match, the planted
fault (an element gate on refn) caught by LVS, LU.b 9.05 um, no wide-metal space violation and
39.58 by 120.65 um (4775 um2 by signoff's area figure). The results below are those of the first
drawing.

Floorplan
---------

The triode matrix sits on top and the core block below it, centred on the matrix axis, with
the neutralizer capacitors to the left of the core. Every device sits in a horizontal row. A
row holds a substrate or well tie along its length, the source and drain tracks on Metal2
below the diffusion, the diffusion islands with vertical gates, and the gate tracks on Metal2
above. Contacts reach their tracks on Metal1 stubs, and contacts on the row's supply go
straight to its tie, so supplies take no track. A track spans only its own contacts and, where
the net leaves the row, its Metal3 spine. Spines are placed next to the contacts they serve,
and the ports are labelled on them.

The core rows, from the bottom, are listed below. Each row is mirrored about the axis: the
left device of a pair is drawn as it is, the right one mirrored, and devices between outl and
outr (or nl and nr, bankl and bankr) sit on the axis with their left net on the left. The
pmos rows share one NWell between the nmos rows.

.. list-table::
   :header-rows: 1

   * - row
     - tie
     - pairs, outside in
     - on the axis
   * - output latch n
     - vss
     -
     - xmbn, xmdn, xmkn, xmhn
   * - output latch p
     - vdd
     -
     - xmbp, xmdp, xmkp, xmhp
   * - precharge
     - vdd
     - xmpl, xmpr
     - xmeo
   * - latch p
     - vdd
     - xmsp and xmrp, xm5l and xm5r
     - xmeq
   * - latch n
     - vss
     - xmsn and xmrn, xm4l and xm4r
     -
   * - bypass and footer
     - vss
     - xmnrail and xmnset (when the schematic has them), xm8l and xm8r
     - xm7
   * - cascodes
     - vss
     - xm3l, xm3r
     - xm6

The fast nets (outl, outr, nl, nr, both banks, tail) keep 0.8 um of space to the next track
on either side and 0.8 um between spines. On the drain side of a core row the two members of
a pair share one track height, because each stays on its own half. On the gate side they
cross the axis, so they take two heights, and their order alternates between the latch rows.
The gate stubs of both members run up to the outer of the two heights, so that they have the
same length and cross the same tracks. Where a row has one such pair and other gate nets (ck
of xmeq in the pmos latch row), each other net gets a track below the pair and another above
it, joined by the stub, so that each member has one clock track beside it. tail runs on the
axis. ck has two spines, mirrored about the axis, so that it meets both halves of the core
alike.

Triode matrix
-------------

The 56 elements fill a 7 by 9 matrix, one element an island, all in the same orientation,
with a dummy at each row end. Every group (left input, left setref, left refn, right input,
right refp, right setref) has its centroid exactly at the centre cell. The centre holds the
single refn element, so the other odd groups cannot be built from mirror pairs alone. Each
odd group takes a triple of cells that sums to the centre and another takes its mirror
image; the rest are mirror pairs, swapped while that reduces neighbours from the same bank
along a row. The 63 cells hold 7 filler dummies, which the centroid arithmetic forces (an odd
number of cells, one of them not at a row end). Dummies and fillers have gate, source and
drain on vss through Metal1 to the row's tie, so that LVS drops them.

The element sources go up to a tail track next to the gate contacts, so that no source stub
runs beside a drain stub of the neighbouring island. The bank tracks lie below the
diffusion. Each row is split at the axis into halves, and a half holds bankl and bankr on two
heights, in the opposite order to the other half and to the row below. A bank thus has one
spine for its own half of every row and another for the far half, mirrored about the axis, and
the two are joined on Metal4 above the core. The input lines of a row lie farthest from the
tail track, in turns from row to row, and every gate track crosses the whole row, so that the
spines over the matrix meet all of them alike.

Capacitors
----------

Each cap_cmim is drawn on MIM over its Metal5 bottom plate. The top plate leaves on TopMetal1
to a Metal5 island beside the plate, and both plates reach their spines on Metal4.

Rules
-----

layout/rules.py measures LU.b and the wide-metal spaces on the GDS. An N+ area is Activ
outside pSD and NWell, and a tie is contacted Activ under pSD outside NWell. The farthest
point is taken over the polygon vertices and a 0.05 um grid, so it reads low by at most
0.04 um. The spacing count takes pairs of facing edges closer than the rule over a common run
longer than the rule's, where one edge bounds a part wider than the rule's width and nothing
lies between them.

Results
-------

All figures come from the GDS drawn from the cells in the working tree at the end of this
work, checked and extracted by ``signoff run signoff/aladroop_slice_01.toml``. Wiring
capacitance is the sum of the extracted capacitors on a net (coupling to every other net and
to the substrate), read from build/signoff/aladroop_slice_01/netlists/aladroop_slice_01.spice.

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring
     - limit
   * - outl, outr
     - 9.61, 9.76 fF
     - 15 fF
   * - nl, nr
     - 7.89, 7.90 fF
     - 10 fF
   * - bankl, bankr
     - 34.35, 33.98 fF
     - 40 fF
   * - tail
     - 32.62 fF
     - 40 fF

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck
     - 0 errors
   * - LVS
     - match
   * - planted fault (an element gate on refn)
     - caught by LVS
   * - lu_b_farthest_um
     - 4.82
   * - wide_metal_violations
     - 0
   * - area
     - 3617 um2 (36.3 by 99.7 um)

Decision time
-------------

The bench slice_decision (aladroop/slice_decision.py) first finds the threshold of comparator
1 at the corner with the slice-alone bisection, then runs one transient with two lead cycles
12 mV below it, a full-scale cycle above and below (the ends of the fine range, moved out to
48 mV past the threshold where it lies near or beyond them), a settling cycle 12 mV below, and
four cycles 12 mV above and below it in turn. It gives the slower of the rising and falling
delays from clk to q, both at vdd/2, and fails when q does not follow a cycle. The settling
cycle was added after the first runs, in which q stayed low in the first cycle above the
threshold at every corner: a step from the full-scale level leaves more than 12 mV on rail
after one cycle.

The clean-clone CI run of commit 72f6022 (extracted slice) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - threshold
     - outcome
   * - tt
     - +319.6 mV
     - 0.946 ns (rising q)
   * - slow_cold
     - +276.0 mV
     - q stays low in the first cycle 12 mV above, after the settling cycle
   * - slow_hot
     - +287.6 mV
     - q stays low in the first cycle 12 mV above, after the settling cycle
   * - fast_hot
     - above +344 mV
     - outside the bisection's bracket

The schematic of the same cells (``signoff sim signoff/aladroop_slice_01.toml slice_decision
--schematic``, before the settling cycle) gave thresholds of +179.9, +169.4, +163.3 and
+188.5 mV at tt, slow_cold, slow_hot and fast_hot. The extracted threshold at tt lies 140 mV
above the schematic's. The cause was an unequal coupling from ck to the two latch outputs, and
the layout now gives the schematic's threshold within 1 mV (see "Clock coupling of the latch
outputs").

Clock coupling of the latch outputs
-----------------------------------

In the layout of commit 72f6022, ck coupled 0.641 fF to outl and 0.396 fF to outr. The ck
track of xmeq's gate lay 1 um above the outl gate track of the pmos latch row and 2 um from the
outr track, and the outl gate stubs ran 1 um further up towards it than the outr stubs. The
clock edges thus kick outl harder than outr, and the comparator reads the difference as an
input of about 140 mV. The threshold does not follow a symmetric load on the outputs.

The cause was found with the slice-alone bisection of aladroop/slice.py at tt (the offset
bench's ±200 mV bracket about +144 mV and ten rounds, cells of commit 97a76f9). The extracted
netlist of the old layout was edited one group of capacitors at a time, and capacitors were
added to the schematic of slice 01, which carries no wire estimates.

.. list-table::
   :header-rows: 1

   * - netlist
     - threshold at tt
   * - schematic
     - +179.9 mV
   * - schematic, 2, 5 or 9 fF from each output to vss
     - +179.7, +179.5, +179.4 mV
   * - schematic, 0.52 or 0.80 fF from ck to each output
     - +179.7 mV
   * - schematic, 2.45 fF from outl to outr
     - +179.5 mV
   * - schematic, 0.641 fF from ck to outl and 0.396 fF to outr
     - +322.9 mV
   * - extracted, as drawn
     - +319.6 mV
   * - extracted, no wiring capacitance
     - +180.7 mV
   * - extracted, without the capacitors on outl and outr
     - +196.5 mV
   * - extracted, with only the capacitors on outl and outr
     - +287.2 mV
   * - extracted, without ck to outl and outr
     - +165.3 mV
   * - extracted, ck to outl and outr both 0.519 fF
     - +166.7 mV
   * - extracted, without any capacitor on ck
     - +167.8 mV
   * - extracted, without outl to outr
     - +324.7 mV
   * - extracted, without the outputs to nl and nr
     - +315.3 mV
   * - extracted, without the outputs to vdd and vss
     - +384.0 mV (bracket moved to +300 mV)
   * - extracted, without the outputs to the output latch's nets
     - +317.6 mV
   * - extracted, without any capacitor on nl and nr
     - +311.4 mV
   * - extracted, without any capacitor on the banks and tail
     - +296.7 mV
   * - extracted, without any capacitor on ckb and ckd
     - +301.2 mV
   * - extracted, without the capacitors among the input and reference lines, vb and the
       supplies
     - +319.4 mV
   * - extracted, without the output latch's inner nets, except to the outputs
     - +317.6 mV

The threshold moves by about 0.55 mV for each aF of difference between the two ck couplings,
and removing the outputs' other capacitance makes the same difference count for more. The
layout was then changed one step at a time, each step extracted with ``signoff extract`` and
bisected as above.

.. list-table::
   :header-rows: 1

   * - layout
     - ck to outl, outr
     - threshold at tt
   * - ck track above the outl and outr gate tracks (commit 72f6022)
     - 0.641, 0.396 fF
     - +319.6 mV
   * - ck track between the outl and outr gate tracks
     - 0.663, 0.605 fF
     - +247.3 mV
   * - one ck track below the pair and one above it
     - 0.790, 0.751 fF
     - +195.8 mV
   * - the same netlist with both couplings set to 0.770 fF
     - 0.770, 0.770 fF
     - +174.1 mV
   * - the same netlist with the two couplings swapped
     - 0.751, 0.790 fF
     - +153.2 mV
   * - two ck tracks, and the stubs of both members up to the outer track (as drawn now)
     - 0.780, 0.790 fF
     - +180.5 mV

With the final layout, ``signoff run signoff/aladroop_slice_01.toml`` gave DRC 0, LVS match,
the planted element fault caught by LVS, and the thresholds and decision below. Its cells held
the bias block and the reference selector as changed after commit 97a76f9. The slice-alone
bisection on the cells of commit 97a76f9 gave the same extracted thresholds at tt, slow_cold
and slow_hot within 0.01 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted threshold (signoff run)
     - schematic threshold (commit 97a76f9)
     - slice_decision
   * - tt
     - +180.5 mV
     - +179.9 mV
     - 0.880 ns (rising q)
   * - slow_cold
     - +164.7 mV
     - +169.4 mV
     - q stays low in the first cycle 12 mV above, after the settling cycle
   * - slow_hot
     - +156.9 mV
     - +163.3 mV
     - q stays low in the first cycle 12 mV above, after the settling cycle
   * - fast_hot
     - +93.2 mV
     - +188.5 mV, from +87.6 mV (above) and +289.5 mV (below)
     - q stays low in the full-scale cycle above

At fast_hot the two directions of the schematic's bisection on the cells of commit 97a76f9
differ by 202 mV. The extracted bisection on those cells stopped with 'timestep too small' at
vrail with a 50 ps step limit, and gave +192.2 mV from both directions with 20 ps. With the
run's cells the schematic gives +93.0 mV there (+87.6 mV from above and +98.5 mV from below),
against +93.2 mV extracted.

Slice 01 is now simulated from its extracted layout in the models configuration. With the
same cells as the signoff run above (the five-leg replica bias, see "Start-up of the replica
bias"), ``signoff sim signoff/aladroop.toml ramp --corner tt`` gave 16 codes, none missing,
and 3.13 mW.

In the clean-clone CI run
-------------------------

The clean-clone CI run of commit 5140f9f has the one-leg replica bias, and the slice-alone
bench keeps the other slices' neutralizers as load with their clock ends on vss (see "Offset
bench kept an old set-point reference network"), which moves comparator 1's slice-alone
threshold down by about 19 mV at tt. Its slice_decision rows, on the extracted slice:

.. list-table::
   :header-rows: 1

   * - corner
     - threshold
     - outcome
   * - tt
     - +161.0 mV
     - 0.804 ns
   * - slow_cold
     - +150.1 mV
     - 1.389 ns
   * - slow_hot
     - +146.0 mV (hysteresis 4.3 mV)
     - q stays low in the first cycle 12 mV above, after the settling cycle
   * - fast_hot
     - +125.1 mV
     - q stays low in the full-scale cycle above

The same run gave 16 codes at every corner and 2.91 mW at tt for the whole quantizer with the
extracted slice.
