Model thresholds at the range ends
==================================

The real-number model (model/aladroop_model.sv) takes each comparator's trip levels from
block runs: every slice alone in the top level's input and reference networks, with the gate
loads of the other fourteen, bisected from above and from below (aladroop/blocks.py), and
slice 01 alone at 48 and 24 mV of overdrive for the decision law. In the whole quantizer the
fifteen slices kick the shared lines at once, while a slice alone sees only its own kick, so
the model adds a term for the other slices: each slice's own line deviations during
integration, measured in its block run, summed over the other fourteen, times a sensitivity of
the comparator to each line that is counted from its reference-bank wiring.

In the first run of the thresholds_fine bench with the model (``signoff sim
signoff/aladroop.toml thresholds_fine --corner tt``, slice 01 extracted, 2026-12-25), the
middle comparators agreed within about 2 mV, but the ends did not: comparator 0 lay at
+199.4 mV in the model against +169.25 mV on the transistors, and comparator 14 at -150.9 mV
against -161.75 mV, a worst error of 32.7 mV against the 2 mV of the model rows. The summed
kicks predicted about 38 mV on rail and set against 24 and 25 mV measured in the whole
quantizer, but rail and set move together, and the counted sensitivity turns a common move of
both into no change of rail - set, so the term moved the model by less than 1 mV.

What the ends respond to is the common-mode level of the input lines against the reference
lines, through the element curvature (see "Kick of the footer edge on the gate lines"). The
next attempt is to measure that sensitivity on each slice alone, with rail and set both
offset by the predicted sum of the other slices' kicks, bisected beside the first pass. It
roughly doubles the block runs' cost (about 4.5 CPU minutes a range and corner today).

Decision run of the coarse bench
--------------------------------

The block decision run of slice 01 is a fine-range deck. In the clean-clone CI run of commit
9bc6d26 the coarse bench gave it slice 01's coarse threshold (+210 mV slice alone at tt), about
50 mV above the slice's fine threshold, so the slice decided 1 where the run asked for 0
("cycle 6: q reads 1") and the bench failed at tt and slow_hot after printing its thresholds.
The coarse bench now finds slice 01's fine threshold alone as well and times the decision
about it (commit 68e6ba9, in whose CI run both coarse benches printed model_error_mv).
