# Design notes

Each design failure met while building dsm: what failed, its cause, its fix. Figures are as
measured by the bench named, at the corner named.

## Switch windows (switch_window)
- **What:** by a 3x-rail-R_on rule the unit NMOS switch window ends at 0.305 V at slow_cold
  (0.346 slow_hot, 0.394 tt, 0.458 fast_cold, 0.509 fast_hot), below the plan's 0.38 V; the
  PMOS window starts at 0.792 V at slow_cold (0.759 tt, 0.733 fast_hot).
  **Cause:** at ss, -20 C, 1.14 V the lv NMOS has little overdrive above 0.3 V: R_on*W grows
  from 0.76 kohm*um at 0 V to 3.0 kohm*um at 0.35 V and 3.8 kohm*um at 0.38 V.
  **Fix (risk 1 of the architecture not taken):** FS stays 0.2 V and Cs1 8 pF. Each switch is
  sized for its own budget at its highest node voltage instead (the switch_budget row): the
  mirror's output-side switches are 80 um (30.8 ohm at 0.38 V, slow_cold, budget 50 ohm), the
  P2 path gives 0.52 ns (budget 1 ns), the DAC 0.46 ns (1 ns), P1 sampling 2.3 ns (7 ns).
  Cost: about 0.1 pF of junction capacitance on each OTA1 output. The window edges are printed
  by switch_window at every corner.

## OTA1 and OTA2 (ota1_ac, ota1_psrr, ota2_ac)
- **What:** A0 62.7 dB with plain stages. **Cause:** NMOS gm/gds is only about 20 to 30 in this
  kit. **Fix:** telescopic first stage: PMOS input pair (bulk at source), PMOS cascodes with
  their gates at VSS (their Vsg tracks the pair's), NMOS cascode loads.
- **What:** NMOS cascode in triode (0.065 V Vds). **Cause:** its gate bias (0.58 V) too high.
  **Fix:** cascode-gate diode widened to 3u/2u.
- **What:** output CM error 56 mV, then 18 mV, then 8.7 mV. **Cause:** the CMFB made up the first
  stage's current imbalance: a diode reference at Vgs against loads at 0.14 V Vds, unequal finger
  widths (7 um against 10 um; a 17.5 um single-finger PMOS gave 8 % less current than its ratio),
  and too small a CMFB share of the load current. **Fix:** cascoded references, equal finger
  widths (none above 10 um), the CMFB share 34 of 64 uA through a 1:4 mirror, the error-amplifier
  currents sized so that the loads balance exactly: 1.2 to 3.0 mV at the five corners.
- **What:** the bench's CMFB node sat at 0.244 V while the output CM was 0.397 V. **Cause:** a
  1 Tohm DC servo lost against gmin and gate leakage. **Fix:** a 1 MH inductor from the output CM
  to the control node (DR-5), altered to 1 H before the slew transient, which had stopped with
  'timestep too small'.
- **What:** the servo did not reach the OTA's internal node. **Cause:** inside a bench
  subcircuit the probe named another node. **Fix:** bench instances written flat at top level.
- **What:** A0 printed -20 dB at the swing ends and a wrong CM at fast_cold; later ota1 at
  fast_cold and ota2 at slow_cold printed cm_err 40 mV and a0_lo -5 dB without an error.
  **Cause:** the operating point failed and ngspice silently took a transient one (high-gain
  DC-only loops through 1 MH inductors and a 1 F low-pass). **Fix:** DC-loop gain 1 with
  nodesets, then `.options rshunt=1e11` (idle at the measured frequencies, 1 % of the 1 Gohm DC
  loop); every run.log is checked for a transient operating point.
- **What:** A0 58.7 dB at fast_hot (locked bar 60). **Cause:** headroom: at ff and 85 C the
  output NMOS's Vgs is about 0.22 V, which leaves the NMOS cascode 0.08 V and the input pair
  0.11 V. A wider output NMOS lost more (58.3 dB). **Fix:** output NMOS L 0.6 -> 1.0 um at the
  same W: stage-1 output 0.223 -> 0.240 V, A0 61.35 dB at fast_hot. The swing-end A0 there stays
  at 59.2 dB (target 60): stage 1's NMOS side must fit inside that Vgs; what is left needs a
  change of architecture.
- **What:** phase margin 54 to 58 deg. **Cause:** no nulling resistor. A triode-MOS resistor
  spread too widely and broke .op convergence. **Fix:** an rppd (about 720 ohm) in series with
  each Cc (3.75 pF): PM 62 to 77 deg.
- **What:** ota2 as first drawn had PM 31 deg and 7 mV CM error. **Cause:** its input pair in
  deep weak inversion against a Cc scaled to a quarter, and cascode replicas with narrower
  fingers than their mirror. **Fix:** Cc about 2.2 pF with a 2.65 kohm rppd, matched fingers.

- **What:** OTA2's input offset 2.84 mV 3-sigma over 30 samples at tt (DR-3 budget 1.5 mV;
  OTA1 2.59 mV against 4 mV). **Cause:** the first-stage NMOS sinks, not the input pair:
  1-sigma shares M3 (bias sinks, 7.5u/1u) 0.71 mV, M4 (CMFB sinks) 0.75 mV, input pair 0.28 mV
  (1 mV in series with one gate at a time, scratch runs). **Fix:** M3 22.5u/6u (W/L halved so
  their gate stays near the stage-1 output node and the replica cascode keeps its Vds), M4
  17.5u/4u (not 6u: their gate capacitance sets a pole of the CM loop), references scaled
  alike, cascodes M5 32u/0.5u (lifts the sinks' drain by 36 mV out of triode): 1.08 mV 3-sigma.
  The first try (sinks 30u/4u and 35u/4u, cascodes at L 1u) met the offset but gave 7.3 mV CM
  error at fast_hot: the long-L NMOS's lower Vth dropped the bias node by 57 mV and starved the
  replica cascode. The CM loop is about 30 % slower than before (3.1 MHz, 74 deg at fast_hot,
  scratch runs; no bench in the tree measures it).
- **What (open):** the output CM under mismatch: 30 samples outside sign-off put OTA1's output
  CM up to +10 mV and OTA2's up to +24 mV off VCMO (before OTA2's offset fix), against the
  5 mV nominal rows. **Cause:** the CMFB senses the output CM through a differential pair whose
  mismatch and mirrors shift it. **Not fixed yet** (listed in signoff/pending).

