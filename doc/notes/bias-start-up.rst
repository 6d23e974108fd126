Start-up of the replica bias
============================

The cascode gate line vb is held by 10 pF of cap_cmim, and from power-up it is charged by
the replica's PMOS mirror alone. The mirror delivers 35 uA at tt and 20 uA at slow_hot, and
the replica cascode and bank below it look into vb like a diode of several kilohms. vb
therefore rises slowly and then approaches its level with a time constant of about 50 ns at
tt and 120 ns at slow_hot. It settled to 2 mV in 489 ns at tt and 571 ns at slow_cold in
the whole quantizer (bias bench lengthened to 1.2 us, development runs of 2026-12-25), so
the bias bench, which then ran 201 ns, printed no settling time at any corner. Nothing in
the replica can fail to start, because its current comes from elements whose gates are on
setref.

Five-leg mirror
---------------

The first fix gave the mirror five output legs, each the size of its diode, with the replica
cascode and its six-element bank repeated under every leg. Every device kept the current
density of a slice cascode and its bank, so vb's level between edges stayed within 0.1 mV
at tt and slow_cold, while the charging current and the conductance at vb grew five times.
In the bias bench (then 251 ns) vb settled in 98.7, 116, 171 and 109 ns at tt, slow_cold,
slow_hot and fast_hot, for 139 uA (0.167 mW) more at tt.

The whole quantizer did not keep its thresholds with it. In the clean-clone CI run of commit
9b13c8b, comparator 0 lay above its +178 mV bracket end at slow_cold and slow_hot in the fine
range and above +234 mV in the coarse range, the ramp missed code 15 at slow_hot, and the
range toggle took 7 cycles at fast_hot. The same benches on the schematic with the one-leg
replica restored (``signoff sim --schematic``, everything else unchanged) gave 16 codes at
slow_hot and 4 cycles at fast_hot. The likely path is the way vb dips at each edge and
recovers, which the fivefold conductance changes, but it was not isolated.

Outcome
-------

The replica keeps its single leg, and the start-up time stays what it was. The bias bench
now runs 1.2 us, so that it shows vb settled with quiet cycles left at every corner. No
row of the specification holds the start-up time, so ``signoff run`` leaves the bench out,
and ``make bias`` runs it at the four corners. On commit 5140f9f (slice 01 extracted) it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - vb (mV)
     - settled to 2 mV (ns)
   * - tt
     - 634.2
     - 488.7
   * - slow_cold
     - 630.2
     - 571.2
   * - slow_hot
     - 589.0
     - 846.2
   * - fast_hot
     - 616.3
     - 531.2

Each corner took about 27 minutes of one core, with a 20 ps step limit, since 50 ps stopped
the fast_hot run on 'timestep too small' at vrail.
