# Clock loads and the kick of the footer edge

`make energy` wrote this file on 2026-12-26, commit bed3c55 as committed, cells sha256 0653721c0d6c. Every figure is from the schematic.

## Loads of ck and ckb

Each kind of clock load in slice 01 hangs on a net of its own, fed from its clock through a 0 V source, in the slice-alone bench at tt with the other slices lumped. The charge is what a kind draws from its clock in the edge that charges it, averaged over the settled cycles, and the quantizer's load is that charge per device times the devices counted in the netlists, over vdd. The capacitance at ck low is the small-signal value at the reset operating point.

| clock | load | devices in slice 01 | devices in the quantizer | at ck low, slice 01 (fF) | charge an edge, slice 01 (fC) | load of the quantizer (fF) |
|---|---|---|---|---|---|---|
| ck | footers | 1 | 15 | 21.5 | 38.6 | 482.8 |
| ck | precharge PMOS | 2 | 30 | 6.6 | 7.7 | 96.5 |
| ck | output equalizer | 1 | 15 | 1.6 | 2.1 | 26.6 |
| ck | equalizer below the latch | 1 | 15 | 1.6 | 1.9 | 24.0 |
| ck | neutralizers | 2 | 30 | 15.2 | 19.6 | 245.1 |
| ck | wire | 0 | 1 |  |  | 30.0 |
| ckb | reset switches | 1 | 15 | 3.9 | 2.9 | 36.6 |
| ckb | ck driver gates | 0 | 2 |  |  | 160.7 |
| ckb | wire | 0 | 1 |  |  | 20.0 |
| ck | sum | | | | | 904.9 |
| ck | measured, slice 01 and the two lumped slices | | | | | 903.7 |
| ckb | sum | | | | | 217.3 |
| ckb | measured, slice 01 and the two lumped slices | | | | | 217.9 |

The clock buffer's own supply carries 1491 fC a cycle (1789 fJ). The ck driver's drain junctions are not in the table.

## Clock delays

Read off whole-quantizer transients, fine range, from 50 % of clk. In the schematic the footer's gate is ck itself. The footer's threshold is the gate voltage at which it carries 100 nA times W/L with its drain at the level that the element sources reach in reset, from a sweep of the footer alone at the same corner.

| corner | clk to ck at 50 % (ps) | footer threshold (V) | clk to ck at the footer's threshold (ps) |
|---|---|---|---|
| tt | 124.2 | 0.377 | 104.5 |
| slow_cold | 180.9 | 0.461 | 169.8 |

## Kick of the footer edge

The charge that each line receives from the 15 slices in the first 200 ps after ck crosses 10 % of vdd, measured by a 0 V source between the line and the slices, so that it contains the neutralizers where they are in. A negative charge pulls the line down. Without neutralizers is an edited copy of the netlist in the run folder, with the 30 capacitors from rail and set to ck taken out.

| corner | neutralizers | rail (fC) | set (fC) | setref (fC) | refp (fC) | refn (fC) |
|---|---|---|---|---|---|---|
| tt | in | -7.3 | -6.3 | -420.6 | -78.2 | -74.2 |
| tt | out | -65.5 | -64.5 | -413.3 | -77.0 | -73.0 |
| slow_cold | in | +33.1 | +33.5 | -301.5 | -55.7 | -53.0 |
| slow_cold | out | -21.3 | -20.9 | -309.8 | -57.5 | -54.4 |

The same charge for each element gate on the line, and how far the line moved over the window. Rail and set carry no decoupling of their own and follow the kick, so they take less charge for each gate than the decoupled reference lines.

| corner | neutralizers | rail, 210 gates | set, 210 gates | setref, 308 gates | refp, 56 gates | refn, 56 gates |
|---|---|---|---|---|---|---|
| tt | in | -35 aF, -119.1 mV | -30 aF, -119.3 mV | -1366 aF, -39.0 mV | -1396 aF, -39.3 mV | -1324 aF, -37.4 mV |
| tt | out | -312 aF, -158.4 mV | -307 aF, -158.7 mV | -1342 aF, -38.2 mV | -1375 aF, -38.1 mV | -1304 aF, -36.3 mV |
| slow_cold | in | +158 aF, -90.8 mV | +159 aF, -90.7 mV | -979 aF, -26.3 mV | -994 aF, -26.7 mV | -947 aF, -25.4 mV |
| slow_cold | out | -101 aF, -134.9 mV | -100 aF, -134.9 mV | -1006 aF, -26.7 mV | -1026 aF, -26.8 mV | -971 aF, -25.4 mV |

The element sources (tail) and bank drains of slice 01 at the start of the same window and at its end:

| corner | neutralizers | tail (mV) | bankl (mV) | bankr (mV) |
|---|---|---|---|---|
| tt | in | 317 to 12 (-305) | 322 to 247 (-75) | 321 to 239 (-82) |
| tt | out | 309 to 11 (-298) | 317 to 241 (-76) | 316 to 234 (-82) |
| slow_cold | in | 248 to 15 (-233) | 255 to 215 (-40) | 254 to 208 (-46) |
| slow_cold | out | 242 to 12 (-230) | 251 to 199 (-52) | 250 to 193 (-58) |

## Runs

Each whole-quantizer run holds rail - set at +12 mV (code 8) for 12 cycles, starts vb from the level that the slice bench settled towards at its corner, checks the code in every cycle after the first two and reads the last 4.

| corner | neutralizers | vb at the start (V) | vb moved over the read cycles (mV) |
|---|---|---|---|
| tt | in | 0.6535 | +0.05 |
| tt | out | 0.6535 | +0.02 |
| slow_cold | in | 0.6563 | +0.05 |
| slow_cold | out | 0.6563 | +0.03 |
