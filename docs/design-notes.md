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
