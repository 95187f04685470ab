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
- **What:** the CMFB loop's phase margin could not be read by breaking the loop, because the
  control node VC is inside the cell (and inside its extraction). **Fix:** ota1_ac and ota2_ac
  drive VCMO with the AC source in the charge-transfer instance and read x = VC / VCMO, the
  closed CM loop's beta H, so the loop gain is x / (1 - x). This takes the CMFB pair's gains
  from VCMO and from VC as equal and opposite. It was checked once against a voltage
  injection at the MC1 gate in a scratch copy of the cell (77.1 against 77.2 deg for OTA1 at
  tt, 45.4 against 45.6 deg for OTA2 at fast_hot). Both readings were later found about 5 deg
  high and replaced by double injection (the CM loop note below).
- **What:** OTA2's CM loop had 45.2 deg at fast_hot (bar 45) once its bench loads were int2's
  real cells, and its output CM reached 10.7 mV off VCMO in one of 30 mismatch samples (bound
  10 mV). **Cause:** a 5u/0.5u CMFB pair with 33 fF sense capacitors. **Fix:** pair 10u/1u,
  sense capacitors 8.1 um square (about 0.1 pF): 48.0 deg by the x / (1 - x) reading, and 9.0 mV.
- **What:** OTA1's output CM reached 10.01 mV in one of 30 samples, and 11.3 mV with the CMFB
  pair at 20u/1u. **Cause:** the CM error under mismatch is set by the current the CMFB must
  make up divided by the pair's gm, not by the pair's own offset (the longer pair lost gm).
  **Fix:** pair 40u/0.5u in four ABBA fingers: 9.4 mV worst sample on the extracted layout.
- **What:** ota1_ac's phase margin rose from 69.4 to 74.3 deg at tt once its feedback network
  became int1's real cells in P2 (front1, caps1, mirror1, the next stage) instead of ideal
  capacitors; on the extracted core it is 69.8 deg (62.8 deg at fast_hot). Not a failure:
  the switch resistance in series with Cs1 and Ci adds a zero. The slew test keeps the
  capacitor-only loop on its own instance.

- **What:** in the CI run of 37e4f46, on the merged extraction, ota1_ac read an output CM error
  of 49 mV at slow_cold (1.2 to 2.7 mV elsewhere). **Cause:** the .op failed its first
  iteration and gmin stepping, and ngspice's transient fallback left the bench's CM servo
  unsettled. **Fix:** `noopiter` (gmin stepping first): 1.15 to 2.75 mV at the five corners, no
  fallback (`signoff sim` of a79094c).

- **What:** OTA2's CM loop had 43.1 deg at fast_hot and 44.9 deg at fast_cold (bar 45) by
  double injection at MC1's gate in int2's charge-transfer phase, where ota2_ac had printed
  48.0 deg; a 5 mV step on VCMO overshot the output CM by 24.5 % at fast_hot (scratch run
  without a break, VC held through 100 Mohm). **Cause:** in the bench, the x / (1 - x) reading
  and a voltage injection alone both take VC as a node of low impedance against its load; VC
  is held only by the sense capacitors and MC1's gate loads it (Ti 5 to 7 at the crossover),
  so both read about 5 deg high. In the circuit, the pole at VCMG, where a 4.375u/4u diode at
  0.875 units drove the two 17.5u/4u M4 gates, sat at 4.0 MHz at fast_hot and added 40 deg of
  lag at the 3.5 MHz crossover. **Fix:** ota1_ac and ota2_ac read the CM loop by double
  injection at MC1's gate in a copy of the cell that `benches/ota_ac.py` makes from the
  corner's netlist (`benches/ota1_cm.sp`, `benches/ota2_cm.sp`). In ota2 the CMFB amplifier
  takes more current, so that its diode's 1/gm moves the VCMG pole above the crossover:
  - First attempt, left out: tail 3.5 units, diode MND (with its cascode and the dummy MND2)
    at twice the width, mirrored 1:2 into the unchanged M4. VCMG pole 7.1 MHz at fast_hot, CM
    margin 60.5 to 68.8 deg, step overshoot 7.1 %, worst CM mismatch sample 8.21 mV. Its ten
    whole runs kept their time points and iterations a cycle, but the +0.5 FS run at tt
    stalled with 'timestep too small' at 49.517 us (5.9 ns after a CLK fall) in both runs
    made of it, `signoff sim` and a fresh-clone CI: the restart cost about 850 s of CPU and
    10 min of wall time on eight cores, over a tenth of the CI time (`ci-time`).
  - Second attempt, taken: tail 5.25 units, MND and MND2 13.125u/4u in three fingers, M5D
    12.923u, mirrored 3:4 into the unchanged M4, which still gets exactly 3.5 units. VCMG pole
    10.0 MHz at fast_hot, CM margin 68.9 to 75.7 deg at the five corners (68.7 deg worst at
    the crossed corners), step overshoot 1.0 %. OTA2 takes 10 uW more than before; CM error
    at most 3.02 mV, worst CM mismatch sample 9.58 mV (8.97 before, bar 10), offset 1.10 mV 3
    sigma as before. Its ten whole runs (`signoff sim agree` on the netlist of 490fa34, five
    corners) took 160.5 to
    166.7 time points a cycle and 4.69 to 4.90 Newton iterations a point with the same sinc2
    means as before; one (fast_cold, +0.5 FS) stalled at 4.594 us and passed on its second
    attempt, 78 s of CPU lost.
  OTA1's CM loop reads 64.1 to 71.5 deg by the new probe (70.5 to 78.0 deg by the old
  reading); it was not changed. At tt, ota2_ac's operating point then converged only by
  source stepping (50 s against 13 s); gmin stepping first (`noopiter`, as in ota1_ac)
  converges at every corner.

## Phase generator (clkgen)
- **What:** the first-cut clkgen held 275 MOS, half of the whole modulator's device
  evaluations, with long-L starved inverters, MOS capacitors, unused complements and dummies.
  **Fix:** a lean clkgen of 104 MOS: RC delays from rppd and MIM into skewed gates, P1E as a
  NAND of CLK and a delayed P2, P1 as P1E with its fall delayed, P2 as a NAND of the inverted
  clock and a delayed P1, P2D as a NOR of CLK and a long delay of P2, NOR drivers for P1S and
  P1X, cross-coupled NOR drivers for the mirror phases, no complementary outputs.
- **What:** in the first run of the lean clkgen, RST fell as soon as RST_N rose and CHOP never
  toggled. **Cause:** latch keepers (0.3u/0.5u) stronger than two 0.5u transmission gates in
  series. **Fix:** keepers 0.15u/1u and transmission gates 1u.
- **What:** the RC delays spread the non-overlap from 2.02 ns (fast_hot) to 3.95 ns
  (slow_cold) and P2D from 4.8 to 8.2 ns. **Cause:** the gate receiving each ramp switches
  well past the ramp's midpoint at slow_cold. **Fix:** skewed receivers (a 3u NMOS against a
  12u PMOS for a rising ramp), so the switching point sits high at fast corners and low at
  slow ones: non-overlap 2.16 to 3.37 ns, P2D 4.56 to 6.88 ns.
