# CI times

The figures below come from one `.ci/run` in a fresh clone on this 8-core machine, started
2026-12-20 15:25 UTC on commit 66f16f5, and from whole-modulator runs made outside CI the same
day (named as such). A later machine may have only two cores; a two-core run was not tried.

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
| clkgen | 5 corners, 10 samples | about 15 s (17 to 29 s since it runs at reltol 1e-4) |
| comp | 5 corners, 30 samples | 6 to 43 s |
| int1_settle, int1_flip, dac_trim | 5 corners each | 1 to 4 min |
| dsm_tt, agree | 1 and 5 corners, two 274-cycle runs each | up to the bench limit (25 min in that run, 12 min since) |
| int1 configuration (DRC, LVS, extraction, rows) | once | about 25 s |

The whole `.ci/run` took 43 minutes (15:25 to 16:08 UTC), over the 30 minute aim: the
whole-modulator benches ran to their 25 minute limit and the planted DAC fault reran dac_trim at
five corners in 13 minutes. With the bench limit at 12 minutes the whole-modulator benches end
earlier; that run was not repeated in this session.
