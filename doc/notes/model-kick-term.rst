Model thresholds at the range ends
==================================

The real-number model (model/aladroop_model.sv) takes each comparator's trip levels from
block runs: every slice alone in the top level's input and reference networks, with the gate
loads of the other fourteen, bisected from above and from below (aladroop/blocks.py), and
slice 01 alone at 48 and 24 mV of overdrive for the decision law. In the whole quantizer the
fifteen slices kick the shared lines at once, while a slice alone sees only its own kick, so
the model needs a term for the other slices. The first cut took each slice's own line
deviations during integration, measured in its block run, summed them over the other
fourteen, and weighted each line by a sensitivity counted from the comparator's
reference-bank wiring.

In the first run of the thresholds_fine bench with the model (``signoff sim
signoff/aladroop.toml thresholds_fine --corner tt``, slice 01 extracted, 2026-12-25), the
middle comparators agreed within about 2 mV, but the ends did not: comparator 0 lay at
+199.4 mV in the model against +169.25 mV on the transistors, and comparator 14 at -150.9 mV
against -161.75 mV, a worst error of 32.7 mV against the 2 mV of the model rows. The summed
kicks predicted about 38 mV on rail and set against 24 and 25 mV measured in the whole
quantizer, but rail and set move together, and the counted sensitivity turns a common move of
both into no change of rail - set, so the term moved the model by less than 1 mV.

Search for the mechanism
------------------------

What the ends respond to was looked for on slices 0, 2, 7 and 14 alone at tt in the fine
range (development runs of 2026-12-25 on the schematic, run from scratch scripts that
changed the slice-alone bench's text; their folders were not kept). In the whole quantizer
comparator 0 lies 30 mV below its slice-alone threshold, comparator 2 11 mV and comparator
14 11.5 mV. None of these moved a slice alone by more than 6 mV:

- rail and set both 25 mV above the reference lines, a DC source in series with each input
  resistor: comparator 0 +5.7 mV, 14 -1.6 mV, 2 +3.1 mV, 7 0 mV. This is the term that the
  first attempt planned, and it has the wrong sign;
- 10 and 30 fF from ck onto rail and set, which raise their mean deviation during
  integration by 2.4 and 7 mV: comparator 0 +0.8 and +2.7 mV, comparator 14 -0.4 and -1.6 mV;
- 252 fF from ck to vss, the fourteen neutralizers that the bench ties to vss: no change
  beyond 0.8 mV;
- vb 20 mV higher, a DC source between the bias and the cascodes: no change beyond 0.4 mV,
  although in the whole quantizer vb climbs from 0.613 to 0.633 V over 300 ns while alone
  it stays within 1 mV of 0.613 V.

What the whole quantizer has and these benches lack is fourteen footer edges that pull
their element sources down under every gate line at once, each answered by its own
neutralizers, with a timing that a capacitor from ck does not copy.

Attempts
--------

1. A term counted from the reference wiring, the sum of the other slices' mean line
   deviations times each line's weight in the banks (above): 32.7 mV at tt (clean-clone CI
   run of 68e6ba9).
2. The other fourteen slices lumped: every slice is run a second time with the others in
   place of their gate loads, as two lumped slices, the ones whose thresholds lie above it
   and the ones below. Each has the summed elements, wire capacitances and neutralizers of its
   members and one core and output latch whose devices are multiplied by their count
   (aladroop/slice.py), so every footer edge kicks the lines and every neutralizer answers
   from ck as in the whole quantizer, while the group decides as its members do. The kick
   term of a comparator is the shift of its mean trip level between the two runs; the model
   keeps the slice's own hysteresis. A lumped run costs about as much as a slice alone (17
   against 15 s at tt). In ``signoff sim signoff/aladroop.toml thresholds_fine --corner tt``
   (development run of 2026-12-25, the code of this attempt with the whole-quantizer search
   at three rounds, slice 01 extracted; model figures against that schematic) the kick terms were -32.2 mV for comparator 0 and -11.3 mV for
   comparator 14, and the model came within 2.97 mV of the transistors, from 32.7 mV. The
   worst was comparator 2 from below (model +119.22 mV, transistors +116.25 mV); comparators
   8 to 10 lay 1.4 to 2.2 mV above the transistors.
3. The whole-quantizer search read each threshold to 1.25 mV, the half-width of its last
   interval, so up to 1.25 mV of the model's error could lie on the transistor side. Five
   rounds in place of three read it to 0.31 mV, at about two more whole-quantizer runs (two
   CPU minutes) a range and corner; the run below took ten transients and 9.5 CPU minutes for
   the search. With the kick terms of attempt 2 unchanged, the same development run at five
   rounds put the model within 2.19 mV of the transistors at tt, fine range. The worst is now
   comparator 5 from below (model +48.00 mV, transistors +45.81 mV), where the slice alone
   reads 1.6 mV of hysteresis (+46.63 and +48.20 mV) that the whole quantizer does not show;
   comparator 2 lies 1.4 and 2.0 mV above the transistors, and the model lies about 1 mV
   above them over most of the range, which neither run explains.

In the clean-clone CI run of commit 399ee93 (attempts 2 and 3 together, slice 01 extracted)
the model lay within 2.19 mV of the transistors at tt and 4.78 mV at slow_hot in the fine
range, and within 2.11 and 5.17 mV in the coarse range. At slow_hot the worst is comparator 1
from above (model +144.53 mV, transistors +149.31 mV), where the slice alone reads 4 mV of
hysteresis, and the lower half of the model lies about 2 mV above the transistors. At
slow_cold and fast_hot the whole-quantizer search stops on a bracket end, so the model is not
compared there. After three recorded attempts the rows stay unmet with these figures.

Decision run of the coarse bench
--------------------------------

The block decision run of slice 01 is a fine-range deck. In the clean-clone CI run of commit
9bc6d26 the coarse bench gave it slice 01's coarse threshold (+210 mV slice alone at tt), about
50 mV above the slice's fine threshold, so the slice decided 1 where the run asked for 0
("cycle 6: q reads 1") and the bench failed at tt and slow_hot after printing its thresholds.
The coarse bench now finds slice 01's fine threshold alone as well and times the decision
about it (commit 68e6ba9, in whose CI run both coarse benches printed model_error_mv).