- **What:** the reset release raced the CHOP flop's master at the P2 fall (about 140 ps by
  hand). **Fix:** RST_N is sampled while P1E is high and released at the next P1 fall; a
  one-cycle delayed copy holds CHOP at 0 in the first cycle after reset. The release is
  checked at five corners and 10 mismatch samples (rows clock_reset, clock_reset_mismatch).
- **What:** int2 and the adder sampled y1 while int1's mirror was in its break: with the
  orientation latched at the P1E fall, the break ended just as P1 fell, and a 96-cycle
  whole run showed y1 up to 2 FS where the ideal loop stays at 0.5 FS. **Fix:** the
  orientation passes to the mirror drivers only while P1 is low (MIRD), so the break starts
  0.29 to 0.65 ns after P1 falls and ends before P2 rises (row clock_mirror_after_p1). The
  schematic int1_flip asymmetry fell from 0.095 % to 0.032 % with it.
- **What:** a wire drawn from a MOS drain to its source shorted both to the bulk in a draft of
  the schematic. **Cause:** xschem joins a pin that lies on a wire (the bulk pin sits on the
  drain-source line). **Fix:** no wire crosses a device; the netlist is compared device by
  device with the simulated one.
- **What:** the clkgen bench took 27 to 32 s at tt. **Fix:** 10 cycles (a later stop at a
  crossed corner put it back at reltol 1e-4, 17 to 29 s a run; see Crossed corners).

## Comparator (comp)
- **What:** comparator offset -10 mV in one of three mismatch samples (first cut).
  **Cause:** 0.13 um cross-coupled devices, the input pair at high overdrive (little
  integration gain), and the tail opening together with the reset switches. **Fix:** tail
  delayed behind the reset switches, reset L 0.2 um, input pair 6u/0.4u, cross pairs 2u/0.4u,
  a weaker 2 um tail: -3.0 to +6.0 mV over 6 samples at tt (plain ngspice, outside sign-off).
- **What:** the first-cut comparator held 81 MOS and an XOR stage after the SR latch, so D
  and DB toggled with CHOP. **Fix:** a lean comparator of 46 MOS: CHOP inverter, an input
  chopper, a NAND clock, a PMOS StrongARM with a tail reset, an output chopper of four
  transmission gates ahead of the SR latch, the SR latch with RST_N, and the OUT driver.
- **What:** systematic offset of about 15 mV in the first netlist of the new latch.
  **Cause:** the two latch inputs (set and reset) carried unequal gates (1u and 0.5u NMOS), so
  the StrongARM outputs saw unequal loads. **Fix:** equal gates on set and reset.
- **What:** anti-hysteresis of 1.25 mV (the comparator favoured the opposite of its last
  decision). **Cause:** the set/reset NMOS of the SR latch have their drain on D or DB, so their
  gate load during the StrongARM's integration depends on the held state (channel at Vds = 0
  against saturation). **Fix:** those two NMOS at minimum width (0.15u); 0.27 mV, and 0.06 to
  0.11 mV with the final sizes (before the kick fix below).
- **What:** offset spread of 5.2 mV sigma (pair 8u/0.5u, cross PMOS 2u/0.3u, cross NMOS 3u/0.4u).
  **Cause:** at 0.20 V input common mode the PMOS StrongARM has no headroom: the tail sits near
  1.0 V and the x nodes near 0.9 V while the outputs climb to the NMOS threshold, so the pair is
  in triode for most of the decision and the cross-coupled devices decide. Gate-offset injection
  gave sensitivities of 0.8 to 0.9 (pair), 0.6 to 0.8 (cross PMOS) and 0.2 to 0.4 (cross NMOS)
  per mV. The kit's absolute delta-L (2 nm) adds beta mismatch that dominates at short L: 1 %
  beta on one device moved the threshold by 2.9 mV (pair) and 1.9 mV (cross PMOS). Larger or
  longer cross PMOS (32u/0.2u, 22u/0.18u, 8u/0.26u) made it worse or slower.
  **Fix:** pair 24u/1u, cross NMOS 8u/0.8u, cross PMOS kept at 16u/0.13u, tail 2u/0.13u.
- **What:** an offset part that chopping does not remove (up to 2.9 mV in one sample, 1.6 mV
  sigma from the input chopper alone). **Cause:** 1u/0.13u chopper switches (about 1 kohm) in
  series with the pair's 0.2 pF gate: the tail's rise at LATCH kicks the gates, and R_on mismatch
  turns the kick into a differential gate voltage during the integration. **Fix:** 4u switches
  (R_on C_gate near 50 ps): 0.15 mV sigma from the switches.
- **What:** with LATCH falling after P2 (and still with LATCH 1 ns ahead of P2) the adder node's
  common mode fell from 0.20 V to 0.07 V during P1 and a prior-dependent residue of about 1.8 mV
  stayed on it: 2.5 to 4.3 mV of hysteresis referred to the drive, while the node-referred
  thresholds showed only 0.1 mV. **Cause:** after LATCH falls the floating tail decays in
  subthreshold through the pair for the whole P1 phase (1.2 V to 0.4 V) and couples through the
  pair's gate capacitance into the floating adder node, and the reset itself was still running
  when P2 opened. **Fix:** a tail reset NMOS (tail to VSS while clkb is high), resets 1.5u (done
  within 0.5 ns) and, in the bench, LATCH falling 2 ns before P2 falls. Hysteresis 0.01 to 0.07 mV
  at the five corners; the offset spread fell from 2.8 to 1.7 mV sigma as well. At tt the
  hysteresis was 0.04, 0.28 and 0.06 mV with LATCH falling 2 ns before, 1 ns before and 0.5 ns
  after P2 (with 0.5u resets: 0.38, 1.39 and 0.93 mV). The bench now takes its thresholds on the
  drive scaled by the measured drive-to-q gain, so charge that the comparator leaves on the adder
  node counts against it.
- **What:** the comp bench took 190 s, and a bisection over 8-cycle transients 33 s at tt.
  **Fix:** one transient of 6 cycles carries three tests (CHOP 0 after v = -1, CHOP 0 after
  v = +1, CHOP 1 after v = -1), each with its own prior; the search uses the secant of the early
  StrongARM split where it lands well inside the bracket, the decision time
  (t = a - tau ln|x - x0|) on narrow brackets, and another test's narrower bracket once as a
  start. 2 to 11 transients for the corners and 6 to 13 for the mismatch samples: 6 to 23 s a
  corner run and 16 to 43 s (mean 29 s) a sample run, two runs at a time on a shared machine.
