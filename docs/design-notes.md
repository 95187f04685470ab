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
