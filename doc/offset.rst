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

With the ±200 mV bracket and ten rounds, each sample started from its settled state, the
offset row took 34.2 CPU minutes over the four corners and 120 samples in the clean-clone CI
run of commit 68786ec (about 17 s a sample; the samples at the slow corners stop early on an
undecided read); the whole run took 119 CPU minutes, within its 200 (the CI time table in
doc/).

Measured offset
---------------

The offset row in the clean-clone CI run of commit 68786ec (slice 01 extracted, kept core A7 with the
output latch of attempt D5, ±200 mV bracket, 0.39 mV resolution) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - samples with a threshold
     - mean (mV)
     - sigma of those, n - 1 (mV)
   * - tt
     - 30 of 30
     - 145.16
     - 16.70
   * - slow_cold
     - 13 of 30 (17 undecided)
     - 149.69
     - 13.73
   * - slow_hot
     - 0 of 30 (30 undecided)
     - none
     - none
   * - fast_hot
     - 26 of 30 (4 undecided)
     - 146.73
     - 14.36

A sample that stops on an undecided read or outside the bracket gives no value, so signoff
computes no sigma at such a corner and the row is unmet. At the slow corners the extracted
slice has not decided by the read 2.4 ns after the edge near its threshold, because its
outputs part late in the high phase (doc/notes, "Slow regeneration at slow_cold").

Attempts
~~~~~~~~

The first three attempts did not act on the cause that the referral steps below name, the
bank Vds while the decision forms. They are kept for the record.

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
     - ``--sweep``, 2026-12-25
   * - dynamic form with bypass, 0.5u/2u elements, neutralizers (commit 72f6022)
     - 83.2 (28 of 30)
     - 86.9 (29 of 30)
     - clean-clone CI run of 72f6022

The core was then rebuilt without the bypass, at the comparator study's latch and cascode
sizes and with 0.3u/2.3u elements (commit ec37422), and each of the following attempts set
the bank Vds while the decision forms through the replica of the bias block, whose bank of
elements in triode sets vb so that the cascodes hold the bank drains at a chosen fraction of
the setref overdrive. Each was run with ``python3 -m aladroop.offset --sweep CORNER`` over
seeds 1 to 30 on the schematic (±200 mV bracket, 0.39 mV), its power with ``signoff sim`` of
the ramp at tt on the schematic from the operating point and, from A4 on, with ``make
energy`` once vb had settled ("Energy of a slice"), and its decision time with the decision
bench at slow_cold on the schematic, all on 2026-12-26. The cells' sha256 stamp that the
sweep prints names each run's netlists.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - sigma, tt (mV)
     - sigma, slow_cold (mV)
     - power, tt, from the operating point (mW)
     - power, tt, settled (mW)
     - bank Vds at the decision, tt (mV)
     - decision at slow_cold
   * - A1 (cells ec37c1c6580d)
     - replica of 2 saturated and 6 triode elements, cascode 8.57u/0.5u, banks near 0.18 of
       the overdrive at the operating point
     - 26.62 (30 of 30, mean +148.86)
     - stopped, q undecided at 0.54 V at a read
     - not measured: comparator 1 did not decide at 86.25 ns in the ramp
     - not run
     -
     -
   * - A2 (cells 90cef2942c43)
     - replica 2 : 4, cascode 5.71u/0.5u, near 0.29
     - 17.38 (30 of 30, mean +150.26)
     - stopped, q undecided at 0.837 V at a read
     - 3.381
     - not run
     - 123
     -
   * - A3 (cells eaf7090393be)
     - replica 2 : 3, cascode 4.29u/0.5u, near 0.42, footer 20u and precharge 4u as in the
       study
     - 14.68 (30 of 30, mean +151.80)
     - 15.05 (30 of 30, mean +151.33)
     - 3.82
     - not run
     - 176
     - stopped in the bisection, q at 0.48 V at a read
   * - A4 (commit b8dca9f, cells 7e1556c8cfe0)
     - A3's replica and cascode, footer 10u and precharge 2u
     - 16.31 (30 of 30, mean +152.99)
     - 18.52 (30 of 30, mean +153.23)
     - 3.476
     - 3.817
     - 168
     - 1.357 ns
   * - A5 (commit 7858aed, cells 109206889bb2)
     - A4 with the footer back at 20u, paid for by neutralizers of 7.6 fF instead of 18 fF
       (sized from the measured kick, "Energy of a slice")
     - 16.15 (30 of 30, mean +152.46)
     - 19.23 (30 of 30, mean +153.40)
     - 3.482
     - 3.828
     - 177
     - 1.279 ns
   * - A6 (cells 197ec6b73401)
     - A5 with A2's replica, 2 : 4 and cascode 5.71u
     - 18.24 (30 of 30, mean +150.46)
     - stopped, q undecided at 0.678 V at a read
     - 3.072
     - 3.379
     - 126
     - not run
   * - A7, kept (commit b257916; cells 7ee593a7ff73 at tt and 21ce5e3c239e at slow_cold, the
       same devices before and after the bias comments were reworded)
     - A5 with a replica of 2 : 4 and the cascode of 4.29u
     - 17.25 (30 of 30, mean +150.62)
     - 17.62 (28 of 30, mean +149.63; samples 25 and 28 undecided at a read)
     - 3.184
     - 3.495
     - 139
     - in the CI run

