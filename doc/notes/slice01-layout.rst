Drawn slice 01
==============

layout/slice01.py draws aladroop_slice_01 with gdstk from the instance lines of the slice,
aladroop_core and aladroop_srlatch, so every width, length, finger count and net comes from
the schematic. It writes build/gds/aladroop_slice_01.gds, which is never committed.
layout/picture.py renders doc/slice01_layout.png from that file with the kit's layer colours.

.. image:: ../slice01_layout.png

Floorplan
---------

Every device sits in a horizontal row. A row holds a substrate or well tie along its whole
length, the source and drain tracks on Metal2, the diffusion islands with vertical gates, and
the gate tracks on Metal2, one track a net. Source, drain and gate contacts reach their
tracks on Metal1 stubs. Nets that appear in more than one track run on vertical Metal3
spines right of the core rows, and the ports are labelled on those spines. NMOS rows lie
below, PMOS rows share one NWell above them.

Each finger is drawn with the width w/ng of the schematic, because the models' current per
um depends on the finger width. Diffusion under 0.3 um wide widens to a contact pad at each
source and drain.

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
drain on vss, so that LVS drops them.

Matched devices
---------------

Pairs are found by their l and r names. A pair with a common source and ng = 2 is drawn as
A B and B A on two islands, so that both drains are alike; a pair without one is drawn as
four single-finger islands A B B A. Devices without a partner are placed plainly in rows no
wider than the matrix.

Track order
-----------

The extracted slice decided the same way at 40 mV of overdrive in both directions while the
tracks were ordered by first use, with 7.8 fF from q to outr and 27 fF from tail to bankr
against 4.4 fF to bankl. Tracks are therefore ordered as a mirror image about the middle of
each band: supply, the left net of each pair, supply, the unpaired nets, supply, the right
nets in reverse order, supply. Clock tracks come first behind their own supply track. This
brings outl and outr within 2 fF of each other, at the price of about 145 fF on each output
and a taller slice.

Capacitors
----------

Each cap_cmim is drawn on MIM over its Metal5 bottom plate, right of the spines. The top
plate leaves on TopMetal1 to a Metal5 island beside the plate, and both plates reach their
spines on Metal4.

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

All figures come from the GDS drawn from the cells in the working tree at the end of this work.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck
     - 0 errors
   * - LVS, cells without their wire estimates
     - match
   * - LVS, cells as committed
     - refused, the schematic holds wire-estimate capacitors
   * - lu_b_farthest_um
     - 7.45
   * - wide_metal_violations
     - 0
   * - area
     - 6231 um2 (47.7 by 130.6 um)

The slice_decision bench gave no value at any corner, extracted or schematic, with those
cells, because comparator 1 did not follow the alternating 12 mV steps (the schematic
decided the same way at 40 mV too). With an earlier state of the core, before its output
equalizer and bypass, the schematic gave 0.670 ns at tt, while the extracted slice lagged
one cycle behind its input at 40 mV, with outputs precharged only to about 0.95 V.
