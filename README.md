# aladroop

aladroop is a 4-bit, 400 MS/s flash quantizer for on-die supply-droop sensing in IHP SG13G2
at 1.2 V. Every cycle it compares a supply rail with a set-point and returns a thermometer
code. It has no resistor ladder: each of its 15 comparators is a dynamic latch whose branch
currents are steered by banks of 14 triode elements, and a comparator's threshold is set by
how many of its reference elements are tied to refp, to the set-point or to refn. A range pin
selects a fine range of 24 mV steps (±192 mV) or a coarse range of 32 mV steps (±256 mV).

```
 vrail ──rppd 200──────────────────────── rail ──────┐
 vset  ──rppd 200──────────────────────── set  ──────┤
       ──rppd 110──┬───────────────────── setref ────┤
                  11 pF                              │
 vrefp_f ─┐  ┌────────┐ rppd 500 ─┬────── refp ──────┼── 15 x aladroop_slice_NN ──> therm[14:0]
 vrefp_c ─┤  │ refsel │           2 pF               │   (input and reference banks,
 vrefn_f ─┤  │  (TG)  │ rppd 500 ─┬────── refn ──────┤    neutralizers, latch, reset
 vrefn_c ─┘  └────────┘           2 pF               │    switch, header, SR latch)
 range ────────┘                                     │
 clk ─── clkbuf ─── rst (reset switch), enb (latch supply header) ─┘
```

## Results

Every figure is from the schematic (no block is drawn yet) with the kit's junction areas
and estimated wire loads. The table comes from the clean-clone CI run of 2026-12-25
(`.ci/run`, which runs `signoff run signoff/aladroop.toml`). The offset figures at slow_cold come
from `signoff sim signoff/aladroop.toml offset --corner slow_cold`, run on 2026-12-24, also
on the schematic. Run times are in "CI run time" in doc/.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| ramp, distinct codes (fine range, 400 MS/s) | 16 | 16 | 13 | 15 | 16 |
| power (mW) | 3.6 at tt | 3.38 | 1.73 | 1.97 | 6.25 |
| Vds1 in reset, comparator 1 (mV) | | 116 | 16 | 27 | 276 |
| branch current in reset (uA) | | 138 | 71 | 34 | 261 |
| lowest element's Vds/Vdsat in reset | | 0.21 | 0.03 | 0.06 | 0.41 |
| threshold error, fine range (mV) | 6 | 6.25 | outside the ±10 mV bracket | outside the ±10 mV bracket | 6.25 |
| threshold error, coarse range (mV) | 6 | 8.75 | outside the ±10 mV bracket | outside the ±10 mV bracket | 8.75 |
| hysteresis, both ranges (mV) | | 2.5 | | | 2.5 |
| refp and refn deviation at release, fine range (mV) | | 6.0 | | | 11.3 |
| decision time at 12 mV (ns) | 1.0 | 0.845 | wrong decision | wrong decision | 0.647 |
| output equalization at release (mV) | | 0.66 | | | 0.73 |
| range toggle (cycles) | 4 | 3 | 7 | 7 | 3 |
| offset sigma, comparator 1 (mV) | 8 | 76 (29 of 30 samples) | 162 (18 of 30 samples) | | |
| input noise, .noise estimate (mV rms, stretch) | 1 | 86 | 125 | 103 | 69 |

Threshold figures have a resolution of 1.25 mV. Samples of the offset bench whose threshold
lies outside its ±300 mV bracket are left out of the sigma, which therefore understates it.
The rows that fail are listed with their causes in signoff/pending, and the offset is
discussed in "Offset of comparator 1".

![ramp transfer](doc/ramp.png)

![threshold error](doc/thresholds.png)

Both plots are drawn by `make plots LABEL=...` (aladroop/plots.py) from that run's folder.

## Ports

| port | direction | function |
|---|---|---|
| vrail | analog in | rail under test, 0.95 V ± 256 mV |
| vset | analog in | set-point, 0.95 V |
| vrefp_f, vrefn_f | analog in | fine reference pair, vset ± 168 mV |
| vrefp_c, vrefn_c | analog in | coarse reference pair, vset ± 224 mV |
| range | digital in | 0 selects fine, 1 selects coarse |
| clk | digital in | a rising edge starts a decision |
| therm0 to therm14 | digital out | therm[k] is 1 when vrail - vset is above threshold k |
| vdd, vss | supply | 1.08 to 1.32 V |

Comparator n trips at (14 - 2n)/14 of the reference span, therm[k] comes from comparator
14 - k, and the code is the number of ones. The outputs hold their value from the decision
until the next decision.

## Operation

While clk is low the reset switch shorts the latch outputs. For about 0.3 ns after the
falling edge the header also cuts the latch supply, so the shorted outputs fall together and
no decision survives into the next cycle. The header then closes and the branch currents
settle with the outputs shorted, so that the imbalance of the two banks sets a small voltage
across the switch. The rising edge opens the switch, the latch regenerates, and the SR latch
takes the result.

## Set-up and use

Two commands do all the set-up on a machine that has the tools listed below. The first
converts a ramp at the typical corner and prints its codes, then bisects the fine-range
thresholds (about 5 and 45 minutes). The second runs the tests: it regenerates the netlists, runs pytest, prints the
open items and runs the sign-off.

    make ramp
    make test

The sign-off command, `signoff`, is a tool that this project needs and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

Tools: ngspice 45, the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy and pytest (the
Makefile installs both from PyPI, and matplotlib for the plots), GNU make and patch (.ci/run installs both from Debian).

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cells/make_slices.py types out the 15 slices and the top level |
| benches/ | plain ngspice decks (ramp, noise) |
| aladroop/ | Python: threshold search, ramp decoder, command benches, device tables |
| signoff/ | the sign-off configuration, the copied limits and signoff/pending |
| tests/ | pytest, own inputs in tests/cases/, the planted fault in tests/faults/ |
| doc/ | design review, offset note, CI time, device tables, datasheet plots and a note for each design failure |