A3 to A5 put the banks near 0.4 of the overdrive at the operating point, and the sigma fell
from 26.6 mV at 0.18 to 14.7 mV at 0.42, as the referral of the cascode falls with
2(Vov - Vds)/Vds. The ramp from the operating point read 3.48 mW for A4 and A5, but vb settles
over about a hundred cycles some 60 mV above its operating point, and settled they draw 3.82
and 3.83 mW, above the 3.6 mW of the specification. A6 and A7 lower the replica's level, and
A7, at 3.50 mW settled, is the lowest offset that holds the power row, so the design keeps
it. A3 is the lowest of all, but its footer and precharge took 3.82 mW even from the
operating point. No attempt meets 8 mV. The element solve below gives 6.2 to 7.0 mV for
the banks alone, so the stack above them would have to add less than about 4 mV in
quadrature, against the 15 to 17 mV that it still adds. The offset bench draws vb from the
replica with the other slices as static gate loads, so it runs near the operating point's vb
and not at the settled one (design review, finding V3). The row stays pending with the
figure of the extracted slice at its worst corner.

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
predicted share is the referral times the kit's threshold sigma of that device (read off the
kit's mismatch library, over the root of its area) times the root of the number of such
devices in the comparator. It leaves out the current-factor terms (width, length, mobility),
which the element solve above includes.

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
     - 2.33
     - +2.82
     - 9.29
     - +3.35
     - 11.04
   * - latch PMOS (xm5l)
     - 2
     - 1.42
     - -1.64
     - 3.29
     - -1.11
     - 2.24
   * - cascode (xm3l)
     - 2
     - 0.87
     - +10.11
     - 12.47
     - +13.12
     - 16.19
   * - reset switch (xm6)
     - 1
     - 7.65
     - +0.00
     - 0.00
     - -0.00
     - 0.00
   * - equalizer below the latch (xmeq)
     - 1
     - 6.10
     - +0.00
     - 0.00
     - -0.00
     - 0.00
   * - output equalizer (xmeo)
     - 1
     - 6.10
     - +0.00
     - 0.00
     - -0.00
     - 0.00
   * - precharge PMOS (xmpl)
     - 2
     - 4.31
     - -0.11
     - 0.66
     - -0.30
     - 1.82
   * - output inverter NMOS (xmsn)
     - 2
     - 10.82
     - -0.01
     - 0.15
     - -0.01
     - 0.22
   * - element, left on rail (xmil00)
     - 14
     - 4.70
     - +0.07
     - 1.29
     - +0.07
     - 1.29
   * - element, left on refn (xmrl13)
     - 1
     - 4.70
     - +0.09
     - 0.41
     - +0.08
     - 0.39
   * - element, left on setref (xmrl00)
     - 13
     - 4.70
     - +0.08
     - 1.32
     - q undecided at a read
     - 
   * - element, right on refp (xmrr00)
     - 11
     - 4.70
     - -0.07
     - 1.06
     - -0.07
     - 1.14
   * - element, right on set (xmir00)
     - 14
     - 4.70
     - -0.09
     - 1.54
     - -0.08
     - 1.46
   * - element, right on setref (xmrr11)
     - 3
     - 4.70
     - -0.07
     - 0.60
     - -0.08
     - 0.68
   * - root sum of the shares
     - 
     - 
     - 
     - 16.14
     - 
     - not summed, one row undecided

