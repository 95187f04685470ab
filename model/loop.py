"""Error-and-noise model of the dsm loop"""
import math
from dataclasses import dataclass, fields

import numpy as np

from .dsp import FS_HZ, LOBE_BINS, R, blackman_harris, demodulate
from .ideal_loop import LoopRun

FULL_SCALE_V = 0.2      # differential peak
WINDOW = 2 * R - 1      # taps of one full sinc2 output
INF = math.inf


@dataclass
class LoopParams:
    """Every term of the model, in units of FS unless the name gives a unit.

    The defaults give the ideal loop of model/ideal_loop.py bit for bit."""

    # loop coefficients
    a1: float = 0.5                 # Cs1 / Ci1
    a2: float = 0.25                # Cs2 / Ci2
    w1: float = 4.0                 # adder C1 / Cu
    w2: float = 8.0                 # adder C2 / Cu
    dac_gain: float = 1.0           # int1 DAC charge over input charge at u = v
    input_gain: float = 1.0         # pin voltage over source voltage (sampled load on the source)

    # finite gain: A0 in dB at y = -1, 0, +1 FS, and the k of A0 / (A0 + k)
    a0_1_db: tuple = (INF, INF, INF)
    a0_2_db: tuple = (INF, INF, INF)
    k1: float = 1.5
    k2: float = 1.5

    # int1 pole magnitudes measured in the two mirror orientations (None: from A0)
    pole_a: float = None
    pole_b: float = None

    # charge-transfer settling
    gbw1_hz: float = INF
    gbw2_hz: float = INF
    slew1_vus: float = INF          # single-ended slew rate
    slew2_vus: float = INF
    feedback1: float = 0.6
    feedback2: float = 0.6
    t_transfer_s: float = 88e-9

    # noise, rms a sample, referred to int1's input
    ktc_rms: float = 0.0
    ota_noise_rms: float = 0.0

    # comparator, at the adder output scaled to q
    comp_offset: float = 0.0
    comp_hysteresis: float = 0.0

    # y-domain DC of the OTA offsets, and the supply term
    y1_dc: float = 0.0
    y2_dc: float = 0.0
    y1_per_supply_v: float = 0.0    # y-domain FS for each volt of supply ripple
    y2_per_supply_v: float = 0.0
    ripple_v: float = 0.0
    ripple_hz: float = 1e3

    # capacitor mismatch (Ci_a - Ci_b) / mean
    ci1_mismatch: float = 0.0
    ci2_mismatch: float = 0.0

    # clipping of the integrator outputs (switch windows)
    y1_clip: float = INF
    y2_clip: float = INF

    def items(self):
        """(name, value) of every term, numbers and tuples flattened for printing."""
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, tuple):
                for tag, v in zip(("lo", "op", "hi"), value):
                    yield f"{f.name}_{tag}", v
            else:
                yield f.name, value


def gain_terms(a0, k):
    """alpha = A0 / (A0 + k) and beta = (A0 + 1) / (A0 + k); both 1 for infinite A0."""
    if math.isinf(a0):
        return 1.0, 1.0
    return a0 / (a0 + k), (a0 + 1.0) / (a0 + k)


def a0_at(a0_db, y):
    """A0 (linear) at output y, piecewise linear in dB through y = -1, 0, +1 FS."""
    lo, op, hi = a0_db
    if math.isinf(op):
        return INF
    db = op + ((op - lo) * y if y < 0 else (hi - op) * y)
    return 10.0 ** (db / 20.0)


def settle(start, target, tau, slew, t):
    """Output after a transfer of time t from start towards target: slew at `slew` (FS/s)
    while the step is larger than slew tau, then exponential with tau."""
    step = target - start
    size = abs(step)
    if size <= slew * tau:
        return target - step * math.exp(-t / tau)
    t_slew = size / slew - tau
    sign = 1.0 if step > 0 else -1.0
    if t_slew >= t:
        return start + sign * slew * t
    return target - sign * slew * tau * math.exp(-(t - t_slew) / tau)


