#!/usr/bin/env python3
"""Datasheet plots of dsm"""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("plots: matplotlib is not installed for python3, so no plot is made")

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
BUILD = ROOT / "build" / "plots"
CONFIG = "signoff/dsm.toml"
EXTRACTED = ["ota1", "caps1", "mirror1"]
SIZE_IN = (7.0, 4.5)
DPI = 100
MAX_BYTES = 100_000
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# The wrdata file of the clkgen bench has no names, so this follows its order after VDDD.
PHASES = ["P1", "P1E", "P2", "P2D", "MIRA", "MIRAE", "MIRB", "MIRBE", "CHOP", "LATCH"]


def fail(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(message):
    print(f"plots: {message}", flush=True)


def signoff(bench, corners, samples=None):
    """Run one bench through the sign-off command; the folder that holds its runs."""
    out = BUILD / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "2",
               "--out", str(out.relative_to(ROOT))]
    if samples is not None:
        command += ["--samples", str(samples)]
    say(" ".join(command))
    if subprocess.call(command, cwd=ROOT) != 0:
        fail(f"signoff sim {bench} failed")
    return out / "spec" / bench


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"{path.relative_to(ROOT)} is missing or empty")
    return path


def figures(log):
    """Every 'name = number' line of a run's log."""
    found = {}
    for line in need(log).read_text(errors="replace").splitlines():
        m = VALUE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def conditions(deck):
    """The corner line that the sign-off command puts at the top of a run's deck."""
    first = need(deck).read_text().splitlines()[0]
    return first.lstrip("* ").replace("run at ", "")


def wrdata(path, count):
    """Columns of an ngspice wrdata file: the scale, then count vectors (complex if 2 wide)."""
    data = np.loadtxt(need(path), ndmin=2)
    width = data.shape[1] // count
    if width * count != data.shape[1] or width not in (2, 3):
        fail(f"{path.name} has {data.shape[1]} columns, not {count} vectors")
    vectors = []
    for k in range(count):
        block = data[:, k * width:(k + 1) * width]
        vectors.append(block[:, 1] + 1j * block[:, 2] if width == 3 else block[:, 1])
    return data[:, 0], vectors


def save(fig, name, caption):
    """Write one PNG with its caption line and check its size."""
    fig.text(0.01, 0.01, f"made by doc/plots.py: {caption}", fontsize=7, color="0.3")
    path = DOC / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = need(path).stat().st_size
    say(f"wrote {path.relative_to(ROOT)} ({size / 1000:.1f} kB)")
    if size > MAX_BYTES:
        fail(f"{name} is {size} bytes, over {MAX_BYTES}")


