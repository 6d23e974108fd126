Memory bisection stopped on an undecided read at fast_hot
=========================================================

In the clean-clone CI run of commit 68786ec the slice_decision bench at fast_hot (slice 01
extracted, alone in its input networks) found the threshold at +145.76 mV and the decision
time of 1.165 ns at 12 mV, and then stopped in run memory_14: in cycle 5, the cycle after the
positive full-scale cycle, at +143.41 mV, q stood at 0.9975 V at the read, between the bench's
levels of 0.264 and 1.056 V. memory_14 is the seventh and last round of the bisection of that
cycle's level, which had come within 0.23 mV of the level it was converging on, so the slice
was deciding from an overdrive of a fraction of a millivolt, with its reset nodes still off
their steady levels after the full-scale cycle (reset residue 9.3 mV at fast_hot in the whole
quantizer in the same run). The bench saves no waves in CI, so which of the two made q late is
not measured.

Cause: a read of q taken 2.4 ns after the edge does not decide every sub-millivolt overdrive
of the extracted slice at fast_hot after a full-scale cycle, and the bench treats an
undecided read as a failure, so memory_mv and the slice's decision time have no value at
fast_hot.

Fix: none made. The bench is kept as it is, since an undecided read is never a value. The
row slice_decision_time and the memory and reset_residue items stand in the pending list
with this cause; a cut of the reset residue ("Element sources held low in reset") is the
design change that would act on it.