def mean_inverse(mismatch):
    """Mean of 1/Ci over the two caps, for Ci = 1 +- mismatch/2.

    The mirror puts Ci_a on one half and Ci_b on the other and swaps them every cycle, so the
    differential step sees the mean of both in each orientation and a mismatch costs only its
    square; the difference lands on the output CM, which the CMFB takes."""
    return 0.5 * (1.0 / (1.0 + mismatch / 2) + 1.0 / (1.0 - mismatch / 2))


class _Integrator:
    """Per-sample terms of one mirrored integrator."""

    def __init__(self, a, a0_db, k, mismatch, gbw, slew_vus, feedback, t, clip):
        self.a = a * mean_inverse(mismatch) if mismatch else a
        self.a0_db = a0_db
        self.k = k
        self.finite = not math.isinf(a0_db[1])
        self.settles = not math.isinf(gbw)
        self.tau = 1.0 / (2 * math.pi * feedback * gbw) if self.settles else 0.0
        self.slew = 2e6 * slew_vus / FULL_SCALE_V     # differential, FS/s
        self.t = t
        self.clip = clip

    def terms(self, y_next):
        """alpha and beta at the output level the transfer heads for."""
        if not self.finite:
            return 1.0, 1.0
        return gain_terms(a0_at(self.a0_db, y_next), self.k)

    def finish(self, start, target):
        y = settle(start, target, self.tau, self.slew, self.t) if self.settles else target
        if y > self.clip:
            return self.clip
        if y < -self.clip:
            return -self.clip
        return y


def simulate(x, params=None, seed=0, state=(0.0, 0.0)):
    """Run the model on the input x[n] (units of FS, one value a sample) from the state
    (y1[0], y2[0]). Returns LoopRun(out, chop, y1, y2) as model.ideal_loop.simulate does."""
    p = LoopParams() if params is None else params
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("x must be a non-empty 1-D sequence of input samples")
    n_samples = x.size
    s = [1.0 if n % 2 == 0 else -1.0 for n in range(n_samples)]
    u = [s[n] * x[n] * p.input_gain for n in range(n_samples)]

    # input-referred noise, one seeded stream a source
    noise = None
    if p.ktc_rms or p.ota_noise_rms:
        ktc = np.random.default_rng([seed, 1]).standard_normal(n_samples) * p.ktc_rms
        ota = np.random.default_rng([seed, 2]).standard_normal(n_samples) * p.ota_noise_rms
        noise = (ktc + ota).tolist()

    # y-domain DC of each integrator, supply ripple included
    dc1 = dc2 = None
    if p.y1_dc or p.y2_dc or (p.ripple_v and (p.y1_per_supply_v or p.y2_per_supply_v)):
        ripple = p.ripple_v * np.sin(2 * np.pi * p.ripple_hz / FS_HZ * np.arange(n_samples))
        dc1 = (p.y1_dc + p.y1_per_supply_v * ripple).tolist()
        dc2 = (p.y2_dc + p.y2_per_supply_v * ripple).tolist()

    int1 = _Integrator(p.a1, p.a0_1_db, p.k1, p.ci1_mismatch, p.gbw1_hz, p.slew1_vus,
                       p.feedback1, p.t_transfer_s, p.y1_clip)
    int2 = _Integrator(p.a2, p.a0_2_db, p.k2, p.ci2_mismatch, p.gbw2_hz, p.slew2_vus,
                       p.feedback2, p.t_transfer_s, p.y2_clip)

    # measured int1 pole in place of beta, kept in proportion to A0 over the swing
    poles = None
    if p.pole_a is not None and p.pole_b is not None:
        beta_ref = 0.5 * (int1.terms(0.9)[1] + int1.terms(-0.9)[1])
        poles = (p.pole_b / beta_ref, p.pole_a / beta_ref)

    a1, a2, w1, w2, g = int1.a, int2.a, p.w1, p.w2, p.dac_gain
    offset, half_hyst = p.comp_offset, 0.5 * p.comp_hysteresis
    comparator = bool(offset or half_hyst)
    y1 = [0.0] * n_samples
    y2 = [0.0] * n_samples
    v = [0.0] * n_samples

    def decide(n, q, r_last):
        if comparator:
            q = q + s[n] * (offset + half_hyst * r_last)
        return 1.0 if q >= 0 else -1.0

    y1[0], y2[0] = float(state[0]), float(state[1])
    v[0] = decide(0, u[0] + w1 * y1[0] + w2 * y2[0], 1.0)
    for n in range(1, n_samples):
        y1p, y2p, vp = y1[n - 1], y2[n - 1], v[n - 1]
        up = u[n - 1] if noise is None else u[n - 1] + noise[n - 1]

        # int1: leak, pole, gain and DAC
        alpha, beta = int1.terms(-y1p)
        if poles is not None:
            beta = beta * poles[n % 2]
        t1 = -beta * y1p - alpha * a1 * (up - g * vp)
        if dc1 is not None:
            t1 += (1.0 + beta) * dc1[n]
        y1[n] = int1.finish(y1p, t1)

        # int2 samples the y1 that int1 held in P1
        alpha, beta = int2.terms(-y2p)
        t2 = -beta * y2p - alpha * a2 * y1p
        if dc2 is not None:
            t2 += (1.0 + beta) * dc2[n]
        y2[n] = int2.finish(y2p, t2)

        # passive adder and chopped comparator
        v[n] = decide(n, u[n] + w1 * y1[n] + w2 * y2[n], s[n - 1] * vp)

    out = (np.array(v) > 0).astype(np.int8)
    chop = (np.array(s) < 0).astype(np.int8)
    return LoopRun(out, chop, np.array(y1), np.array(y2))


