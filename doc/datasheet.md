# aladroop datasheet

aladroop is a 4-bit flash quantizer for on-die supply-droop sensing in IHP SG13G2 at 1.2 V. At
every rising edge of clk it compares a supply rail (vrail) with a set-point (vset) and returns a
15-bit thermometer code, at up to 400 MS/s. Each of its 15 comparators is a precharged dynamic
latch whose discharge currents are steered by two banks of 28 triode elements, and a comparator's
threshold is set by how many of its reference elements are tied to refp, to the set-point or to
refn, so the quantizer has no resistor ladder. A range pin selects a fine range of 24 mV steps
(±192 mV) or a coarse range of 32 mV steps (±256 mV).

## Ports

| port | direction | level | function |
|---|---|---|---|
| vrail | analog in | 0.95 V ± 256 mV | rail under test, through 200 ohm of rppd inside |
| vset | analog in | 0.95 V | set-point, through 200 ohm of rppd inside |
| vrefp_f, vrefn_f | analog in | vset ± 168 mV | fine reference pair |
| vrefp_c, vrefn_c | analog in | vset ± 224 mV | coarse reference pair |
| range | digital in | CMOS | 0 selects fine, 1 selects coarse |
| clk | digital in | CMOS, 400 MHz | a rising edge starts a decision |
| therm0 to therm14 | digital out | CMOS | therm[k] is 1 when vrail - vset is above threshold k |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | 0 to 105 C |
| sample rate | 400 MS/s (clk period 2.5 ns, high for half of it) |
| set-point vset | 0.95 V |
| reference pairs | vset ± 168 mV (fine) and vset ± 224 mV (coarse), each pair decoupled inside by 2 pF |
| pin sources in the figures | vrail and vset each through 10 ohm with 0.2 pF at the pin, each reference through 50 ohm, clk through 50 ohm with 50 ps edges, 5 fF on each therm output |

The thresholds move with the source impedance of vrail and vset and with any difference between
the two, so both must be driven from equal, low impedances. The footer edge kicks the rail and
set lines, which have no decoupling of their own, and the two kicks cancel only where both lines
see the same source.

After the supply rises, vb settles over hundreds of cycles. The cascode gate line vb is held by
10 pF of cap_cmim and charged by the replica bias alone, and its clocked level lies about 60 mV
above its operating point, which every bench starts from (README, "Operation"). The replica
draws its current from elements whose gates are on setref, so it cannot fail to start. No
start-up time is given for the current core. A staircase of mid-code levels 12 mV from the
nearest threshold, one code a cycle, is not right at every level at fast_hot at any time after
the supply rises, because of the threshold error (threshold_error_fine row). The start-up
figures in doc/curves/start_up.md are of commit ccad55c, the kept core before its output latch
was widened, on the schematic, as that file says.

## Transfer function

Comparator n trips at (14 - 2n)/14 of vrefp - vset, which is 168 mV in the fine range and
224 mV in the coarse range, so comparator 0 has the highest threshold. therm[k]
comes from comparator 14 - k, and the code is the number of ones. The ideal thresholds are
therefore -168 + 24 k mV (fine) and -224 + 32 k mV (coarse) for therm[k], and the outer codes 0
and 15 are open-ended. Comparator 1 (+144 mV fine, +192 mV coarse) drives therm[13] and is the
slice that is drawn.

## Timing

While clk is low every comparator is reset: the latch outputs are precharged to vdd and the bank
drains are joined. The rising edge of clk starts the decision, and the result is latched into
each comparator's SR latch, which drives therm[k]. therm[k] is valid from the end of the
decision until the end of the next one, so it is read on the next rising edge of clk. The input
is sampled by the decision itself, so vrail must be settled at the rising edge.

| event | time |
|---|---|
| decision starts | rising edge of clk |
| therm[k] valid | clk rising edge plus the decision time, which the specification limits to 1.0 ns and which misses that limit at every corner (decision_time row below) |
| therm[k] held | until the next decision replaces it, a full clock period |
| range change | codes correct within the cycles of the range_toggle row, at that row's levels |

The shortest decision (large overdrive at fast_hot) sets the hold margin of the stage that reads
therm. The thermometer-to-binary encoder (aladroop_encoder) registers therm on the rising clk
edge after a decision, corrects single bubbles and returns code[3:0] and out_of_range two clock
cycles after the decision's own edge. The encoder's figures are in the table below.

## Specification

Each row of the specification is given with its figure at every corner at which it is
specified. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives),
slow_hot (ss, 1.08 V, 105 C, worst-case passives) and fast_hot (ff, 1.32 V, 105 C, best-case
passives). The view says what was simulated. "schematic, slice 01 extracted" is the whole
quantizer from its schematics with the kit's junction areas and estimated wire loads, with slice
01 taken from its drawn layout, extracted for capacitance. "extracted" is a figure of slice 01
itself from that extraction, "drawn" is measured on the layout and "model" comes from the
real-number model. The sign-off column repeats the verdict of the sign-off run, in which every
open row stands in the list of pending items with its cause.