- **What:** in the whole modulator, the adder node's common mode at the decision walked down
  cycle by cycle to -0.25 V (first decisions right, then the loop ran away with y1 past 2 FS).
  **Cause:** the adder shorted each branch's bottom plates together in P2, so their common mode
  floated and kept three quarters of every cycle's common-mode kick (the comparator's pair puts
  0.2 pF of gate on each adder node). **Fix:** the branch bottom plates go to VCMI in P2: the
  common mode at the decision now stays at 0.065 V, cycle after cycle, and the decisions match
  the ideal loop's.

## Benches
- **What:** bench figures polluted by meas lines, and `>` in `let` read as redirection.
  **Fix:** crossings found with vector operations; `gt`/`lt` in expressions.
- **What:** an ngspice `if` on an inline vector expression read the tokens as one vector name.
  **Fix:** the vector is computed with `let` first.

## Whole modulator (agree)
- **What:** the .op of the whole modulator fails (gmin and source stepping give up; with no
  nodesets source stepping converged to an integrator railed at 1 V). **Cause:** SC CMFB nodes
  with no DC path and the latches of clkgen and comp. **Fix:** a defined start: `uic` with
  initial conditions on the CMFB sense nodes (VCMO), the OTA outputs (0.26 V) and the virtual
  grounds (0.20 V); RST_N holds the latches and clears Ci for 16 cycles with CLK running. With 4
  reset cycles the DC reading did not move (0.49866 FS at tt, +0.5 FS, after 4 and after 16),
  but the output common modes had not settled at the window start (y2 0.342 V against 0.274 V
  after 16 cycles, VCMO 0.26 V), so the benches keep 16.
- **What:** the first cut took about an hour a 322-cycle run: 457 time points a cycle, 4.1
  Newton iterations a point, 90 % of the CPU in device evaluation of 538 MOS. **Fix:** a lean
  clkgen (104 MOS) and comp (45 MOS), a run of 16 + 258 cycles, and trapezoidal integration
  at reltol 1e-3. Measured on 40-cycle runs at tt with the lean clkgen and the first-cut comp:
  gear at reltol 1e-4 took 10.7 s a cycle, gear at 1e-3 3.7 s, gear at 2e-3 2.9 s, trap at
  1e-3 2.4 s. Trap at 1e-3 gave the same bits and y peaks as gear at 1e-4; gear at 1e-3 and
  2e-3 departed from them after 25 and 24 cycles. Loosening vntol and abstol saved 4 %.
- **What:** 'timestep too small' in the whole run, always at node vcmi and twice exactly at a
  CLK rise (18.75 us and 20.90 us). **Cause, found at the failing instant:** with the first-cut
  comparator, D and DB are v XOR CHOP, so they toggle when CHOP does, right at the CLK rise,
  while P2D is still falling. front1's DAC gates (NAND of P2D and D) then switch both inputs
  at once: their stack nodes n_X and n_Y were driven to -0.33 V, the comparator's b_s0 to
  -0.19 V and two clkgen stack nodes to -0.18 V and +1.42 V, forward-biasing junctions, while
  the DAC briefly connected the reference plates the wrong way at the end of the transfer.
  **Fix:** the lean comparator swaps the StrongARM's outputs by CHOP ahead of the SR latch, so
  D and DB hold v through the CHOP edge and change only at the decision, when P2D is low.
  The reference pins also got their 2 pF of pin and pad capacitance in the benches (a 10 ohm
  source into a node of a few fF was a needlessly stiff node).
- **What:** 'timestep too small' remained with the lean comparator, always at node vcmi and
  exactly at a CLK rise (7.617, 18.75, 20.90 us); a near-ideal VCMI source moved it to 34 us
  and 100 pF on VCMI to 6.05 us, while the same deck with the CLK pulse delayed by 0.0137 ns ran
  all 274 cycles. **Cause:** ngspice's periodic PULSE source set two breakpoints about 2e-19 s
  apart at some period starts, and the run could not step between them. **Fix:** wholerun.py
  lists every CLK edge in a PWL source, and CLK and RST_N get 1 pF of pin and pad behind their
  50 ohm (without it the clkgen bench also stopped, at the fs crossed corner, on node clk).
- **What:** the collapse was not gone. With the PWL clock, runs still stopped with 'timestep
  too small' at node vcmi, about 3 ns after a CLK rise (CI of 66f16f5: slow_hot at 2.35 us,
  fast_hot at 26.5 us, fast_cold at 14.8 us; outside CI, 3 of 8 runs at the cold corners).
  **Cause:** not the circuit. With `set ngdebug`, ngspice reports vcmi as NaN at the failing
  instant. The clkgen bench reproduces it alone, in 6 s, at ss, -20 C, 1.26 V: the step grows
  to 0.5 to 1.7 ns in the quiet stretch before P1E rises, one Newton step then fails across
  clkgen's gate cascade (P1E, the reset and chop latches), and ngspice retries from the failed
  iterate instead of the last solution. Its own MOS models re-predict from their history on a
  retry, but the PSP models (OSDI) evaluate the diverged iterate, which ends as NaN, so every
  smaller step fails too. vcmi is only the first node that no source pins. The same happens,
  more rarely, when the comparator regenerates (fast_hot +0.5 FS at 14.9 us, steps of 0.13 ns).
  Neither `itl4` nor `itl1` nor `absdv` changes a run of this ngspice by one iteration.
  Checked and not the cause: the rppd resistors (ideal ones failed as often, 5 of 48
  clock-shifted clkgen runs against 6 of 48), a stronger gmin, rshunt and cshunt (2 to 3 of 48).
  Moving the net19 pass gate of the reset chain to P1E alone made it far worse (77 of 96), so
  the cascade at P1E is the trigger. **Fix:** (1) CLK's PWL gets flat corners 1.3, 2.3 and
  3.3 ns after every edge. They change nothing in the waveform, but each is a breakpoint after
  which ngspice restarts with a short step: 0 of 96 clock-shifted clkgen runs failed at that
  corner, against 7 of 96 with the plain PWL, for 3 % more CPU. Of ten 274-cycle whole runs
  with them, one stalled (fast_hot, +0.5 FS, 4.5 ns after a CLK fall, while the comparator
  regenerated); the nine others read the inputs within 0.47 % of FS. A second fast_hot run
  stalled at the same instant of the cycle, so the falling edge also gets corners at 4.3 and
  5.3 ns, across the comparator's decision. (2) wholerun.py starts a run that still stalls
  again from the beginning with the clock 14 ps later (at most three attempts), and prints the
  attempts and the CPU of every attempt.
- **What:** a 274-cycle run took 740 s of CPU at tt in CI-like load, over the 10 min budget.
  **Cause:** the extracted ota1 and mirror1 carried every finger as its own PSP instance (214
  and 58 devices for 43 and 10 in the schematic), and caps1 its 288 unit capacitors. **Fix:**
  layout/merge.py merges Magic's parallel fingers and units into one device of m units each,
  and dsm.toml simulates that netlist (the configuration's `extracted` key; the sign-off
  command checks it against the schematic). A 40-cycle run fell from 160 s to 92 s of CPU with
  the same bits and y1 peaks within 0.2 %. KLU saved 9 % more but moved y2's common mode at
  the window start by 5 mV against Sparse, so it is not used.
