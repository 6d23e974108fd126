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

Figures are from the schematic (no block is drawn yet) with the kit's junction areas and
estimated wire loads. Each names the run that made it. Rows that are not met are listed, with
their reasons, in signoff/pending.

RESULTS_TABLE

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
thresholds. The second runs the tests: it regenerates the netlists, runs pytest, prints the
open items and runs the sign-off.

    make ramp
    make test

The sign-off command, `signoff`, is a tool that this project needs and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

Tools: ngspice 45, the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy and pytest (the
Makefile installs both from PyPI), GNU make and patch (.ci/run installs both from Debian).

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cells/make_slices.py types out the 15 slices and the top level |
| benches/ | plain ngspice decks (ramp, noise) |
| aladroop/ | Python: threshold search, ramp decoder, command benches, device tables |
| signoff/ | the sign-off configuration, the copied limits and signoff/pending |
| tests/ | pytest, own inputs in tests/cases/, the planted fault in tests/faults/ |
| doc/ | design review, offset note, CI time, device tables and a note for each design failure |