The table comes from ``python3 -m aladroop.referral --corners tt slow_cold --jobs 2`` on
2026-12-26 with the kept core (commit b257916, cells sha256 21ce5e3c239e, schematic), whose
nominal threshold for the slice alone was +150.35 mV at tt and +149.27 mV at slow_cold. The
cascode and the latch NMOS set the offset, with 12.5 and 9.3 mV at tt and 16.2 and 11.0 mV
at slow_cold. One element moves the threshold by 0.07 to 0.09 of its step, about the 1/14
that one of the fourteen elements on the rail would give if the banks alone set the
decision. In the core with the bypass an element moved it by 0.00 to 0.04, and the cascode
by over 20 and the latch NMOS by 10.8 times their step. Against attempt A5 (commit 7858aed,
same run on 2026-12-26), whose replica held the banks higher, the cascode's referral rose
from 6.9 to 10.1 at tt and from 10.1 to 13.1 at slow_cold, as 2(Vov - Vds)/Vds gives for a
lower Vds. The root sum at tt, 16.1 mV, lies near the sweep's 17.3 mV less the
current-factor terms that it leaves out. To bring both shares to about 5 mV, the cascode and
the latch NMOS would need three to six times their gate area, which the power and
decision-time rows do not leave. At slow_cold the bisection with one element on setref
stepped read q between levels at a read near the threshold, the slow regeneration of that
corner at under 0.1 mV of input, and that row gives no referral.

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

Extracted and schematic
-----------------------

Each drawing of slice 01 below was measured with the offset bench on the extracted slice
(``signoff sim signoff/aladroop.toml offset --corner CORNER --samples 30``), and the schematic
with the same command and ``--schematic``. Both views take signoff's draws, in which sample N runs the kit's
mismatch libraries with ``.option seed=N``, so seeds 1 to 30 are the same in the two views. The
extracted netlist lists its devices in Magic's order and has a device for every finger, so a
seed falls on other devices there and the samples are not paired. Only the sigmas compare, each
within about ±13 %. Each cell gives the sigma, then the mean and the number of samples inside
the ±200 mV bracket.

First drawing
~~~~~~~~~~~~~

The slice of commit 9ae4eca has its latch pairs and cascodes interdigitated, single-finger
pairs drawn in one direction and end dummies on the pair rows. It was measured on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted slice (mV)
     - schematic (mV)
   * - tt
     - 15.6 (+147.1, 30 of 30)
     - 16.3 (+153.0, 30 of 30)
   * - slow_cold
     - 17.6 (+140.4, 8 of 30), no row figure because 22 samples failed
     - 18.5 (+153.2, 30 of 30)

At tt the variance ratio is 0.91, against 2.2 for the mirrored layout of the design review
(Third review, R3.5), so the drawn pairs add no offset that the sampling can resolve. At
slow_cold 22 extracted samples stopped on a read of q between 0.2 and 0.8 vdd in a cycle of the
bisection, and signoff gives the row no sigma there. A rerun of sample 1 with the core nodes
saved shows the cause: the outputs part 1.0 to 1.2 ns after the rising edge, at the end of the
evaluation phase, so reset reaches only 0.49 V before the precharge returns, and q is left at
0.58 V by the keeper. The schematic finished every sample.

The extracted slice is slower than its schematic. The slice_decision bench (``signoff sim
signoff/aladroop_slice_01.toml slice_decision --corner tt``, same layout) read 1.119 ns on the
extracted slice and 0.911 ns with ``--schematic``, against the row's 1.0 ns. At slow_cold the
schematic read 1.301 ns, and the extracted slice stopped on a read of q at 0.226 V, as the
offset samples did. Extraction puts about 20 fF of wiring on each output, 18 fF on each latch
source and 42 fF on each bank drain, of which 14.5 fF couples the two bank drains.

Second drawing
~~~~~~~~~~~~~~

The second drawing (commit dacf5ec) cuts the wiring of the switched nodes and keeps the
matching scheme of the first. It differs from the first as follows.

* Each bank track of a matrix row spans its own contacts only. The tail track of a matrix row
  lies 2 um from the first gate line (refp in most rows), which it coupled by 7.9 fF at 1 um.
* The bank spines lie 4 um apart and 4 um from the tail spine, and the Metal4 joins of two
  mates keep 2 um apart where the spines leave room.
* The footer is drawn in the cascode row, one finger on each side of the reset switch, and
  that row takes its bank and tail tracks on the gate side, next to the matrix. Islands whose
  facing ends lie on the two members of a pair stand 1.2 um apart.
* The latch nmos and the equalizer take their nl and nr tracks on the side towards the
  cascodes.
* The inverters of the output latch moved from the latch rows into the output latch rows, and
  the pmos row of the output latch is drawn upside down, so that the tracks of both rows lie
  between them.
* The spines of the fast nets, of ck and of the output latch's nets keep 2 um from other
  spines. The neutralizers stand from the lowest clock track up, so that the ck spines end
  there.
* Region straps are 0.16 um wide up to their via.

A region that leaves on the gate side next to a short gate needs a wider diffusion, so that its
strap clears the gate's. This adds 1.5 um² of junction to nl and to nr, 0.27 um² to each bank
drain and, with the 20u footer, 5.7 um² to tail.

