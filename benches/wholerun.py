#!/usr/bin/env python3
"""Whole-modulator runs on chopped DC inputs"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.dsp import demodulate, sinc2_last, worst_dc_error_pct_fs  # noqa: E402

T = 195.3125e-9
RESET_CYCLES = 16
WINDOW = 255
INPUTS = {"pos": 0.5, "neg": -0.5}
GUIDE_RISE = (1.3e-9, 2.3e-9, 3.3e-9)
GUIDE_FALL = (1.3e-9, 2.3e-9, 3.3e-9, 4.3e-9, 5.3e-9)
SHIFT = 13.7e-12
ATTEMPTS = 3
PER_RUN = ["analog_power_mw", "ibias_ua", "y1_cm_start_v", "y2_cm_start_v", "y1_peak_fs",
           "y2_peak_fs"]
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
ACCOUNT = re.compile(r"^(Accepted timepoints|Rejected timepoints|Transient iterations)\s*=\s*(\d+)")
STALLED = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


def deck(xfs, shift=0.0):
    """Signed-off header and netlist, then the bench body for input xfs (in FS)."""
    text = (ROOT / "benches" / "wholerun.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    for old, new in ((".param tclk=195.3125n xfs=0.5 nrst=16",
                      f".param tclk=195.3125n xfs={xfs} nrst={RESET_CYCLES}"),
                     (".csparam tclk=195.3125n nrst=16",
                      f".csparam tclk=195.3125n nrst={RESET_CYCLES}")):
        if old not in body:
            raise SystemExit(f"wholerun.sp: the line '{old}' was not found")
        body = body.replace(old, new)
    clk_old = "Vclk clk_s 0 PULSE(0 {vddd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})"
    if clk_old not in body:
        raise SystemExit(f"wholerun.sp: the line '{clk_old}' was not found")
    body = body.replace(clk_old, clock_pwl(RESET_CYCLES + 259, shift))
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])


def clock_pwl(cycles, shift=0.0):
    """CLK as a PWL source with every edge listed once, and flat corners after each edge.

    A periodic PULSE source lets ngspice set two breakpoints a few 1e-19 s apart at some
    period starts, and the run then stops with 'timestep too small'; listed edges cannot.
    The flat corners change nothing in the waveform: each is a breakpoint, after which ngspice
    restarts with a short step, so that no step grows across clkgen's gate cascades (P1E and the
    reset and chop latches after a rising edge) or the comparator's decision (after a falling one).
    A Newton step that fails across such a cascade ends the run: ngspice retries from the
    failed iterate, and the PSP models evaluate it to NaN (doc/design-notes.md)."""
    points = ["0 0"]
    for k in range(cycles):
        t0 = k * T + shift
        rise = [f"{t0 + 0.2e-9 + g:.9e} {{vddd}}" for g in GUIDE_RISE]
        fall = [f"{t0 + T / 2 + 0.2e-9 + g:.9e} 0" for g in GUIDE_FALL]
        points += ([f"{t0:.9e} 0", f"{t0 + 0.2e-9:.9e} {{vddd}}"] + rise
                   + [f"{t0 + T / 2:.9e} {{vddd}}", f"{t0 + T / 2 + 0.2e-9:.9e} 0"] + fall)
    points = points[:1] + points[2:]
    lines = ["Vclk clk_s 0 PWL("]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[i:i + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def read_bits(path, vddd):
    """OUT and CHOP after reset, one row a cycle (columns t, OUT, t, CHOP)."""
    a = np.loadtxt(path)
    t, out, chop = a[:, 0], a[:, 1], a[:, 3]
    for name, v in (("OUT", out), ("CHOP", chop)):
        mid = np.abs(v - vddd / 2) < 0.3 * vddd
        if np.any(mid):
            raise SystemExit(f"{path}: {name} is not at a logic level at t = {t[mid][0]:.4g} s")
    keep = t > RESET_CYCLES * T
    return (out[keep] > vddd / 2).astype(int), (chop[keep] > vddd / 2).astype(int)


def read_log(log):
    """Figures and accounting lines of one run's log; stops at the first error line."""
    found, account = {}, {}
    for line in log.read_text(errors="replace").splitlines():
        if ERROR.search(line):
            raise SystemExit(f"{log}: {line.strip()}")
        m = VALUE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
        m = ACCOUNT.match(line.strip())
        if m:
            account[m.group(1)] = int(m.group(2))
    missing = [f for f in PER_RUN if f not in found]
    if missing or len(account) < 3:
        raise SystemExit(f"{log}: no value for {', '.join(missing) or 'the run accounting'}")
    return found, account