<!-- specification rows: written by python3 -m aladroop.datasheet -->
Figures of the clean-clone CI run of 68786ec on 2026-12-26, read from its sign-off folders by `make datasheet`. A corner at which a row is not specified is left empty, and a corner whose bench gave no value shows the bench's own failure line.

| row | limit | unit | tt | slow_cold | slow_hot | fast_hot | view | bench | sign-off |
|---|---|---|---|---|---|---|---|---|---|
| ramp_typical: whole quantizer, fine range, 400 MS/s, slow ramp: distinct codes seen, transistors | at least 16 | codes | 16 |  |  |  | schematic, slice 01 extracted | ramp (aladroop) | met |
| ramp: whole quantizer, fine range, 400 MS/s, slow ramp: all 16 codes, none missing, transistors, every corner | at least 16 | codes | 16 | 16 | comparator 1 does not decide after the clock edge at 8.125e-08 s | 16 | schematic, slice 01 extracted | ramp (aladroop) | open, pending |
| threshold_error_fine: worst systematic threshold error of the 15 comparators against (14-2n)/14 of 168 mV, no mismatch, transistors | at most 6 | mV | thresholds_6: therm13 undecided in cycle 54 at +134.00 mV, 0.7244 V is neither below 0.24 V nor above 0.96 V | thresholds_6: vb is 616.49 mV after the lead, against 614.34 mV in the run that checked its start, so the run ... | thresholds_0: therm13 undecided in cycle 8 at +134.00 mV, 0.3508 V is neither below 0.216 V nor above 0.864 V | comparator 0 from above: lower end 0.158 V reads 1, so its threshold lies outside the bracket | schematic, slice 01 extracted | thresholds_fine (aladroop) | open, pending |
| threshold_error_coarse: worst systematic threshold error of the 15 comparators against (14-2n)/14 of 224 mV, no mismatch, transistors | at most 6 | mV | comparator 0 from above: lower end 0.214 V reads 1, so its threshold lies outside the bracket | thresholds_5: therm1 undecided in cycle 29 at -186.38 mV, 0.6497 V is neither below 0.216 V nor above 0.864 V | thresholds_0: therm13 undecided in cycle 8 at +182.00 mV, 0.8436 V is neither below 0.216 V nor above 0.864 V | comparator 0 from above: lower end 0.214 V reads 1, so its threshold lies outside the bracket | schematic, slice 01 extracted | thresholds_coarse (aladroop) | open, pending |
| offset_sigma: threshold offset sigma of comparator 1, extracted slice, fixed-seed Monte Carlo at every corner, worst corner, untrimmed | at most 8 | mV | 16.7 | 13.73 over 13 of 30 samples (sample 1: 0.6848 V is neither below 0.216 V nor above 0.864 V) | 0.2711 V is neither below 0.216 V nor above 0.864 V | 14.36 over 26 of 30 samples (sample 3: 0.6339 V is neither below 0.264 V nor above 1.056 V) | extracted | offset (aladroop) | open, pending |
| decision_time: clock edge to latched output at 12 mV overdrive, worse polarity, extracted slice | at most 1 | ns | 1.042 | decision at slow_cold: bisect_7: therm13 undecided in cycle 2 at +141.19 mV, 0.6438 V is neither below 0.216 ... | decision at slow_hot: bisect_6: therm13 undecided in cycle 1 at +142.12 mV, 0.7697 V is neither below 0.216 V ... | 1.188 | extracted | decision (aladroop) | open, pending |
| range_toggle: clock cycles until the codes are correct after the range pin toggles, input held mid-code, both directions, transistors. The cycle counts hold at the toggle bench's four levels of rail - set (+156 mV switched to fine, +208 mV switched to coarse, -156 mV switched to fine, -208 mV switched to coarse). At other mid-code levels the codes can stay wrong after a range change because of the threshold error, as they do at tt with rail - set at +180 mV switched to the coarse range. | at most 4 | cycles | 3 | 3 | 4 | never right within the six observed cycles | schematic, slice 01 extracted | toggle (aladroop) | open, pending |
| power: average supply power of the whole quantizer at 400 MS/s, transistors | at most 3.6 | mW | 3.519 |  |  |  | schematic, slice 01 extracted | ramp (aladroop) | met |
| model_fine: worst difference between a model threshold and the same threshold on transistors, same corner, fine range | at most 2 | mV | thresholds_6: therm13 undecided in cycle 54 at +134.00 mV, 0.7244 V is neither below 0.24 V nor above 0.96 V | thresholds_6: vb is 616.49 mV after the lead, against 614.34 mV in the run that checked its start, so the run ... | thresholds_0: therm13 undecided in cycle 8 at +134.00 mV, 0.3508 V is neither below 0.216 V nor above 0.864 V | comparator 0 from above: lower end 0.158 V reads 1, so its threshold lies outside the bracket | model | thresholds_fine (aladroop) | open, pending |
| model_coarse: worst difference between a model threshold and the same threshold on transistors, same corner, coarse range | at most 2 | mV | comparator 0 from above: lower end 0.214 V reads 1, so its threshold lies outside the bracket | thresholds_5: therm1 undecided in cycle 29 at -186.38 mV, 0.6497 V is neither below 0.216 V nor above 0.864 V | thresholds_0: therm13 undecided in cycle 8 at +182.00 mV, 0.8436 V is neither below 0.216 V nor above 0.864 V | comparator 0 from above: lower end 0.214 V reads 1, so its threshold lies outside the bracket | model | thresholds_coarse (aladroop) | open, pending |
| encoder_bench: self-checking bench of the encoder around the quantizer model, Icarus | at most 0 | failures | 0 |  |  |  | RTL | encoder (aladroop) | met |
| encoder_reset: encoder outputs unknown after reset, Icarus | at most 0 | bits | 0 |  |  |  | RTL | encoder (aladroop) | met |
| flow_setup_slow: encoder, routed, setup slack at the slow corner with 5% derate | at least 0 | ns | 0.3051 |  |  |  | routed | flow (aladroop) | met |
| flow_hold_slow: encoder, routed, hold slack at the slow corner with 5% derate | at least 0 | ns | 0.449 |  |  |  | routed | flow (aladroop) | met |
| flow_setup_fast: encoder, routed, setup slack at the fast corner with 5% derate | at least 0 | ns | 0.6534 |  |  |  | routed | flow (aladroop) | met |
| flow_hold_fast: encoder, routed, hold slack at the fast corner with 5% derate | at least 0 | ns | 0.2425 |  |  |  | routed | flow (aladroop) | met |
| flow_routing: encoder, detailed-route violations | at most 0 | violations | 0 |  |  |  | routed | flow (aladroop) | met |
| rule_lu_b: LU.b: farthest point of an N+ area outside a well from a substrate tie, drawn slice 01 | at most 20 | um | 9.05 |  |  |  | drawn | rules (aladroop) | met |
| rule_wide_metal: space beside wide lines on Metal1 to Metal5 and TopMetal2, drawn slice 01 | at most 0 | violations | 0 |  |  |  | drawn | rules (aladroop) | met |
| sndr: fine-range SNDR of the model for a near-full-scale sine | at least 22 | dB | thresholds_6: therm13 undecided in cycle 54 at +134.00 mV, 0.7244 V is neither below 0.24 V nor above 0.96 V | thresholds_6: vb is 616.49 mV after the lead, against 614.34 mV in the run that checked its start, so the run ... | thresholds_0: therm13 undecided in cycle 8 at +134.00 mV, 0.3508 V is neither below 0.216 V nor above 0.864 V | comparator 0 from above: lower end 0.158 V reads 1, so its threshold lies outside the bracket | model | thresholds_fine (aladroop) | stretch |
| noise: input-referred comparator noise, an estimate from .noise | at most 1 | mV rms | 1.385 | 1.57 | 1.888 | 1.764 | extracted | noise (aladroop) | stretch |
| slice_decision_time: clock edge to latched output at 12 mV about its own threshold, worse polarity, extracted slice 01 alone with its input networks | at most 1 | ns | 1.061 | slice_decision at slow_cold: steady_7 at slow_cold: cycle 2 at +141.30 mV: q is undecided, 0.3214 V is ... | slice_decision at slow_hot: 0.7896 V is neither below 0.216 V nor above 0.864 V | slice_decision at fast_hot: memory_14 at fast_hot: cycle 5 at +143.41 mV: q is undecided, 0.9975 V is neither ... | extracted | slice_decision (aladroop_slice_01) | open, pending |
<!-- end of specification rows -->

