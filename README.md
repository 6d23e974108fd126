# aladroop

aladroop is a 4-bit, 400 MS/s flash quantizer for on-die supply-droop sensing in IHP SG13G2
at 1.2 V. Every cycle it compares a supply rail with a set-point and returns a thermometer
code. It has no resistor ladder: each of its 15 comparators is a precharged dynamic latch
whose discharge currents are steered by two banks of 28 triode elements, and a comparator's
threshold is set by how many of its reference elements are tied to refp, to the set-point
or to refn. A range pin
selects a fine range of 24 mV steps (±192 mV) or a coarse range of 32 mV steps (±256 mV).

```
 vrail ──rppd 200──────────────────────── rail ──────┐
 vset  ──rppd 200──────────────────────── set  ──────┤
       ──rppd 110──┬───────────────────── setref ────┤
                  11 pF                              │
 vrefp_f ─┐  ┌────────┐ rppd 500 ─┬────── refp ──────┼── 15 x aladroop_slice_NN ──> therm[14:0]
 vrefp_c ─┤  │ refsel │           2 pF               │   (banks, footer, cascodes, latch,
 vrefn_f ─┤  │  (TG)  │ rppd 500 ─┬────── refn ──────┤    precharge, reset switch,
 vrefn_c ─┘  └────────┘           2 pF               │    neutralizers, output latch)
 range ────────┘                                     │
 clk ─── clkbuf ─── ck, ckb ─────────────────────────┤
 aladroop_bias (replica on setref) ─── vb ───────────┘
```

The datasheet (doc/datasheet.md) gives the ports, operating conditions, timing, every row of
the specification with its figure and view at each corner, and the main curves.

## Results

The table comes from the clean-clone CI run of commit 68786ec on 2026-12-26, and the runs of
commits e67f533 (tests and notes changed), 994fda8 (documents changed) and 06be62b (CI time
table) gave the same values in every row (`.ci/run`, which runs `signoff run` on
signoff/aladroop_slice_01.toml and signoff/aladroop.toml). Slice 01 is drawn, and every bench
that contains it simulates its layout, extracted for capacitance; the other 14 slices and the
blocks around them are schematics with the kit's junction areas and estimated wire loads.
Every bench starts vb at its settled level and drives the pins through the sources that the
datasheet's operating conditions name. A cell that gives a bench's stop instead of a figure
names why the bench gave no value there.

