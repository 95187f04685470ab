# CI times

The sign-off's cost is set by its ten whole-modulator runs (`agree`, two inputs at five
corners), which take about two thirds of the CPU. This page gives the wall and CPU time of the
CI runs of this design, the CPU of each bench, and the cost of a whole run. `.ci/run` prints
the wall and CPU time of `make test` and the CPU of each bench, which `.ci/cputime.py` samples
from /proc once a second (each process's last second is not counted, so short runs read a
little low). Every run below was made on this 8-core machine, in a fresh clone with an empty
HOME.

## CI runs

| commit | cores | wall time of `.ci/run` | CPU of `make test` | dsm rows | dsm faults | verdict |
|---|---|---|---|---|---|---|
| 6b2339e (before the changes below) | 8 | 3116 s (52 min) | about 17,000 s (estimated from its benches) | 2354 s | 698 s | SIGNOFF PASS |
| c5df8d4 (whole runs at trtol 14) | 8 | 2282 s (38 min) | 16,594 s | 2081 s | 139 s | SIGNOFF PASS |
| 34644f4 | 6 (`taskset -c 2-7`), beside the two-core run | 3000 s (50 min) | 17,100 s | 2792 s | 142 s | SIGNOFF PASS |
| 34644f4 | 2 (`taskset -c 0,1`), beside the six-core run for its first 50 min | 8677 s (145 min) | 17,079 s | 8330 s | 261 s | SIGNOFF PASS |
| deb437d (first sizing of ota2's CMFB amplifier, left out) | 8 | 2464 s (41 min), one whole run restarted late | 15,006 s | not kept | not kept | SIGNOFF PASS |
| c045bf8 | 8 | 1874 s (31 min), one whole run restarted early | 13,437 s | 1722 s | 104 s | SIGNOFF PASS |

Neither aim is met: 30 min on eight cores and 100 min on two (`ci-time` in `signoff/pending`).
The two-core run took 145 min, past the 120-minute limit at which a submission lands, so a
two-core host of this speed cannot land the project until its CPU falls.
On eight cores the dsm rows start the ten whole runs about seven minutes in, and these then
run side by side for 20 to 30 minutes; on two cores the CI is bound by its CPU, 13,400 to
17,100 s on this machine, so it takes about as long as half of that (c045bf8 was not run on
two cores; its CPU would take about 112 min there). A whole run that stalls is restarted from
the beginning, so a late stall adds its CPU and its wall time to the CI (deb437d: the tt +0.5
FS run, about 10 min on eight cores), an early one almost nothing (c045bf8: fast_cold +0.5
FS at 4.6 us, 78 s of CPU).

## CPU by bench

From the six-core CI run of 34644f4 and the eight-core CI run of c045bf8, summed over every
corner and sample.

| bench | runs | CPU, 34644f4 | CPU, c045bf8 |
|---|---|---|---|
| agree | 5 corners, two whole runs and the model half each | 10,679 s | 8418 s |
| model | 5 corners, 70 block runs each | 1605 s | 1171 s |
| comp | 30 mismatch samples at tt | 1415 s | 1047 s |
| dac_trim | 5 corners, four transients each | 575 s | 470 s |
| flow | once, two cores | 500 s | 418 s |
| clkgen | 5 corners and 10 mismatch samples | 435 s | 339 s |
| trim | 5 corners, 20 samples each | 370 s | 337 s |
| fault ci2_half | model at tt | 328 s | 232 s |
| int1_settle | 5 corners | 230 s | 204 s |
| fault dac_swapped | dac_trim at tt, with the copy's build | 122 s | 82 s |
| ota2_ac, ota1_ac | 5 corners each (c045bf8: with the CM deck) | 105 s, 95 s | 62 s, 75 s |
| int1 configuration | DRC, LVS, extraction, its rows and faults | 65 s | 44 s |
| ota_offset, ota1_psrr | 30 mismatch samples at tt each | 20 s, 12 s | 19 s, 11 s |
| other (cells, logic, the logic fault) | | 9 s | 3 s |
| total | | 16,561 s | 12,932 s |

The same benches took about a quarter less CPU in the CI of c045bf8, which ran alone on the
machine, than in that of 34644f4, which ran beside the two-core CI. In the CI of c045bf8 the
ten whole runs took 8285 s with the early restart and the model half of `agree` 28 to 31 s a
corner.
In the CI of 34644f4 the whole runs took 10,300 s and the model half of `agree` 37 to 61 s a
corner, down from 206 to 233 s in the CI run of c5df8d4. The changes that cut the rest, against the
CI run of 6b2339e: `dsm_tt` and its two whole runs left the sign-off (the locked rows read
`agree` at tt); the planted Ci2 and DAC faults each run their bench once, at tt; `agree`'s
model half runs only the block runs its DC means need; the int1 benches are shorter
(`doc/design-notes.md`); and no deck runs twice at a corner (int1_flip, dac_sign and the corner
runs of comp and switch_window went into the model bench and dac_trim).

## Whole-modulator runs

| run | cycles | time points a cycle | rejected | Newton iterations a point | CPU |
|---|---|---|---|---|---|
| first cut, tt (the review of the first cut) | 20 | 457 | 21 % | 4.1 | about 15 s a cycle |
| lean clkgen, first-cut comp, gear reltol 1e-4, tt (outside CI) | 40 | 492 | 28 % | 5.1 | 10.7 s a cycle |
| same, trap reltol 1e-3, tt (outside CI) | 40 | 119 | 21 % | 5.9 | 2.4 s a cycle |
| lean clkgen and comp, trap reltol 1e-3, slow_cold, +0.5 FS (outside CI) | 274 | 129 | 20 % | 5.7 | 1232 s (20.5 min) |
| merged parallel devices in the drawn cells, tt (outside CI) | 40 | 121 | 20 % | 4.4 a try | 92 s (160 s with every finger) |
| merged, clock breakpoints after each edge, tt, idle machine, measured before this change (outside CI) | 262 | 156 | 17 % | 5.0 | 666 s |
| the same at the five corners, ten runs side by side, measured before this change (outside CI) | 274 | 152 to 158 | 17 to 19 % | 4.8 to 5.0 | 631 to 685 s |
| chgtol 1e-13, tt (outside CI, rejected: y2 moved 2.5 mV) | 40 | 110 | 9 % | 5.0 | 27 % fewer iterations |
| chgtol 3e-14, tt (outside CI) | 40 | 133 | 14 % | 5.2 | 9 % fewer iterations |
| in the CIs of 7585d55 and 6b2339e, twelve runs beside every other bench | 274 | 161 to 167 | 16 % | 4.7 to 4.9 | 868 to 952 s |
| trtol 14, tt, beside other work (outside CI) | 274 | 128 | 12 % | 4.9 | 830 s (1049 s at trtol 7 beside it) |
| trtol 14 in the CI of c5df8d4 (rejected: two stalls in a row at slow_hot) | 274 | 127 to 132 | 11 to 12 % | 4.7 to 5.0 | 721 to 816 s |
| trtol 7 in the six-core CI of 34644f4, ten runs beside every other bench | 274 | 161 to 167 | 15 to 18 % | 4.7 to 4.9 | 988 to 1077 s |
| trtol 7, tt, +0.5 FS, on a core of its own (outside CI) | 274 | 165 | 16 % | 4.85 | 1051 s (3.8 s a cycle) |
| trtol 7 in the eight-core CI of c045bf8, ten runs beside every other bench | 274 | 161 to 167 | 15 to 18 % | 4.7 to 4.9 | 782 to 862 s |

The budget is 10 min of CPU for a 322-cycle run at every corner, 1.86 s a cycle. The runs
take 3.8 s a cycle on a core of their own and 3.6 to 3.9 s a cycle in CI, so the
budget is missed (`whole-run-cpu` in `signoff/pending`). `doc/design-notes.md` gives the
profile of a run: 80 % of its time points are set by clkgen's own edges.

## Short int1 benches (outside CI)

One run of each version at each of the five corners on 2026-12-21, two ngspice at a time beside
other work. The CPU is that of the ngspice process, and it moves by up to about 20 % with the
load. dac_sign has since been folded into dac_trim.

| bench | CPU a corner, long | CPU a corner, short |
|---|---|---|
| int1_settle | 155 to 196 s | 35 to 59 s |
| int1_flip | 195 to 240 s | 148 to 172 s |
| dac_trim | 128 to 151 s | 64 to 90 s |
| dac_sign | 89 to 100 s | 41 to 58 s |
