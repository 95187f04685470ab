# dsm: second-order high-pass delta-sigma modulator with mirrored integrators (IHP SG13G2)

`dsm` is a second-order, single-bit, fully differential switched-capacitor high-pass
delta-sigma modulator for a sensor hub, on IHP SG13G2 (1.2 V sg13_lv MOS, cap_cmim). Its
input is chopped to fs/2 and its noise-transfer zeros sit at fs/2, so offset, flicker noise and
supply junk near DC fall outside the band. It targets 76 dB peak SNDR in 20 kHz at
fs = 5.12 MHz (OSR 128, sinc2 by 128 to 40 kS/s), full scale 0.2 V differential peak, with a
5-bit reference-capacitor gain trim (0.2 % steps, code 16 nominal). The mirrored integrator
follows C. Jabbour, *Reconfigurable Parallel Delta Sigma Analog to Digital Converters*, PhD
thesis, Telecom ParisTech (2010), section 3.3.

This is a first cut at the typical corner: every analog block is on transistors and meets its
own bench at tt and the other four corners. The whole transistor modulator does not have a
sign-off figure yet: ngspice's time step collapses part-way through its 322-cycle run (see
`signoff/pending` and `doc/design-notes.md`). Corners, mismatch closure, the error-and-noise
model, the trim tester, the logic and the layout come next (see `signoff/pending`).

## Block diagram

```
 INP,INN ─► front1 ──► caps1 ◄─► mirror1 ◄─► ota1 ──► y1 ─┬─► front2 ─► caps2 ◄─► mirror2 ◄─► ota2 ─► y2
 (chopper, bottom-plate     (Cs1 8 pF, Ci1 16 pF,        │                                          │
  sampling, split-cap DAC,   Cref1 2 x 0.968 pF, trim)    │                                          │
  trim, P2 transfer)  u ─────────────────────────────────►├──────────────── adder (1:4:8) ◄──────────┘
                                                           └──────────────►   q = u + 4 y1 + 8 y2
                                                                                 │
 CLK, RST_N ─► clkgen ─► P1 P1E P1S P1X P2 P2D MIRA MIRB LATCH RST CHOP          ▼
 IBIAS ─────► bias ────► IB1 (ota1), IB2 (ota2)              comp (input chopper, PMOS StrongARM,
                                                                   SR latch, XOR with CHOP) ─► OUT, D/DB
```

Loop (architecture, section 2), in the circuit (y) domain with s[n] = (-1)^n and u = s x:
y1[n] = -y1[n-1] - 0.5 (u[n-1] - v[n-1]); y2[n] = -y2[n-1] - 0.25 y1[n-1];
q[n] = u[n] + 4 y1[n] + 8 y2[n]; v[n] = sign(q[n]). The demodulated bitstream is d = s v.

| block | kind | file |
|---|---|---|
| ota1, ota2 | xschem leaf | `cells/ota1.sch`, `cells/ota2.sch` |
| caps1, caps2, mirror1, mirror2, front1, front2, adder | xschem leaf | `cells/*.sch` |
| comp, clkgen, bias | xschem leaf | `cells/comp.sch`, `cells/clkgen.sch`, `cells/bias.sch` |
| int1, int2, dsm | hand-written SPICE | `spice/int1.spice`, `spice/int2.spice`, `spice/dsm.spice` |

`dsm` ports: VDDA VDDD VSS INP INN VCMI VCMO VREFP VREFN IBIAS CLK RST_N TRIM4 TRIM3 TRIM2
TRIM1 TRIM0 OUT CHOP. Bench levels: VCMI 0.20 V, VCMO 0.26 V, VREFP/VREFN 0.95/0.15 V,
input CM 0.25 V, IBIAS 10 uA into the chip, RST_N low for at least 64 cycles with CLK running.

## Results

Figures as measured by the benches in one run of `.ci/run` (`make test`: the whole
`signoff run signoff/dsm.toml`) in a fresh clone on 2026-12-20, run of commit 4e5d5e0 started 08:04 UTC, all on the
schematic netlists (no layout is drawn yet, so nothing is extracted). "Worst" is the worst of
the five corners (tt; slow_cold ss 1.14 V -20 C; slow_hot ss 1.14 V 85 C; fast_hot ff 1.26 V
85 C; fast_cold ff 1.26 V -20 C) unless the row names fewer. The full table of that run is
`build/signoff/dsm/spec/table.md` (not committed; `make test` writes it).

