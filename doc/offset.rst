Offset of comparator 1
======================

The offset row is the sigma of comparator 1's threshold (ideal +144 mV, fine range) over the
30 fixed-seed samples at each of the four corners, and the worst corner counts. The threshold
is found by the offset bench on the slice alone, and the same measurement serves the referral
steps and the corner crossings.

Offset bench
------------

The bench (``python3 -m aladroop.offset``, product code in ``aladroop/slice.py``) simulates
aladroop_slice_01 inside the networks of the top level. When the deck is written, the top
level's subcircuit is read from ``cells/aladroop.sp`` and every slice other than comparator 1
is replaced by its gate load, so that the input resistors, the setref filter, the reference
selector, the clock buffer, the bias block and the wire estimates are exactly those of the
quantizer. The gate loads are counted from the generated slices: each kit device of another
slice whose gate is on a line is repeated there with m= set to its count, and its inner nets
are tied to its body, which keeps the gate capacitance of an on channel. Capacitors and MOS
capacitors between lines are copied as they are, except that a neutralizer's clock end goes
to vss, because only the slice under test kicks the lines. A device with its channel between a line
and an inner net cannot be reduced to a gate load, so the bench stops on it. The output
carries 5 fF.

One transient holds a whole sample. Two bisections, one approaching the threshold from above
and one from below, are interleaved, and ngspice steps the rail source from the decisions as
the run goes (``stop``, ``alter`` and ``resume`` in the control section). The decisions and
levels are written to a file of their own, because ngspice's messages on stderr can split
its stdout lines, and the bisection is replayed from that file: a level that the bisection
would not have chosen, a read taken at the wrong time, a missing cycle or an output between
0.2 and 0.8 vdd fails the sample.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - bracket
     - ideal +144 mV ± 200 mV, both ends read from both directions first
   * - rounds
     - 10 a direction, a final bracket of 0.39 mV
   * - one trial
     - a lead-in cycle 20 mV beyond the bracket on the side of approach, then the level held
       for two cycles, the second of which is read
   * - level change
     - 1.6 ns after a rising edge, in the reset phase
   * - read
     - q, 2.4 ns after the rising edge
   * - length
     - 73 cycles (about 183 ns), step limit 50 ps
   * - figure
     - threshold_mv, the mean of the two directions

The bracket is wide because the slice alone, whose lines are not kicked by the other 14
slices, decides about 36 mV above its ideal threshold at tt, and because the spread of the
samples is several times the row's limit. A sample fails when an end of the bracket reads the
wrong way, and the message names the sample and the corner. A threshold outside the bracket is never clipped to its end. The
rail settles with about 0.65 ns, and the level held for two cycles is within 0.3 mV of its
value at the read edge for the largest step of a search. A one-cycle lead-in is not settled,
and the slice decides the rail's direction of travel as much as its level there, so the
lead-in decisions are printed but not judged. A 50 ps step limit read the same thresholds as
10 ps and 20 ps within 0.31 mV at tt and slow_cold, at a third of the time of 10 ps.

Design runs outside the row use ``--sweep CORNER`` with a moved or wider bracket, for
example ``python3 -m aladroop.offset --sweep tt --half-width-mv 200 --rounds 11``, which runs
the 30 seeds with the kit's mismatch libraries and prints the sigma of the samples inside.
With the same netlist these runs read the same thresholds as signoff's samples (samples 3, 7
and 16 at tt agreed within 0.3 mV).

CPU time
~~~~~~~~

With the ±200 mV bracket and ten rounds the offset row took 31.9 CPU minutes over the four
corners and 120 samples in the clean-clone CI run of commit f624a46 (about 16 s a sample),
against the 30 minutes that the CPU budget gives it; the whole run stays within its 200.

Measured offset
---------------

