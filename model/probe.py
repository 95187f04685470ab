"""Common-mode loop probe"""
import re

import numpy as np

# The CMFB pair device whose gate is the switched-capacitor sense node VC and whose drain is
# the error amplifier's output VCMG, in the schematic and in the extraction alike.
SENSE_NET = "VC"
PAIR_DRAIN = "VCMG"
PAIR_MODEL = "sg13_lv_pmos"
GATE_PORT = "VCG"


class ProbeError(RuntimeError):
    """A netlist or a sweep that the probe cannot read."""


def _lines(text):
    """Netlist lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def cm_probe_copy(netlist_text, cell):
    """A copy of subcircuit CELL named CELL_cmprobe, with the sense node VC and the gate of
    the CMFB pair device on it brought out as two more ports, VC and VCG, so that a bench can
    break the CM loop there."""
    lines = _lines(netlist_text)
    start = [i for i, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise ProbeError(f"{len(start)} subcircuits named {cell}, one expected")
    end = next((i for i in range(start[0] + 1, len(lines))
                if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ProbeError(f"subcircuit {cell} has no .ends")

    head = lines[start[0]].split()
    ports = {word.upper() for word in head[2:]}
    if SENSE_NET in ports or GATE_PORT in ports:
        raise ProbeError(f"{cell} already has a port {SENSE_NET} or {GATE_PORT}")
    body, found = [], 0
    for line in lines[start[0] + 1:end]:
        words = line.split()
        if (len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == PAIR_MODEL
                and words[1].upper() == PAIR_DRAIN and words[2].upper() == SENSE_NET):
            words[2] = GATE_PORT
            line = " ".join(words)
            found += 1
        body.append(line)
    if found != 1:
        raise ProbeError(f"{cell}: {found} {PAIR_MODEL} devices with drain {PAIR_DRAIN} and "
                         f"gate {SENSE_NET}, one expected")
    if not any(re.search(rf"(?<![\w.]){SENSE_NET}(?![\w.])", line, re.I) for line in body):
        raise ProbeError(f"{cell}: nothing else on {SENSE_NET}")
    return "\n".join([f".subckt {cell}_cmprobe {' '.join(head[2:])} {SENSE_NET} {GATE_PORT}",
                      *body, ".ends", ""])


def voltage_ratio(v_return, v_forward):
    """Tv of a voltage injected in series at the break: the return side against the forward."""
    return -np.asarray(v_return) / np.asarray(v_forward)


def current_ratio(i_return, i_injected=1.0):
    """Ti of a current injected at the break: the part that flows into the return side
    against the part that flows into the forward side."""
    i_return = np.asarray(i_return)
    return i_return / (i_injected - i_return)


def double_injection(tv, ti):
    """Loop gain from the two injections (Middlebrook)."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossover(freq, loop):
    """(frequency, phase margin in deg) where |T| first falls through 1, interpolated on a
    log-frequency axis. T must be finite, above 1 at the first point and cross."""
    freq, loop = np.asarray(freq, dtype=float), np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise ProbeError("the sweep needs matching 1-D frequency and loop-gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ProbeError("the sweep holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ProbeError("the frequencies must be positive and rising")
    mag_db = 20 * np.log10(np.abs(loop))
    if mag_db[0] <= 0:
        raise ProbeError(f"|T| is {mag_db[0]:.1f} dB at the first point, so no crossover")
    below = np.flatnonzero(mag_db <= 0)
    if below.size == 0:
        raise ProbeError("|T| stays above 1 over the whole sweep")
    k = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    share = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
    log_f = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    phase_c = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = (180.0 + phase_c + 180.0) % 360.0 - 180.0
    return 10 ** log_f, margin


def read_sweep(path, vectors):
    """Frequency and the complex vectors of an ngspice wrdata file (frequency, real,
    imaginary for each vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ProbeError(f"{path}: {error}")
    if data.shape[1] != 3 * vectors or data.shape[0] < 3:
        raise ProbeError(f"{path}: {data.shape[1]} columns, {3 * vectors} expected")
    freq = data[:, 0]
    if any(not np.array_equal(data[:, 3 * k], freq) for k in range(vectors)):
        raise ProbeError(f"{path}: the vectors do not share one frequency axis")
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def cm_loop(voltage_file, current_file):
    """CM loop gain from the two injection runs: the voltage run writes v(VC) and v(VCG),
    the current run the current from the break into VC. Returns (freq, T, Tv, Ti)."""
    freq, (v_return, v_forward) = read_sweep(voltage_file, 2)
    freq_i, (i_return,) = read_sweep(current_file, 1)
    if not np.array_equal(freq, freq_i):
        raise ProbeError("the two injection runs have different frequencies")
    tv, ti = voltage_ratio(v_return, v_forward), current_ratio(i_return)
    return freq, double_injection(tv, ti), tv, ti
