Energy of a slice
=================

A slice draws no current in reset once its nodes have settled, so its energy is the charge that
vdd puts back each cycle into the nodes that the decision moved. The precharge PMOS refill the
latch outputs, and through the latch NMOS, which are on while the outputs sit at vdd, the nodes
below the latch, the bank drains and the element sources, which float up under the open footer.
The gates of the footer, the precharge PMOS, both equalizers, the neutralizers and the reset
switch are charged from ck and ckb, so their energy is drawn through the clock buffer.

Node by node
------------

The table lists every node of slice 01 (comparator 1) that moves in a cycle. The capacitance
of a node is its small-signal value at the reset operating point, with every other net of the
slice held at its own reset level, so that it contains every capacitance from that node to the
rest of the circuit. The swing is the highest less the lowest level of the node within a cycle,
and the energy is the capacitance times the swing times vdd.

.. list-table::
   :header-rows: 1

   * - node
     - capacitance (fF)
     - swing each cycle (V)
     - energy (fJ)
     - drawn from
   * - outl, latch output
     - 60.3
     - 0.478
     - 34.6
     - slice supply
   * - outr, latch output
     - 60.2
     - 1.118
     - 80.8
     - slice supply
   * - nl, below the latch NMOS
     - 41.3
     - 0.737
     - 36.5
     - slice supply
   * - nr, below the latch NMOS
     - 41.3
     - 0.696
     - 34.5
     - slice supply
   * - bankl, bank drain
     - 151.2
     - 0.339
     - 61.5
     - slice supply
   * - bankr, bank drain
     - 153.1
     - 0.315
     - 57.9
     - slice supply
   * - tail, element sources
     - 200.5
     - 0.381
     - 91.7
     - slice supply
   * - set, output inverter
     - 5.5
     - 0.009
     - 0.1
     - slice supply
   * - reset, output inverter
     - 4.6
     - 1.214
     - 6.7
     - slice supply
   * - setb, driver gate
     - 3.5
     - 0.002
     - 0.0
     - slice supply
   * - q, output, with 5 fF of encoder input
     - 8.8
     - 0.076
     - 0.8
     - slice supply
   * - qb, keeper
     - 1.9
     - 0.008
     - 0.0
     - slice supply
   * - gates on ck (equalizer below the latch, output equalizer, footers, neutralizers, precharge PMOS)
     - 46.6
     - 1.239
     - 69.2
     - clock buffer
   * - gates on ckb (reset switches)
     - 3.9
     - 1.258
     - 5.9
     - clock buffer
   * - sum of the nodes on the slice supply
     - 
     - 
     - 405.1
     - slice supply
   * - slice supply, measured through its own source
     - 
     - 
     - 447.4
     - slice supply
   * - sum of the slice's gates on ck and ckb
     - 
     - 
     - 75.1
     - clock buffer

The nodes explain 91 % of the charge that the slice's own supply source carried.
The largest are tail, outr, bankl. The sum is an estimate, because a capacitance taken at the reset level
changes over a swing of several hundred millivolts, and because coupling between two nodes that move
together is counted at both. The latch and the output inverters also carry some current straight
from vdd to vss while they switch, which no node's swing shows.

Power at tt
-----------

Each block of the bench draws vdd through a source of its own. The clock buffer drives the clock
loads of all 15 slices, because the 14 other slices are lumped into two in this bench, so its
charge is that of the whole quantizer. The settled column is the design in steady state. The
second column starts from the operating point and averages the same edges as the ramp bench
(edges 2 to 37), while vb is still settling.

.. list-table::
   :header-rows: 1

   * - part
     - settled, energy a cycle (fJ)
     - settled (mW)
     - from the operating point (fJ)
     - from the operating point (mW)
   * - slice 01
     - 447.4
     - 0.179
     - 408.5
     - 0.163
   * - clock buffer, with the clock loads of 15 slices
     - 1788.6
     - 0.715
     - 1779.2
     - 0.712
   * - replica bias
     - 123.4
     - 0.049
     - 123.6
     - 0.049
   * - reference selector
     - 0.0
     - 0.000
     - 0.0
     - 0.000
   * - 15 slices and the shared blocks, from slice 01
     - 8622.9
     - 3.449
     - 8030.1
     - 3.212
   * - the bench's own total (slice 01, the two lumped slices and the shared blocks)
     - 8882.9
     - 3.553
     - 8261.8
     - 3.305
   * - ramp bench, power_mw
     - 
     - 
     - 8726.8
     - 3.491

The replica bias draws 41.1 uA. From the operating point, fifteen times slice 01 with the shared blocks comes to 3.212 mW
and the bench's own total to 3.305 mW, against 3.491 mW in the ramp bench, whose comparators decide both ways as the
rail passes through the range while slice 01 decides 0 here in every cycle. Settled, the bench's own
total is 3.553 mW, within the 3.6 mW that the specification allows at tt. With vb at its clocked level the bank
drains and element sources float higher in reset, the element sources to 0.294 V against 0.263 V
at the end of the run from the operating point, and the ramp bench does not reach that state in its 38 cycles.

Run
---

The figures were made by ``make energy`` on 2026-12-26, commit bed3c55 as committed, cells sha256 0653721c0d6c, on the schematic at tt (1.2 V, 27 C).
The bench is comparator 1 alone in the top level's input and reference networks, with the 14
other slices lumped into two, in the fine range with rail - set held at +12 mV (code 8),
so that slice 01 decides 0 in every cycle. vb settles slowly, so each run started it from
the level that the run before it settled towards, and the last of 3 runs (0.6535 V at the start) held
its level at the end of the low phase at 0.6142 V (+0.06 mV over its last 10 cycles). The table takes the last 6 cycles
of that run. The run from the operating point ended at 0.5659 V after 38 cycles, still rising 6.76 mV
in 10 cycles. The ramp bench's figure comes from ``signoff sim signoff/aladroop.toml ramp --corner tt --schematic --out build/ramp_tt``,
which simulates slice 01 from its schematic.