- **What:** the merged MIMs of the drawn cells were given as `m=N` units, and the kit's
  cap_cmim draws its mismatch once a device, scaled by that device's own area, so a sampled
  run gave every merged array the sigma of a single unit (4 times too large for 16 units).
  **Fix:** merge.py gives each merged array as one MIM of the summed area and the summed
  perimeter (a long rectangle), which keeps the nominal value (area and edge terms) and gives
  the statistics of the summed units. The MOS model scales its mismatch with m, so merged
  fingers were right.
- **What:** the whole run still misses its CPU budget by a third. **Tried (40-cycle runs at
  tt, against gear at reltol 1e-4 as the reference, Newton iterations as the cost, since CPU
  seconds move with the machine's load):** chgtol 1e-13 cut the iterations by 27 % but moved
  the sampled y2 by 2.5 mV and y2's start CM by 3 mV, and with fewer clock corners the bits
  departed after 31 cycles; chgtol 3e-14 saved 9 % at the same accuracy as now; one flat corner
  after a rising edge and two after a falling one left the iterations unchanged; no corners at
  all saved 11 % (and brings the stalls back). None is taken: no setting of the integration
  gives the third that is missing, so the row stays open (`whole-run-cpu`).

- **What:** where the whole run's time goes. Profiled on 40-cycle runs at tt (16 reset and 24
  window cycles, +0.5 FS, one thread each, beside other work, so Newton iterations are the
  cost and CPU seconds only a guide). Each run held one block still by tying its clocks or
  its LATCH to a rail in a copy of the top level:

  | run | Newton iterations | accepted points a cycle | CPU |
  |---|---|---|---|
  | as built | 30,875 | 165 | 159 s |
  | comparator still (LATCH at VSS) | 31,891 | 172 | 140 s |
  | int2 still (its phases at the rails) | 31,430 | 165 | 147 s |
  | int1 still (its phases and D, DB at the rails) | 26,877 | 148 | 127 s |
  | clkgen alone, every other block removed | 24,379 | 137 | 29 s |

  About 130 of the 165 points of a cycle lie in the 10 ns after each CLK edge (58 after the
  rise, 69 after the fall), and clkgen alone needs 80 % of the whole run's points and
  iterations. **Cause:** clkgen's cascades and RC delays set the time step, and at each of its
  points every other device of the modulator is evaluated as well (86 % of the CPU is device
  evaluation, 334 PSP transistors, 104 of them in clkgen). The blocks' own activity adds
  little: int1's 13 %, the comparator's and int2's nothing. The lever is clkgen: fewer
  separate edge events, or fewer slow RC ramps, which the step must follow (points every
  1 to 5 ns from 104 to 177 ns of the cycle, after P2D's delay).
- **What:** three attempts at the budget on those 40-cycle runs. (1) trtol 14, twice ngspice's
  default truncation tolerance: 24,129 iterations and 130 points a cycle (22 % fewer), the same
  24 bits, y1 within 0.24 mV at each P2 end. On 274-cycle runs at tt (+0.5 FS) the sinc2
  reading moved from 0.50122 to 0.50134 FS (0.012 % of FS), the analog power by 2 nW, and the
  CPU fell from 1049 s to 830 s (171,258 against 218,677 iterations, beside other work). In
  the CI run of 4f545fc, though, the slow_hot -0.5 FS run stalled with 'timestep too small'
  twice in a row (at 20.6 us and at 1.09 us, 8 and 13 ns after a CLK fall, where P2D rises
  and the DAC switches after the last flat corner of the clock), where the default trtol had
  run twenty whole runs without a restart. Rejected: the larger steps reach the DAC's
  cascade. (2) trtol 20: 21,443 iterations, but one run left the loop (y1 peak 1.11 FS
  against 0.61 FS). Rejected. (3) trtol 30: 20,444 iterations, the same bits, but y1 off by
  1.9 mV. Rejected. (4) trtol 14 with flat clock corners also at 7.3, 9.3, 11.3 and 13.3 ns
  after each CLK fall, across P2's and P2D's rise where the two runs stalled: 26,060
  iterations on the 40-cycle run (16 % fewer than at trtol 7, 8 % more than trtol 14 alone).
  Not taken: it would need every corner's whole runs to show that the stall is gone, and it
  still leaves the budget missed. On this machine a 274-cycle run at trtol 7 costs 1051 s of
  CPU on a core of its own (3.8 s a cycle, against the budget's 1.86 s), so about half is
  missing, far more than any setting of the integration gives; `whole-run-cpu` stays open
  until clkgen is made leaner.
- **What:** is a whole run dearer when more simulators run than there are cores? **Measured:**
  20-cycle runs at tt, two of them pinned one to a core against six on the same two cores,
  same host and moment: 77.6 s and 75.0 s of CPU a run alone (two batches), 73.0 s shared. The
  oversubscription itself costs no CPU here; the 868 to 952 s of earlier CI runs against 631
  to 685 s side by side came from the hosts and their load. agree and the model bench still
  run no more simulators at once than the machine's cores, so on two cores agree's model half
  waits for one of its whole runs.

## int1 benches (int1_settle, int1_flip, dac_trim, dac_sign)
- **What:** int1_settle read 18 ns while the error at 85 ns was 3.7 % (first cut). **Cause:**
  the final-value run let the mirror keep swapping during the 2 us hold. **Fix:** the benches
  now take their phases from the real clkgen behind a 50 ohm CLK source, and CLK stops low
  after the measured cycle's fall, so P2 holds and the mirror stays put; one run gives both the
  settling waveform and the final value.
- **What:** int1_flip compared vectors of two runs point by point, and read 0.051 % at fast_hot
  while the pole drifted over the run (first cut). **Fix:** each run's values are measured at
  fixed times, and both orientations are averaged over cycles centred on the same cycle.
- **What:** with the real clkgen, int1_settle found no mirror break where it expected one, and
  a preset of 0.9 FS would have clipped. **Cause:** the release cycle and the next one both
  integrate without a mirror swap (CHOP stays 0 in the first cycle after reset). **Fix:** the
  benches find the reset release and the first break from the waveforms, and the preset uses
  x = 0.1 FS over those two cycles (0.45 FS each) before the measured flip.
- **What:** the first cut's pole magnitude was 0.9967 in both orientations (0.33 % loss a
  cycle). **Cause:** the output-side switch's channel charge landed on Ci during the break.
  **Fix:** the virtual-ground side opens first (MIRAE/MIRBE, 0.45 to 0.55 ns ahead): the
  schematic pole is now 0.9997 and 1.0001 in the two orientations at tt.
- **Check (RV-8):** int1_settle at tt on the schematic gives 47.00 ns with 3 reset cycles and
  47.09 ns with 6 (one run each, outside CI), so the figure does not move with the start.
- **What:** the four benches took 90 to 390 s of wall time a corner in CI. **Fix:** they start
  with one reset cycle instead of three (RST_N rises in P2 of cycle 0) and keep the clkgen
  phases, the pin-table sources, the int2 and adder load and the defined start. int1_settle
  holds the flip cycle's P2 for 250 ns instead of 2 us, at a 0.5 ns maximum step instead of
  0.2 ns; dac_trim and dac_sign hold the release cycle's P2 for 150 ns instead of 293 ns;
  int1_flip (and the model's int1_pole runs) runs 8 cycles instead of 10 and still measures
  six. Measured by the benches at each row's corner of least margin, one run of each version
  beside other work (CPU of the ngspice process, which moves by up to 20 % with the load):

  | bench | corner | long | short | margin | move | CPU long | CPU short |
  |---|---|---|---|---|---|---|---|
  | int1_settle | fast_hot | 62.03 ns | 61.81 ns | 22.97 ns | 0.22 ns | 188 s | 57 s |
  | int1_flip | fast_cold | 0.04461 % | 0.04468 % | 0.0054 % | 0.00007 % | 195 s | 172 s |
  | dac_trim, code 0 | slow_cold | -3.414 % | -3.411 % | 0.314 % | 0.003 % | 133 s | 64 s |
  | dac_trim, code 31 | slow_cold | 3.148 % | 3.151 % | 0.248 % | 0.002 % | (same run) | (same run) |
  | dac_sign, gp and gm | slow_cold | 98.72, -98.91 mV | 98.87, -99.08 mV | 98.7 mV | 0.17 mV | 96 s | 58 s |

  Every move is under a tenth of its margin, at the other four corners too (settle_ns at most
  0.38 ns, flip_asym_pct 0.0006 % at fast_hot, the trim range 0.020 % at slow_hot).
- **What:** with one reset cycle, dac_trim read trim_lo_pct 0.03 % away from the long bench at
  tt. **Cause:** y1 before the transfer was taken at the end of the last reset cycle's P2,
  where the start-up transient of the first cycle is still decaying (-6 mV at tt); at the slow
  corners the long bench left a residue there too (slow_hot: -3.429 % with it, -3.413 %
  without). **Fix:** dac_trim and dac_sign take y1 at the end of the release cycle's P1, while
  the reset still holds Ci.
- **Check:** at tt, int1_settle's y1 moves by 0.2 uV between 150 ns and 2 us after the break,
  against a band of 170 uV, so a 250 ns hold gives the same final value.
- **Tried:** a 1 ns maximum step in int1_flip moved the figure by 0.00008 % at fast_cold and
  saved 12 % of the Newton iterations. Not taken, because the clkgen stalls under Whole
  modulator came with steps of 0.5 to 1.7 ns.
- **Check:** int1_pole follows int1_flip. At fast_cold the model's two pole runs give 0.99980
  and 1.00025 (0.04468 %), as int1_flip prints.

## Trim tester (trim)
- **What:** the first trim runs read -0.61 % of gain error before trim at every corner, so the
  code picked was 13, not 16, and a planted -3 % error trimmed only to -0.16 to -0.24 %.
  **Cause:** code 16 was centred for ideal capacitors and an ideal source. The 100 ohm source
  against the 24.4 kohm that Cs1 presents costs -0.41 % (RV-2), and the extracted wiring adds
  more to the reference plates (3.4 fF a half, 4.6 fF on the largest trim group) than to Cs1
  (22 fF on 8 pF). **Fix:** the four fixed Cref1 halves shrink from 25.35 um to 25.27 um a side
  (968 fF to 962 fF), so code 16 is centred again: the trim bench then read -0.005 to -0.015 %
  before trim at slow_cold (two samples), code 16, and planted +3 % and -3 % errors trimmed to
  +0.03 % and -0.05 %.
- **What:** a sine test with a 1 dB tolerance read 49.14 dB for a 50 dB record. **Cause:** the
  SNDR estimate of one record spreads over 49.1 to 50.5 dB with the noise seed. **Fix:** 1.5 dB,
  which still catches a factor of 2 in noise power.
- **What:** a code-choice test planted +1.1 %, which lies within 2e-6 of the midpoint between
  two codes, below the tester's resolution. **Fix:** planted errors of +1.25 % and -1.65 %, each
  well inside one code.

## Error-and-noise model (model, agree)
- **What:** the model bench read sndr_peak_db = 43.4 at slow_cold (80.1 at tt). **Cause:** the
  model clipped y1 and y2 at the unit switch's window edge (wn_hi_v, 0.305 V at slow_cold, where
  a 1 um switch reaches 3 times its rail R_on), so y clipped at 0.45 FS while y1 swings to
  0.9 FS. The switch that joins Ci to the OTA output measures 30.8 ohm at 0.38 V there (budget
  50 ohm), so it still conducts well past that edge. **Fix:** switch_window sweeps the mirror
  output switch over the y-node voltage and prints where it reaches its 50 ohm budget
  (wmir_hi_v, 0.442 V at slow_cold, 0.672 V at fast_hot); the model clips there. slow_cold then
  read 80.7 dB.
- **What:** the first sampled OTA1 noise came out at -82.5 dBc at tt, against -86 dBc in the
  budget. **Cause:** the integral used a one-pole closed loop at beta x GBW, but the
  input-referred density from .noise rises above the GBW (15 nV/sqrt(Hz) at 100 MHz), so the
  integral grew with its upper limit. **Fix:** the closed loop is built from the measured
  open-loop gain of the same run (onoise over inoise), which falls faster than one pole;
  -85.2 dBc at tt. ngspice's `meas` refuses .noise results, so the deck writes the densities
  with wrdata and Python reads them.
- **What:** the model's gain left out two terms that the transistors have: the 100 ohm source
  against Cs1's sampled load (-0.41 %, RV-2) and the extracted wiring between the plates.
  **Fix:** the model's input term carries 1 - Rs/(Rs + 1/(Cs1 fs)), and the capacitor reader
  adds the extracted capacitors between each plate pair to its MIMs.
- **What:** the first model bench ran at the corners without mismatch, so it took the OTA
  offsets at the 3-sigma bounds of the project's offset rows (4 mV and 1.5 mV, numbers typed in)
  and the ripple term at the corner's nominal PSRR (128 dB at tt). **Fix:** the bench makes a
  mismatch copy of the corner's header (the kit's `_mismatch` sections, seeds 1 to 30) and runs
  ota_offset and ota1_psrr for each seed; the model takes the worst sample of each. int1_flip
  gives pole_b = 1.0001 at tt (pole_a 0.99975), a pole magnitude just above 1 that is within
  the bench's resolution; the product of the pair is below 1 and the model takes both as
  measured. The bench costs about 270 s of CPU a corner, 200 s of it int1_flip.