def plot_ota1_bode():
    corners = ["tt", "fast_hot"]
    runs = signoff("ota1_ac", corners)
    fig, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)

    # draw A and the loop gain of each corner
    for corner, color in zip(corners, ("C0", "C3")):
        freq, (outp, outn, source, loop) = wrdata(runs / corner / "ota1_ac" / "ota1_ac_bode.txt", 4)
        values = figures(runs / corner / "command.log")
        amp = (outp - outn) / source
        gain.semilogx(freq, 20 * np.log10(np.abs(amp)), color=color,
                      label=f"A, {corner}: A0 {values['dc_gain_db']:.1f} dB, "
                            f"GBW {values['gbw_mhz']:.1f} MHz")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(amp))), color=color)

        # leave out the loop gain below 10 kHz, where the bench's DC paths bend its phase
        band = freq >= 1e4
        gain.semilogx(freq[band], 20 * np.log10(np.abs(loop[band])), color=color, ls="--",
                      label=f"int1 loop, {corner}: PM {values['pm_deg']:.1f} deg")
        phase.semilogx(freq[band], np.degrees(np.unwrap(np.angle(loop[band]))), color=color,
                       ls="--")

    gain.axhline(0, color="0.6", lw=0.6)
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-40, 80)
    gain.legend(fontsize=7, loc="lower left")
    gain.set_title("OTA1 open-loop differential gain and int1 loop gain", fontsize=10)
    phase.axhline(-180, color="0.6", lw=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 30)
    phase.set_yticks([-270, -180, -90, 0])
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="major", lw=0.4, color="0.85")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "ota1-bode.png", "extracted ota1 (bias, front1, front2, adder from schematics), "
                               "signoff sim ota1_ac, tt and fast_hot")


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_trim():
    corners = ["tt", "slow_cold", "fast_hot"]
    # signoff sim takes no single sample, so two are run and the first is plotted
    runs = signoff("trim", corners, samples=2)
    bench = load_trim_bench()
    fig, (by_code, by_temp) = plt.subplots(1, 2, figsize=SIZE_IN,
                                           gridspec_kw={"width_ratios": [3, 2]})

    # redo each corner's trim from its capacitances and A0
    held = []
    for corner, color in zip(corners, ("C0", "C1", "C3")):
        folder = runs / f"{corner}_sample_1"
        header = need(folder / "header.spice").read_text()
        temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
        printed = figures(need(folder / "command.log"))
        if not temp or "gain_error_pct" not in printed:
            fail(f"trim at {corner}: no temperature in the header or no gain error in the log")
        temp = float(temp.group(1))
        say(f"trim at {corner}: the tester's search over every code")
        result = bench.trim_part(bench.read_parts(folder, temp))
        if abs(result.trimmed_pct - printed["gain_error_pct"]) > 1e-4:
            fail(f"trim at {corner}: {result.trimmed_pct:.5f} % here, "
                 f"{printed['gain_error_pct']:.5f} % in the bench's run")
        codes = sorted(result.errors_pct)
        by_code.plot(codes, [result.errors_pct[c] for c in codes], ".-", color=color, ms=4,
                     lw=0.8, label=f"{corner} process, code {result.code}")
        by_code.plot(result.code, result.errors_pct[result.code], "o", color=color, mfc="none")
        held.append((temp, corner, result, color))

    # show the held code against temperature
    held.sort()
    by_temp.plot([h[0] for h in held], [h[2].trimmed_pct for h in held], color="0.7", lw=0.8)
    for temp, corner, result, color in held:
        by_temp.plot(temp, result.untrimmed_pct, "x", color=color, ms=8)
        by_temp.plot(temp, result.trimmed_pct, "o", color=color, mfc="none")
        by_temp.annotate(f"{corner}\ncode {result.code}", (temp, result.trimmed_pct),
                         textcoords="offset points", xytext=(0, 8), ha="center", fontsize=7)
    by_temp.plot([], [], "x", color="0.3", label="code 16")
    by_temp.plot([], [], "o", color="0.3", mfc="none", label="code held")

    by_code.axhline(0, color="0.6", lw=0.6)
    by_code.set_xlabel("trim code")
    by_code.set_ylabel("gain error (%)")
    by_code.set_title("at 27 C", fontsize=10)
    by_code.legend(fontsize=7)
    by_temp.axhline(0, color="0.6", lw=0.6)
    by_temp.set_xlabel("temperature (C)")
    by_temp.set_title("code from 27 C held", fontsize=10)
    by_temp.set_xlim(-45, 110)
    low, high = by_temp.get_ylim()
    by_temp.set_ylim(low - 0.3 * (high - low), high + 0.3 * (high - low))
    by_temp.legend(fontsize=7, loc="lower center", ncol=2)
    for axes in (by_code, by_temp):
        axes.grid(True, lw=0.4, color="0.85")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "trim.png", "model gain of extracted caps1 and ota1 (bias from schematic), "
                          "signoff sim trim, tt, slow_cold, fast_hot, mismatch sample 1")


