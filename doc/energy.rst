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
     - 58.3
     - 0.449
     - 31.4
     - slice supply
   * - outr, latch output
     - 58.2
     - 1.120
     - 78.2
     - slice supply
   * - nl, below the latch NMOS
     - 41.9
     - 0.748
     - 37.6
     - slice supply
   * - nr, below the latch NMOS
     - 42.0
     - 0.709
     - 35.7
     - slice supply
   * - bankl, bank drain
     - 152.3
     - 0.454
     - 83.0
     - slice supply
   * - bankr, bank drain
     - 155.0
     - 0.426
     - 79.2
     - slice supply
   * - tail, element sources
     - 191.8
     - 0.475
     - 109.4
     - slice supply
   * - set, output inverter
     - 3.9
     - 0.008
     - 0.0
     - slice supply
   * - reset, output inverter
     - 3.0
     - 1.212
     - 4.3
     - slice supply
   * - setb, driver gate
     - 3.5
     - 0.002
     - 0.0
     - slice supply
   * - q, output, with 5 fF of encoder input
     - 8.8
     - 0.073
     - 0.8
     - slice supply
   * - qb, keeper
     - 1.9
     - 0.007
     - 0.0
     - slice supply
   * - gates on ck (equalizer below the latch, output equalizer, footers, neutralizers, precharge PMOS)
     - 58.5
     - 1.239
     - 86.9
     - clock buffer
   * - gates on ckb (reset switches)
     - 3.8
     - 1.258
     - 5.8
     - clock buffer
   * - sum of the nodes on the slice supply
     - 
     - 
     - 459.7
     - slice supply
   * - slice supply, measured through its own source
     - 
     - 
     - 481.1
     - slice supply
   * - sum of the slice's gates on ck and ckb
     - 
     - 
     - 92.7
     - clock buffer

The nodes explain 96 % of the charge that the slice's own supply source carried.
The largest are tail, bankl, bankr. The sum is an estimate, because a capacitance taken at the reset level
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
     - 481.1
     - 0.192
     - 434.8
     - 0.174
   * - clock buffer, with the clock loads of 15 slices
     - 1972.7
     - 0.789
     - 1958.1
     - 0.783
   * - replica bias
     - 123.1
     - 0.049
     - 123.3
     - 0.049
   * - reference selector
     - 0.0
     - 0.000
     - 0.0
     - 0.000
   * - 15 slices and the shared blocks, from slice 01
     - 9312.8
     - 3.725
     - 8602.9
     - 3.441
   * - the bench's own total (slice 01, the two lumped slices and the shared blocks)
     - 9543.3
     - 3.817
     - 8836.8
     - 3.535
   * - ramp bench, power_mw
     - 
     - 
     - 8689.0
     - 3.476

The replica bias draws 41.0 uA. From the operating point, fifteen times slice 01 with the shared blocks comes to 3.441 mW
and the bench's own total to 3.535 mW, against 3.476 mW in the ramp bench, whose comparators decide both ways as the
rail passes through the range while slice 01 decides 0 here in every cycle. Settled, the bench's own
total is 3.817 mW, above the 3.6 mW that the specification allows at tt. With vb at its clocked level the bank
drains and element sources float higher in reset, the element sources to 0.358 V against 0.317 V
at the end of the run from the operating point, and the ramp bench does not reach that state in its 38 cycles.

Run
---

The figures were made by ``make energy`` on 2026-12-26, commit 1997856 as committed, cells sha256 ea0b9fcb367d, on the schematic at tt (1.2 V, 27 C).
The bench is comparator 1 alone in the top level's input and reference networks, with the 14
other slices lumped into two, in the fine range with rail - set held at +12 mV (code 8),
so that slice 01 decides 0 in every cycle. vb settles slowly, so each run started it from
the level that the run before it settled towards, and the last of 3 runs (0.7490 V at the start) held
its level at the end of the low phase at 0.7053 V (+0.06 mV over its last 10 cycles). The table takes the last 6 cycles
of that run. The run from the operating point ended at 0.6385 V after 38 cycles, still rising 6.61 mV
in 10 cycles. The ramp bench's figure comes from ``signoff sim signoff/schematic.toml ramp --corner tt --out build/ramp_tt``,
with the configuration written by ``sed '14,19d' signoff/aladroop.toml``, which simulates slice 01
from its schematic.