def chopped_dc(params=None, seed=0, levels=(0.5, -0.5), cycles=256, first=0):
    """The chopped-DC run of the transistor benches: from the reset state, `cycles` cycles at
    each DC level, and the full 255-tap sinc2 mean of the demodulated bits first ..
    first + 254. Returns one mean (units of FS) a level, in the order given."""
    if first < 0 or first + WINDOW > cycles:
        raise ValueError(f"a full {WINDOW}-tap window from cycle {first} needs more than "
                         f"{cycles} cycles")
    means = []
    for level in levels:
        run = simulate(np.full(cycles, float(level)), params, seed)
        d = demodulate(run.out, run.chop)[first:first + WINDOW]
        h = np.convolve(np.ones(R, dtype=np.int64), np.ones(R, dtype=np.int64))
        means.append(int(np.dot(d, h)) / float(R * R))
    return tuple(means)


def tone_dbfs(d, f_tone, fs=FS_HZ):
    """Power of the tone at f_tone in the record d, in dB against a full-scale sine.

    Windowed FFT as model.dsp.sndr_db, the bins within +-LOBE_BINS of the tone summed; the
    tone must sit on a bin. The noise in those bins counts too, so a tone below the noise
    floor reads as that floor."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 1 or d.size < 4 * LOBE_BINS:
        raise ValueError("d must be a 1-D record of some length")
    n = d.size
    k = f_tone * n / fs
    if abs(k - round(k)) > 1e-6 or not LOBE_BINS < round(k) < n // 2 - LOBE_BINS:
        raise ValueError(f"{f_tone} Hz is not on an FFT bin clear of DC and fs/2 "
                         f"for {n} samples")
    k = int(round(k))
    window = blackman_harris(n)
    lobe = slice(k - LOBE_BINS, k + LOBE_BINS + 1)
    power = (np.abs(np.fft.rfft(d * window)) ** 2)[lobe].sum()
    full = np.sin(2 * np.pi * k / n * np.arange(n))
    reference = (np.abs(np.fft.rfft(full * window)) ** 2)[lobe].sum()
    return float(10 * np.log10(power / reference))