Threshold figures have a resolution of 0.31 mV and offsets one of 0.39 mV. A bench that stops
on a bracket end or on an output between levels at a read gives no value at that corner, and
the table shows its failure line. The offset sigma is taken over the samples that gave a
value. At slow_cold and slow_hot the extracted comparator 1 has not decided by the read 2.4 ns
after the edge near its threshold, because without a bypass the outputs part late in the high
phase and the drawn wiring adds 0.15 to 0.2 ns (doc/notes, "Slow regeneration at slow_cold"),
and this stops the threshold searches, the decision benches, most offset samples and the ramp
at slow_hot. The threshold errors come from the kick of the footer edge on the gate lines
(doc/notes, "Kick of the footer edge on the gate lines"), and the offset from the cascode and
the latch NMOS above the banks ("Offset of comparator 1"). Every open row stands in the
pending list with its cause.

## Curves

### Transfer

![ramp transfer](ramp.png)

Codes of the whole quantizer on a slow ramp in the fine range at 400 MS/s, each cycle placed at
the input at its clock edge, with the ideal thresholds in grey.

### Threshold error

![threshold error](thresholds.png)

Threshold error of each comparator, approached from above and from below, in both ranges. A
corner whose threshold search stopped on a bracket end has no curve. The kept core has no
curve at any corner: in the clean-clone CI run of 68786ec every search stopped on a bracket
end, an undecided read or an unsettled start (the table above), and `make plots` ends in
failure for it. The plot shown is the one of the clean-clone CI run of 399ee93, on the earlier
core with the bypass, as its title says.

