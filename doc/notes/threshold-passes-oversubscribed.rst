Parallel threshold passes starved the ramp bench
================================================

To halve the run time of the threshold benches, each search ran its descending and ascending
passes as two ngspice runs side by side. The sign-off scheduler counts one core a bench run,
so the first clean-clone CI run of 2026-12-25 started 12 ngspice runs on 8 cores. None of the
four ramp runs finished within its 20 minutes, although the same deck takes 5 minutes with
four runs in parallel and nothing else. ramp_typical therefore gave no value, and the
planted range-select fault could not be judged.

The passes are again one transient a schedule, so that every bench run holds exactly one
core. In the second clean-clone run the four ramp runs finished in about 4.5 minutes.
