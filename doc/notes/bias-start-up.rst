Start-up of the replica bias
============================

The cascode gate line vb is held by 10 pF of cap_cmim, and from power-up it is charged by
the replica's PMOS mirror alone. With one output leg the mirror delivered 35 uA at tt and
20 uA at slow_hot, and the replica cascode and bank below it look into vb like a diode of
several kilohms. vb therefore rose slowly and then approached its level with a time constant
of about 50 ns at tt and 120 ns at slow_hot. It settled to 2 mV in 489 ns at tt and 571 ns
at slow_cold in the whole quantizer, so the bias bench, which ran 201 ns, printed no
settling time at any corner.

The mirror now has five output legs, each the size of its diode, and the replica cascode and
its six-element bank are repeated under every leg. Every device keeps the current density of
a slice cascode and its bank, so the level of vb is unchanged, while the charging current and
the conductance at vb are five times larger. The saturated pair and the diode are not
repeated, because they only set the current. The same 10 pF now recovers from the kick of
every edge five times faster. The bias bench runs 251 ns, which leaves at least 29 quiet
cycles after vb has settled.

Settling to 2 mV from the end of the supply ramp, whole quantizer, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (ns)
     - After (ns)
     - vb before (mV)
     - vb after (mV)
   * - tt
     - 489
     - 98.7
     - 634.1
     - 634.2
   * - slow_cold
     - 571
     - 116
     - 630.1
     - 630.2
   * - slow_hot
     - not run
     - 171
     - not run
     - 589.0
   * - fast_hot
     - not run
     - 109
     - not run
     - 616.2

The bias block alone (setref held at 0.95 V, supply ramp, no clock) settled in 442, 526, 781
and 477 ns before and in 93, 110, 162 and 100 ns after, at tt, slow_cold, slow_hot and
fast_hot. Its supply current at tt rose from 69.9 to 208.9 uA, which adds 0.167 mW to the
quantizer's power at tt. The power row was not run again with the change.

The figures before the change come from the bias bench lengthened to 1.2 us, and the whole
quantizer's figures after it from ``signoff sim signoff/aladroop.toml bias --schematic`` at each
corner, all on 2026-12-25 on the cells of commit 97a76f9. The runs after the change also
had the reference selector's wider transmission gates, which do not load vb.