### Offset

![offset histogram](offset.png)

Thresholds of comparator 1 over the 30 fixed-seed mismatch samples of the offset bench at the
corner of the greatest sigma, from its per-sample run folders. This is tt (16.7 mV over 30 of 30
samples); at slow_cold 13 and at fast_hot 26 of the 30 samples gave a threshold, and at slow_hot
none did, so the row's worst corner has no histogram.

### Decision time against overdrive

![decision time](decision.png)

Clock edge to q of slice 01 alone, extracted, in its input networks, for steps of 1, 3, 6, 12,
24 and 48 mV about its own threshold at tt and slow_cold. Each step follows a full-scale cycle
above, one below and a settling cycle, as in the decision bench. The figures are in
doc/curves/decision_time.csv, from `make curves-decision` on commit 6f22300 (the kept core with
the widened output latch). At slow_cold the slice's own threshold search stops on q at 0.37 V
at a read, so that corner has no curve.

| overdrive (mV) | tt, rising q (ns) | tt, falling q (ns) |
|---|---|---|
| 1 | 1.184 | 1.142 |
| 3 | 1.139 | 1.088 |
| 6 | 1.104 | 1.050 |
| 12 | 1.065 | 1.009 |
| 24 | 1.023 | 0.967 |
| 48 | 0.981 | 0.925 |

The rising edge of q is the slower at every point. The time falls by about 40 ps for each
doubling of the overdrive, a regeneration time constant near 60 ps at tt.

### Power against supply

![power](power.png)

Average supply power of the whole quantizer converting the ramp at 400 MS/s at tt, for supplies
of 1.08, 1.2 and 1.32 V, with slice 01 extracted. The figures are in doc/curves/power.csv, from
`make curves-power` on commit 5140f9f, the earlier core with the bypass, started from the
operating point. They were not run again for the kept core; its power at tt with vb settled is
the power row of the table above.

| supply (V) | power (mW) | codes on the ramp |
|---|---|---|
| 1.08 | 2.25 | 16 |
| 1.20 | 2.91 | 16 |
| 1.32 | 3.61 | 16 |

Power grows a little faster than the square of the supply.
The 1.2 V point was the power row of the sign-off run of that commit.

### Model spectrum

![model spectrum](spectrum.png)

Spectrum of the real-number model's codes for a coherent sine of 1024 samples, 127 cycles, at
95 % of the fine range's full scale (±192 mV), with the parameters fitted at tt in the thresholds_fine
bench of the clean-clone CI run of commit 399ee93, on the earlier core with the bypass. The kept
core has no spectrum yet, because its whole-quantizer threshold search stops before the model
runs. The earlier core's SNDR was 25.9 dB at tt and 25.1 dB at
slow_hot (the sndr row of that run). The model takes each threshold from the slice alone and a kick term
from the same slice among the other fourteen lumped into two slices, and lies within 2.19 mV of
the transistors' thresholds at tt and 4.78 mV at slow_hot in that run (the model_fine row and
"Model thresholds at the range ends" in doc/notes), so the spectrum is close to, but not the
same as, that of the whole quantizer.

### Layout

![slice 01](slice01_layout.png)

Slice 01, second drawing (39.58 by 120.65 um, 4775 um2 in the clean-clone CI run of 68786ec), drawn by
layout/slice01.py and rendered by `make picture`.

## Regenerating

| command | writes | time |
|---|---|---|
| make datasheet LABEL=... | the specification table above, from build/signoff of a sign-off run of both configurations | seconds |
| make plots LABEL=... | ramp, thresholds, offset, decision, power and spectrum plots in doc/ | seconds |
| make curves-decision | doc/curves/decision_time.csv, slice 01 extracted, tt and slow_cold | about 1 minute on two cores |
| make curves-power | doc/curves/power.csv, whole quantizer at tt, three supplies | about 8 minutes on two cores |

Both sweeps run outside CI, and each file in doc/curves says the command, date and commit that
made it. A point that failed keeps its failure line in the file.