## Comparator and phase generator (comp, clkgen)
- **What:** comparator offset -10 mV in one of three mismatch samples (first cut).
  **Cause:** 0.13 um cross-coupled devices, the input pair at high overdrive (little
  integration gain), and the tail opening together with the reset switches. **Fix:** tail
  delayed behind the reset switches, reset L 0.2 um, input pair 6u/0.4u, cross pairs 2u/0.4u,
  a weaker 2 um tail: -3.0 to +6.0 mV over 6 samples at tt (plain ngspice, outside sign-off).
- **What:** clkgen delays twice too long (gap 6.5 ns, P1E lead 3.6 ns, P2D 12 ns). **Cause:** a
  long-L delay stage took 1.6 to 1.85 ns in the cell against 0.8 ns alone (not found why).
  **Fix:** 2 stages for the gap, 1 (L 1.5 um) for the lead, 4 for P2D: gap 2.65 to 5.35 ns,
  lead 1.09 to 1.89 ns, P2D 4.1 to 8.3 ns over the five corners (clkgen bench). The P2D spread
  costs int1 up to 2.3 ns of P2 at slow_hot; int1_settle (ideal phases, P2D at 6 ns) has more
  than 25 ns of margin there.
- **What:** the clkgen bench's operating point failed at slow_cold. **Fix:** .nodeset on its
  output pins in the bench.
- **What:** bench figures polluted by meas lines, and `>` in `let` read as redirection.
  **Fix:** crossings found with vector operations; `gt`/`lt` in expressions.

## Whole modulator (dsm_tt)
- **What:** the .op of the whole modulator failed (gmin and source stepping, then the transient
  operating point), so the run gave no figure. **Cause:** SC CMFB nodes with no DC path and
  the latches of clkgen and comp. **Fix:** `uic`: the run starts from zero and the 64 reset
  cycles bring the CMFB nodes and latches to their state; RST_N defines the latches.
- **What:** at reltol 1e-4 with a 0.5 ns step limit the 322-cycle run took about 2 h; with
  ideal clkgen and comp it took 11 min. **Cause:** 95 % of the time is device evaluation (about
  2 ms an iteration for some 700 PSP devices), and clkgen's edges force about 320 time points a
  cycle. **Fix:** reltol 1e-3 and no step limit for this bench (its bar is 1 % of FS), and the
  two DC inputs run side by side (benches/dsm_tt.py). Looser settings were tried on a short
  run and refused: reltol 3e-3 took the y1 peak from 0.87 to 3.4 FS, trtol 20 to 1.7 FS.
