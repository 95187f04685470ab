# CI times

The figures below come from one `.ci/run` in a fresh clone on this 8-core machine, started
2026-12-20 20:33 UTC on commit 37e4f46, and from whole-modulator runs made outside CI the same
day (named as such). A later machine may have only two cores; a two-core run was not tried, and
the twelve whole-modulator runs alone would need about two hours of it.

## Whole-modulator runs

| run | cycles | time points a cycle | rejected | Newton iterations a point | CPU |
|---|---|---|---|---|---|
| first cut, tt (the review of the first cut) | 20 | 457 | 21 % | 4.1 | about 15 s a cycle |
| lean clkgen, first-cut comp, gear reltol 1e-4, tt (outside CI) | 40 | 492 | 28 % | 5.1 | 10.7 s a cycle |
| same, trap reltol 1e-3, tt (outside CI) | 40 | 119 | 21 % | 5.9 | 2.4 s a cycle |
| lean clkgen and comp, trap reltol 1e-3, slow_cold, +0.5 FS (outside CI) | 274 | 129 | 20 % | 5.7 | 1232 s (20.5 min) |
| lean clkgen and comp, trap xmu 0.4, tt, in CI | 274 | - | - | - | stopped by the bench limit (then 25 min) after more than 16 min of CPU |
| merged parallel devices in the drawn cells, tt (outside CI) | 40 | 121 | 20 % | 4.4 a try | 92 s (160 s with every finger) |
| merged, clock breakpoints after each edge, tt, idle machine (outside CI) | 262 | 156 | 17 % | 5.0 | 666 s |
| the same at the five corners, ten runs side by side (outside CI) | 274 | 152 to 158 | 17 to 19 % | 4.8 to 5.0 | 631 to 685 s |

The budget is 10 min of CPU for a 322-cycle run at every corner, 1.86 s a cycle. The runs
take 2.4 to 2.6 s a cycle, so the budget is missed by about a third (`whole-run-cpu` in
`signoff/pending`). A run that ngspice stalls is run again from the start (benches/wholerun.py),
which adds up to one more run's CPU at that corner.

## Bench times in the CI run

| bench | runs | wall time of one run |
|---|---|---|
| switch_window | 5 corners | about 5 s |
| ota1_ac, ota2_ac | 5 corners each | about 20 s |
| ota1_psrr, ota_offset | 30 samples each | 1 to 2 s |
| clkgen | 5 corners, 10 samples | 17 to 29 s (reltol 1e-4) |
| comp | 5 corners, 30 samples | 6 to 43 s |
| int1_settle, int1_flip, dac_trim | 5 corners each | 1 to 4 min |
| dsm_tt, agree | 1 and 5 corners, two 274-cycle runs each, all twelve side by side | 1591 to 1683 s (930 to 993 s of CPU each, no run restarted) |
| int1 configuration (DRC, LVS, extraction, rows) | once | about 40 s |
| planted faults of dsm (two pytest cases, dac_swapped through dac_trim at five corners) | once | 563 s |

The whole `.ci/run` took about 46 minutes (20:33 to 21:19 UTC), over the 30 minute aim. The
twelve whole-modulator runs take 28 minutes of it, because each needs about 1000 s of CPU when
they share the machine with the block benches (666 s alone), and the planted DAC fault follows
with 9 minutes. CI's own limit is two hours, so one restarted run (at most another 28 minutes)
still fits.