The offset row in the clean-clone CI run of commit 5140f9f on 2026-12-25 (slice 01 extracted,
±200 mV bracket, 0.39 mV resolution) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - samples inside the bracket
     - mean (mV)
     - sigma of those inside (mV)
   * - tt
     - 30 of 30
     - +160.7
     - 79.6
   * - slow_cold
     - 30 of 30
     - +155.4
     - 73.7
   * - slow_hot
     - 30 of 30
     - +152.2
     - 75.6
   * - fast_hot
     - 19 of 30
     - +131.4
     - 106.1

The earlier clean-clone CI runs of commits b051f3e and 72f6022 (schematic of slice 01, the
other slices' neutralizers still driven from ck in the bench) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - samples inside the bracket
     - mean (mV)
     - sigma of those inside (mV)
   * - tt
     - 28 of 30
     - +133.6
     - 83.2
   * - slow_cold
     - 29 of 30
     - +135.7
     - 86.9
   * - slow_hot
     - 29 of 30
     - +123.8
     - 85.5
   * - fast_hot
     - 11 of 30
     - +151.8
     - 108.5

A sample outside the bracket gives no value, so signoff computes no sigma and the row is
unmet. The spread is ten times the specification's 8 mV.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - attempt
     - sigma, tt (mV)
     - sigma, slow_cold (mV)
     - run
   * - static form of the first circuit, 0.3u/2.3u elements
     - 76 (29 of 30 inside ±300 mV)
     - 162 (18 of 30)
     - offset bench, 2026-12-24 (the note "Static comparator replaced by a dynamic one")
   * - first dynamic cut, 0.6u/2u elements, no bypass (commit 8ab8a78)
     - 56.0 (30 of 30 inside ±200 mV)
     - 74.5 (20 of 30)
     - ``--sweep``, 2026-12-25, table below
   * - dynamic form with bypass, 0.5u/2u elements, neutralizers (commit 72f6022)
     - 83.2 (28 of 30)
     - 86.9 (29 of 30)
     - clean-clone CI run above

None of the three comes within a factor of seven of the limit, and the referral steps below
show why: the decision forms in the stack above the banks. The row is therefore out of reach
with this comparator, and stays listed in signoff/pending with the best figure, 56 mV at tt.
The sweep of the first dynamic cut (``python3 -m aladroop.offset --sweep``, commit 8ab8a78's
cells, 2026-12-25) gave the following (samples inside ±40 mV of the
ideal are counted from the sweep's thresholds).

.. list-table::
   :header-rows: 1

   * - corner
     - samples inside ±200 mV
     - inside ±40 mV
     - mean (mV)
     - sigma of those inside (mV)
     - range (mV)
     - CPU seconds
   * - tt
     - 30 of 30
     - 14 (11 above, 5 below)
     - +160.8
     - 56.0
     - +50 to +257
     - 472
   * - slow_cold
     - 20 of 30 (6 above +344 mV, 4 below -56 mV)
     - 9 (5 above, 6 below, among those inside ±200 mV)
     - +143.2
     - 74.5, an understatement because a third of the samples fall outside
     - +41 to +319
     - 353



Element
-------

``make elements`` solves the DC balance of comparator 1's 56 elements for each candidate size:
the gates on the comparator's wiring (read from ``cells/make_slices.py``), every source at 0 V,
every drain at a common Vs, and element mismatch alone through the kit's mismatch libraries
with seeds 1 to 30. The threshold is the rail level at which the two banks carry the same
current, found by linear interpolation on a 0.5 mV sweep. The table comes from the run of
2026-12-25 with comparator 1's wiring as in commit 8ab8a78 (DC, kit models):

.. list-table::
   :header-rows: 1

   * - element
     - corner
     - Vs (V)
     - sigma (mV)
     - mean - ideal (mV)
     - bank current, one side (uA)
   * - 0.3u/2.3u
     - tt
     - 0.15
     - 7.00
     - -1.22
     - 140
   * - 0.3u/2.3u
     - tt
     - 0.25
     - 6.18
     - -1.12
     - 214
   * - 0.3u/2.3u
     - slow_cold
     - 0.15
     - 6.20
     - -1.07
     - 142
   * - 0.3u/2.3u
     - slow_cold
     - 0.25
     - 5.46
     - -1.04
     - 214
   * - 0.6u/2u
     - tt
     - 0.15
     - 4.00
     - -0.71
     - 321
   * - 0.6u/2u
     - tt
     - 0.25
     - 3.65
     - -0.74
     - 492
   * - 0.6u/2u
     - slow_cold
     - 0.15
     - 3.68
     - -0.73
     - 333
   * - 0.6u/2u
     - slow_cold
     - 0.25
     - 3.36
     - -0.81
     - 504
   * - 0.75u/1.5u
     - tt
     - 0.15
     - 3.66
     - +1.31
     - 526
   * - 0.75u/1.5u
     - tt
     - 0.25
     - 3.29
     - +1.08
     - 806
   * - 0.75u/1.5u
     - slow_cold
     - 0.15
     - 3.30
     - +1.08
     - 547
   * - 0.75u/1.5u
     - slow_cold
     - 0.25
     - 2.97
     - +0.82
     - 823
   * - 0.5u/3u
     - tt
     - 0.15
     - 3.76
     - +1.12
     - 182
   * - 0.5u/3u
     - tt
     - 0.25
     - 3.37
     - +0.91
     - 280
   * - 0.5u/3u
     - slow_cold
     - 0.15
     - 3.41
     - +0.95
     - 189
   * - 0.5u/3u
     - slow_cold
     - 0.25
     - 3.06
     - +0.70
     - 287

The 0.3u/2.3u figures (7.00 mV at tt and 6.20 mV at slow_cold, Vs 0.15 V) agree with the
comparator study's solve. Elements of 0.5u/3u and 0.75u/1.5u give about the same sigma, but
0.5u/3u does it at a third of the bank current, at 1.5 um² of gate against 1.1 um². A
30-sample sigma is uncertain by about ±13 %.

Referral of each device
-----------------------

``make referral`` steps the threshold of one device at a time by 10 mV (a DC source in
series with its gate, in a copy of the netlist written to the run folder; an nmos gate is
lowered and a pmos gate raised) and bisects comparator 1's threshold with 12 rounds in a
±200 mV bracket (0.1 mV resolution). The referral is the threshold move over 10 mV. The
predicted share is the referral times the kit's threshold sigma of that device (3.9 mV um
for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos over the root of its area, read off the kit's
mismatch library) times the root of the number of such devices in the comparator. It leaves
out the current-factor terms (width, length, mobility), which the element solve above
includes.

.. list-table::
   :header-rows: 1

   * - device
     - count
     - one device's sigma (mV)
     - referral, tt
     - share, tt (mV)
     - referral, slow_cold
     - share, slow_cold (mV)
   * - latch NMOS (xm4l)
     - 2
     - 3.08
     - +10.84
     - 47.27
     - +10.28
     - 44.82
   * - latch PMOS (xm5l)
     - 2
     - 2.49
     - -5.72
     - 20.14
     - -3.23
     - 11.39
   * - cascode (xm3l)
     - 2
     - 1.74
     - above 20
     - above 49
     - above 20
     - above 49
   * - reset switch (xm6)
     - 1
     - 7.65
     - -0.00
     - 0.00
     - +0.00
     - 0.00
   * - equalizer below the latch (xmeq)
     - 1
     - 6.10
     - -0.00
     - 0.00
     - +0.00
     - 0.00
   * - output equalizer (xmeo)
     - 1
     - 6.10
     - -0.00
     - 0.00
     - +0.00
     - 0.00
   * - precharge PMOS (xmpl)
     - 2
     - 4.98
     - -1.68
     - 11.87
     - -3.62
     - 25.53
   * - bypass (xm8l)
     - 2
     - 6.24
     - +16.75
     - 147.96
     - +4.17
     - 36.87
   * - output inverter NMOS (xmsn)
     - 2
     - 10.82
     - -0.01
     - 0.22
     - -0.04
     - 0.67
   * - element, left on rail (xmil00)
     - 14
     - 3.90
     - +0.03
     - 0.43
     - +0.00
     - 0.00
   * - element, left on refn (xmrl13)
     - 1
     - 3.90
     - +0.04
     - 0.17
     - +0.01
     - 0.04
   * - element, left on setref (xmrl00)
     - 13
     - 3.90
     - +0.04
     - 0.55
     - +0.00
     - 0.07
   * - element, right on refp (xmrr00)
     - 11
     - 3.90
     - -0.03
     - 0.44
     - -0.02
     - 0.32
   * - element, right on set (xmir00)
     - 14
     - 3.90
     - -0.03
     - 0.50
     - -0.02
     - 0.36
   * - element, right on setref (xmrr11)
     - 3
     - 3.90
     - -0.04
     - 0.26
     - -0.03
     - 0.20
   * - nominal threshold +179.94 mV ()
     - 
     - 
     - 
     - nan (root sum)
     - 
     - 
   * - nominal threshold +169.29 mV ()
     - 
     - 
     - 
     - 
     - 
     - nan (root sum)

The steps were run on 2026-12-25 with ``make referral`` on the cells of commit f624a46
(schematic), whose nominal threshold was +179.94 mV at tt and +169.29 mV at slow_cold for the
slice alone. A cascode step moved the threshold out of the ±200 mV bracket at both corners, so
its referral is above 20. The bypass (16.8 at tt), the latch NMOS (10.8 and 10.3) and the
latch PMOS and precharge follow, while one element moves the threshold by 0.00 to 0.04 of its
step, where a decision set by the bank balance would move it by about 0.07 for each of the
14 input elements. The decision is therefore set in the stack above the banks. The bank
drains fall to about 50 mV while the latch regenerates (bank_vds_mv of the ramp bench), and
the bypass grounds the latch NMOS sources about 0.1 ns into the decision, before the banks
have set a differential of more than a few millivolts. A later bypass would lower its
referral at the cost of decision time at the slow corners, which is the next step to try.

Noise
-----

The noise bench is an estimate from ``.noise``, because ngspice has no periodic noise analysis.
It linearizes the integration phase of comparator 1: ck high (precharge off, footer on), ckb
and ckd low, the lines at their DC levels and the outputs held at vdd - 0.35 V, where the
latch PMOS turn on, by a bench-only 1 H inductor to a source on each output. The input-referred
density is integrated from 1 MHz to 2 GHz, the noise bandwidth 1/(2T) of an integration lasting
T = 250 ps. The lines are driven without the top level's input resistors, so the figure is the
comparator's own. The kit's rppd does make thermal noise in ``.noise``: a test compares one
rppd against 4kTR within 10 %.

.. list-table::
   :header-rows: 1

   * - corner
     - input-referred noise (mV rms)
     - output level held (mV)
     - bank Vds at that point (mV)
   * - tt
     - 2.06
     - 850
     - 107
   * - slow_cold
     - 2.56
     - 730
     - 73
   * - slow_hot
     - 2.65
     - 730
     - 90
   * - fast_hot
     - 2.40
     - 970
     - 143

These come from ``signoff sim signoff/aladroop.toml noise`` on 2026-12-25 (schematic, the
working tree at 09:25 UTC). ngspice reports ``inoise_total`` as an rms voltage, so the bench
prints it without a square root; the earlier figures of 69 to 125 mV took the root of an rms
value. The density falls from about 300 nV/√Hz at 1 MHz to 15 nV/√Hz at 2 GHz at slow_cold.
The estimate is above the specification's stretch figure of 1 mV.
