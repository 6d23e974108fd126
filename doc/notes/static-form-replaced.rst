Static comparator replaced by a dynamic one
===========================================

The first circuit ran the comparator in its static form. A current flowed in reset from the
latch PMOS through the latch NMOS into the banks, and a header cut the latch supply for a
short pulse after the falling edge. At 1.08 V that stack left the banks 16 to 40 mV of Vds1
at slow_cold (118 mV at tt), so a bank turned input into branch current at a few percent of
the latch transconductance. Every latch device was then referred to the input by about 23
at tt and 32 at slow_cold.

The clean-clone CI run of 2026-12-25 (commit 16f1df9, schematic) measured on that form:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - ramp, distinct codes
     - 16
     - 13
     - 15
     - 16
   * - offset sigma, comparator 1 (mV)
     - 76 (29 of 30 samples)
     - 162 (18 of 30, separate run of 2026-12-24)
     -
     -
   * - decision time at 12 mV (ns)
     - 0.845
     - wrong decision
     - wrong decision
     - 0.647
   * - power (mW)
     - 3.38
     -
     -
     -

No sizing of the static form decides at slow_cold with useful offset, because the supply
cannot hold the latch PMOS, the latch NMOS and a bank all in conduction at once. The
comparator is therefore dynamic. The outputs are precharged to vdd while the clock is low
and no current flows, a clocked footer starts the decision, and a cascode on vb holds each
bank drain near half the element overdrive while the differential forms. The elements grew
from 0.3u/2.3u to 0.6u/2u, because the kit's 4 nm width error was 1.3 % of the narrow
element.
