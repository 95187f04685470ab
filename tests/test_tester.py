"""Tests of the gain trim tester"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.dsp import FS_HZ, F_BAND_HZ, demodulate  # noqa: E402
from model.ideal_loop import LoopRun, simulate  # noqa: E402
from model.tester import (NOMINAL_CODE, a0_term, dc_mean, measure_gain, pick_code,  # noqa: E402
                          sample_gain, sndr_from_bits, source_term, trim)

HALF_FF = 968.0
UNIT_FF = 4.0


def reference_ff(code):
    return 2 * HALF_FF + UNIT_FF * code


def planted(error):
    """Loops of a part whose gain is off by error at code 16, with the drawn trim steps."""
    return lambda code: (lambda x: simulate(
        (1 + error) * reference_ff(NOMINAL_CODE) / reference_ff(code) * x))


def best_code(error):
    gains = {c: (1 + error) * reference_ff(NOMINAL_CODE) / reference_ff(c) for c in range(32)}
    return min(gains, key=lambda c: abs(gains[c] - 1))


def ideal_coupling(net):
    """Drawn capacitances in F: 8 pF Cs1, 0.968 pF halves, trim bit k of 2^k units of 4 fF."""
    value = {"SB": 8e-12, "RA": HALF_FF * 1e-15, "RB": HALF_FF * 1e-15}.get(net[:2])
    if value is None:
        value = UNIT_FF * 1e-15 * 2 ** int(net[2])
    side = net[-1] if net[-1] in "PN" else net[1]
    return value if side == "P" else -value


# ---- demodulation --------------------------------------------------------------------

def test_hand_made_chopped_dc_reads_half_scale():
    # d = +1, +1, +1, -1 repeated has mean 0.5; OUT is d times the chip's chop sign
    n = 255 + 3 * 128
    d = np.tile([1, 1, 1, -1], n // 4 + 1)[:n]
    s = np.where(np.arange(n) % 2 == 0, 1, -1)
    run = LoopRun((d * s > 0).astype(np.int8), (s < 0).astype(np.int8), None, None)
    assert dc_mean(lambda x: run, 0.5, n) == 0.5


@pytest.mark.parametrize("gain", [0.97, 1.0123, 1.03])
@pytest.mark.parametrize("x", [0.5, -0.3])
def test_measured_gain_of_a_planted_loop(gain, x):
    measured = measure_gain(lambda u: simulate(gain * u), x)
    print(f"planted gain {gain:.4f} at {x:+.2f} FS: measured {measured:.6f}")
    assert measured == pytest.approx(gain, abs=1e-4)


# ---- trim code -----------------------------------------------------------------------

@pytest.mark.parametrize("error, code", [(0.03, 31), (-0.03, 1)])
def test_planted_three_percent_trims_within_bar(error, code):
    result = trim(planted(error))
    print(f"planted {100 * error:+.1f} %: untrimmed {result.untrimmed_pct:+.4f} %, "
          f"code {result.code}, trimmed {result.trimmed_pct:+.4f} %")
    assert result.untrimmed_pct == pytest.approx(100 * error, abs=0.02)
    assert result.code == best_code(error) == code
    assert abs(result.trimmed_pct) <= 0.25


@pytest.mark.parametrize("error", [0.0125, -0.0165])
def test_code_is_the_best_one(error):
    code, errors = pick_code(planted(error))
    assert code == best_code(error)
    assert abs(errors[code]) <= 0.11
    assert sorted(errors) == list(range(32))


def test_code_picked_at_27c_is_held():
    # the held part reads 0.2 % higher at every code, but the code comes from the 27 C part
    result = trim(planted(0.0125), planted(0.0145))
    assert result.code == best_code(0.0125)
    assert result.trimmed_pct == pytest.approx(result.errors_pct[result.code] + 0.2, abs=0.02)
    assert result.untrimmed_pct == pytest.approx(1.45, abs=0.02)


# ---- gain of a part --------------------------------------------------------------------

def test_drawn_capacitors_give_unity_gain_at_code_16():
    part = sample_gain(ideal_coupling, NOMINAL_CODE, 1e15, source_ohm=0)
    assert part.cap_ratio == pytest.approx(1.0, abs=1e-12)
    assert sample_gain(ideal_coupling, 0, 1e15).cap_ratio == pytest.approx(2000 / 1936)
    assert sample_gain(ideal_coupling, 31, 1e15).cap_ratio == pytest.approx(2000 / 2060)


def test_source_and_a0_terms():
    # 100 ohm against 1/(8 pF fs) = 24.4 kohm
    assert source_term(8e-12) == pytest.approx(1 - 100 / (100 + 1 / (8e-12 * FS_HZ)))
    assert 100 * (source_term(8e-12) - 1) == pytest.approx(-0.407, abs=0.001)
    assert a0_term(1000) == pytest.approx(1 - 1 / (1 + 4000 + 8e6), rel=1e-12)
    assert a0_term(100) < a0_term(1000) < 1


# ---- synthetic sine ------------------------------------------------------------------

def test_sine_with_known_snr_through_the_loop():
    # -6 dBFS tone plus white noise for 50 dB in the band; the ideal loop adds about -85 dB.
    # The estimate from 2^17 samples spread from 49.1 to 50.5 dB over seeds 11 to 18, so the
    # tolerance is 1.5 dB, which still catches a factor of 2 in power (3 dB).
    n = 2 ** 17
    k = int(round(3e3 * n / FS_HZ)) | 1
    amplitude = 0.5
    tone = amplitude * np.sin(2 * np.pi * k * np.arange(n) / n)
    sigma = np.sqrt(amplitude ** 2 / 2 / 1e5 / (F_BAND_HZ / (FS_HZ / 2)))
    x = tone + sigma * np.random.default_rng(11).standard_normal(n)
    run = simulate(x)
    found = sndr_from_bits(run.out, run.chop)
    d = demodulate(run.out, run.chop)
    phase = np.dot(d, tone) / np.dot(tone, tone)
    print(f"sine through the loop: SNDR {found.db:.2f} dB at {found.f_sig_hz:.1f} Hz, "
          f"in-phase gain {phase:.3f}")
    assert found.db == pytest.approx(50.0, abs=1.5)
    assert found.f_sig_hz == k * FS_HZ / n
    assert phase == pytest.approx(1.0, abs=0.01)


# ---- bad input -----------------------------------------------------------------------

def test_garbled_bits_are_refused():
    def garbled(x):
        run = simulate(x)
        out = run.out.astype(int)
        out[300] = 2
        return run._replace(out=out)
    with pytest.raises(ValueError, match="0 and 1 only"):
        measure_gain(garbled)


@pytest.mark.parametrize("loop", [lambda x: None, lambda x: LoopRun(None, None, None, None),
                                  lambda x: simulate(x[:-1])])
def test_missing_bits_are_refused(loop):
    with pytest.raises(ValueError, match="OUT"):
        measure_gain(loop)


@pytest.mark.parametrize("x", [0.0, 1.5])
def test_input_out_of_range_is_refused(x):
    with pytest.raises(ValueError, match="DC input"):
        measure_gain(simulate, x)


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_code_out_of_range_is_refused(code):
    with pytest.raises(ValueError, match="trim code"):
        sample_gain(ideal_coupling, code, 1e4)


def test_negative_a0_is_refused():
    with pytest.raises(ValueError, match="A0"):
        a0_term(-10.0)
