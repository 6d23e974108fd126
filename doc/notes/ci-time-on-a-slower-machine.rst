CI over its CPU budget on a slower machine
==========================================

The clean-clone CI run of commit 994fda8 took 236 CPU minutes of user and system time for the
whole of ``.ci/run``, against a budget of 200, where the run of 68786ec had taken 119. Both runs
gave the same figure in every row, so each simulated the same work, and each bench took 1.8 to
2.2 times its CPU time in the run of 68786ec. The machine is the cause, and no bench grew. On
two such cores the run would take about two hours, over the 120 minutes that CI may take. The
run of 06be62b, with the planted faults' runs counted, took 249 CPU minutes.

The table was also incomplete, because it counted the spec runs alone. aladroop/ci_time.py now
takes the spec folders of the planted faults' runs as well and names each such row after its
fault. The fault that swaps the reference selector reruns ramp_typical at tt.

ngspice's KLU solver was tried on the whole-quantizer decks. One decision transient at tt
(bisect_0 of the decision bench), run alone under the start-up file that signoff writes, took
26.2, 21.6 and 19.9 s without ``.option klu`` and 23.1, 20.6 and 19.9 s with it, each pair run
back to back. ``signoff sim`` of the decision bench at tt with it took 121 s for the secant runs
and about 20 s a bisection transient, as the CI run had without it, so it was not kept. One
earlier pair under the kit's own start-up file had read 17.2 s against 25.6 s, with both runs
sharing the machine. A single timing on this machine carries a spread of about a quarter.

No fix is made yet. Each saving that is left changes figures: the settled start's secant runs
(about 2 CPU minutes for each whole-quantizer bench and corner, and 10 s for each offset
sample), the memory bisection of the decision bench (18 transients at tt) and the threshold
searches, which stop without a figure at every corner. Cutting any of them changes the bench's
figures and needs a clean-clone run of its own, so it stays pending (ci_time in
signoff/pending).
