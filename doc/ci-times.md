# CI times

Whole-modulator runs made outside CI are named as such; the bench times come from the CI run
named below. A later machine may have only two cores. A two-core run was not tried: the CPU
seconds of the CI run below come to about 17,000, so it would take well over two hours there.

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
| chgtol 1e-13, tt (outside CI, rejected: y2 moved 2.5 mV) | 40 | 110 | 9 % | 5.0 | 27 % fewer iterations |
| chgtol 3e-14, tt (outside CI) | 40 | 133 | 14 % | 5.2 | 9 % fewer iterations |
| in CI of 7585d55 and of 6b2339e (the same figures), twelve runs beside every other bench | 274 | 161 to 167 | 16 % | 4.7 to 4.9 | 868 to 952 s |

The budget is 10 min of CPU for a 322-cycle run at every corner, 1.86 s a cycle. The runs
take 2.4 to 2.6 s a cycle, so the budget is missed by about a third (`whole-run-cpu` in
`signoff/pending`). A run that ngspice stalls is run again from the start (benches/wholerun.py),
which adds up to one more run's CPU at that corner.

## Bench times in the CI run

The figures below are wall times from one `.ci/run` in a fresh clone with an empty HOME,
started 2026-12-21 00:57 UTC on commit 7585d55 on this 8-core machine. The sign-off command runs
the benches side by side, so a bench's wall time includes its share of the load.

| bench | runs | wall time of one run |
|---|---|---|
| switch_window, ota1_ac, ota2_ac | 5 corners each | 21 to 110 s |
| ota1_psrr, ota_offset | 30 samples each | 1 s |
| clkgen | 5 corners, 10 samples | 17 to 32 s |
| comp | 5 corners, 30 samples | 13 to 71 s |
| int1_settle, int1_flip | 5 corners each | 232 to 386 s |
| dac_trim, dac_sign | 5 corners each | 144 to 231 s, 88 to 101 s |
| trim | 5 corners, 20 samples | 3 to 7 s |
| model | 5 corners | 269 to 281 s (345 to 373 s of CPU, 60 mismatch runs of about 1 s among them) |
| logic | once | 2 s |
| flow | once, two cores | 588 s |
| dsm_tt, agree | 1 and 5 corners, two 274-cycle runs each (agree also runs its model half), all side by side | 1780 to 1874 s (868 to 952 s of CPU a run, no run restarted) |

| phase of `.ci/run` | wall time |
|---|---|
| pip, pytest, netlist check, layout and extraction, int1 configuration | about 1 min |
| dsm sign-off, every row (`spec`) | 2603 s (2354 s in the CI of 6b2339e) |
| dsm planted faults (`faults`: five, run side by side, each at two runs at a time) | 622 s (698 s) |
| whole `.ci/run` | 3286 s, 55 min (3116 s, 52 min) |

The whole CI takes 52 to 55 minutes, nearly twice the architecture's 30 minute aim (`ci-time` in
`signoff/pending`). The aim is out of reach while a whole-modulator run costs what it does:
the twelve runs alone need about 11,000 s of CPU under load, and the model, the agree bench's
model halves, the trim samples, the flow and the block benches add about 6,000 s, so even a
perfect packing onto eight cores takes 35 minutes before the faults. The faults then rerun
their rows at every corner, two runs at a time. In the CI of ea72301 the planted Ci2 fault,
which reruns the model bench five times, held the fault phase at 1026 s (61 min in all); with
the model's two int1 pole runs side by side it took 622 s.