Both drawings were run on the cells of commit 5be4285 (footer 20u, neutralizers 2.2u by 2.2u),
the first built from its own script of commit 9ae4eca. The wiring of a net below is the sum of
the extracted capacitors on it (coupling to every other net and to the substrate), read from
the netlists of the slice_decision runs at tt. Junctions are in the device lines and not
counted.

.. list-table::
   :header-rows: 1

   * - net
     - first drawing (fF)
     - second drawing (fF)
   * - bankl, bankr
     - 42.0, 41.4
     - 34.4, 34.7
   * - bankl to bankr
     - 14.4
     - 6.2
   * - outl, outr
     - 19.7, 20.0
     - 16.7, 17.2
   * - nl, nr
     - 18.8, 18.8
     - 12.0, 12.0
   * - tail
     - 36.1
     - 32.3
   * - ck
     - 18.4
     - 17.0
   * - set, reset (output latch)
     - 7.2, 7.1
     - 3.3, 3.5
   * - q
     - 5.4
     - 7.2

The runs below were made on the extracted slice with ``signoff sim
signoff/aladroop_slice_01.toml slice_decision --corner CORNER`` and the offset bench as above,
each offset cell in the form of the first drawing's table. They were repeated on the tree of
commit b257916, whose replica bias differs, with the same drawings.

.. list-table::
   :header-rows: 1

   * - corner
     - drawing
     - slice_decision, 5be4285
     - offset, 5be4285 (mV)
     - slice_decision, b257916
     - offset, b257916 (mV)
   * - tt
     - first
     - 1.089 ns
     - 15.3 (+149.0, 30 of 30)
     - 1.154 ns
     - 15.3 (+140.7, 30 of 30)
   * - tt
     - second
     - 1.050 ns
     - 14.8 (+146.5, 30 of 30)
     - 1.115 ns
     - 18.6 (+145.0, 30 of 30)
   * - slow_cold
     - first
     - q stays low in a cycle above the threshold
     - 18.1 (+150.3, 26 of 30)
     - stops on a read of q at 0.282 V
     - none of 30
   * - slow_cold
     - second
     - stops on a read of q at 0.629 V
     - 18.5 (+144.4, 24 of 30)
     - stops on a read of q at 0.249 V
     - 6.6 (+129.2, 3 of 30)

The second drawing decides 39 ps sooner than the first at tt on both trees and still misses
the row's 1.0 ns. At slow_cold both drawings leave samples whose bisection reads q between 0.2
and 0.8 vdd, so signoff gives the row no sigma there, and the sigmas in that row are over the
samples that finished. At tt the two drawings' sigmas differ by less than the ±13 % that 30
samples resolve on 5be4285, and on b257916 the second drawing reads 22 % higher.

The same drawings were first run on the cells before commit 7858aed (footer 10u, neutralizers
3.5u by 3.5u), together with a first cut that changed only the matrix, the cascode row and the
nl and nr tracks (the layout of commit a953048).

.. list-table::
   :header-rows: 1

   * - corner
     - drawing
     - slice_decision
     - offset (mV)
   * - tt
     - first
     - 1.119 ns
     - 15.6 (+147.1, 30 of 30)
   * - tt
     - first cut
     - 1.155 ns
     - 13.6 (+151.2, 30 of 30)
   * - tt
     - second
     - 1.081 ns
     - 11.7 (+147.6, 30 of 30)
   * - slow_cold
     - first
     - stops on a read of q at 0.226 V
     - 17.6 (+140.4, 8 of 30)
   * - slow_cold
     - first cut
     - stops on a read of q at 0.463 V
     - 8.4 (+154.8, 2 of 30)
   * - slow_cold
     - second
     - stops on a read of q at 0.287 V
     - 15.3 (+144.7, 10 of 30)

The first cut reached the bank, nl and tail figures of the second drawing, but decided later
than the first drawing. Its spines had moved, so that set and reset ran 1 um beside outl and
outr (1.2 fF each, against 0.1 fF) and ck beside the outputs (1.7 fF each, against 0.4 fF).
Its tt decision deck was rerun on both netlists with groups of capacitors removed. Without
those on the output latch's nets the first drawing gained 160 ps and the first cut 212 ps, and
without those on outl and outr 64 and 103 ps, so the later steps moved the output latch and
keep its spines, the clock's and the outputs' apart.

What the wiring still costs was measured in the same way on the second drawing with the older
cells. Without any wiring capacitor it decides in 0.874 ns (0.866 ns with the first drawing's
netlist), so wiring costs 0.21 ns at tt. Removing the capacitors on outl and outr alone gives
1.041 ns, those on ck and ckb 1.056 ns, and those to vdd, vss and vb 1.014 ns. Removing the
capacitors on q, qb or reset alone speeds one edge of q and slows the other, and without those
on set the slice decides a cycle wrongly, so the output latch gives no single figure.
