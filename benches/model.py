#!/usr/bin/env python3
"""Error-and-noise model of dsm at one corner"""
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.blocks import (BENCHES, BlockRunError, corner_params, flip_asym_pct,  # noqa: E402
                          worst_sample)
from model.dsp import F_BAND_HZ, FS_HZ, OSR, demodulate, sndr_db  # noqa: E402
from model.loop import LoopParams, simulate, tone_dbfs  # noqa: E402

N_SNDR = 2 ** 16
AMPLITUDES_DBFS = np.arange(-12.0, 0.0, 1.0)
TONE_HZ = 3.2e3
SEED = 1
RIPPLE_V = 0.05
RIPPLE_HZ = 1e3
N_RIPPLE = 256000           # 20 Hz bins, so 1 kHz and the tone sit on bins


def coherent(n, f_near):
    """Odd FFT bin nearest f_near, as a frequency."""
    return (int(round(f_near * n / FS_HZ)) | 1) * FS_HZ / n


def sndr_at(amplitude_db, params, n=N_SNDR):
    """SNDR (dB) of the model on a coherent tone in the band."""
    f = coherent(n, TONE_HZ)
    x = 10 ** (amplitude_db / 20) * np.sin(2 * np.pi * f / FS_HZ * np.arange(n))
    run = simulate(x, params, SEED)
    return sndr_db(demodulate(run.out, run.chop), FS_HZ, F_BAND_HZ, f_sig=f).db


def main():
    started = time.process_time()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: run this through the sign-off command")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "blocks"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp_c:g} C", flush=True)

    # block runs of this corner
    try:
        params, figures, caps, cpu = corner_params(run_dir, header, netlist, temp_c,
                                                   log=lambda text: print(text, flush=True))
    except BlockRunError as error:
        raise SystemExit(f"block run failed: {error}")
    for bench, values in figures.items():
        if bench not in BENCHES:
            continue
        for name, value in values.items():
            print(f"{bench}_{name} = {value:.6g}")
    print(f"ota1_offset_worst_mv = {worst_sample(figures, 'ota_offset', 'ota1_offset_mv', lambda v: max(v, key=abs)):.4g}")
    print(f"ota2_offset_worst_mv = {worst_sample(figures, 'ota_offset', 'ota2_offset_mv', lambda v: max(v, key=abs)):.4g}")
    print(f"ota1_psrr_worst_db = {worst_sample(figures, 'ota1_psrr', 'psrr_db', min):.4g}")
    for name, value in caps.items():
        print(f"{name}_pf = {value * 1e12:.5g}")

    # int1 pole in each mirror orientation
    print(f"pole_a = {params.pole_a:.8f}")
    print(f"pole_b = {params.pole_b:.8f}")
    print(f"flip_asym_pct = {flip_asym_pct(params.pole_a, params.pole_b):.6g}")

    # parameters
    for name, value in params.items():
        if value is not None and math.isfinite(value):
            print(f"param_{name} = {value:.6g}")

    # noise terms at -4 dBFS
    level = 10 ** (-4 / 20)
    signal = level ** 2 / 2
    print(f"quantization_dbc = {-sndr_at(-4.0, LoopParams()):.2f}")
    for name, rms in (("ktc_dbc", params.ktc_rms), ("ota_noise_dbc", params.ota_noise_rms)):
        print(f"{name} = {10 * math.log10(rms ** 2 / OSR / signal):.2f}")

    # amplitude sweep
    sweep = []
    for amplitude in AMPLITUDES_DBFS:
        sweep.append(sndr_at(amplitude, params))
        print(f"sndr at {amplitude:+.1f} dBFS: {sweep[-1]:.2f} dB", flush=True)
    best = int(np.argmax(sweep))
    print(f"sndr_minus4_db = {sweep[list(AMPLITUDES_DBFS).index(-4.0)]:.2f}")
    print(f"sndr_peak_amplitude_dbfs = {AMPLITUDES_DBFS[best]:.1f}")
    print(f"sndr_peak_db = {sweep[best]:.2f}")

    # supply ripple; the bins of the spur hold the noise too, so this is an upper bound
    ripple = LoopParams(**{**params.__dict__, "ripple_v": RIPPLE_V, "ripple_hz": RIPPLE_HZ})
    f = coherent(N_RIPPLE, TONE_HZ)
    x = level * np.sin(2 * np.pi * f / FS_HZ * np.arange(N_RIPPLE))
    run = simulate(x, ripple, SEED)
    print(f"ripple_spur_dbfs = {tone_dbfs(demodulate(run.out, run.chop), RIPPLE_HZ):.2f}")

    own = time.process_time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"block_cpu_s = {sum(cpu.values()):.1f}")
    print(f"cpu_s = {own + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
