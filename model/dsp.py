"""Tester signal processing of dsm"""
from collections import namedtuple

import numpy as np

# Signals in units of FS. OUT = 1 is v = +1; CHOP = 0 is s = +1, and s[n] = (-1)^n after reset.
FS_HZ = 5.12e6          # sampling (clock) frequency
F_BAND_HZ = 20e3        # signal band
OSR = 128               # fs / (2 f_band)
R = 128                 # sinc2 decimation ratio
FULL_SCALE_V = 0.2      # FS, differential peak

# Blackman-Harris, 4 terms. Taken periodic (DFT-even), its spectrum has only the bins
# 0, +-1, +-2, +-3, so a coherent tone lands in 7 bins; an off-bin tone keeps its main lobe
# within +-4 bins and its side lobes below -92 dB.
_BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4           # bins counted as signal each side of the tone, and as DC above bin 0

SNDR = namedtuple("SNDR", "db f_sig_hz")


def _binary(name, bits):
    """bits as a 1-D int8 array of 0/1, or a ValueError saying what is wrong."""
    a = np.asarray(bits)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of bits, got {a.ndim} dimensions")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if a.dtype == bool:
        return a.astype(np.int8)
    if not np.issubdtype(a.dtype, np.number):
        raise ValueError(f"{name} must hold the numbers 0 and 1 only, got type {a.dtype}")
    bad = ~((a == 0) | (a == 1))
    if bad.any():
        i = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{name} must hold 0 and 1 only; sample {i} is {a[i]!r}")
    return a.astype(np.int8)


def chop_sign(chop_bits):
    """s from CHOP: CHOP = 0 gives s = +1, CHOP = 1 gives s = -1."""
    return 1 - 2 * _binary("CHOP", chop_bits).astype(np.int64)


def bit_value(out_bits):
    """v from OUT: OUT = 1 gives v = +1, OUT = 0 gives v = -1."""
    return 2 * _binary("OUT", out_bits).astype(np.int64) - 1


def demodulate(out_bits, chop_bits):
    """d[n] = s[n] v[n] in {-1, +1} (int64) from the chip's OUT and CHOP bits."""
    out = _binary("OUT", out_bits)
    chop = _binary("CHOP", chop_bits)
    if out.size != chop.size:
        raise ValueError(f"OUT and CHOP must have the same length, got {out.size} and {chop.size}")
    s = chop_sign(chop)
    v = bit_value(out)
    return s * v


def sinc2_taps(R=R):
    """Integer sinc2 kernel: two R-tap boxcars convolved, 2R - 1 taps 1, 2, .., R, .., 2, 1.
    Its sum is R * R; dividing by it gives unity DC gain."""
    box = np.ones(R, dtype=np.int64)
    return np.convolve(box, box)


def _window_check(d, R):
    d = np.asarray(d)
    if d.ndim != 1:
        raise ValueError(f"the bitstream must be 1-D, got {d.ndim} dimensions")
    n_taps = 2 * R - 1
    if d.size < n_taps:
        raise ValueError(f"sinc2 by {R} needs at least {n_taps} samples for one full output, "
                         f"got {d.size}")
    return d


def sinc2_decimate(d, R=R):
    """Every full (2R - 1)-tap sinc2 output, one each R samples.

    Output k covers samples k R .. k R + 2R - 2 (the first one starts at sample 0, the
    decimation phase is counted from the start of d). An integer d gives exact results,
    since the integer sum is divided by R * R, a power of two for R = 128."""
    d = _window_check(d, R)
    h = sinc2_taps(R)
    if np.issubdtype(d.dtype, np.integer):
        full = np.convolve(d.astype(np.int64), h, mode="valid")
    else:
        full = np.convolve(d.astype(float), h.astype(float), mode="valid")
    return full[::R] / float(R * R)


def sinc2_last(d, R=R):
    """The single full (2R - 1)-tap sinc2 output over the last 2R - 1 samples of d."""
    d = _window_check(d, R)
    h = sinc2_taps(R)
    tail = d[-(2 * R - 1):]
    if np.issubdtype(d.dtype, np.integer):
        return int(np.dot(tail.astype(np.int64), h)) / float(R * R)
    return float(np.dot(tail.astype(float), h.astype(float))) / float(R * R)