| row (locked unless marked) | limit | figure | where | status |
|---|---|---|---|---|
| dc_conversion: sinc2 mean against chopped DC, larger abs. error of +-0.5 FS | <= 1 % FS | not measured: ngspice's time step collapsed in all three settings of the -0.5 FS run (best so far: +0.5 FS read 0.5005 FS in a scratch run with behavioural clkgen and comp, not a sign-off figure) | tt | pending |
| analog_power: -mean(i(VDDA)) VDDA + IBIAS power | <= 1.5 mW | not measured as a row (same cause); 0.831 mW over the cycles the stopped -0.5 FS run completed after reset (OTA1 0.662, OTA2 0.164, comparator 0.001, bias 0.005) | tt | pending |
| ota1_dc_gain | >= 60 dB | 61.3 dB (70.3 at tt) | fast_hot | met, schematic |
| int1_settling (0.05 % of a 1.7 FS step, int2 and adder as loads) | <= 85 ns | 57.7 ns (45.6 at tt) | slow_hot | met, schematic |
| ota1_psrr at 2.56 MHz, worst of 30 samples | >= 30 dB | 77.9 dB (sample 20) | tt | met, schematic |
| sndr_peak, sndr_peak_80 (stretch), ripple_spur (stretch) | >= 76 dB | - | - | not built (model) |
| gain_error_trimmed, gain_error_untrimmed (stretch) | +-0.25 % | - | - | not built (tester) |
| model_agreement | <= 0.5 % FS | - | - | not built (agree) |
| switch_budget (project): worst switch against its R_on or R C budget | <= 1 | 0.72 | slow_hot | met |
| ota1_output_cm (project) | <= 5 mV | 2.98 mV | fast_hot | met |
| ota2_output_cm (project) | <= 5 mV | 2.63 mV | fast_hot | met |
| ota1_offset, ota2_offset (project): 3 sigma, 30 samples | <= 4, 1.5 mV | 2.67 mV, 1.10 mV (mean +- 3 sigma, worse side) | tt | met |
| int1_flip_symmetry (project) | <= 0.05 % | 0.0047 % | fast_hot | met |
| comp_delay (project), at 1 mV | <= 5 ns | 2.83 ns | slow_cold | met |
| comp_hysteresis (project) | <= 1 mV | 0.0073 mV (the bench's resolution) | all | met |
| trim_range_low / _high (project): codes 0 and 31 against 16 | <= -3.1 % / >= 2.9 % | -3.19 % / +2.99 % | slow_cold | met |
| dac_sign (project): DAC truth table | 1 | 1 | all | met |
| clock_nonoverlap (project) | >= 2 ns | 2.65 ns | fast_cold | met |
| clock_chop, clock_mirror, clock_latch (project) | 1 | 1 | all | met |

Block figures from the same run (tt; worst corner in brackets): OTA1 A0 70.3 dB (61.3,
fast_hot), A0 at the swing ends 69.4 dB (59.2 at fast_hot: the 60 dB target is missed, see
`signoff/pending`), unity-gain 37.9 MHz (29.3, slow_hot), loop phase margin at beta 0.6
69.4 deg (62.2, fast_hot), 0.684 mW; OTA2 A0 75.1 dB (63.8, fast_hot), 0.179 mW; comparator
decision 2.1 ns at 1 mV (3.0, slow_hot); non-overlap 3.7 ns (2.65, fast_cold), P2D 5.7 ns after
P2 (4.1 to 8.3 over the corners). Switch windows (unit switch, R_on 3x its rail value): NMOS up
to 0.305 V at slow_cold (0.394 tt, 0.509 fast_hot), PMOS from 0.792 V at slow_cold (0.759 tt,
0.733 fast_hot); see `doc/design-notes.md` for why FS stays 0.2 V.

## Set-up

The project needs the chip machine's tools (ngspice, xschem, the IHP SG13G2 kit under
`$PDK_ROOT`) and **`signoff`**, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/dsm.toml` is signed off; `SIGNOFF OPEN` means that
everything that fails stands in `signoff/pending`.

    make demo    # the modulator at tt on chopped DC inputs of +-0.5 FS; prints the sinc2 results
                 # (today it stops: the -0.5 FS run does not finish, see signoff/pending)
    make test    # pytest, netlist check, the whole sign-off, then signoff/pending (what CI runs)

`.ci/run` installs what it uses and calls `make test`. `make netlists` regenerates
`cells/*.spice` from the schematics.

### Python model and tester (`model/`)
`pip install -r requirements.txt` (numpy, pytest). `model.dsp` is the tester's signal
processing: `demodulate(OUT, CHOP)` gives d = s v (CHOP = 0 is s = +1, OUT = 1 is v = +1),
`sinc2_decimate` / `sinc2_last` apply sinc2 by 128 (two 128-tap moving averages, 255 taps,
unity DC gain, 40 kS/s; the first full output covers samples 0..254), `dc_from_bits` reads a
chopped DC input from the last full sinc2 output, and `worst_dc_error_pct_fs` reports the
largest absolute DC error over several inputs, so a gain error cannot cancel between +x and -x.
`sndr_db` measures SNDR over the band from a Blackman-Harris-windowed FFT of a coherent tone.
`model.ideal_loop.simulate` is the ideal loop of the architecture, section 2, in the y (circuit)
domain, giving OUT, CHOP, y1 and y2. `python3 -m pytest -q tests/test_dsp.py` checks these on
inputs of known value (seeded synthetic sines, hand-made chopped DC bitstreams in
`tests/cases/`, the ideal loop). The planted faults `tests/faults/swapped_chop.patch` and
`tests/faults/sign_flip.patch` make it fail; `signoff` plants them as its `[[fault]]` entries.

## Documents
- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/review.md`: the review table (DR-1 to DR-14 and the second review's cases), the test or
  run for each and its latest result.
- `doc/ci-times.md`: per-bench run times.
