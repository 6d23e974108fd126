Energy of a slice
=================

A slice draws no current in reset once its nodes are charged, so its energy is the charge
that vdd puts back each cycle into the nodes that the decision discharged. The table lists
those nodes for one slice at tt. Capacitances are small-signal values at the reset operating
point (slice 02 with its wire estimates, rail at its threshold, a .ac run of 2026-12-25 on the
schematic), and swings are read from the slice-alone transients of the same day. The energy
of a node is its capacitance times its swing times vdd.

.. list-table::
   :header-rows: 1

   * - node
     - capacitance (fF)
     - swing each cycle (V)
     - energy (fJ)
   * - outl and outr (one falls to 0 V, the other to about 0.6 V before it returns)
     - 28.6 each
     - 1.2 and 0.6
     - 62
   * - nl and nr, below the latch NMOS (to 0 V through the bypass)
     - 33 each
     - 0.6
     - 48
   * - bankl and bankr, the bank drains
     - 111 each
     - 0.3
     - 80
   * - tail, the element sources
     - 210
     - 0.27
     - 68
   * - output latch (set or reset, setb, q)
     - 4 to 7
     - 1.2
     - 16
   * - clock gates of the slice on ck (with both neutralizers), ckd and ckb
     - 52, 7 and 2.7
     - 1.2
     - 89
   * - total, one slice
     -
     -
     - 363

Fifteen slices at 400 MS/s thus take about 2.2 mW. The clock buffer's own stages and wiring
and the replica bias (about 80 uA) add about 0.3 mW, for an estimate of about 2.5 mW
against the 3.6 mW of the specification. The bank drains and element sources are the largest
part, and both scale with the element's gate area, which is why the element is 0.5u/2u and
the replica holds the banks at about 0.2 of the setref overdrive. The neutralizers take 43 fJ
of the clock share.

The measured power is the ramp bench's power_mw, given in the README with the run that made
it. The difference to the estimate is mostly the crowbar current of the clock buffer and the
nodes that are only partly recharged in the estimate's swings.
