"""Logic bench vectors"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic"))

from bench import RESET_CYCLES, expected_outputs, full_scale_bits, segment_rows  # noqa: E402
from model import R, demodulate, sinc2_taps  # noqa: E402


def test_expected_outputs_match_the_kernel():
    rng = np.random.default_rng(3)
    out = rng.integers(0, 2, size=2 * R - 1 + 3 * R + 10)
    chop = np.arange(out.size) % 2
    valid, data = expected_outputs(out, chop)

    # first output after 2R - 1 samples, then one every R
    assert np.flatnonzero(valid).tolist() == [2 * R - 2 + k * R for k in range(4)]

    d = demodulate(out, chop)
    h = sinc2_taps(R)
    for k, last in enumerate(np.flatnonzero(valid)):
        assert data[last] == np.dot(d[k * R:k * R + 2 * R - 1], h)


def test_no_output_before_a_full_window():
    valid, _ = expected_outputs(np.ones(2 * R - 2, dtype=int), np.zeros(2 * R - 2, dtype=int))
    assert not valid.any()


def test_full_scale_reaches_both_ends_of_the_range():
    for sign in (1, -1):
        out, chop = full_scale_bits(np.full(2 * R - 1, sign))
        assert chop[:4].tolist() == [0, 1, 0, 1]
        valid, data = expected_outputs(out, chop)
        assert data[valid == 1].tolist() == [sign * R * R]


def test_each_run_starts_with_reset():
    out, chop = full_scale_bits(np.ones(300, dtype=int))
    rows = segment_rows(out, chop)
    assert len(rows) == RESET_CYCLES + 300
    assert [row[0] for row in rows[:RESET_CYCLES + 1]] == [0] * RESET_CYCLES + [1]
