# Clock loads and the kick of the footer edge

`make energy` wrote this file on 2026-12-26, commit 1997856 as committed, cells sha256 ea0b9fcb367d. Every figure is from the schematic.

## Loads of ck and ckb

Each kind of clock load in slice 01 hangs on a net of its own, fed from its clock through a 0 V source, in the slice-alone bench at tt with the other slices lumped. The charge is what a kind draws from its clock in the edge that charges it, averaged over the settled cycles, and the quantizer's load is that charge per device times the devices counted in the netlists, over vdd. The capacitance at ck low is the small-signal value at the reset operating point.

| clock | load | devices in slice 01 | devices in the quantizer | at ck low, slice 01 (fF) | charge an edge, slice 01 (fC) | load of the quantizer (fF) |
|---|---|---|---|---|---|---|
| ck | footers | 1 | 15 | 10.8 | 19.5 | 244.2 |
| ck | precharge PMOS | 2 | 30 | 6.6 | 7.7 | 96.3 |
| ck | output equalizer | 1 | 15 | 1.6 | 2.1 | 26.5 |
| ck | equalizer below the latch | 1 | 15 | 1.6 | 1.9 | 23.8 |
| ck | neutralizers | 2 | 30 | 37.9 | 49.3 | 616.5 |
| ck | wire | 0 | 1 |  |  | 30.0 |
| ckb | reset switches | 1 | 15 | 3.8 | 2.7 | 33.3 |
| ckb | ck driver gates | 0 | 2 |  |  | 160.7 |
| ckb | wire | 0 | 1 |  |  | 20.0 |
| ck | sum | | | | | 1037.2 |
| ck | measured, slice 01 and the two lumped slices | | | | | 1036.1 |
| ckb | sum | | | | | 214.0 |
| ckb | measured, slice 01 and the two lumped slices | | | | | 214.6 |

The clock buffer's own supply carries 1644 fC a cycle (1973 fJ). The ck driver's drain junctions are not in the table.

## Clock delays

Read off whole-quantizer transients, fine range, from 50 % of clk. In the schematic the footer's gate is ck itself. The footer's threshold is the gate voltage at which it carries 100 nA times W/L with its drain at the level that the element sources reach in reset, from a sweep of the footer alone at the same corner.

| corner | clk to ck at 50 % (ps) | footer threshold (V) | clk to ck at the footer's threshold (ps) |
|---|---|---|---|
| tt | 127.9 | 0.387 | 108.4 |
| slow_cold | 189.9 | 0.473 | 179.6 |

## Kick of the footer edge

The charge that each line receives from the 15 slices in the first 200 ps after ck crosses 10 % of vdd, measured by a 0 V source between the line and the slices, so that it contains the neutralizers where they are in. A negative charge pulls the line down. Without neutralizers is an edited copy of the netlist in the run folder, with the 30 capacitors from rail and set to ck taken out.

| corner | neutralizers | rail (fC) | set (fC) | setref (fC) | refp (fC) | refn (fC) |
|---|---|---|---|---|---|---|
| tt | in | +69.0 | +70.1 | -473.4 | -87.3 | -84.1 |
| tt | out | -78.6 | -77.7 | -471.7 | -87.7 | -83.7 |
| slow_cold | in | +105.4 | +105.6 | -278.3 | -50.4 | -50.5 |
| slow_cold | out | -26.8 | -26.4 | -346.8 | -64.1 | -61.2 |

The same charge for each element gate on the line, and how far the line moved over the window. Rail and set carry no decoupling of their own and follow the kick, so they take less charge for each gate than the decoupled reference lines.

| corner | neutralizers | rail, 210 gates | set, 210 gates | setref, 308 gates | refp, 56 gates | refn, 56 gates |
|---|---|---|---|---|---|---|
| tt | in | +329 aF, -83.9 mV | +334 aF, -84.1 mV | -1537 aF, -44.7 mV | -1559 aF, -45.4 mV | -1502 aF, -43.6 mV |
| tt | out | -374 aF, -182.2 mV | -370 aF, -182.7 mV | -1531 aF, -43.7 mV | -1566 aF, -43.5 mV | -1495 aF, -41.5 mV |
| slow_cold | in | +502 aF, -33.9 mV | +503 aF, -33.6 mV | -903 aF, -25.3 mV | -900 aF, -25.8 mV | -902 aF, -25.5 mV |
| slow_cold | out | -127 aF, -151.0 mV | -126 aF, -151.2 mV | -1126 aF, -29.9 mV | -1145 aF, -29.9 mV | -1092 aF, -28.5 mV |

The element sources (tail) and bank drains of slice 01 at the start of the same window and at its end:

| corner | neutralizers | tail (mV) | bankl (mV) | bankr (mV) |
|---|---|---|---|---|
| tt | in | 387 to 31 (-356) | 400 to 336 (-64) | 399 to 326 (-73) |
| tt | out | 370 to 27 (-343) | 390 to 313 (-77) | 389 to 304 (-85) |
| slow_cold | in | 297 to 56 (-241) | 310 to 309 (-1) | 309 to 300 (-9) |
| slow_cold | out | 285 to 27 (-258) | 305 to 250 (-54) | 303 to 242 (-61) |

## Runs

Each whole-quantizer run holds rail - set at +12 mV (code 8) for 12 cycles, starts vb from the level that the slice bench settled towards at its corner, checks the code in every cycle after the first two and reads the last 4.

| corner | neutralizers | vb at the start (V) | vb moved over the read cycles (mV) |
|---|---|---|---|
| tt | in | 0.7490 | +0.04 |
| tt | out | 0.7490 | -0.03 |
| slow_cold | in | 0.7282 | +0.15 |
| slow_cold | out | 0.7282 | +0.09 |