- **What:** the planted Ci2 fault reruns the model bench at every corner, two corners at a
  time, and took most of the 17 min of the fault phase in CI. **Cause:** the model's int1_flip
  run is two 10-cycle transients in one deck (200 s of CPU). **Fix:** the circuit of int1_flip
  moved into benches/int1_flip.inc (now int1_pole.inc); the model runs benches/int1_pole.sp twice side by side
  (presets +1 and -1) and takes the poles from the difference exactly as int1_flip does (tt:
  0.99975 and 1.0001, as int1_flip prints), three block runs at a time: 2.5 min of wall time a
  corner in place of 4.5.
- **What:** agree's model half ran every block run of the model bench (331 s of CPU at tt, 104 s
  of it in the comparator, the switch windows and the 60 mismatch runs), although only some
  terms reach a chopped-DC mean. **Measured:** with the block figures of tt, each group of
  terms set to its ideal value in turn, the two 255-tap means moved by: the OTA offsets of the
  worst sample 0.024 % of FS, the int1 pole and the A0 terms 0.012 % each, the comparator's
  offset and hysteresis, the clip levels, the noise and the supply term nothing. **Fix:** the
  model half runs only the int1 pole runs, ota1_ac, ota2_ac, ota1_noise and one nominal
  ota_offset run (the transistor runs have no mismatch, so their own offsets are the nominal
  ones), one at a time beside the whole runs; the model bench keeps the rest. The int1 pole
  runs were first kept too, but they cost 150 s of CPU a corner for 0.012 % of FS, so in the
  model half the pole comes from A0 (tt: means 0.49939 and -0.49951 FS against 0.49976 and
  -0.49976 FS with the worst offsets and the measured poles, from the same block figures).
