Design review table
==================

The plan of ``dsm`` was reviewed before any circuit was drawn (DR-1 to DR-14), a second
review added two cases (R2-1, R2-2), and the first transistor cut was reviewed as a whole
(RV-1 to RV-8), and the built specification was reviewed again (RV-9 to RV-22). Each row gives the failing case, its severity, the fix, and the test or run
that covers it with its latest result. Severity is *high* where the case breaks a locked row
or the loop, *medium* where it eats a budget or makes a figure untrustworthy, and *low* where
it costs margin only.

Unless a row says otherwise, the latest result comes from the CI run of 34644f4
(``make test`` in a fresh clone, 2026-12-21 09:34 UTC, six cores) at the five corners, on the extracted
int1 core (ota1, caps1, mirror1) and the schematics of the other cells with their estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, latest result
   * - DR-1
     - A Boser-Wooley loop put y1 at 1.5 FS, 5 mV from the output floor and the NMOS window
       edge; a small offset clipped y1 and collapsed SNDR.
     - high
     - Feed-forward loop (y1 <= 0.9 FS), FS 0.2 V, y nodes 0.26 +- 0.10 V, every switch
       sized for its own node voltage.
     - ``switch_window`` (row ``switch_budget``): windows printed at every corner (NMOS to 0.305 V at slow_cold); switch budget 0.72 worst (slow_hot), met
   * - DR-2
     - Flipping each Ci's plates put the MIM bottom plate on the virtual ground every other
       cycle, so the pole alternated and folded noise into the band.
     - high
     - ``mirror1`` swaps Ci_a and Ci_b between the halves; each MIM keeps its top plate on a
       virtual ground.
     - the model bench's two int1 pole runs (row ``int1_flip_symmetry``, extracted): 0.045 % worst (fast_cold), met
   * - DR-3
     - Comparator and OTA offsets land in the high-pass domain and eat the quantizer's range.
     - medium
     - Comparator chopped by CHOP; OTA2 pair sized for 1.5 mV, OTA1 for 4 mV (3 sigma).
     - ``ota_offset`` and ``comp`` mismatch rows (30 samples): OTA1 -2.49 mV, OTA2 -1.10 mV, comparator -5.31 mV (3 sigma), met
   * - DR-4
     - OTA1 gain falling at the swing ends distorts a signal that y1 carries.
     - medium
     - Feed-forward loop, so y1 carries no signal; A0 >= 60 dB at the swing ends kept as a
       target.
     - ``ota1_ac`` prints ``a0_lo_db`` and ``a0_hi_db``: 59.2 dB at fast_hot, under the 60 dB target (listed as ota1-budget in signoff/pending); the model takes A0(y) through the op and both ends, and sndr_peak is 80.36 dB worst, met
   * - DR-5
     - The SC CMFB node has no DC path, so .ac finds a drifted operating point without an
       error.
     - medium
     - Bench-only DC servo on the CMFB node and a DC-only differential loop; output CM and
       control node printed.
     - rows ``ota1_output_cm``, ``ota2_output_cm``, ``ota1_cm_mismatch``,
       ``ota2_cm_mismatch``: 2.75 and 2.66 mV nominal, 6.71 and 8.97 mV worst of 30 samples, met
   * - DR-6
     - A plain mean of 256 bits depends on the start state; CMFB nodes and latches start
       undefined.
     - high
     - RST_N low with CLK running; Ci cleared; comparator reset to v = -1; defined start
       (.ic) of the CMFB, output and virtual-ground nodes; the single full 255-tap sinc2
       output is used.
     - ``agree`` prints the output CMs at the window start; pytest checks the
       sinc2 window: y1 and y2 CMs 0.257 to 0.264 V and 0.270 to 0.275 V at the window start over the five corners; the sinc2 window test passes
   * - DR-7
     - Settling judged against an ideal or a P2-end final value either never enters the band
       or passes a slow circuit.
     - high
     - Final value from the same run with P2 held 2 us (CLK stopped low); settle_ns is the
       last exit from the band; error at 85 ns printed.
     - ``int1_settle`` (row ``int1_settling``, extracted): 61.8 ns worst (fast_hot), met
   * - DR-8
     - int2 loaded int1 during P2, but samples y1 in P1.
     - medium
     - Clocked two-phase bench with int2's and the adder's branches on the real phases.
     - ``int1_settle`` deck (real clkgen, front2, caps2, adder)
   * - DR-9
     - The DAC wording moved both sides alike, giving no differential charge.
     - high
     - + side halves to VREFP for v = +1 and VREFN for v = -1, - side the complement.
     - row ``dac_sign`` and the planted fault ``dac_swapped``: dac_sign 1 at every corner, met; the fault turns it to 0 at every corner (caught)
   * - DR-10
     - OTA1 noise at -88 dBc needed 0.9 mW, over budget.
     - medium
     - Noise budget -86 dBc with Cc about 5 pF, OTA1 <= 0.7 mW, total <= 0.95 mW.
     - ``agree`` analog power; block power from ``ota1_ac``, ``ota2_ac``, ``comp``: OTA1 0.68 mW, OTA2 0.18 mW, comparator 4 uW, clkgen 21 uW (VDDD) at tt; the whole modulator 0.792 mW at tt (VDDA and IBIAS), met
   * - DR-11
     - P2 transfer switches with R_on Cs1 = 7 ns put a pole near beta fu.
     - medium
     - P2 path R C <= 1 ns, 7 ns only for P1 sampling.
     - ``switch_window`` (``tau_p2_ns``, ``tau_dac_ns``) and ``int1_settle``: tau_p2 0.52 ns, tau_dac 0.46 ns at worst, met
   * - DR-12
     - Split trim caps fell under the MIM minimum.
     - medium
     - Unsplit trim caps, one 1.58 um MIM unit for the LSB.
     - DRC of ``caps1`` (int1 configuration); ``dac_trim`` LSB: caps1 DRC clean; LSB 0.21 %, codes 0 and 31 at -3.39 % and +3.13 % worst
   * - DR-13
     - Five corners, whole-modulator runs and trim samples could exceed the CI limit on two
       cores.
     - medium
     - C-only extraction, whole run budget of 10 min CPU, per-bench times recorded.
     - ``doc/ci-times.md``: 38 to 50 min on this 8-core machine, over the 30 min aim; see RV-22
   * - DR-14
     - Power read as a negative current, or a ripple row taken without mismatch.
     - low
     - Power = -mean(i(VDDA)) VDDA + IBIAS power; ripple row on the worst PSRR sample.
     - ``agree`` (row ``analog_power``): 0.792 mW at tt, met; ``model`` (stretch row
       ``ripple_spur``) with the worst of 30 PSRR samples at each corner: -108.5 dBFS worst,
       met
   * - R2-1
     - The trim could only add reference charge.
     - high
     - Fixed halves (0.962 pF, centred on code 16 with the 100 ohm source), code 16 nominal,
       range -3.4 % to +3.2 %.
     - rows ``trim_range_low``, ``trim_range_high``: -3.41 % and +3.15 % worst, met; the trim
       bench trims planted +3 % and -3 % errors on every sample (printed) and the tester's
       pytest cases to within 0.1 %; ``gain_error_trimmed`` 0.026 % worst of 100 samples, met
   * - R2-2
     - A signed DC error lets a gain error cancel between +x and -x.
     - medium
     - dc_error_pct_fs is the larger absolute error of the two inputs.
     - pytest case with a planted -20 % gain error reads 10 %; ``wholerun.py`` uses the same
       function, and ``mean_diff_pct_fs`` takes the larger absolute difference of the two
       inputs (0.208 % FS worst, met)
   * - RV-1
     - The whole transistor run took about an hour and stopped with 'timestep too small'.
     - high
     - Lean clkgen and comp, a defined start, one numerical setting; the cause of the
       collapse found in the circuit.
     - ``agree`` prints CPU seconds, time points a cycle and attempts. The collapse is numerical (a failed Newton step retried from its iterate, which the PSP models turn into NaN); clock breakpoints across the clkgen and comparator cascades and a restart of a stalled run let every corner finish. The CPU budget is still missed: 3.8 s a cycle on a core of its own against 1.86 (open, signoff/pending, whole-run-cpu)
   * - RV-2
     - Ideal input sources hide the 24 kohm sampled load of each pin.
     - medium
     - Input from 100 ohm and 2 pF a pin in every whole-modulator bench and int1 bench; a
       source term in the model and the tester (wrong for that source, RV-9); the datasheet
       says when the source costs gain.
     - ``agree``, ``int1_settle``, ``int1_pole``, ``dac_trim`` decks; the model's
       ``input_gain`` (0.9959 at tt) and the trim bench's ``source_term``; the datasheet's
       section on the analog input
   * - RV-3
     - No leaf carried wire loads or MIM bottom-plate parasitics.
     - medium
     - Marked wire-load capacitors (CW...) in every undrawn leaf; the int1 core is drawn and
       extracted.
     - ``ota1_ac``, ``ota2_ac`` on the real int1 and int2 cells: PM 63.2 and 72.7 deg, CM PM 64.1 and 68.9 deg worst (``signoff sim``, 490fa34), met
   * - RV-4
     - Bench phases, IBIAS and the comparator's common mode were not those of the circuit.
     - medium
     - int1 benches take their phases from the real clkgen behind a 50 ohm CLK source; IBIAS
       from a current source with 1 Mohm; comp bench at 0.20 V.
     - ``int1_settle``, ``int1_pole``, ``dac_trim``, ``comp`` decks
   * - RV-5
     - Virtual-ground and output-side mirror switches opened together, so the output switch's
       charge reached Ci in proportion to y.
     - medium
     - MIRAE/MIRBE open the virtual-ground side first.
     - the int1 pole runs and ``clkgen`` row ``clock_mirror_early``: early phase leads by 0.45 ns or more, break 0.29 ns or more after P1 falls; pole 0.9997 / 1.0001 at tt
   * - RV-6
     - clkgen's reset release raced the CHOP flop's master by about 140 ps.
     - medium
     - Reset released at a P1 fall.
     - ``clkgen`` at five corners and 10 mismatch samples: every clkgen row met at the five corners and in 10 mismatch samples
   * - RV-7
     - No locked row for the whole circuit at every corner, stability or logic.
     - high
     - Lock rows added.
     - rows ``dc_conversion_corners``, ``ota1_phase_margin``, ``ota2_phase_margin``,
       ``ota1_cm_phase_margin``, ``ota2_cm_phase_margin``, and the logic rows: phase-margin
       rows met; dc_conversion_corners met, 0.159 % FS worst (slow_cold); logic_bench 0
       failures, setup and hold slack 80.5 ns and 0.094 ns with the real OUT and CHOP window, no routing violation, met
   * - RV-8
     - int1 benches started from ngspice's transient fallback, so a figure could depend on
       the start.
     - medium
     - Defined start (uic with .ic) and reset cycles; figure rerun with twice the reset.
     - int1 benches start from uic with initial conditions; int1_settle gave 47.0 ns with 3 and 47.1 ns with 6 reset cycles at tt, and now runs one reset cycle, whose figures moved by less than a tenth of each row's margin at every corner (design notes, int1 benches)
   * - RV-9
     - The model and the tester multiply the gain by a source term that the transistors do
       not show with the pin table's source, and Cref1 was centred on it.
     - high
     - An int1 gain bench on the transistors; the model's gain built from measured terms.
     - open (signoff/pending, review-RV-9)
   * - RV-10
     - The trim row cannot see the transistors' own gain at code 16.
     - medium
     - Model gain checked against the transistors' input-to-DAC transfer; trim code histogram.
     - open (signoff/pending, review-RV-10)
   * - RV-11
     - P2D falls before P2, so the DAC's bottom-plate switches open before the top plate.
     - medium
     - P2D falls 0.3 ns or more after P2 and 0.5 ns or more before the next P1 phases.
     - open (signoff/pending, review-RV-11)
   * - RV-12
     - front1's unselected trim plates float in every phase.
     - medium
     - Each unselected plate tied to a defined level.
     - open (signoff/pending, review-RV-12)
   * - RV-13
     - front1's wire loads omit the couplings that set the gain.
     - medium
     - Couplings estimated as marked capacitors before Cref1 is recentred.
     - open (signoff/pending, review-RV-13)
   * - RV-14
     - OTA1 noise referred to the input with a factor of 1.
     - medium
     - The charge count (Cs1 + Cref1 + Ctrim + Cp)/Cs1, or a measured factor.
     - open (signoff/pending, review-RV-14)
   * - RV-15
     - ``ripple_spur`` cannot fail: the model has no in-band supply path.
     - medium
     - A transistor measurement of the in-band supply paths feeds the model.
     - open (signoff/pending, review-RV-15)
   * - RV-16
     - The finite-gain sweep reads a crossing at OSR 64 that one tone set gives.
     - medium
     - The loop's own k1 and k2, several tones, OSR 128 and 64.
     - open (signoff/pending, review-RV-16)
   * - RV-17
     - Worst-of reducers and readers untested with unequal or garbled inputs; a model test
       skipped without the kit.
     - medium
     - Tests in both orders and on garbled input; the kit path from PDK_ROOT.
     - partly: the capacitor test takes PDK_ROOT and fails without the kit (pytest); the
       reducer and reader tests are open (signoff/pending, review-RV-17)
   * - RV-18
     - ``make layout`` and ``make extracted`` succeeded after a failed step, and the flow
       accepted electrical violations and an infinite slack.
     - medium
     - Magic's script runs inside catch and exits 1 on an error; old GDS and their extracted
       netlists are removed first; each merged netlist is its own target; the flow prints
       ``electrical_violations`` and rejects a slack that is not finite.
     - ``tests/test_build.py``: a planted Tcl error and a garbled extracted netlist each fail
       make and leave no output, the clean copy passes; row ``logic_electrical_violations``
       (0 at both corners, met); flow tests on reports of known answer in ``tests/test_logic.py``
   * - RV-19
     - The datasheet gives no usable input range, overload recovery or pin drive.
     - medium
     - Model and transistor runs for the input range and recovery; pin drive in the datasheet.
     - open (signoff/pending, review-RV-19)
   * - RV-20
     - CM margin read as x/(1 - x), about 5 deg high; by double injection OTA2 had 43.1 deg at
       fast_hot (bar 45).
     - high
     - Double injection at MC1's gate; OTA2's CMFB amplifier at three times its current.
     - ``ota1_ac``, ``ota2_ac`` (``signoff sim``, 490fa34): 64.1 and 68.9 deg worst, met
   * - RV-21
     - No planted layout slip that LVS cannot see.
     - low
     - The planted fault ``caps1_shield_dropped`` leaves out the shield between CAT and SBP in
       caps1; the row ``caps1_ci_coupling`` holds the difference of the two Ci's couplings to
       any one net to 0.0125 %.
     - int1 configuration, row ``caps1_ci_coupling`` at tt: 0.0053 % clean, 0.33 % with the slip
       (fault caught), DRC and LVS clean under the slip, SIGNOFF PASS
   * - RV-22
     - CI cost about 14,000 s of CPU, 35 to 55 min on 8 cores and 7114 s on 2.
     - high
     - ``dc_conversion`` and ``analog_power`` read ``agree`` at tt, ``dsm_tt`` left the
       sign-off; the circuit faults aim at tt-only rows; agree's model half runs only the block
       runs its DC means need; the four int1 benches shortened; whole runs at trtol 14; no bench
       runs more simulators at once than the machine's cores (oversubscription measured: no
       CPU cost).
     - ``.ci/run`` prints its CPU and wall time and each bench's CPU; ``doc/ci-times.md``: 16,560 s of CPU
       (10,300 s of it the ten whole runs), 50 min on six cores, 145 min on two; both aims
       missed (open, signoff/pending, ci-time)
