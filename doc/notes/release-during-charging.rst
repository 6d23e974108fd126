Decision followed the charging transient
========================================

With the header turned on at the rising edge and the switch released 0.15 to 0.3 ns later,
the comparator decided the same way for inputs of -200 mV and +200 mV. The outputs were still
rising from their rest level and the bank nodes were still charging, and in that transient a
stronger bank leaves its output higher, the opposite of its sign once settled. A one-finger
asymmetry of the first reset switch tipped every decision the same way.

The header now closes 0.3 ns after the falling edge, so the currents settle with the outputs
shorted for about 0.95 ns before the rising edge opens the switch, and the switch is split
into two mirrored halves so that both outputs carry the same junctions.

The failure was seen in ramp and decision-bench development runs of 2026-12-24 on the schematic, whose folders were not kept.