- **What:** the CI run of 4f545fc still cost 16,000 s of CPU (38 min on eight cores), and
  some decks ran twice at a corner: int1_flip ran the same two transients as the model's int1
  pole runs (847 s in all), comp and switch_window ran inside the model bench and again on
  their own, and dac_sign repeated dac_trim's code-16 run. **Fix:** the rows int1_flip_symmetry,
  comp_delay, comp_hysteresis and switch_budget read the model bench's block runs (it prints
  flip_asym_pct from its pole runs), the int1_flip deck goes, the comp bench runs only for its
  30 mismatch samples, and dac_trim adds a v = -1 run at code 16 and prints dac_sign_ok
  (identical figures at tt: y1 steps of 99.462 mV and -99.70 mV in both benches).
- **What:** the stretch row sndr_peak_80 read 79.96 dB at slow_hot in the CI run of 34644f4,
  against 80.36 dB in the CI run of 6b2339e (the other corners 80.19 to 81.11 dB; tt rose from
  80.69 to 81.11 dB). **Cause:** not traced. In between, the int1 pole runs that feed the model
  were shortened (one reset cycle, eight cycles in place of ten), which moves the measured
  poles, and no other model input of that corner changed. **Fix:** none. In the CI run of
  c045bf8 the row reads 80.38 to 81.22 dB (slow_hot 81.03 dB) and is met; that move was not
  traced either. The model's peak is one seeded realization a tone level, and it moved by
  about 1 dB between these runs.
- **Open:** at code 16 the transistors read a gain 0.16 % to 0.32 % above 1 (CI of ea72301),
  while the model and the tester, from the extracted capacitors, the source term and A0, put it
  0.07 % below; the model agrees with the transistors within 0.12 % to 0.20 % of FS on the
  +-0.5 FS means (bar 0.5 %). The missing 0.2 % to 0.4 % was not traced (candidates: charge
  injection of the DAC and sampling switches, and the schematic wire loads of front1, which the
  model does not read). A production trim measures the part itself; no run of the project has
  yet shown which code such a part would take.
- **What:** at OSR 64 and -3 dBFS the ideal loop itself reaches only about 70 dB, so the
  finite-gain curve crosses 70 dB where the leakage loss meets that plateau (28.7 dB of A0);
  a single tone moves the SNDR by up to 1 dB there, so the sweep averages four tones.

## Decimator logic (logic, flow)
- **What:** the Icarus reset test counted every cycle as unknown. **Cause:** in Icarus 13,
  `$isunknown({data, valid})` inside an `if` reads true while both signals are 0. **Fix:** the
  testbench tests each signal on its own; a copy with the data register left out of reset was
  then caught (257 unknown cycles), and the design shows none.
- **What:** the clock tree's root drove 16 leaf buffers, over the library's fanout limit of 8.
  **Cause:** with CTS_BUF_DISTANCE = 100 um the tree on this small block gets no branch
  buffers. **Fix:** CTS_BUF_DISTANCE = 40 um, a depth of 4 and no fanout violation.
- **What:** hold slack after routing was 0.04 ns at the fast corner. **Cause:** the flow
  repairs hold on placement estimates, and the routed parasitics move it. **Fix:**
  HOLD_SLACK_MARGIN = 0.1 ns.
- **What:** the first constraints gave OUT and CHOP a fifth of the period as input delay, for
  both the earliest and the latest arrival, so the hold check assumed 39 ns where CHOP really
  toggles 0.59 ns after the rising edge (fast corners, clkgen bench) and the setup check assumed
  39 ns where OUT settles up to 10 ns after the falling edge. **Fix:** the inputs from the
  modulator get that window (-min 0.5 ns, -max half a period plus 10 ns).

## Datasheet plots (doc/plots.py)
- **What:** a first timing diagram showed MIRB and MIRAE swapped. **Cause:** ngspice's wrdata
  writes no vector names, and the plot's list of phases followed another order than the wrdata
  line. **Fix:** the wrdata line lists the phases in the plot's order, and the list says so.
- **What:** `signoff sim ... trim --samples 1` is refused (0, or 2 and more). **Fix:** the
  plot script runs two samples and plots the first (seed 1).

## Layout of the int1 core (layout/int1.tcl, int1 configuration)
- **What:** caps1 DRC failed M4.d (Metal4 area 0.144 um2) ten times. **Cause:** the trim
  nets' spines joined a single track each, so each spine was a 0.3 um square. **Fix:** every
  spine runs 0.5 um past its end tracks.
- **What:** ota1 LVS found no rppd ("no EXTBlock (111/0), so it is no device").
  **Cause:** the kit's Magic cifoutput writes no EXTBlock over rppd. **Fix:** the script sets
  the cell property MASKHINTS_EXTBLOCK to each resistor's poly grown by 0.18 um (Rppd.d).
  Reading and extending the property in place lost all but the last rectangle, so the
  rectangles are collected in Tcl and set once per cell.
- **What:** ota1 DRC M1.a (Metal1 width) at M5R and M5D. **Cause:** finger widths 9.8462 and
  8.6154 um put the device centre off the 5 nm grid, and the gate strap drawn by the script
  missed the generator's by 2.5 nm. **Fix:** 9.85 and 8.62 um (within 0.05 % of the schematic).
