# dsm: second-order high-pass delta-sigma modulator, IHP SG13G2

dsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
for sensor-hub front ends. Its input is chopped to fs/2 and its integrators are mirrored, so the
noise-transfer zeros sit at fs/2: offset, flicker noise and supply disturbances near DC and near
clock multiples fall outside the 20 kHz band. At fs = 5.12 MHz (OSR 128) a sinc2 decimator by
128 gives 40 kS/s. A 5-bit trim of the reference capacitance sets the gain in 0.2 % steps. The
modulator is built from 1.2 V sg13_lv MOS and cap_cmim capacitors and takes its clock, references
and bias current from the chip.

## Features

- Peak SNDR of 80 dB or more over 20 kHz at every corner (error-and-noise model fed by the
  corner's block simulations)
- Full scale 0.2 V differential peak, input common mode 0.25 V
- 5-bit gain trim, 0.2 % a step, code 16 nominal, about -3.4 % to +3.2 %
- Analog supply power under 1 mW at 1.2 V
- Supply 1.14 V to 1.26 V, temperature -20 C to 85 C
- Clock phases generated on chip from one 5.12 MHz clock; no boosted switch
- Companion SystemVerilog demodulator and sinc2 decimator, bit-exact with the Python reference

## Block diagram

```
 INP,INN ─► front1 ─► caps1 ◄─► mirror1 ◄─► ota1 ─► y1 ─► front2 ─► caps2 ◄─► mirror2 ◄─► ota2 ─► y2
            (chopper, sampling, DAC, trim)                                                        │
            u ────────────────────────────► adder (1 : 4 : 8) ◄────── y1 ────────────────── y2 ◄─┘
                                                │ q = u + 4 y1 + 8 y2
 CLK, RST_N ─► clkgen ─► phases                comp (chopped StrongARM, SR latch) ─► OUT, CHOP
 IBIAS ─────► bias ────► ota1, ota2
```

Each mirrored integrator swaps its two integrating capacitors between the differential halves
every cycle, which turns the usual low-pass integrator into one with its pole at z = -1. With
the input chopped by s[n] = (-1)^n, the loop in the circuit's domain is

    y1[n] = -y1[n-1] - 0.5 (u[n-1] - v[n-1])
    y2[n] = -y2[n-1] - 0.25 y1[n-1]
    q[n]  = u[n] + 4 y1[n] + 8 y2[n],  v[n] = sign(q[n])

Multiplying by s gives the low-pass feed-forward loop with NTF (1 - z^-1)^2 and STF 1. The
demodulated bitstream d = s v carries the input in its low-frequency band.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA | supply | analog supply, 1.14 V to 1.26 V |
| VDDD | supply | supply of the clock generator, switch drivers and comparator latch, same range |
| VSS | ground | the only ground; it also ties the substrate |
| INP, INN | analog input | differential input, common mode 0.25 V, full scale +-0.1 V a pin |
| VCMI | reference | 0.20 V, virtual grounds and adder common mode |
| VCMO | reference | 0.26 V, OTA output common mode |
| VREFP, VREFN | reference | 0.95 V and 0.15 V, DAC levels (V_R = 0.8 V) |
| IBIAS | bias | 10 uA into the pin |
| CLK | digital input | 5.12 MHz, 50 % duty cycle |
| RST_N | digital input | active-low reset |
| TRIM4..TRIM0 | digital input | static gain trim code, 16 nominal |
| OUT | digital output | bitstream v, 1 for v = +1 |
| CHOP | digital output | chop sign s, 0 for s = +1 |

Bring up VDDA and VDDD before, or together with, VREFP, VREFN, VCMI, VCMO and the inputs. The
DAC's PMOS switches pass VREFP and have their n-wells on VDDD, so a reference pin above VDDD
forward-biases the switches' wells and drives current into the unpowered VDDD rail. A
reference taken from an always-on rail must be switched with VDDD.

## Analog input

Each input pin recharges the sampling capacitor Cs1 (8 pF) in every P1. From the recommended
source of 100 ohm in series a pin with 2 pF to VSS a pin (a buffer's output and its routing),
Cs1 settles within P1 (the source's time constant with Cs1, 100 ohm times 10 pF, is 1 ns
against about 90 ns of P1), so the source costs no gain.
This holds for any source under which Cs1 settles completely within P1. Behind a filter
capacitor much larger than Cs1, the pin is recharged only on average, and it then acts as a
load of 1/(Cs1 fs) = 24.4 kohm that lowers the gain by Rs/(Rs + 24.4 kohm). Code 16 was
centred on that term for a 100 ohm source, which is why the transistors read a gain above
unity at code 16 (gain error before trim in the table below). Use a low-impedance driver and
keep the pin capacitance small, so that Cs1 settles within P1.

## Timing

CLK high is the sampling phase P1, CLK low the charge-transfer phase P2. The clock generator
makes the non-overlapping phases, an early P1 (P1E) for bottom-plate sampling, a delayed P2
(P2D) for the DAC, the mirror phases with their early versions, the chop toggle and the
comparator's LATCH. The comparator decides at the falling edge of P1 and holds its decision
through P2. A matching pair of OUT and CHOP is therefore present from about 10 ns after the
falling edge of CLK (LATCH 1.8 to 3.2 ns after the edge, then the decision) until CHOP toggles
after the next rising edge, 0.59 ns later at the fast corners and 0.75 to 1.35 ns at tt and the
slow ones (clkgen bench). Sample both on the rising edge of CLK, and keep the hold time of the
sampling registers, with their clock's insertion delay and the routing from the pins, inside
0.5 ns; the decimator's constraints take exactly this window.

![Clock phases](phases.png)

Hold RST_N low for at least 64 CLK cycles with CLK running after power-up. Reset clears the
integrating capacitors, sets CHOP to s = +1 and sets the comparator's latch; the modulator
starts on the first rising edge of CLK after the next falling edge of P1. The whole-modulator
simulations start from a defined state (integrators cleared, CMFB nodes at VCMO) and hold
reset for 16 cycles, so the 64 cycles are a margin for an arbitrary power-up state, not a
simulated figure.

## Reading the output

Demodulate the bitstream as d[n] = s[n] v[n] (d = +1 when OUT differs from CHOP), then
decimate by 128 with sinc2 (two 128-tap moving averages, 255 taps, unity DC gain). A full
output is the DC input in units of full scale. The `dsm_decimator` block in `logic/` does this
in logic: it samples OUT and CHOP on the rising edge of CLK (the window above), gives a
16-bit signed sum of the
255 taps (16384 is +1 FS) with a one-cycle `valid` strobe every 128 cycles, the first after 255
cycles from the release of its reset. The filter's group delay is 127 cycles (24.8 us).

| port of dsm_decimator | direction | width | description |
|---|---|---|---|
| clk | input | 1 | the modulator's CLK |
| rst_n | input | 1 | asynchronous active-low reset |
| out_bit, chop_bit | input | 1 | OUT and CHOP of the modulator |
| data | output | 16, signed | sinc2 sum, 16384 = +1 FS |
| valid | output | 1 | one cycle high with each new output |

## Gain trim

The trim adds unit capacitors of 4 fF to the reference capacitance (1.925 pF fixed plus
code x 4 fF a side), which lowers the gain by about 0.21 % a code. Trim each part at 27 C:

1. Apply +0.5 FS and -0.5 FS DC inputs, each for 255 + 31 x 128 cycles after reset, through the
   recommended source.
2. Demodulate and decimate as above and average the sinc2 outputs of each input.
3. The gain is the difference of the two means divided by 1 FS. Pick the code whose gain is
   closest to 1 and store it.

The code then holds over temperature and supply. `model/tester.py` is this procedure in Python.

![Gain error against trim code and temperature](trim.png)

## Specifications

VDDA = VDDD = 1.2 V, 27 C, recommended input source, CLK 5.12 MHz, code 16, unless noted. Min
and max are the extremes over the five corners below, typ is tt. Every figure was measured by
the benches in one `.ci/run` in a fresh clone (commit c045bf8, started 2026-12-21 22:50 UTC).
The source column says what was simulated: *model* is the error-and-noise model fed at that
corner by block simulations of the transistors; *extracted* means the first integrator's core
(ota1, caps1, mirror1) on its C-only extraction with the other cells as schematics with
estimated wire loads; *schematic* means schematics with estimated wire loads only.

| corner | process | VDDA, VDDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.14 V | -20 C | worst-case speed |
| slow_hot | ss | 1.14 V | 85 C | worst-case speed |
| fast_hot | ff | 1.26 V | 85 C | best-case speed |
| fast_cold | ff | 1.26 V | -20 C | best-case speed |

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| sampling rate fs | | | 5.12 | | MHz | |
| signal band | | | 20 | | kHz | |
| output rate after sinc2 by 128 | | | 40 | | kS/s | |
| full scale (FS) | differential peak | | 0.2 | | V | |
| peak SNDR | 20 kHz band, 3.2 kHz tone | 80.38 | 81.20 | 81.22 | dB | model |
| SNDR | -4 dBFS | 79.47 | 79.85 | 81.22 | dB | model |
| quantization noise | -4 dBFS | | -85.7 | | dBc | model |
| kT/C noise | -4 dBFS | -87.1 | -86.0 | -84.7 | dBc | model |
| OTA1 noise (estimate from .noise) | -4 dBFS | -85.7 | -85.2 | -84.5 | dBc | model |
| supply ripple spur | 50 mV at 1 kHz on VDDA, worst PSRR sample | | -108.7 | -106.7 | dBFS | model |
| DC error | chopped DC of +-0.5 FS, larger of the two | 0.085 | 0.122 | 0.159 | % FS | extracted |
| gain error before trim | code 16, sinc2 means of +-0.5 FS | +0.16 | +0.24 | +0.32 | % | extracted |
| gain error after trim | 20 mismatch samples a corner; model, which does not yet contain the transistors' own gain at code 16 | -0.026 | | +0.026 | % | model |
| reference charge at code 0 against 16 | | -3.49 | -3.45 | -3.41 | % | extracted |
| reference charge at code 31 against 16 | | +3.15 | +3.19 | +3.23 | % | extracted |
| model against transistors | sinc2 means of +-0.5 FS | 0.122 | 0.183 | 0.208 | % FS | model, extracted |
| analog supply power | VDDA and IBIAS | | 0.802 | | mW | extracted |
| OTA1 DC gain | | 61.3 | 70.3 | 72.7 | dB | extracted |
| OTA1 unity-gain frequency | | 28.6 | 37.1 | 46.6 | MHz | extracted |
| OTA1 loop phase margin | charge-transfer phase | 63.2 | 70.0 | 74.5 | deg | extracted |
| OTA1 CMFB phase margin | charge-transfer phase, double injection | 64.1 | 68.2 | 71.5 | deg | extracted |
| OTA1 PSRR at 2.56 MHz | worst of 30 mismatch samples | 75.4 | | | dB | extracted |
| OTA2 DC gain | | 63.8 | 75.1 | 78.6 | dB | schematic |
| OTA2 loop phase margin | | 72.7 | 81.7 | 90.7 | deg | schematic |
| OTA2 CMFB phase margin | charge-transfer phase, double injection | 68.9 | 72.7 | 75.7 | deg | schematic |
| first integrator settling | 0.05 % of a full step | 37.9 | 48.1 | 61.8 | ns | extracted |
| comparator decision | 1 mV, slow_cold | | | 4.03 | ns | schematic |
| comparator hysteresis | | | 0.046 | 0.077 | mV | schematic |
| clock non-overlap | | 2.19 | 2.73 | | ns | schematic |

At each corner the model takes the worst of 30 fixed-seed mismatch samples for the OTA offsets
and for OTA1's PSRR.

## Typical performance

The plots were made by `make plots` (`doc/plots.py`) after the earlier CI run of 6b2339e,
each from its own `signoff sim` run, which its caption line names together with what was
simulated. They were not remade for this table, so their figures can differ from it
(peak SNDR at tt: 80.69 dB then, 81.20 dB now).

![Output spectrum](spectrum.png)

![SNDR against amplitude](sndr.png)

![OTA1 open-loop gain and phase](ota1-bode.png)

With only the OTA gain finite, the model's SNDR at OSR 64 and -3 dBFS reaches 70 dB at an A0 of
28.7 dB, and at the product's OSR 128 already at 20.4 dB.

![SNDR against OTA gain](finite-gain.png)

## Layout

The first integrator's core is drawn common-centroid in Magic (`layout/int1.tcl`) and passes
DRC and LVS: ota1 (135 x 205 um, 0.028 mm2) with its CMFB and dummies, caps1 (312 x 464 um,
0.145 mm2) with the unit MIM array and a ring of dummies, and mirror1 (43 x 19 um).

![ota1](layout-ota1.png)

![caps1](layout-caps1.png)

## Decimator logic

`logic/dsm_decimator.sv` goes through OpenROAD-flow-scripts on ihp-sg13g2 at 5.12 MHz (about
900 cells). With a 5 % derate the routed design keeps 80.5 ns of setup slack and 0.094 ns of
hold slack at the worst of the slow and fast corners, with no routing violation, and its
Icarus testbench agrees with the Python reference bit for bit and shows no unknown output after
reset. The flow's own `make lvs` fails as installed and was not run.

At both corners the worst hold path runs from bit 12 of the first integrator
(`sum1[12]$_DFF_PN0_/Q`) through its adder back to the same register's D input, with 0.512 ns
of hold slack at the slow corner and 0.094 ns at the fast corner. The routed logic has no max
slew, max capacitance or max fanout violation at either corner. These figures come from the
routed logic of one `flow` run (`signoff sim signoff/dsm.toml flow`, 2026-12-21).

## Open items

- OTA1 misses two design targets that no specification row binds: A0 at the ends of the swing
  (59.2 dB at fast_hot against 60 dB) and its unity-gain frequency (28.6 MHz at slow_hot
  against 35 MHz); the first integrator still settles in 62 ns.
- A whole-modulator simulation costs about 1000 s of CPU for 274 cycles in CI, over the 10
  minutes planned for 322 cycles, and the sign-off takes 38 to 50 min on this 8-core machine
  against an aim of 30.
