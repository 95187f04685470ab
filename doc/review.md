# Review table

Each fault found in the plan (the design review of the architecture plan, DR-1 to DR-14, and the
second review of the plan, cases R2-1 and R2-2), the test or run that shows it fixed, and its
latest result. Unless said otherwise the latest result is from the CI run of commit 4e5d5e0, 2026-12-20 08:04 UTC (see the README):
one `.ci/run` in a fresh clone, on the schematic netlists.

| ID | case (short) | shown by | latest result |
|---|---|---|---|
| DR-1 | y1 swing against the switch windows and the output floor | `switch_window` at every corner (window edges, switch_budget row); the model's clipping and y1 peak | window edges printed at all five corners (NMOS to 0.305 V at slow_cold by the 3x rule, below the plan's 0.38 V: FS kept, switches sized for their budgets, see design-notes); switch_budget 0.72 at worst (slow_hot), met; y1 peak 0.88 FS in dsm_tt's -0.5 FS run up to its stop; the model's clipping: not built yet |
| DR-2 | plate flipping puts the MIM bottom plate on the virtual ground | `mirror1` swaps Ci_a and Ci_b between halves (each MIM keeps its top plate on a virtual ground); `int1_flip` row int1_flip_symmetry <= 0.05 % | flip_asym_pct 0.0047 % at worst (fast_hot), met at all five corners on the schematic; extracted: waits for layout-int1 |
| DR-3 | quantizer-side offsets (comparator, OTAs) in the HP domain | comparator chopped by CHOP (`comp`); OTA offset runs feeding the model | comparator chopped: built. OTA offset bench and the model: not built yet (pending: model) |
| DR-4 | OTA1 gain at the swing ends | `ota1_ac` prints a0_lo_db and a0_hi_db | a0_lo_db = a0_hi_db: 69.4 dB tt, 59.2 dB at fast_hot (60 dB target missed there; listed as ota1-budget); the model's A0(y): not built yet |
| DR-5 | SC CMFB node has no DC path in .ac | `ota1_ac`: bench-only DC servo (1 MH inductor) on the CMFB node and a DC-only differential loop; prints cm_out_v, vctrl_v; row ota1_output_cm <= 5 mV | cm_err_mv 1.2 to 3.0 mV over the five corners (ota1_output_cm met; ota2_output_cm 2.3 to 2.6 mV, met); under mismatch not bounded yet (cm-mismatch in pending) |
| DR-6 | 256-cycle windows and the start state | RST_N low 64 cycles with CLK running; mirror RST clears Ci; comp reset forces r = 0; clkgen holds CHOP = 0, LATCH low; `dsm_tt` uses the single full 255-tap sinc2 output after reset; the sinc2 window length is tested in `tests/test_dsp.py` | dsm_tt: 64 reset cycles, window of 255 samples from the first cycle after reset; output CMs at the window start 0.264 V (y1) and 0.272 V (y2) in the -0.5 FS run; the 255-cycle window was not reached in CI (pending); sinc2 window length tested (pytest) |
| DR-7 | settling against the wrong final value | `int1_settle`: final value from a second run with P2 held 2 us; settle_ns = last exit from the band; err85_pct printed; y1 preset to +0.9 FS | settle_ns 45.6 ns tt, 57.7 ns worst (slow_hot); err85_pct 0.0042 % worst (fast_hot); y1 preset +0.90 FS, step to -0.80 FS |
| DR-8 | int2 loaded int1 in the wrong phase | `int1_settle` is clocked two-phase with int2's front2 and the adder switched by P1/P2 | built as stated in the deck |
| DR-9 | DAC wording moved both sides alike | `front1`: + side halves to VREFP for v = +1 and VREFN for v = -1, - side the complement; `dsm_tt` reads +0.5 FS and -0.5 FS with the right sign | dac_sign met at all five corners; the sign through the whole modulator: +0.5 FS read +0.5005 FS in a scratch run with behavioural clkgen and comp (not a sign-off figure); dsm_tt gave no figure in CI (pending) |
| DR-10 | OTA1 noise and power budget | ota1 Cc and power from `ota1_ac`; `dsm_tt` prints analog power; power by block from the block benches | dsm_tt power by block at tt, over the cycles the stopped -0.5 FS run completed: OTA1 0.662 mW, OTA2 0.164 mW, comparator 0.001 mW, bias 0.005 mW (IBIAS pin); OTA1 Cc 3.75 pF (below the noise budget's 5 pF; the model's noise terms: not built yet) |
| DR-11 | P2 charge-transfer switches too slow | P2 path (R_top + R_short/2) Cs1 and the DAC path measured on the real `front1` in `switch_window` (row switch_budget); `int1_settle` runs through the real switches | tau_p2_ns 0.54 ns at worst (slow_hot, budget 1), tau_dac_ns 0.49 ns (1), tau_p1_ns 2.3 ns (7), mirror switches 36 ohm and 31 ohm (50); int1_settling met |
| DR-12 | split trim caps under the MIM minimum | trim caps unsplit, one 4 fF MIM unit (1.58 um square), in parallel with the VREFN-precharged half B through static gates | drawn in `caps1`/`front1`; DRC of caps1 and the trim LSB bench: not built yet (pending: layout-int1, trim) |
| DR-13 | CI time | per-bench times in `doc/ci-times.md`; whole `.ci/run` time | see doc/ci-times.md |
| DR-14 | power sign; ripple row from a run without mismatch | `dsm_tt`: power = -mean(i(VDDA)) VDDA + IBIAS power, positive; ripple row waits for the model | 0.831 mW at tt over the cycles the stopped -0.5 FS run completed, positive, IBIAS power included (no row figure yet: pending); ripple row: not built yet (model) |
| R2-1 | the trim could only add reference charge: range 0 to +6.2 %, code 0 nominal | fixed halves 0.968 pF, so code 16 gives 2.000 pF: range -3.2 % (code 0) to +3.0 % (code 31) in `caps1`; the tester case with planted +3 % and -3 % gain errors waits for the tester | halves changed; tester case not built yet (pending: tester) |
| R2-2 | signed DC error and model difference pass a gain error that cancels | dc_error_pct_fs is the larger absolute error of the two inputs (`benches/dsm_tt.py`, `worst_dc_error_pct_fs`); test with a planted -20 % gain error reports 10 % | test passes in `tests/test_dsp.py`; mean_diff_pct_fs as an absolute difference waits for the agree bench (pending: model) |