- **What:** 'timestep too small' at random cycles of the 322-cycle run: first at node ibias
  (23 us and 35 us; with 1 pF on the pin at 4.1, 4.7, 5.08, 15.9, 17.6 and 26.4 us, mostly
  exactly at a CLK edge), then, with the IBIAS pin fed through 100 kohm, at a clkgen node
  (xdut.xclk.ckb1, 39.5 us). Tried without a cure: the KLU and the default solver, gear and
  trap, itl4 = 100, gmin = 1e-10, minbreak = 1e-12, a 10 Mohm shunt on the pin; a 0.1 ns CLK
  delay, a 1 ns step limit and the 100 kohm IBIAS source each ran one failing deck further
  but not every run to the end. **Cause:** the step collapses to 1e-19 to 1e-21 s; the
  mechanism inside ngspice is not pinned down. **Fix (a workaround at the bench):** each input
  runs in three numerical settings side by side (gear with a 1 ns and a 0.7 ns step limit,
  trap with 1 ns; one thread each), and the first of them in that order that completes gives
  the figures; dsm_tt prints which (run_pos, run_neg). The bench fails when none completes.
  The IBIAS source with 100 kohm output resistance (10.0 uA at the pin) and the 0.1 ns CLK
  delay are kept; the IBIAS power is its measured current times its voltage.

## int1 benches (int1_settle, int1_flip)
- **What:** int1_settle read 18 ns while the error at 85 ns was 3.7 %. **Cause:** the
  final-value run let the mirror keep swapping during the 2 us hold. **Fix:** the hold freezes
  the mirror (int1_phases.inc).
- **What:** y1 read 0.835 FS for a 0.9 FS preset. **Cause:** y1 was read at P2 start, after the
  mirror's break had begun. **Fix:** y1 is read 0.2 ns before the break; settle_ns counts from
  the break, 1.4 ns before P2 rises.
- **What:** int1_flip compared vectors of two runs point by point. **Cause:** the runs have
  different time points. **Fix:** each run's values are measured at fixed times first.
- **What:** int1_flip_symmetry read 0.051 % at fast_hot. **Cause:** the pole magnitude drifts
  over the run there (loss 0.42 % a cycle at first, 0.62 % by cycle 10) and the two
  orientations were averaged over cycles centred one cycle apart. **Fix:** both estimates are
  centred on the same cycle.
- **Open:** the pole magnitude is 0.9967 at tt in both orientations (0.33 % loss a cycle, also
  with an ideal OTA of 2e6 gain). **Cause, found by substitution:** with ideal switches in
  place of mirror1's MOS switches the pole is 0.99984, and with the bench's break cut from
  0.8 ns to 0.1 ns it is 0.99917: the loss grows with the time both plates of each Ci float
  while the OTA runs open loop, through the 80 um output-side switches (the mechanism inside
  the break is not pinned down yet). clkgen's real break is 0.48 ns at tt. **Not fixed yet:**
  a shorter break, smaller output-side switches (against their 50 ohm budget) or a break
  sequence that keeps one plate on a driven node are the candidates. It moves the NTF
  zeros to 0.9967 (a floor near -50 dB, under the band-edge shaping of -32 dB) and leaves the DC
  transfer alone (set by Cs1 and Cref1); the model is to take the pole from int1_flip.

## Ports that differ from the architecture's table, and why
- `clkgen`: CLK RST_N P1 P1B P1E P1EB P1S P1X P2 P2B P2D P2DB CHOP CHOPB MIRA MIRB LATCH RST VDDD
  VSS. P1S = P1 and not CHOP, P1X = P1 and CHOP gate the input chopper's sampling switches,
  so front1 needs no logic of its own for them. MIRA/MIRB: the mirror swaps at P2 start while
  CHOP must stay put from P1 start to P2 end (the comparator's XOR uses it through P2D), so
  the mirror gets its own orientation, latched from CHOP at P1 fall, as two non-overlapping
  phases. RST (active high, synchronous release) clears Ci.
- `front1`: takes P1S/P1X instead of CHOP (see above); its DAC gating (P2D with D or DB) is
  in front1.
- `mirror1`, `mirror2`: MIRA/MIRB in place of CHOP/CHOPB, and RST for clearing Ci.