| row | limit | tt | slow_cold | slow_hot | fast_hot | view |
|---|---|---|---|---|---|---|
| ramp, distinct codes (fine range, 400 MS/s) | 16 | 16 | 16 | comparator 1 undecided at 81.25 ns | 16 | schematic, slice 01 extracted |
| ramp, falling steps and sparkles | | 0 and 0 | 0 and 0 | | 0 and 0 | schematic, slice 01 extracted |
| power (mW) | 3.6 at tt | 3.519 | 2.491 | | 4.673 | schematic, slice 01 extracted |
| bank Vds of comparator 1, mean over the ramp's decisions (mV) | | 170 | 108 | | 236 | schematic, slice 01 extracted |
| threshold error, both ranges (mV) | 6 | search stops: comparator 1 undecided at +134 mV (fine), comparator 0 below its bracket (coarse) | search stops: vb not settled (fine), comparator 13 undecided (coarse) | search stops on an undecided read | search stops: comparator 0 below its bracket | schematic, slice 01 extracted |
| input lines against reference lines, mean deviation during integration, fine range (mV) | 7 (design target) | 36.7 | 13.1 | | 51.8 | schematic, slice 01 extracted |
| decision time at 12 mV, whole quantizer (ns) | 1.0 | 1.042 | undecided at a read | undecided at a read | 1.188 | schematic, slice 01 extracted |
| decision time at 12 mV, slice 01 alone (ns) | 1.0 | 1.061 | undecided at a read | undecided at a read | 1.165, then the memory run is undecided in its cycle 5 | extracted |
| memory after a full-scale cycle, whole quantizer and slice 01 alone (mV) | 3 (design review) | 2.7 and 8.0 | | | 4.2 and no value | whole quantizer with slice 01 extracted, and slice 01 extracted |
| reset residue at the next edge, whole quantizer and slice 01 alone (mV) | 1 (design review) | 6.7 and 6.8 | | | 9.3 and no value | whole quantizer with slice 01 extracted, and slice 01 extracted |
| range toggle at the toggle bench's four levels (cycles) | 4 | 3 | 3 | 4 | never right within the six observed cycles | schematic, slice 01 extracted |
| offset sigma, comparator 1 (mV) | 8 | 16.70 (30 of 30) | 13.73 (13 of 30, 17 undecided) | no sample decided (30 undecided) | 14.36 (26 of 30, 4 undecided) | extracted |
| LU.b, farthest N+ point from a tie (um) | 20 | 9.05 | | | | drawn |
| wide-metal spacing violations | 0 | 0 | | | | drawn |
| input noise, .noise estimate (mV rms, stretch) | 1 | 1.39 | 1.57 | 1.89 | 1.76 | extracted |
| model against transistors, both ranges (mV) | 2 | no whole-quantizer thresholds | no whole-quantizer thresholds | no whole-quantizer thresholds | no whole-quantizer thresholds | model |
| encoder testbench failures | 0 | 0 | | | | RTL |
| encoder outputs unknown after reset (bits) | 0 | 0 | | | | RTL |
| encoder setup slack, slow and fast corner (ns) | 0 | 0.305 and 0.653 | | | | routed |
| encoder hold slack, slow and fast corner (ns) | 0 | 0.449 and 0.243 | | | | routed |
| encoder detailed-route violations | 0 | 0 | | | | routed |

Every row that fails stands in signoff/pending with its cause. The range toggle holds rail -
set at ±156 mV when switching to the fine range and at ±208 mV when switching to the coarse
range. At other mid-code levels the codes can stay wrong after a range change because of the
threshold error, as they do at tt with rail - set at +180 mV switched to the coarse range.
Without the bypass the banks set the decision (referral of one element 0.07 to 0.09), and the
offset is set by the cascode and the latch NMOS above them, after seven recorded attempts on
the bank Vds ("Offset of comparator 1" in doc/). At the slow corners the extracted comparator
1 has not decided by the read 2.4 ns after the edge near its threshold, which stops the
benches there ("Slow regeneration at slow_cold" in doc/notes). The threshold errors come from
the kick of the footer edge on the gate lines, and the energy of the core node by node, its
clock loads and the kick per line are in "Energy of a slice" in doc/. The design review in
doc/ keeps the reviewers' cases, the notes in doc/notes/ each design failure with its cause
and fix.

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

While clk is low no path to vss is on. The latch outputs are precharged to vdd and shorted by
a PMOS equalizer, the nodes below the latch NMOS are equalized by another PMOS, and the NMOS
reset switch joins the two bank drains. The footer under the element sources is off, so the
sources float up to the bank drains, which the cascodes hold near vb minus a threshold.

On the rising edge ckb opens the reset switch and, one stage later, ck closes the footer and
opens the precharge. Each bank draws current through its cascode and latch NMOS, and the
outputs fall together at rates set by the two banks until the latch PMOS engage and the latch
regenerates. The latch outputs drive two small inverters, whose outputs pull q up or down,
and a weak keeper holds q through the next reset phase. There is no switch that grounds the
latch NMOS sources, so the bank drains keep their Vds while the decision forms, which is what
the offset depends on (see "Offset of comparator 1").