def number(text, params):
    """A SPICE number with its suffix, or a {name} from the deck's .param lines."""
    m = re.fullmatch(r"\{(\w+)\}", text)
    if m:
        return params[m.group(1)]
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text, re.I)
    if not m:
        fail(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS.get((m.group(2) or "").lower(), 1.0)


def clock_source(deck):
    """The CLK source's PWL points, read from the run's deck."""
    text = need(deck).read_text().replace("\n+", " ")
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        params[name] = float(value)
    m = re.search(r"^VCK\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.M | re.I)
    if not m:
        fail(f"{deck.name} has no PWL on VCK")
    points = np.array([number(word, params) for word in m.group(1).split()]).reshape(-1, 2)
    return points[:, 0], points[:, 1]


def plot_phases():
    folder = signoff("clkgen", ["tt"], samples=0) / "tt"
    time, vectors = wrdata(folder / "clkgen_phases.txt", 1 + len(PHASES))
    vdd = vectors[0][0]
    clock_time, clock = clock_source(folder / "run.sp")

    # take the last two whole cycles, from the CLK rises
    rises = clock_time[1:][(clock[1:] > vdd / 2) & (clock[:-1] <= vdd / 2)]
    rises = rises[rises < time[-1]]
    if len(rises) < 3:
        fail("clkgen ran fewer than two whole cycles")
    period = rises[-1] - rises[-2]
    start, stop = rises[-3] - 0.05 * period, rises[-1] - 0.02 * period

    # stack the traces, CLK on top
    fig, axes = plt.subplots(figsize=SIZE_IN)
    traces = [("CLK (source)", clock_time, clock)]
    traces += [(name, time, v) for name, v in zip(PHASES, vectors[1:])]
    for row, (name, t, v) in enumerate(traces):
        base = len(traces) - 1 - row
        shown = (t >= start) & (t <= stop)
        window = np.concatenate(([start], t[shown], [stop]))
        level = np.interp(window, t, v) / vdd
        axes.plot(1e9 * (window - start), base + 0.75 * level, color="C0" if row else "0.3",
                  lw=1.0)
    axes.set_yticks([len(traces) - 1 - row + 0.375 for row in range(len(traces))])
    axes.set_yticklabels([name for name, _, _ in traces], fontsize=8)
    for edge in rises[-3:]:
        axes.axvline(1e9 * (edge - start), color="0.8", lw=0.6, ls=":")
    axes.set_xlim(0, 1e9 * (stop - start))
    axes.set_ylim(-0.2, len(traces))
    axes.set_xlabel("time (ns)")
    axes.set_title("clock phases over two cycles", fontsize=10)
    axes.grid(False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "phases.png", f"schematic clkgen, signoff sim clkgen, {conditions(folder / 'run.sp')}; "
                            "CLK is the source before its 50 ohm and 1 pF")


def model_params(log):
    """LoopParams rebuilt from the param_* lines that the model bench printed."""
    sys.path.insert(0, str(ROOT))
    from model.loop import LoopParams
    found = {k[len("param_"):]: v for k, v in figures(log).items() if k.startswith("param_")}
    values = {}
    for name, default in LoopParams().__dict__.items():
        if isinstance(default, tuple):
            parts = [found.get(f"{name}_{tag}") for tag in ("lo", "op", "hi")]
            if None in parts:
                fail(f"{log.name} has no param_{name}_lo/op/hi")
            values[name] = tuple(parts)
        elif name in found:
            values[name] = found[name]
        elif default is not None:
            fail(f"{log.name} has no param_{name}")
    return LoopParams(**values)


def run_model():
    """The model bench at tt; its parameters and the conditions of its run."""
    folder = signoff("model", ["tt"]) / "tt"
    return model_params(folder / "command.log"), "model fed by signoff sim model, tt"


def plot_spectrum(params, source):
    """Spectrum of the demodulated bitstream at -4 dBFS."""
    sys.path.insert(0, str(ROOT))
    from model.dsp import FS_HZ, blackman_harris, demodulate
    from model.loop import simulate
    n = 2 ** 16
    f = (int(round(3.2e3 * n / FS_HZ)) | 1) * FS_HZ / n
    x = 10 ** (-4 / 20) * np.sin(2 * np.pi * f / FS_HZ * np.arange(n))
    run = simulate(x, params, 1)
    d = demodulate(run.out, run.chop).astype(float)
    window = blackman_harris(n)
    spectrum = np.abs(np.fft.rfft(d * window)) / (window.sum() / 2)
    freq = np.arange(spectrum.size) * FS_HZ / n
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.semilogx(freq[1:], 20 * np.log10(spectrum[1:] + 1e-12), lw=0.6)
    ax.axvline(20e3, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS")
    ax.set_title(f"demodulated bitstream, -4 dBFS at {f / 1e3:.2f} kHz, 2^16 samples")
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "spectrum.png", source)


def plot_sndr_amplitude(params, source):
    """SNDR over the 20 kHz band against input amplitude."""
    sys.path.insert(0, str(ROOT))
    from model.dsp import F_BAND_HZ, FS_HZ, demodulate, sndr_db
    from model.loop import simulate
    n = 2 ** 16
    f = (int(round(3.2e3 * n / FS_HZ)) | 1) * FS_HZ / n
    levels = np.arange(-80.0, 0.5, 4.0)
    sndr = []
    for level in levels:
        x = 10 ** (level / 20) * np.sin(2 * np.pi * f / FS_HZ * np.arange(n))
        run = simulate(x, params, 1)
        sndr.append(sndr_db(demodulate(run.out, run.chop), FS_HZ, F_BAND_HZ, f_sig=f).db)
        say(f"sndr at {level:+.0f} dBFS: {sndr[-1]:.1f} dB")
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.plot(levels, sndr, "o-", ms=3)
    ax.set_xlabel("input amplitude (dBFS)")
    ax.set_ylabel("SNDR in 20 kHz (dB)")
    ax.set_title(f"SNDR against amplitude, tone at {f / 1e3:.2f} kHz")
    ax.grid(True, alpha=0.3)
    save(fig, "sndr.png", source)


def main():
    for cell in EXTRACTED:
        if not (ROOT / "build" / "extracted" / f"{cell}.merged.spice").is_file():
            fail(f"no extracted {cell}: run make extracted first")
    plot_ota1_bode()
    plot_trim()
    plot_phases()
    params, source = run_model()
    plot_spectrum(params, source)
    plot_sndr_amplitude(params, source)
    say("done")


if __name__ == "__main__":
    main()
