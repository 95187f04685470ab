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
transistor modulator digitizes a chopped DC input at every corner. The error-and-noise model,
the trim tester, the logic and the datasheet are not built yet (see `signoff/pending`).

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
| OUT, CHOP | bitstream v (1 = +1) and chop sign s (0 = +1), change together | - |

Each input pin is a sampled load of about 24 kohm to its CM (Cs1 recharged every cycle), so
the source resistance enters the gain: keep it at or below 100 ohm, or buffer the input.

## Results

Figures as measured by the benches in one run of `.ci/run` (`make test`) in a fresh clone with
an empty HOME, started 2026-12-20 20:33 UTC on commit 37e4f46 (its table is
`build/signoff/dsm/spec/table.md`, not committed). The int1 core is simulated on its C-only
extraction, with its parallel fingers merged; every other cell on its schematic with estimated
wire loads. In that run ota1_output_cm read 49 mV at slow_cold from a transient-fallback
operating point; the figure in its row is from the ota1_ac bench rerun with gmin stepping first
(`noopiter`), the one change after that commit. "Worst" is the worst of
the five corners (tt; slow_cold ss 1.14 V -20 C; slow_hot ss 1.14 V 85 C; fast_hot ff 1.26 V
85 C; fast_cold ff 1.26 V -20 C) unless the row names fewer.

| row (locked unless marked) | limit | worst figure | where | status |
|---|---|---|---|---|
| dc_conversion, dc_conversion_corners (+-0.5 FS, 255-tap sinc2 means) | <= 1 % FS | 0.171 % at tt; 0.232 % worst | tt; fast_hot | met |
| analog_power (VDDA and IBIAS, from the transient) | <= 1.5 mW | 0.792 mW | tt | met |
| ota1_dc_gain (extracted) | >= 60 dB | 61.3 dB (70.3 at tt) | fast_hot | met |
| int1_settling (extracted core, real clkgen phases) | <= 85 ns | 62.1 ns | fast_hot | met |
| ota1_psrr, worst of 30 samples (extracted) | >= 30 dB | 75.4 dB | tt, sample 21 | met |
| ota1_phase_margin, ota2_phase_margin | >= 60 deg | 63.2 deg, 72.7 deg | fast_hot | met |
| ota1_cm_phase_margin, ota2_cm_phase_margin | >= 45 deg | 70.5 deg, 48.0 deg | fast_hot | met |
| sndr_peak, gain_error_trimmed, model_agreement, logic rows | | - | - | not built |
| switch_budget (project) | <= 1 | 0.72 | slow_hot | met |
| ota1_output_cm, ota2_output_cm (project) | <= 5 mV | 2.75 mV, 2.66 mV | fast_hot | met |
| ota1_cm_mismatch, ota2_cm_mismatch (project), 30 samples | +-10 mV | 6.71 mV, 8.97 mV | tt | met |
| ota1_offset, ota2_offset (project), 3 sigma of 30 samples | +-4, +-1.5 mV | -2.49 mV, -1.10 mV | tt | met |
| int1_flip_symmetry (project, extracted) | <= 0.05 % | 0.044 % | fast_cold | met |
| comp_delay (project), at 1 mV | <= 5 ns | 4.03 ns | slow_cold | met |
| comp_hysteresis, comp_offset (project; offset 3 sigma of 30 samples) | <= 1 mV, +-10 mV | 0.077 mV, -5.31 mV | slow_cold, tt | met |
| trim_range_low / _high (project): codes 0 and 31 against 16 | <= -3.1 % / >= 2.9 % | -3.39 % / +3.13 % | slow_cold | met |
| dac_sign (project) | 1 | 1 | all | met |
| clock_nonoverlap (project) | >= 2 ns | 2.19 ns | fast_cold | met |
| clock_mirror_early, clock_mirror_after_p1, clock_p1e_lead (project) | >= 0.3, 0.1, 1 ns | 0.45, 0.29, 1.35 ns | fast corners | met |
| clock_chop, clock_mirror, clock_latch, clock_p2d, clock_reset, clock_reset_mismatch (project) | 1 | 1 | all | met |

The int1 configuration (DRC, LVS, extraction and one row a drawn cell) ends SIGNOFF PASS: DRC
clean and LVS matched for ota1 (135 x 205 um), caps1 (312 x 464 um) and mirror1 (43 x 19 um);
OTA1 A0 61.3 dB worst, Ci_a against Ci_b 0.0073 %, mirror switches 36 and 31 ohm worst.

Block figures from the same run (tt; worst corner in brackets): OTA1 on its extraction A0
70.3 dB (61.3, fast_hot), unity-gain 37.1 MHz (28.6, slow_hot), 0.68 mW; OTA2 A0 75.1 dB (63.8,
fast_hot), 0.18 mW; comparator decision 3.1 ns at 1 mV (4.0, slow_cold), offset 1.7 mV sigma;
non-overlap 2.7 ns (2.18, fast_cold), P2D 5.6 ns after P2 (4.6 to 6.9 over the corners).
A whole-modulator run of 274 cycles costs 158 to 165 time points a cycle and 4.7 to 4.9
Newton iterations a point: 666 s of CPU on an idle machine (262 cycles at tt) and 930 to 993 s
in CI, where twelve such runs share the machine with the other benches. That misses the
architecture's budget of 10 min for 322 cycles (`whole-run-cpu` in `signoff/pending`; see
`doc/ci-times.md`).

## Set-up

The project needs the chip machine's tools (ngspice, xschem, Magic, netgen, KLayout, the IHP
SG13G2 kit under `$PDK_ROOT`) and **`signoff`**, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that fails stands in `signoff/pending`.

    make demo    # draws the int1 layout, then runs the modulator at tt on chopped DC inputs
                 # of +-0.5 FS and prints the sinc2 results, power and run cost
    make test    # pytest, netlist check, layout, both sign-off configurations, signoff/pending

`.ci/run` installs what it uses and calls `make test`. `make netlists` regenerates
`cells/*.spice` from the schematics; `make crossed` runs the short benches at the crossed
corners of `benches/crossed.toml` (outside CI).

### Python package (`model/`)
`pip install -r requirements.txt` (numpy, pytest). `model.dsp` is the tester's signal
processing: `demodulate(OUT, CHOP)` gives d = s v (CHOP = 0 is s = +1, OUT = 1 is v = +1),
`sinc2_decimate` / `sinc2_last` apply sinc2 by 128 (two 128-tap moving averages, 255 taps,
unity DC gain, 40 kS/s), `dc_from_bits` reads a chopped DC input from the last full sinc2
output, and `worst_dc_error_pct_fs` reports the largest absolute DC error over several inputs,
so a gain error cannot cancel between +x and -x. `sndr_db` measures SNDR over the band from a
Blackman-Harris-windowed FFT of a coherent tone. `model.ideal_loop.simulate` is the ideal loop
of the architecture, section 2. `python3 -m pytest -q tests` checks these on inputs of known
value.

## Documents
- `doc/design_review.rst`: the review table (DR-1 to DR-14, R2-1, R2-2, RV-1 to RV-8), with
  the test or run for each and its latest result.
- `doc/design-notes.md`: each design failure met, its cause and its fix, and the crossed-corner
  runs.
- `doc/ci-times.md`: per-bench run times and the cost of a whole-modulator run.
- `doc/layout-*.png`: the drawn int1 cells, made by `layout/pictures.py` from the layout that
  `make layout` builds.
