# dsm: second-order high-pass delta-sigma modulator with mirrored integrators (IHP SG13G2)

`dsm` is a second-order, single-bit, fully differential switched-capacitor high-pass
delta-sigma modulator for a sensor hub, on IHP SG13G2 (1.2 V sg13_lv MOS, cap_cmim). Its
input is chopped to fs/2 and its noise-transfer zeros sit at fs/2, so offset, flicker noise and
supply junk near DC fall outside the band. It targets 76 dB peak SNDR in 20 kHz at
fs = 5.12 MHz (OSR 128, sinc2 by 128 to 40 kS/s), full scale 0.2 V differential peak, with a
5-bit reference-capacitor gain trim (0.2 % steps, code 16 nominal). The mirrored integrator
follows C. Jabbour, *Reconfigurable Parallel Delta Sigma Analog to Digital Converters*, PhD
thesis, Telecom ParisTech (2010), section 3.3.

This is a first cut at the typical corner: every analog block is on transistors and the whole
modulator digitizes a chopped DC input at tt. Corners, mismatch closure, the error-and-noise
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

RESULTS_TABLE

## Set-up

The project needs the chip machine's tools (ngspice, xschem, the IHP SG13G2 kit under
`$PDK_ROOT`) and **`signoff`**, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/dsm.toml` is signed off; `SIGNOFF OPEN` means that
everything that fails stands in `signoff/pending`.

    make demo    # the modulator at tt on chopped DC inputs of +-0.5 FS; prints the sinc2 results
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
- `docs/design-notes.md`: each design failure met, its cause and its fix.
- `docs/review.md`: the review table (DR-1 to DR-14 and the second review's cases), the test or
  run for each and its latest result.
- `docs/ci-times.md`: per-bench run times.