def start(folder, xfs, attempt):
    """One ngspice run of input xfs in its folder; later attempts delay the clock a little."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(xfs, attempt * SHIFT))
    log = open(folder / "run.log", "w")
    proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)
    print(f"started attempt {attempt + 1} of x = {xfs:+.2f} FS in {folder}", flush=True)
    return proc, log, time.time()


def start_model(folder):
    """The model half of agree in a child process: this corner's block runs, then the model
    from the reset state over the same window (model/blocks.py, model/loop.py)."""
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "model.log", "w")
    proc = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "model-half",
                             str(folder)], stdout=log, stderr=subprocess.STDOUT)
    print(f"started the model half in {folder}", flush=True)
    return proc, log, time.time()


def model_half(folder):
    """The block runs of model.blocks.DC_BENCHES, then the model's two chopped-DC means,
    written to folder/means.txt."""
    from model.blocks import BlockRunError, dc_params
    from model.loop import chopped_dc
    folder = Path(folder)
    try:
        params, _, _, cpu = dc_params(folder / "blocks", os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"],
                                      float(os.environ["SIGNOFF_TEMP"]),
                                      log=lambda text: print(text, flush=True))
    except BlockRunError as error:
        raise SystemExit(f"block run failed: {error}")
    means = chopped_dc(params, seed=1, levels=tuple(INPUTS.values()), cycles=WINDOW + 1)
    (folder / "means.txt").write_text(" ".join(f"{m:.6f}" for m in means) + "\n")
    print(f"model means {means}, block CPU {sum(cpu.values()):.1f} s", flush=True)


def run_both():
    """Both inputs and the model half, one ngspice thread and one folder each, side by side as
    far as the cores allow (the model half waits on a two-core machine).

    A run that ngspice ends with 'timestep too small' is started again from the beginning with
    the clock delayed by SHIFT, at most ATTEMPTS times. After a failed Newton step ngspice
    retries from the failed iterate, which the PSP models can turn into NaN, and then no step
    size converges (doc/design-notes.md); a 14 ps delay changes every step after the first edge."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    jobs, attempts, cpu, cpu_all = {}, {}, {}, {}
    waiting = [(tag, 0) for tag in INPUTS] + [("model", 0)]
    cores = len(os.sched_getaffinity(0))
    for tag in INPUTS:
        attempts[tag], cpu_all[tag] = 0, 0.0

    while waiting or jobs:
        while waiting and len(jobs) < cores:
            tag, attempt = waiting.pop(0)
            if tag == "model":
                proc, log, begun = start_model(run_dir / "model")
            else:
                proc, log, begun = start(run_dir / tag, INPUTS[tag], attempt)
            jobs[proc.pid] = (tag, proc, log, begun)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in jobs:
            continue
        tag, proc, log, begun = jobs.pop(pid)
        log.close()
        proc.returncode = os.waitstatus_to_exitcode(status)
        used = usage.ru_utime + usage.ru_stime
        if tag == "model":
            print(f"model half done: {used:.0f} s of CPU, {time.time() - begun:.0f} s of wall "
                  f"time", flush=True)
            if proc.returncode != 0:
                for _, other, _, _ in jobs.values():
                    other.kill()
                raise SystemExit(f"the model half failed (exit {proc.returncode}); see "
                                 f"{run_dir / 'model' / 'model.log'}")
            continue
        cpu_all[tag] += used
        attempts[tag] += 1
        log_path = run_dir / tag / "run.log"
        text = log_path.read_text(errors="replace")
        print(f"{tag} attempt {attempts[tag]} done: {used:.0f} s of CPU, "
              f"{time.time() - begun:.0f} s of wall time", flush=True)
        stalled = STALLED.search(text)
        if stalled and attempts[tag] < ATTEMPTS:
            kept = run_dir / tag / f"run.{attempts[tag]}.log"
            kept.write_text(text)
            print(f"{tag}: ngspice stalled at t = {float(stalled.group(1)) * 1e6:.3f} us "
                  f"(log kept in {kept}); starting again", flush=True)
            waiting.insert(0, (tag, attempts[tag]))
            continue
        why = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if proc.returncode != 0 or why:
            for _, other, _, _ in jobs.values():
                other.kill()
            raise SystemExit(f"the {tag} run failed after {attempts[tag]} attempts: "
                             f"{why[0] if why else f'exit {proc.returncode}'}; see {log_path}")
        cpu[tag] = used

    vddd = float(os.environ["SIGNOFF_VDDD"])
    cycles = RESET_CYCLES + 258
    results = {}
    for tag, xfs in INPUTS.items():
        found, account = read_log(run_dir / tag / "run.log")
        out, chop = read_bits(run_dir / tag / "bits.txt", vddd)
        if len(out) < WINDOW:
            raise SystemExit(f"{tag}: {len(out)} cycles after reset, {WINDOW} needed")
        found["dc_fs"] = float(sinc2_last(demodulate(out[:WINDOW], chop[:WINDOW])))
        found["cpu_s"] = cpu[tag]
        found["cpu_all_s"] = cpu_all[tag]
        found["attempts"] = attempts[tag]
        found["points_per_cycle"] = account["Accepted timepoints"] / cycles
        found["rejected_pct"] = 100 * account["Rejected timepoints"] / max(
            1, account["Accepted timepoints"] + account["Rejected timepoints"])
        found["iterations_per_point"] = account["Transient iterations"] / max(
            1, account["Accepted timepoints"])
        results[tag] = found
    return results