aladroop_bias sets vb from a replica of a bank and its cascode on setref, whose saturated
elements feed a bank of elements in triode, so that the bank drains sit at a set fraction of
the setref overdrive. vb carries 10 pF of cap_cmim. The cascode gates draw charge from vb on
every rising edge, and the clocked vb settles some tens of millivolts above its operating
point, over hundreds of cycles from power-up (doc/curves/start_up.md). Every bench therefore
starts vb at its clocked level with an initial condition, a step above its operating point
that three short runs find by secant steps (aladroop/settle.py), and judges nothing in its
first three cycles. The run that checks the step must show less than 1 mV of drift from the
third to the ninth cycle, and a bench fails where vb after the lead differs by 2 mV or more
from that run, a margin for the code that the lead holds. The footer edge kicks every gate
line, and a neutralizer from each of rail and set to ck in every slice puts part of that
charge back, because those two lines have no decoupling of their own.

## Set-up and use

The test command, on a machine with the tools listed below, regenerates the netlists, draws
slice 01, runs pytest, prints the open items and runs the sign-off of both configurations:

    make test

| target | what it does | time on one core |
|---|---|---|
| make ramp | converts a ramp at tt and prints codes and power | about 5 minutes |
| make thresholds | bisects the fine-range thresholds at tt at five rounds, then runs the model's block runs, fits the model and compares it | about 20 minutes |
| make layout | draws slice 01 into build/gds (never committed) | seconds |
| make bias | vb from power-up at the four corners; no row uses this bench, so the sign-off leaves it out | about 27 minutes a corner |
| make start-up | codes from the supply rising at tt and fast_hot, comparator 1 at +114 mV from a cold start at fast_hot, and the settled start's lead, into doc/curves/start_up.md | about 35 minutes |
| make picture | draws doc/slice01_layout.png from that GDS | seconds |
| make elements | DC solve of the element mismatch of comparator 1 | not timed |
| make referral | one-device threshold steps of slice 01 at tt and slow_cold | about 10 minutes (5 on two cores) |
| make crossings | the shortest bench of each block at the crossings of the ranges | about 60 minutes on three cores |
| make plots LABEL=... | the datasheet plots from a sign-off run's folder | seconds |
| make datasheet LABEL=... | the datasheet's table of rows from a sign-off run's folder | seconds |
| make encoder | the encoder's testbench and reset test in Icarus | seconds |
| make flow | the encoder through OpenROAD-flow-scripts, slow and fast corners | about 1 minute on two cores |
| make curves-decision | decision time of slice 01 alone against overdrive at tt and slow_cold | about 1 minute on two cores |
| make curves-power | power of the whole quantizer against supply at tt | about 8 minutes on two cores |
| make energy | the ramp at tt with slice 01 from its schematic, then slice 01's energy node by node, the clock loads and the kick of the footer edge at tt and slow_cold (doc/energy.rst, doc/curves/kick.md) | about 15 minutes on two cores |

The sign-off command, `signoff`, is a tool that this project needs and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

Tools: ngspice 45, the IHP SG13G2 PDK under PDK_ROOT, KLayout's Python module under
PYTHON_EXE (for the rule script and the layout picture), Icarus Verilog (iverilog and vvp),
OpenROAD-flow-scripts under FLOW_HOME with its Yosys and OpenROAD, Python 3.11 with numpy, pytest and
gdstk (the Makefile installs them from PyPI, and matplotlib for the plots), GNU make and patch
(.ci/run installs both from Debian).

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cells/make_slices.py types out the 15 slices and the top level |
| benches/ | plain ngspice decks (ramp, noise, bias) |
| aladroop/ | Python: threshold searches, slice-alone measurement, block runs and the model's fitter, command benches, ramp decoder, flow report, datasheet table, sweeps, device tables |
| model/ | the real-number SystemVerilog model and its Icarus testbench |
| rtl/ | the thermometer-to-binary encoder |
| tb/ | the encoder's self-checking testbench around the model, its reset test and their script |
| flow/ | the OpenROAD-flow-scripts run of the encoder: script, configuration, SDC and hooks |
| layout/ | gdstk script of slice 01, the own rule script (LU.b, wide-metal spacing), the layout picture |
| signoff/ | the models configuration, the analog configuration of slice 01, the copied limits and signoff/pending |
| tests/ | pytest, own inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, offset, energy, crossings, CI time, device tables, plots, curves and a note for each design failure |
