"""Logic bench vectors"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic"))

import flow  # noqa: E402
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


# ---- flow report -----------------------------------------------------------------------
def timing_case(name):
    return (ROOT / "tests" / "cases" / name).read_text()


def test_flow_report_with_every_check_met():
    timing = flow.read_timing(timing_case("flow_timing_met.txt"), "slow")
    assert timing["setup"] == 80.504 and timing["hold"] == 0.5119
    assert (timing["start"], timing["end"]) == ("sum1[12]$_DFF_PN0_/Q", "sum1[12]$_DFF_PN0_/D")
    assert timing["path_slack"] == 0.511871
    assert timing["electrical"] == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}


def test_flow_report_counts_each_electrical_violation():
    timing = flow.read_timing(timing_case("flow_timing_violations.txt"), "fast")
    assert timing["electrical"] == {"max_slew": 2, "max_capacitance": 1, "max_fanout": 0}
    assert (timing["start"], timing["end"]) == ("rst_n", "primed$_DFF_PN0_/RESET_B")


def test_flow_rejects_an_unconstrained_report():
    with pytest.raises(SystemExit, match="setup slack is INF: no constrained path"):
        flow.read_timing(timing_case("flow_timing_unconstrained.txt"), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.5119", "worst slack min nan", "hold slack is nan"),
    ("worst slack max 80.5040", "worst slack max -inf", "setup slack is -inf"),
    ("worst hold slack 0.511871", "worst hold slack inf", "hold path slack is inf"),
    ("worst slack min 0.5119", "worst slack min 0.5119ns", "is not a number"),
    ("worst slack min 0.5119\n", "", "no worst setup and hold slack"),
    ("worst hold end sum1[12]$_DFF_PN0_/D\n", "", "no worst hold path"),
    ("worst slack min 0.5119", "worst slack min 0.4119", "worst hold slack is 0.4119"),
    ("violations max_fanout 0\n", "", "no count of each electrical violation"),
    ("violations max_slew 0", "violations max_slew two", "no count of each electrical violation"),
])
def test_flow_rejects_a_garbled_report(old, new, message):
    text = timing_case("flow_timing_met.txt")
    assert old in text
    with pytest.raises(SystemExit, match=message):
        flow.read_timing(text.replace(old, new), "slow")


def test_flow_rejects_uncounted_violations():
    text = timing_case("flow_timing_violations.txt").replace("violations max_slew 2",
                                                              "violations max_slew 0")
    text = text.replace("violations max_capacitance 1", "violations max_capacitance 0")
    with pytest.raises(SystemExit, match="lists violations that its counts miss"):
        flow.read_timing(text, "fast")


def test_flow_rejects_an_empty_report():
    with pytest.raises(SystemExit, match="no worst setup and hold slack"):
        flow.read_timing("", "fast")