def dc_from_bits(out_bits, chop_bits, R=R):
    """Mean of the demodulated bitstream in units of FS, from the last full sinc2 output."""
    return sinc2_last(demodulate(out_bits, chop_bits), R)


def dc_error_pct_fs(measured_fs, applied_fs):
    """Signed DC error in % of FS: 100 (measured - applied), both in units of FS."""
    return 100.0 * (float(measured_fs) - float(applied_fs))


def worst_dc_error_pct_fs(measured_fs, applied_fs):
    """The largest absolute DC error in % of FS over several DC inputs.

    This is the project's dc_error_pct_fs for its two inputs of opposite sign: a gain error
    gives errors of opposite sign at +x and -x, which must not cancel."""
    m = np.atleast_1d(np.asarray(measured_fs, dtype=float))
    a = np.atleast_1d(np.asarray(applied_fs, dtype=float))
    if m.size == 0 or m.size != a.size:
        raise ValueError(f"need as many measured as applied values (at least one), "
                         f"got {m.size} and {a.size}")
    return float(max(abs(dc_error_pct_fs(mi, ai)) for mi, ai in zip(m, a)))


def blackman_harris(n):
    """Periodic 4-term Blackman-Harris window of n samples."""
    k = 2.0 * np.pi * np.arange(n) / n
    a0, a1, a2, a3 = _BH4
    return a0 - a1 * np.cos(k) + a2 * np.cos(2 * k) - a3 * np.cos(3 * k)


def sndr_db(x, fs=FS_HZ, f_band=F_BAND_HZ, f_sig=None):
    """SNDR in dB over 0 .. f_band of the record x, and the signal frequency used.

    Windowed FFT (periodic Blackman-Harris); the tone should sit on a bin (coherent).
    Signal power: the bins within +-LOBE_BINS of the tone. DC bins 0 .. LOBE_BINS are left out.
    Noise and distortion: the mean power of every other bin from LOBE_BINS + 1 up to f_band,
    times the band width in bins (f_band n / fs); so the bins left out are given the mean
    density of the counted ones.
    f_sig=None finds the tone as the largest in-band bin above the DC bins; a given f_sig is
    taken to its nearest bin. Returns SNDR(db, f_sig_hz) with f_sig_hz the bin frequency."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("x must be a non-empty 1-D record")
    if not 0 < f_band <= fs / 2:
        raise ValueError(f"f_band must lie in (0, fs/2], got {f_band} with fs = {fs}")
    n = x.size
    p = np.abs(np.fft.rfft(x * blackman_harris(n))) ** 2
    k_band = int(np.floor(f_band * n / fs))
    k_band = min(k_band, p.size - 1)
    k_first = LOBE_BINS + 1                       # first bin above the DC bins
    if k_band < k_first + 2 * LOBE_BINS + 2:
        raise ValueError(f"record too short: {n} samples give only {k_band} bins in the band")
    if f_sig is None:
        k_sig = k_first + int(np.argmax(p[k_first:k_band + 1]))
    else:
        k_sig = int(round(f_sig * n / fs))
        if not k_first <= k_sig <= k_band:
            raise ValueError(f"f_sig = {f_sig} Hz is not in the band above the DC bins "
                             f"({k_first * fs / n:.1f} .. {k_band * fs / n:.1f} Hz)")
    sig_lo, sig_hi = max(k_sig - LOBE_BINS, k_first), min(k_sig + LOBE_BINS, k_band)
    p_sig = p[sig_lo:sig_hi + 1].sum()
    noise_bins = np.r_[k_first:sig_lo, sig_hi + 1:k_band + 1]
    p_noise = p[noise_bins].mean() * (f_band * n / fs)    # mean density x band in bins
    if p_noise <= 0:
        raise ValueError("no noise in the band: SNDR is unbounded")
    return SNDR(float(10.0 * np.log10(p_sig / p_noise)), k_sig * fs / n)