- **What:** the kit generator refused cap_cmim below 2 um and above 30 um. **Cause:** its
  defaults wmin/lmin 2.0 and wmax/lmax 30. **Fix:** wmin 1.14 lmin 1.14 for the 1.581 um trim
  units; the 50 um Miller capacitors are four 25 um units each (LVS merges parallel MIMs by area).
- **What:** caps1 extracted with 0.21 to 0.26 pF between CAT and CBT, CAB and CBB, TOPP and
  TOPN, and 22 fF from TOPN to the trim LSB plate TP0 (the LSB unit is about 4 fF).
  **Cause:** every channel carried all twelve nets at 0.6 um pitch and all spines sat side by
  side, so nets of opposite halves ran next to each other for 300 um in seven channels.
  **Fix:** P side and Ci_a spines on the left, N side and Ci_b mirrored on the right; every
  top-plate track and spine 1.5 um from any other wire; the driven bottom plates grouped.
- **What:** with the halves regrouped, Ci_a and Ci_b differed by 0.09 % (bound 0.05 %), and
  Cs/Ci moved by +2 % while TOPP ran beside SBP. **Cause:** tracks ended at each net's last
  unit, so Ci_a's and Ci_b's wires had different lengths; a top-plate track beside its own
  bottom plate adds straight to that capacitor. **Fix:** every caps1 track runs the full width
  of its array, and top plates keep their 1.5 um gaps: Ci_a/Ci_b 0.012 %, Cs/Ci 0.50015.
- **What:** ota1's CMFB plates TA, BA, TB, BB coupled 18 to 20 fF to each other (CBA is about
  100 fF). **Cause:** the CMFB capacitors sat above the Miller capacitors, so their plates
  needed four long adjacent spines. **Fix:** the CMFB capacitors sit right above the switch row
  and share its channel; A and B groups are separated by empty tracks.
- **What:** int1_caps ran its .op through ngspice's transient fallback. **Cause:** the dummy
  MIM units floated. **Fix:** first `.options rshunt=1e12` in the bench; since the dummies are
  tied to VSS (below) the option is gone.
- **What:** the first full run stopped with "the deck never uses {vdd}". **Cause:** caps1 has
  no supply and mirror1's gates swing to VDDD. **Fix:** each such row gives its reason.
- **What:** `make layout` segfaulted with HOME unset. **Cause:** Magic. **Fix:** the recipe
  passes HOME="$(HOME)", which is empty then; an empty HOME works.
- **What:** caps1 LVS failed after VSS became its last port. **Cause:** the layout had no VSS
  label. **Fix:** a VSS pin on Metal5 at the lower left, on the dummy mesh.
- **What:** the extracted caps1 had an `untied_substrate` node (TOPP 152 fF, CAB 135 fF, CBB
  136 fF to it) and every dummy unit on its own floating net. **Cause:** no substrate contact,
  and the dummies only had their plates joined. **Fix:** a p-tap ring (pSD, contacts, Metal1)
  round the cell, stacked up to Metal5 from the bottom dummy row and the top main row; every
  dummy joined in Metal5 (rows bridged, ring columns bridged across the channels) and tied to
  it.
- **What:** the 333 fF couplings CAB-RBP, CBB-RBN, RAP-RBP, RAP-SBP were not through the
  substrate or the dummies. **Cause:** neighbouring 0.3 um Metal3 tracks at 0.3 um spacing over
  280 um in seven channels (about 0.15 fF/um). RAP-RBP and RAP-SBP are harmless (reference and
  input plates, all driven in P1). **Fix:** CAB and CBB run between VSS shields, away from the
  reference plates.
