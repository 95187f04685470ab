"""Tests of the tester's signal processing (model.dsp) and the ideal loop (model.ideal_loop).

Inputs of known value only: synthetic sines with seeded white noise, hand-made chopped DC
bitstreams (tests/cases/), and the ideal loop, which is deterministic.
Run: python3 -m pytest -q tests/test_dsp.py (from the repository root).
"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import (A1, A2, FS_HZ, F_BAND_HZ, dc_error_pct_fs, dc_from_bits,  # noqa: E402
                   demodulate, simulate, sinc2_decimate, sinc2_last, sinc2_taps, sndr_db,
                   worst_dc_error_pct_fs)

CASES = ROOT / "tests" / "cases"


def load_case(name):
    """OUT, CHOP and the expected DC value (units of FS) of a hand-made case file."""
    path = CASES / f"{name}.txt"
    text = path.read_text()
    expected = float(re.search(r"^# expected_dc_fs = (\S+)$", text, re.M).group(1))
    bits = np.loadtxt(path, dtype=np.int64, comments="#")
    return bits[:, 0], bits[:, 1], expected


def coherent_tone(n_samples, f_near, amplitude, fs=FS_HZ):
    """A sine on the odd FFT bin nearest f_near, and its frequency."""
    k = int(round(f_near * n_samples / fs)) | 1
    f = k * fs / n_samples
    return amplitude * np.sin(2 * np.pi * f * np.arange(n_samples) / fs), f


# ---- demodulation convention ---------------------------------------------------------

def test_demodulate_truth_table():
    # CHOP = 0 is s = +1, CHOP = 1 is s = -1; OUT = 1 is v = +1; d = s v.
    out = [1, 1, 0, 0]
    chop = [0, 1, 0, 1]
    assert demodulate(out, chop).tolist() == [1, -1, -1, 1]


def test_loop_chop_starts_at_plus_one_and_alternates():
    run = simulate(np.full(8, 0.5))
    assert run.chop.tolist() == [0, 1, 0, 1, 0, 1, 0, 1]


# ---- sinc2 ---------------------------------------------------------------------------

def test_sinc2_kernel_is_255_taps_unity_dc():
    h = sinc2_taps(128)
    assert h.size == 255
    assert h.sum() == 128 * 128
    assert h[0] == 1 and h[127] == 128 and h[254] == 1
    assert np.array_equal(h, h[::-1])


def test_sinc2_decimate_gives_every_full_output_one_each_r():
    rng = np.random.default_rng(7)
    d = rng.choice([-1, 1], size=255 + 5 * 128)
    y = sinc2_decimate(d)
    assert y.size == 6
    h = sinc2_taps(128)
    for k in range(6):
        window = d[k * 128:k * 128 + 255]
        assert y[k] == np.dot(window, h[::-1]) / 16384
    assert y[-1] == sinc2_last(d)


@pytest.mark.parametrize("name", ["chopped_dc_plus_half", "chopped_dc_minus_three_quarters",
                                  "sinc2_centre_tap"])
def test_hand_made_chopped_dc_is_exact(name):
    out, chop, expected = load_case(name)
    assert out.size == 256
    assert dc_from_bits(out, chop) == expected


# ---- DC through the ideal loop -------------------------------------------------------

@pytest.mark.parametrize("x_dc", [0.5, -0.5])
def test_loop_chopped_dc_after_reset(x_dc):
    # As the agree bench: 256 cycles from reset, the single full 255-tap sinc2 output.
    run = simulate(np.full(256, x_dc))
    measured = dc_from_bits(run.out, run.chop)
    print(f"ideal loop, {x_dc:+.2f} FS: sinc2 output {measured:+.6f} FS")
    assert abs(dc_error_pct_fs(measured, x_dc)) <= 0.2


@pytest.mark.parametrize("x_dc", [0.5, -0.5, 0.3, -0.01])
def test_loop_chopped_dc_every_decimated_output(x_dc):
    run = simulate(np.full(255 + 31 * 128, x_dc))
    y = sinc2_decimate(demodulate(run.out, run.chop))
    worst = worst_dc_error_pct_fs(y, np.full(y.size, x_dc))
    print(f"ideal loop, {x_dc:+.2f} FS: worst of {y.size} sinc2 outputs {worst:.4f} % FS")
    assert worst <= 0.2


def test_raw_bitstream_is_high_pass():
    # Before demodulation the DC input sits at fs/2: v itself has a mean near 0.
    run = simulate(np.full(4096, 0.5))
    v = 2 * run.out.astype(int) - 1
    assert abs(v.mean()) < 0.01
    assert abs(demodulate(run.out, run.chop).mean() - 0.5) < 0.01


# ---- DC error helpers ----------------------------------------------------------------

def test_dc_error_signed():
    assert dc_error_pct_fs(0.499, 0.5) == pytest.approx(-0.1)
    assert dc_error_pct_fs(-0.499, -0.5) == pytest.approx(0.1)


def test_gain_error_does_not_cancel_between_opposite_inputs():
    applied = [0.5, -0.5]
    measured = [0.8 * a for a in applied]        # planted gain error of -20 %
    assert worst_dc_error_pct_fs(measured, applied) == pytest.approx(10.0)


def test_planted_gain_error_through_the_bitstream():
    # Ideal loop at 0.8 x the applied input: the bitstream path reports 10 % FS, not 0.
    applied = [0.5, -0.5]
    measured = []
    for a in applied:
        run = simulate(np.full(256, 0.8 * a))
        measured.append(dc_from_bits(run.out, run.chop))
    assert worst_dc_error_pct_fs(measured, applied) == pytest.approx(10.0, abs=0.2)


# ---- SNDR ----------------------------------------------------------------------------

@pytest.mark.parametrize("snr_db, seed", [(70.0, 1), (40.0, 2)])
def test_sndr_of_sine_with_known_snr(snr_db, seed):
    # Tone of amplitude A plus white noise of variance sigma^2 over 0 .. fs/2:
    # in-band SNR = (A^2 / 2) / (sigma^2 f_band / (fs / 2)).
    n = 2 ** 20
    amplitude = 0.5
    x, f = coherent_tone(n, 3e3, amplitude)
    sigma = np.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) / (F_BAND_HZ / (FS_HZ / 2)))
    x = x + sigma * np.random.default_rng(seed).standard_normal(n)
    found = sndr_db(x, FS_HZ, F_BAND_HZ)
    print(f"synthetic sine: expected {snr_db:.2f} dB, found {found.db:.2f} dB at {found.f_sig_hz:.1f} Hz")
    assert found.db == pytest.approx(snr_db, abs=0.5)
    assert found.f_sig_hz == f
    given = sndr_db(x, FS_HZ, F_BAND_HZ, f_sig=f)
    assert given.db == found.db


def test_sndr_wide_band_known_snr():
    n = 2 ** 14
    fs, f_band = 1.0, 0.125
    x, f = coherent_tone(n, 0.03, 1.0, fs=fs)
    sigma = np.sqrt(0.5 / 10 ** (50.0 / 10) / (f_band / (fs / 2)))
    x = x + sigma * np.random.default_rng(3).standard_normal(n)
    found = sndr_db(x, fs, f_band)
    assert found.db == pytest.approx(50.0, abs=0.5)
    assert found.f_sig_hz == f


def test_ideal_loop_sndr_at_minus_4_dbfs():
    n = 2 ** 16
    x, f = coherent_tone(n, 3.2e3, 10 ** (-4 / 20))
    run = simulate(x)
    found = sndr_db(demodulate(run.out, run.chop), FS_HZ, F_BAND_HZ)
    print(f"ideal loop, -4 dBFS at {found.f_sig_hz:.1f} Hz, OSR 128: SNDR {found.db:.2f} dB; "
          f"peak |y1| {np.abs(run.y1).max():.3f} FS, |y2| {np.abs(run.y2).max():.3f} FS")
    assert found.f_sig_hz == f
    assert found.db > 80.0


@pytest.mark.parametrize("a1, a2", [(-A1, A2), (A1, -A2)], ids=["int1_flipped", "int2_flipped"])
def test_flipping_one_integrator_sign_makes_loop_unstable(a1, a2):
    good = simulate(np.full(2048, 0.5))
    bad = simulate(np.full(2048, 0.5), a1=a1, a2=a2)
    assert max(np.abs(good.y1).max(), np.abs(good.y2).max()) < 1.0
    assert max(np.abs(bad.y1).max(), np.abs(bad.y2).max()) > 100.0
    assert abs(dc_from_bits(bad.out, bad.chop) - 0.5) > 0.4


# ---- bad input -----------------------------------------------------------------------

def test_different_lengths_are_refused():
    with pytest.raises(ValueError, match="same length"):
        demodulate([0, 1, 1], [0, 1])


@pytest.mark.parametrize("out", [[0, 2, 1], [0, -1, 1], [0, 0.5, 1], [0, np.nan, 1]])
def test_non_binary_is_refused(out):
    with pytest.raises(ValueError, match="0 and 1 only"):
        demodulate(out, [0, 1, 0])


def test_non_binary_chop_is_refused():
    with pytest.raises(ValueError, match="CHOP must hold 0 and 1 only"):
        demodulate([0, 1, 0], [0, 1, 3])


def test_empty_is_refused():
    with pytest.raises(ValueError, match="empty"):
        demodulate([], [])


@pytest.mark.parametrize("n", [0, 1, 254])
def test_window_shorter_than_255_is_refused(n):
    d = np.ones(n, dtype=int)
    with pytest.raises(ValueError, match="at least 255 samples"):
        sinc2_last(d)
    with pytest.raises(ValueError, match="at least 255 samples"):
        sinc2_decimate(d)
    assert sinc2_last(np.ones(255, dtype=int)) == 1.0
