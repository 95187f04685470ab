"""Production gain trim of dsm"""
from collections import namedtuple

import numpy as np

from .dsp import FS_HZ, FULL_SCALE_V, demodulate, sinc2_decimate, sndr_db

DC_INPUT_FS = 0.5
RECORD = 255 + 31 * 128
NOMINAL_CODE = 16
CODES = range(32)
TRIM_BITS = 5
REFERENCE_V = 0.95 - 0.15
SOURCE_OHM = 100.0

Trim = namedtuple("Trim", "code untrimmed_pct trimmed_pct errors_pct")
Trim.__doc__ = """A trim result: the code held, the gain error in % at code 16 and at that code,
and the gain error measured at each code during the search."""

SampleGain = namedtuple("SampleGain", "gain cap_ratio a0_term source_term")


def _loop_bits(loop, x, n):
    """OUT and CHOP from one loop run on the DC input x; a run that gives neither fails."""
    run = loop(np.full(n, float(x)))
    out = getattr(run, "out", None)
    chop = getattr(run, "chop", None)
    if out is None or chop is None:
        raise ValueError(f"the loop gave no OUT or CHOP bits for x = {x:+.4f} FS")
    if np.size(out) != n or np.size(chop) != n:
        raise ValueError(f"the loop gave {np.size(out)} OUT and {np.size(chop)} CHOP bits "
                         f"for a record of {n}")
    return out, chop


def dc_mean(loop, x, n=RECORD):
    """Mean of every full sinc2 output of the demodulated bitstream, in units of FS."""
    out, chop = _loop_bits(loop, x, n)
    return float(sinc2_decimate(demodulate(out, chop)).mean())


def measure_gain(loop, x=DC_INPUT_FS, n=RECORD):
    """Gain from two DC inputs of opposite sign; the offset drops out of the difference."""
    if not 0 < abs(x) <= 1:
        raise ValueError(f"the DC input must lie in (0, 1] FS, got {x}")
    return (dc_mean(loop, x, n) - dc_mean(loop, -x, n)) / (2.0 * x)


def gain_error_pct(gain):
    return 100.0 * (float(gain) - 1.0)


def pick_code(loop_at_code, codes=CODES, x=DC_INPUT_FS, n=RECORD):
    """The code whose measured gain error is smallest, and the error at every code tried."""
    errors = {}
    for code in codes:
        errors[code] = gain_error_pct(measure_gain(loop_at_code(code), x, n))
    if not errors:
        raise ValueError("no trim code to try")
    best = min(errors, key=lambda code: abs(errors[code]))
    return best, errors


def trim(loop_at_code, loop_at_code_held=None, x=DC_INPUT_FS, n=RECORD):
    """Pick the code on loop_at_code (the part at 27 C) and report both errors on the held one.

    loop_at_code_held is the same part at another temperature; without it the errors are
    those at 27 C."""
    code, errors = pick_code(loop_at_code, CODES, x, n)
    if loop_at_code_held is None:
        return Trim(code, errors[NOMINAL_CODE], errors[code], errors)

    # hold the code on the other part
    untrimmed = gain_error_pct(measure_gain(loop_at_code_held(NOMINAL_CODE), x, n))
    trimmed = gain_error_pct(measure_gain(loop_at_code_held(code), x, n))
    return Trim(code, untrimmed, trimmed, errors)


def sndr_from_bits(out_bits, chop_bits, f_sig=None):
    """SNDR of the demodulated bitstream over the signal band."""
    return sndr_db(demodulate(out_bits, chop_bits), f_sig=f_sig)


# ---- gain of a part from its capacitors and OTA ------------------------------------------

def code_bits(code):
    if not 0 <= int(code) < 2 ** TRIM_BITS or int(code) != code:
        raise ValueError(f"trim code must be an integer 0 .. 31, got {code!r}")
    return [(int(code) >> k) & 1 for k in range(TRIM_BITS)]


def differential_caps(coupling, code):
    """Input and mean reference capacitance seen differentially by int1's virtual grounds.

    coupling(net) is the capacitance from TOPP to net minus that from TOPN to net. The + side
    half B and the - side half A move for v = +1 with the + side trim caps, the other three
    sets for v = -1; the two DAC levels differ by a constant in the circuit domain, which the
    demodulation moves to fs/2, so the gain sees their mean."""
    bits = code_bits(code)
    c_in = 0.5 * (coupling("SBP") - coupling("SBN"))
    c_plus = coupling("RBP") - coupling("RAN") + sum(b * coupling(f"TP{k}") for k, b in enumerate(bits))
    c_minus = coupling("RAP") - coupling("RBN") - sum(b * coupling(f"TN{k}") for k, b in enumerate(bits))
    return c_in, 0.5 * (c_plus + c_minus)


def a0_term(a0_first, a0_second=None):
    """DC gain of the loop with leaky integrators against the ideal loop.

    Input and DAC charge share the charge-transfer factor A0/(A0 + 1.5), so it cancels. The
    leakage leaves each integrator a DC gain of its OTA's A0, and the loop gain at DC is
    L = 4 A1 + 8 A1 A2. L/(1 + L) ignores the direct input path to the adder, which only
    shrinks the error, so the term bounds it."""
    a0_second = a0_first if a0_second is None else a0_second
    if a0_first <= 0 or a0_second <= 0:
        raise ValueError(f"A0 must be positive, got {a0_first} and {a0_second}")
    loop_gain = 4.0 * a0_first + 8.0 * a0_first * a0_second
    return loop_gain / (1.0 + loop_gain)


def source_term(c_sample, source_ohm=SOURCE_OHM, fs=FS_HZ):
    """Pin voltage against the source behind the 2 pF filter cap: Cs1 is 1/(Cs1 fs) to the CM."""
    load = 1.0 / (c_sample * fs)
    return 1.0 - source_ohm / (source_ohm + load)


def sample_gain(coupling, code, a0_first, a0_second=None, source_ohm=SOURCE_OHM):
    """Gain of one part at one trim code; 1 with ideal capacitors, A0 and source at code 16."""
    c_in, c_ref = differential_caps(coupling, code)
    if c_in <= 0 or c_ref <= 0:
        raise ValueError(f"capacitances must be positive, got Cs1 {c_in} and Cref1 {c_ref}")
    cap_ratio = (c_in * FULL_SCALE_V) / (c_ref * REFERENCE_V)
    a0 = a0_term(a0_first, a0_second)
    source = source_term(c_in, source_ohm)
    return SampleGain(cap_ratio * a0 * source, cap_ratio, a0, source)