def read_means(path):
    """The model half's two sinc2 means."""
    if not path.exists():
        raise SystemExit(f"{path}: the model half wrote no means")
    words = path.read_text().split()
    if len(words) != len(INPUTS):
        raise SystemExit(f"{path}: {len(words)} means, {len(INPUTS)} expected")
    return [float(w) for w in words]


def mean_diff_pct_fs(model_means, transistor_means):
    """Larger absolute difference of the sinc2 means, model against transistors, in % of FS."""
    if len(model_means) != len(transistor_means) or not model_means:
        raise ValueError("need one model mean for each transistor mean")
    return max(100.0 * abs(m - t) for m, t in zip(model_means, transistor_means))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "agree"
    if mode == "model-half":
        model_half(sys.argv[2])
        return
    if mode != "agree":
        raise SystemExit(f"unknown mode {mode}: agree or model-half")
    runs = run_both()
    measured = [runs[tag]["dc_fs"] for tag in INPUTS]
    for tag in INPUTS:
        print(f"dc_{tag}_fs = {runs[tag]['dc_fs']:.5f}")
    print(f"dc_error_pct_fs = {worst_dc_error_pct_fs(measured, list(INPUTS.values())):.4f}")
    means = read_means(Path(os.environ["SIGNOFF_DIR"]) / "model" / "means.txt")
    for tag, mean in zip(INPUTS, means):
        print(f"model_dc_{tag}_fs = {mean:.5f}")
    print(f"mean_diff_pct_fs = {mean_diff_pct_fs(means, measured):.4f}")
    power = np.mean([runs[tag]["analog_power_mw"] for tag in INPUTS])
    print(f"analog_power_mw = {power:.4f}")
    print(f"ibias_ua = {runs['pos']['ibias_ua']:.4g}")
    for tag in INPUTS:
        for name in ("y1_cm_start_v", "y2_cm_start_v", "y1_peak_fs", "y2_peak_fs", "cpu_s",
                     "cpu_all_s", "attempts", "points_per_cycle", "rejected_pct",
                     "iterations_per_point"):
            print(f"{name}_{tag} = {runs[tag][name]:.5g}")


if __name__ == "__main__":
    main()
