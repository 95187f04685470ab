# CI times (DR-13)

Per-bench wall time of one run at tt, measured with `signoff sim signoff/dsm.toml BENCH
--corner tt --samples 0` on the 8-core machine of this session, four benches at a time beside
one dsm_tt run (so each figure is under load). The sign-off runs each bench at every corner
its rows name, and ota1_psrr for 30 samples.

| bench | one run at tt | runs in a sign-off |
|---|---|---|
| switch_window | 4.9 s | 5 corners |
| ota1_ac | 8.4 s | 5 corners |
| ota1_psrr | 1.1 s | 30 samples at tt |
| ota2_ac | 4.8 s | 5 corners |
| comp | 190 s | 5 corners |
| clkgen | 128 s | 5 corners |
| int1_settle | 61 s | 5 corners |
| int1_flip | 48 s (before it was cut to cycle 9) | 5 corners |
| dac_trim | 63 s | 5 corners |
| dsm_tt | about 40 min in the CI run of commit 4e5d5e0 (six ngspice runs side by side: two inputs in three settings; the longest, gear with a 1 ns limit, sets the time) | tt |

Whole `.ci/run` on this machine: about 58 minutes (the CI run of commit 4e5d5e0, 08:03 to 09:01 UTC; dsm_tt, whose limit is 60 minutes: its longest run, +0.5 FS in gear with a 1 ns limit, took about 56 minutes). The architecture's budget is 90 minutes on 2 cores;
a 2-core run was not tried.