- **What:** trim nonlinear (trim_lsb 0.255 %, code 16 at 0.508 FS). **Causes:** (1) each trim
  unit's top plate went down through the trim channel, and the TOPP drops crossed every trim
  track, which gave 1.1 to 1.9 fF per unit to TOPP plus 8 fF for TP4 next to the TOPP track;
  (2) neighbouring trim tracks coupled about 42 fF to each other, and an unselected trim net
  floats (front1 leaves it open), so a selected neighbour dragged it along. **Fix:** trim top
  plates leave upwards through TopMetal1 to their own channel (TOPP, TOPN between VSS shields),
  bottom plates downwards to a channel of trim tracks at 1.8 um pitch, each between VSS shields.
  TOPP-TPk is now 0.29 fF per unit (0.13 fF of it is the device's own fringe) and linear.
- **What:** Metal5 notch (M5.b) and open dummy top plates in LVS at the upper dummy row.
  **Cause:** the half plate 1.3905 um is off the 5 nm grid, so a tab drawn from the plate edge
  missed it by one grid step. **Fix:** every tab overlaps its plate by 0.5 um.
- **What:** M2.d, M3.d, M4.d, M5.d (area 0.144 um2) at the via stacks of the tap ring and
  shields. **Cause:** the via pads are 0.3 um squares. **Fix:** 0.4 um pads on stacked metals;
  the middle shield stack sits between the two middle dummies (rows are not centred on them).
- **What:** int1_flip asymmetry 0.43 % with only the substrate and dummies fixed (0.099 % with
  caps1's couplings removed from the netlist, 0.099 % with only its couplings to VSS kept,
  0.47 % with only the couplings of CAT, CAB, CBT, CBB kept). **Cause:** couplings from the Ci
  plates to the fixed nets differed between Ci_a and Ci_b (CAT-TOPP 70 fF, CBT-TOPP 11 fF,
  CAT-SBP 63 fF, CBT-SBP 2 fF): the P side and Ci_a shared the left spines and the neighbouring
  tracks. **Fix:** VSS shield tracks and spines round CAT, CBT and the CAB/CBB pair
  (0.112 %), then a main array where every other group has as many Ci_a as Ci_b neighbours,
  across and up and down (0.100 % at tt, against 0.099 % with caps1's couplings removed).
  The couplings of CAT and CBT to each fixed net agree within 0.86 fF (int1_caps at tt, worst
  net RBP: 1.08 fF against 0.23 fF).
- **What:** RAP-SBP, RAP-RBP (338 fF) and CAB-CBB (302 fF) remain. **Cause:** neighbouring
  bottom-plate tracks. Left as they are: the input and reference plates are all driven in P1
  and SBP/SBN are shorted in P2, and CAB-CBB joins the two outputs and swaps with the mirror.
- **What:** a VSS shield left out between a Ci top-plate track and its neighbour passes DRC and
  LVS, and neither caps1_ci_match nor int1_flip sees it. The planted fault
  `caps1_shield_dropped` leaves out the shield between CAT and SBP in caps1's channel list:
  CAT-SBP grows from 2.0 fF to 53.7 fF while CBT-SBP stays at 1.4 fF. ci_ab_mismatch_pct stays
  near 0.006 %, and int1_flip reads 0.0355 % clean and 0.0360 % slipped at tt, because its
  input is zero and its DAC idles while it measures the pole. **Cause:** a coupling that one
  Ci's plate has and its twin's lacks takes that net's charge to the P side in one mirror
  orientation and to the N side in the other, and no row measured it. **Fix:** int1_caps
  drives each Ci plate in turn and prints the worst difference between the two Ci's couplings
  to any one other net of caps1, over Ci. The row caps1_ci_coupling holds it to a quarter of
  the 0.05 % that caps1_ci_match allows (0.0125 %, 2 fF on 16.04 pF), at tt only, because no
  corner changes the geometry. Measured by the bench at tt:

  | layout | worst difference | over Ci |
  |---|---|---|
  | clean | 0.86 fF (CAT and CBT to RBP) | 0.0053 % |
  | shield dropped | 52.3 fF (CAT and CBT to SBP) | 0.33 % |

## Crossed corners (make crossed, outside CI)
Each block's short bench ran once at six crossings of the specification's ranges, on the
extracted int1 core: slow and cold at the high supply (ss, -20 C, 1.26 V), fast and hot at the
low supply (ff, 85 C, 1.14 V), slow transistors with fast passives (ss, -20 C, 1.14 V, res and
cap bcs), fast transistors with slow passives (ff, 85 C, 1.26 V, wcs), and the mixed processes
sf and fs at 1.2 V and 27 C (`benches/crossed.toml`). The int1_settle and dac_trim runs were
made before the adder's P2 reset changed (their adder is a load in P2 only); the ota1_ac and
ota2_ac rows come from a later run with the CM loop read by double injection and ota2's
CMFB amplifier at three times its first current.

| bench | worst figure over the six crossings | where | bar |
|---|---|---|---|
| switch_window | switch budget 0.65 | ss, fast passives | <= 1 |
| ota1_ac | A0 61.3 dB, PM 63.2 deg, CM PM 64.0 deg, CM error 2.96 mV | ff, 1.14 V, 85 C | 60 dB, 60 deg, 45 deg, 5 mV |
| ota2_ac | PM 72.6 deg, CM PM 68.7 deg, CM error 3.02 mV | ff, 85 C (1.14 V; CM error at 1.26 V with slow passives) | 60 deg, 45 deg, 5 mV |
| int1_settle | 63.0 ns | ff, 1.14 V, 85 C | 85 ns |
| dac_trim | code 0 -3.39 %, code 31 +3.14 %, DAC sign right | ss, cold, 1.26 V | <= -3.1 %, >= 2.9 % |
| clkgen | non-overlap 2.31 ns, mirror lead 0.45 ns, P1E lead 1.46 ns, every sequence flag 1 | ff, 1.14 V, 85 C; ss, fast passives | 2, 0.3, 1 ns |
| comp | delay 4.07 ns, hysteresis 0.079 mV | ss, fast passives | 5 ns, 1 mV |

- **What failed:** the clkgen bench stopped at fs with 'timestep too small' on node clk at the
  first P1 rise. **Cause:** the 50 ohm CLK source drove a node of a few fF. **Fix:** 1 pF of
  pin and pad on CLK and RST_N in every bench; the fs run then passes (non-overlap 2.58 ns).
- **What failed:** with the pin capacitance in place, the clkgen bench still stopped at ss,
  -20 C, 1.26 V (node clk, 3.3 ns after the first CLK rise after the reset release).
  **Cause:** numerical, as in the whole modulator (see there): a Newton step that fails across
  clkgen's gate cascade is retried from the failed iterate, which the PSP models turn into NaN.
  **Fix:** CLK in the clkgen bench is a PWL of listed edges with flat corners 1.3, 2.3 and 3.3 ns
  after each edge, as in wholerun.py.
- **What failed:** with only that PWL, the clkgen bench stopped the same way at ss, -20 C,
  1.14 V with fast passives (5 of 11 runs with the temperature moved over -20.5 to -19.5 C),
  always at the P1 fall that releases RST, where the reset latch is written through its
  transmission gates with steps still 65 to 190 ps long. **Fix:** the bench runs at the sign-off
  setting (gear, reltol 1e-4) instead of its own reltol 1e-3: 22 of 22 such runs passed, as did
  the five locked corners with 10 mismatch samples each and the six crossings, at 17 to 29 s a
  run against 9 to 13 s. Trap at reltol 1e-3, the whole modulator's setting, also passed 11 of
  11 at that corner.
- **What failed:** the comp bench at ss with fast passives read its 1 mV decision the wrong
  way. **Cause:** the bench and the numerical setting, not the comparator. In one trial of the
  threshold search the input was -45 uV and gear grew its step to 0.5 to 0.7 ns, three to four
  times the latch's regeneration time constant there (0.17 ns). A backward-difference step that
  long damps the growing mode, so the simulated latch never decided in that cycle; the search
  then read the split in the next cycle, its exponential overflowed, and the last 1 mV run got a
  NaN drive. The comparator itself is right at that corner (thresholds 0.039, -0.039 and
  0.028 mV, offset -0.006 mV, hysteresis 0.079 mV, delay 4.07 ns). **Fix (bench only):** the
  drive PWL carries flat corners 0.25 ns apart from 0.25 to 6 ns after each LATCH rise, which
  keep the step under about 0.1 ns while the latch regenerates, and a test whose outputs have
  not split by 0.1 V 30 ns after LATCH stops the bench with an error instead of steering the
  search. 11 of 11 runs over -20.5 to -19.5 C pass at that corner; at tt the delay reads
  3.115 ns against 3.088 ns with the coarser steps.
- **Result:** every block bench meets its rows at the six crossings. The clkgen and comp rows
  were rerun with these benches at the five locked corners and their mismatch samples
  (comparator offset 3 sigma -5.31 mV, delay 4.03 ns at slow_cold, hysteresis 0.077 mV).

## Ports that differ from the architecture's table, and why
- `clkgen`: CLK RST_N P1 P1E P1S P1X P2 P2D CHOP MIRA MIRB MIRAE MIRBE LATCH RST VDDD VSS. No
  complements leave the cell. P1S = P1 and not CHOP and P1X = P1 and CHOP gate the input
  chopper's sampling switches, so front1 needs no logic of its own for them. MIRA/MIRB drive
  the mirrors' output-side switches and MIRAE/MIRBE their virtual-ground-side switches, which
  open first. The orientation is latched from CHOP and passed on after P1 falls, because CHOP
  must stay put from P1 start to P2 end. RST (active high, released at a P1 fall) clears Ci.
- `front1`: takes P1S/P1X instead of CHOP; its DAC gating (P2D with D or DB) is in front1.
- `mirror1`, `mirror2`: MIRA MIRB MIRAE MIRBE in place of CHOP/CHOPB, and RST for clearing Ci.
- `caps1`, `caps2`: a VSS port for the substrate, the dummy units and the bottom-plate
  parasitics.
