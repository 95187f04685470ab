# dsm: second-order high-pass delta-sigma modulator with mirrored integrators (IHP SG13G2)

`dsm` is a second-order, single-bit, fully differential switched-capacitor high-pass
delta-sigma modulator for a sensor hub, on IHP SG13G2 (1.2 V sg13_lv MOS, cap_cmim). Its
input is chopped to fs/2 and its noise-transfer zeros sit at fs/2, so offset, flicker noise and
supply junk near DC fall outside the band. It targets 76 dB peak SNDR in 20 kHz at
fs = 5.12 MHz (OSR 128, sinc2 by 128 to 40 kS/s), full scale 0.2 V differential peak, with a
5-bit reference-capacitor gain trim (0.2 % steps, code 16 nominal). The mirrored integrator
follows C. Jabbour, *Reconfigurable Parallel Delta Sigma Analog to Digital Converters*, PhD
thesis, Telecom ParisTech (2010), section 3.3.

Every analog block is on transistors. The first integrator's core (ota1, caps1, mirror1) is
drawn in Magic and every figure that involves it is taken on its C-only extraction; the other
leaves are schematics with estimated wire loads and MIM bottom-plate parasitics. The whole
transistor modulator digitizes a chopped DC input at every corner. A Python error-and-noise
model, fed at each corner by block simulations that its own bench runs, gives the SNDR; a
Python tester trims the gain; a SystemVerilog demodulator and sinc2 decimator goes through
OpenROAD. `doc/datasheet.md` is the datasheet.

## Block diagram

```
 INP,INN ─► front1 ──► caps1 ◄─► mirror1 ◄─► ota1 ──► y1 ─┬─► front2 ─► caps2 ◄─► mirror2 ◄─► ota2 ─► y2
 (chopper, bottom-plate     (Cs1 8 pF, Ci1 16 pF,        │                                          │
  sampling, split-cap DAC,   Cref1 2 x 0.962 pF, trim)    │                                          │
  trim, P2 transfer)  u ─────────────────────────────────►├──────────────── adder (1:4:8) ◄──────────┘
                                                           └──────────────►   q = u + 4 y1 + 8 y2
                                                                                 │
 CLK, RST_N ─► clkgen ─► P1 P1E P1S P1X P2 P2D CHOP MIRA MIRB MIRAE MIRBE LATCH RST
 IBIAS ─────► bias ────► IB1 (ota1), IB2 (ota2)        comp (input chopper, PMOS StrongARM,
                                                             output chopper, SR latch) ─► OUT, D/DB
```

Loop (architecture, section 2), in the circuit (y) domain with s[n] = (-1)^n and u = s x:
y1[n] = -y1[n-1] - 0.5 (u[n-1] - v[n-1]); y2[n] = -y2[n-1] - 0.25 y1[n-1];
q[n] = u[n] + 4 y1[n] + 8 y2[n]; v[n] = sign(q[n]). The demodulated bitstream is d = s v.

| block | kind | file |
|---|---|---|
| ota1, caps1, mirror1 | xschem leaf, drawn | `cells/*.sch`, `layout/int1.tcl` |
| ota2, caps2, mirror2, front1, front2, adder | xschem leaf | `cells/*.sch` |
| comp, clkgen, bias | xschem leaf | `cells/comp.sch`, `cells/clkgen.sch`, `cells/bias.sch` |
| int1, int2, dsm | hand-written SPICE | `spice/int1.spice`, `spice/int2.spice`, `spice/dsm.spice` |

### Pins

| pin | use | bench source |
|---|---|---|
| VDDA, VDDD, VSS | analog and digital supply (1.14 to 1.26 V), one ground | ideal |
| INP, INN | input, CM 0.25 V, full scale +-0.1 V a side | 100 ohm and 2 pF a pin |
| VCMI, VCMO | 0.20 V (virtual grounds, adder), 0.26 V (OTA output CM) | 10 ohm, 2 pF |
| VREFP, VREFN | 0.95 V and 0.15 V DAC levels | 10 ohm, 2 pF |
| IBIAS | 10 uA into the chip | current source with 1 Mohm, 1 pF |
| CLK | 5.12 MHz, 50 % | 0.2 ns edges through 50 ohm, 1 pF |
| RST_N | low for 64 cycles with CLK running after power-up; the whole-modulator benches start from a defined state and hold it for 16 | 50 ohm, 1 pF |
| TRIM4..TRIM0 | static gain trim, 16 nominal | static |
| OUT, CHOP | bitstream v (1 = +1) and chop sign s (0 = +1), a matching pair at each rising edge of CLK | - |

