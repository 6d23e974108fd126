# Start-up

Written by `python3 -m aladroop.start_up` at commit ccad55c, on the schematic of the whole quantizer (aladroop/start_up.py), where a run below names no run of its own. The supply rises from 0 to vdd in 10 ns with the clock running, and rail - set steps one code a cycle through mid-code levels of the fine range, up from code 0 to 15 and back. A code is within its limits where it is the code of its level, which lies 12 mV from the nearest threshold.

| corner | start-up (ns) | start-up (cycles) | wrong codes | vb at the end (mV) | vb within 1 mV from (ns) |
|---|---|---|---|---|---|
| tt | 266.2 | 106 | 101 of 240 | 584.8 | not by the end, still moving +0.50 mV a cycle |
| fast_hot | 568.8 | 227 | 143 of 240 | 545.0 | not by the end, still moving +0.48 mV a cycle |

## Settled start

Every bench starts vb at its clocked level, found from the operating point by secant steps over 3 short runs (aladroop/settle.py), and then runs a lead of 3 cycles that it does not judge. The lead covers the cycles that comparator 1's reset nodes take from that start to come within 1 mV of their clocked levels, at rail - set = +114 mV.

| corner | vb step from the operating point (mV) | vb after the lead (mV) | bankl settled from cycle | bankr settled from cycle | tail settled from cycle | outl settled from cycle | outr settled from cycle |
|---|---|---|---|---|---|---|---|
| tt | +88.49 | 620.6 | 3 | 3 | 3 | 2 | 2 |
| fast_hot | +76.92 | 585.0 | 2 | 2 | 3 | 2 | 2 |

## Comparator 1 at +114 mV, fast_hot

With rail - set held at +114 mV, below comparator 1's threshold, from the supply rising, therm13 read 1 in 0 and was undecided in 0 of 200 cycles, and read 0 from cycle 0. Comparator 1's outputs lay more than vdd/2 apart at 0.9 of the high phase from cycle 128 on, in 72 cycles, 0 of them for a 1. vb was 523.4 mV at the last edge. The plot shows the first cycles, the first ones whose outputs part so far, and the last.

![comparator 1 from a cold start at fast_hot](start_up_fast_hot.png)