Each input pin recharges Cs1 (8 pF) in every P1. From the recommended 100 ohm and 2 pF a pin,
Cs1 settles within P1, so the source costs no gain. Code 16 was centred on a source term that
holds only behind a filter capacitor much larger than Cs1, which is why the transistors read a
gain 0.16 % to 0.32 % above unity at code 16 (agree's sinc2 means at the five corners, CI run
of c045bf8). The datasheet's sections on the pins and the analog input give the power-up order
and the rest.

## Results

Figures as measured by the benches in one run of `.ci/run` (`make test`) in a fresh clone with
an empty HOME, started 2026-12-21 22:50 UTC on commit c045bf8 on the eight cores of this machine
(its table is `build/signoff/dsm/spec/table.md`, not committed). The int1 core is simulated on its
C-only extraction with its parallel fingers merged, every other cell on its schematic with
estimated wire loads; the model rows come from the error-and-noise model fed by that corner's
block simulations. "Worst" is the worst of the five corners (tt; slow_cold ss 1.14 V -20 C;
slow_hot ss 1.14 V 85 C; fast_hot ff 1.26 V 85 C; fast_cold ff 1.26 V -20 C) unless the row
names fewer. The datasheet (`doc/datasheet.md`) gives min, typ and max.

| row (locked unless marked) | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| sndr_peak | >= 76 dB | 80.38 dB (81.20 at tt) | fast_hot | model | met |
| sndr_peak_80 (stretch) | >= 80 dB | 80.38 dB | fast_hot | model | met |
| ripple_spur (stretch), 50 mV at 1 kHz, worst PSRR sample | <= -100 dBFS | -106.7 dBFS | fast_hot | model | met, but the model has no in-band supply path yet (review-RV-15 in `signoff/pending`) |
| gain_error_trimmed, 20 samples a corner; the model does not yet contain the transistors' own gain at code 16 (review-RV-10 in `signoff/pending`) | +-0.25 % | +-0.026 % | | model | met |
| model_agreement (sinc2 means, +-0.5 FS) | <= 0.5 % FS | 0.208 % FS | slow_hot | model, extracted | met |
| dc_conversion, dc_conversion_corners (+-0.5 FS, 255-tap sinc2 means) | <= 1 % FS | 0.122 % at tt; 0.159 % worst | tt; slow_cold, slow_hot | extracted | met |
| analog_power (VDDA and IBIAS, from the transient) | <= 1.5 mW | 0.802 mW | tt | extracted | met |
| ota1_dc_gain | >= 60 dB | 61.3 dB (70.3 at tt) | fast_hot | extracted | met |
| int1_settling (real clkgen phases) | <= 85 ns | 61.8 ns | fast_hot | extracted | met |
| ota1_psrr, worst of 30 samples | >= 30 dB | 75.4 dB | tt | extracted | met |
| ota1_phase_margin, ota2_phase_margin | >= 60 deg | 63.2 deg, 72.7 deg | fast_hot | extracted, schematic | met |
| ota1_cm_phase_margin, ota2_cm_phase_margin, by double injection | >= 45 deg | 64.1 deg, 68.9 deg | fast_hot | extracted, schematic | met |
| logic_bench (Icarus against the model, reset test) | 0 failures | 0 | | logic | met |
| logic_setup_slack, logic_hold_slack (slow and fast, 5 % derate) | >= 0 ns | 80.5 ns, 0.094 ns | | routed logic | met |
| logic_route_violations, logic_electrical_violations (project) | 0 | 0, 0 | | routed logic | met |
| switch_budget (project) | <= 1 | 0.72 | slow_hot | schematic | met |
| ota1_output_cm, ota2_output_cm (project) | <= 5 mV | 2.75 mV, 3.02 mV | fast_hot | extracted, schematic | met |
| ota1_cm_mismatch, ota2_cm_mismatch (project), 30 samples | +-10 mV | 6.71 mV, 9.58 mV | tt | extracted, schematic | met |
| ota1_offset, ota2_offset (project), 3 sigma of 30 samples | +-4, +-1.5 mV | -2.49 mV, -1.10 mV | tt | extracted, schematic | met |
| int1_flip_symmetry (project), from the model bench's pole runs | <= 0.05 % | 0.045 % | fast_cold | extracted | met |
| comp_delay (project), at 1 mV | <= 5 ns | 4.03 ns | slow_cold | schematic | met |
| comp_hysteresis, comp_offset (project; offset 3 sigma of 30 samples) | <= 1 mV, +-10 mV | 0.077 mV, -5.31 mV | slow_cold, tt | schematic | met |
| trim_range_low / _high (project): codes 0 and 31 against 16 | <= -3.1 % / >= 2.9 % | -3.41 % / +3.15 % | slow_hot | extracted | met |
| dac_sign, dac_sign_typical (project) | 1 | 1 | all | extracted | met |
| clock_nonoverlap (project) | >= 2 ns | 2.19 ns | fast_cold | schematic | met |
| clock_mirror_early, clock_mirror_after_p1, clock_p1e_lead (project) | >= 0.3, 0.1, 1 ns | 0.45, 0.29, 1.35 ns | fast corners | schematic | met |
| clock_chop, clock_mirror, clock_latch, clock_p2d, clock_reset, clock_reset_mismatch (project) | 1 | 1 | all | schematic | met |
| caps1_ci_coupling (project, int1 configuration) | <= 0.0125 % | 0.0053 % | tt | extracted | met |

The int1 configuration (DRC, LVS, extraction and one row a drawn cell) ends SIGNOFF PASS: DRC
clean and LVS matched for ota1 (135 x 205 um), caps1 (312 x 464 um) and mirror1 (43 x 19 um),
and its two planted layout faults (a crossed pair, a dropped shield in caps1) are caught. The
dsm configuration ends SIGNOFF PASS with its five planted faults caught. A whole-modulator run
of 274 cycles costs 161 to 167 time points a cycle and 4.7 to 4.9 Newton iterations a point,
782 to 862 s of CPU in that CI, where ten such runs share the machine with the other benches;
one (fast_cold, +0.5 FS) stalled at 4.6 us and passed on its restart. That misses the
architecture's budget of 10 min for 322 cycles (`whole-run-cpu` in `signoff/pending`). The CI
took 1874 s (31 min) on eight cores and 13,437 s of CPU, so it misses its aims of 30 min on
eight cores and 100 min on two (`ci-time`; `doc/ci-times.md`).

## Set-up

The project needs the chip machine's tools (ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`) and **`signoff`**, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
fails stands in `signoff/pending`.

    make demo    # draws the int1 layout, then runs the agree bench at tt: the modulator on
                 # chopped DC inputs of +-0.5 FS beside the model, with the sinc2 results,
                 # power and run cost
    make test    # pytest, netlist check, layout, both sign-off configurations, signoff/pending

`.ci/run` installs what it uses, calls `make test`, and prints the wall and CPU time of
`make test` and the CPU of each bench, sampled from /proc by `.ci/cputime.py`. Other targets: `make netlists`
regenerates `cells/*.spice` from the schematics; `make logic` and `make flow` run the
decimator's Icarus bench and its OpenROAD flow; `make plots` remakes the datasheet's plots from
their own sign-off runs; `make finite-gain` redraws the finite-gain sweep; `make crossed` runs
the short benches at the crossed corners of `benches/crossed.toml` (outside CI).

### Python package (`model/`)
`pip install -r requirements.txt` (numpy, pytest, and matplotlib for the plots).

| module | what it holds |
|---|---|
| `model.dsp` | the tester's signal processing: `demodulate(OUT, CHOP)` (d = s v, CHOP = 0 is s = +1, OUT = 1 is v = +1), `sinc2_decimate` and `sinc2_last` (255 taps, unity DC gain), `worst_dc_error_pct_fs`, `sndr_db` |
| `model.ideal_loop` | the ideal loop of the architecture, section 2 |
| `model.loop` | the error-and-noise model: `LoopParams` (every term; the defaults give the ideal loop), `simulate`, `chopped_dc` (the agree bench's window) |
| `model.blocks` | the block simulations at one corner through the sign-off's header and netlist, the capacitors read from the netlist, and `loop_params` |
| `model.tester` | the trim procedure: gain from two DC inputs, code picked at 27 C and held |
| `model.finite_gain` | SNDR against OTA gain with only the gain finite |

`python3 -m pytest -q tests` checks them on inputs of known value, and the decimator's vector
writer against the model.

## Documents
- `doc/datasheet.md`: the datasheet.
- `doc/design_review.rst`: the review table (DR-1 to DR-14, R2-1, R2-2, RV-1 to RV-22), with
  the test or run for each and its latest result.
- `doc/design-notes.md`: each design failure met, its cause and its fix, and the crossed-corner
  runs.
- `doc/ci-times.md`: the CPU of each bench in CI, the wall time on eight and on two cores,
  and the cost of a whole-modulator run.
- `doc/*.png`: the datasheet's plots, made by `doc/plots.py` (`make plots`) and
  `model/finite_gain.py`, and the drawn int1 cells, made by `layout/pictures.py` from the
  layout that `make layout` builds.
