"""Block runs of dsm at the sign-off corner"""
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from .dsp import FS_HZ
from .loop import FULL_SCALE_V, LoopParams

ROOT = Path(__file__).resolve().parent.parent

# Figures each block run must print, longest runs first
BENCHES = {
    "int1_pole_pos": ["y0", "y1", "y2", "y3", "y4", "y5"],
    "int1_pole_neg": ["y0", "y1", "y2", "y3", "y4", "y5"],
    "comp": ["offset_mv", "hysteresis_mv", "delay_ns"],
    "ota1_ac": ["dc_gain_db", "a0_lo_db", "a0_hi_db", "gbw_mhz", "pm_deg", "slew_vus"],
    "ota2_ac": ["dc_gain_db", "a0_lo_db", "a0_hi_db", "gbw_mhz", "pm_deg", "slew_vus"],
    "switch_window": ["wn_hi_v", "wp_lo_v", "wmir_hi_v"],
    "ota1_noise": ["ota1_noise_1m_nv"],
}
# Mismatch runs at this corner, fixed seeds 1 .. SAMPLES: the model takes the worst sample of
# the OTA offsets and of OTA1's PSRR.
SAMPLED = {
    "ota_offset": ["ota1_offset_mv", "ota2_offset_mv"],
    "ota1_psrr": ["psrr_db"],
}
SAMPLES = 30
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib")

# Block runs of the agree bench's model half. The comparator's terms, the clip levels and the
# supply term left both 255-tap means unchanged at tt, so their runs are left to the model
# bench; the OTA offsets are the nominal ones, as in the transistor runs. The int1 pole runs
# are left to the model bench too: at tt the measured poles moved the means by 0.012 % of FS,
# a fortieth of the agreement bar, and cost 150 s of CPU a corner, so the pole comes from A0.
DC_BENCHES = {name: BENCHES[name] for name in ("ota1_ac", "ota2_ac", "ota1_noise")}
DC_BENCHES["ota_offset"] = SAMPLED["ota_offset"]

# The two int1 pole runs, presets +1 and -1 of benches/int1_pole.inc, side by side.
DECKS = {"int1_pole_pos": ("int1_pole", "xs=1"), "int1_pole_neg": ("int1_pole", "xs=-1")}
PARALLEL = 3
BOLTZMANN = 1.380649e-23
VCMO = 0.26                 # OTA output CM, architecture section 1
V_REF = 0.95 - 0.15         # VREFP - VREFN
T_TRANSFER = 88e-9          # P2 time left for the charge transfer
SOURCE_OHM = 100.0          # input source of the pin table, a pin
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


class BlockRunError(RuntimeError):
    """A block run that failed or left a figure out."""


def run_deck(bench, header, netlist, includes=()):
    """Header and netlist of this corner, any further netlists, then the bench deck with
    $ROOT filled in."""
    deck, preset = DECKS.get(bench, (bench, None))
    text = (ROOT / "benches" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    if preset is not None:
        if "xs=1\n" not in text:
            raise BlockRunError(f"{deck}.sp: no 'xs=1' parameter to preset")
        text = text.replace("xs=1\n", f"{preset}\n", 1)
    title, body = text.split("\n", 1)
    extra = [f".include {path}" for path in includes]
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, body])


def read_figures(log, names):
    """The name = value lines of a run log; every name asked for must be there and finite,
    and the operating point must not come from the transient fallback."""
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BlockRunError(f"{log}: {bad[0]}")
    # A transient fallback leaves servos and latches where it stopped, so its figures are refused.
    if "Transient op finished" in text:
        raise BlockRunError(f"{log}: the operating point came from ngspice's transient fallback")
    found = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise BlockRunError(f"{log}: no finite value for {', '.join(missing)}")
    return found


def corner_params(run_dir, header, netlist, temp_c, log=print):
    """This corner's block runs, then the loop parameters.

    Returns (LoopParams, figures of every run, capacitors, CPU seconds of every run)."""
    figures, cpu = run_blocks(run_dir, header, netlist, log=log)
    caps = capacitors(netlist, header)
    noise = read_noise(Path(run_dir) / "ota1_noise" / "noise.txt")
    return loop_params(figures, caps, noise, temp_c), figures, caps, cpu


def dc_params(run_dir, header, netlist, temp_c, log=print):
    """The loop parameters that the chopped-DC means need, from DC_BENCHES alone, one run at
    a time: they run beside the two whole-modulator runs and end well before them.

    Returns the same tuple as corner_params."""
    figures, cpu = run_blocks(run_dir, header, netlist, benches=DC_BENCHES, parallel=1,
                              sampled={}, samples=0, log=log)
    caps = capacitors(netlist, header)
    noise = read_noise(Path(run_dir) / "ota1_noise" / "noise.txt")
    return loop_params(figures, caps, noise, temp_c, dc_only=True), figures, caps, cpu


def mismatch_header(header, seed, path):
    """A copy of this corner's header with the kit's mismatch sections and the given seed."""
    text = Path(header).read_text()
    for lib in MISMATCH_LIBS:
        text, count = re.subn(rf"^(\.lib\s+\S*{re.escape(lib)}\s+)(\S+)\s*$",
                              lambda m: f"{m.group(1)}{m.group(2)}_mismatch", text,
                              flags=re.M | re.I)
        if count != 1:
            raise BlockRunError(f"{header}: {count} .lib lines of {lib}, one expected")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BlockRunError(f"{header}: {count} seed settings, one expected")
    Path(path).write_text(text)
    return path


def run_blocks(run_dir, header, netlist, benches=BENCHES, parallel=PARALLEL, log=print,
               sampled=SAMPLED, samples=SAMPLES, includes=()):
    """Every block run in its own folder under run_dir, at most `parallel` at once and no more
    than the cores, then the sampled benches once for each seed (runs named BENCH_sN).
    includes are further netlists that every run reads after the cells.

    Returns ({run: {figure: value}}, {run: CPU seconds})."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    parallel = max(1, min(parallel, len(os.sched_getaffinity(0))))
    names = dict(benches)
    decks = {bench: (bench, header) for bench in benches}
    for seed in range(1, samples + 1):
        seeded = mismatch_header(header, seed, run_dir / f"mismatch_s{seed}.spice")
        for bench, figures_needed in sampled.items():
            names[f"{bench}_s{seed}"] = figures_needed
            decks[f"{bench}_s{seed}"] = (bench, seeded)
    waiting = list(names)
    jobs, figures, cpu = {}, {}, {}

    def start(bench):
        folder = run_dir / bench
        folder.mkdir(parents=True, exist_ok=True)
        deck, deck_header = decks[bench]
        (folder / "run.sp").write_text(run_deck(deck, deck_header, netlist, includes))
        out = open(folder / "run.log", "w")
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
        jobs[proc.pid] = (bench, proc, out, time.time())
        if bench in benches:
            log(f"started {bench} in {folder}")

    try:
        while waiting or jobs:
            while waiting and len(jobs) < parallel:
                start(waiting.pop(0))
            pid, status, usage = os.wait4(-1, 0)
            if pid not in jobs:
                continue
            bench, proc, out, begun = jobs.pop(pid)
            out.close()
            code = os.waitstatus_to_exitcode(status)
            cpu[bench] = usage.ru_utime + usage.ru_stime
            if bench in benches:
                log(f"{bench} done: {cpu[bench]:.1f} s of CPU, "
                    f"{time.time() - begun:.0f} s of wall time")
            if code != 0:
                raise BlockRunError(f"{bench}: ngspice exited with {code}; "
                                    f"see {run_dir / bench / 'run.log'}")
            figures[bench] = read_figures(run_dir / bench / "run.log", names[bench])
    finally:
        for _, proc, out, _ in jobs.values():
            proc.kill()
            proc.wait()
            out.close()
    return figures, cpu


def read_noise(path):
    """Frequency, input-referred density (V/sqrt(Hz)) and open-loop gain written by ota1_noise."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 3 \
            or not np.all(np.isfinite(data[:, :3])) or np.any(data[:, 1] <= 0):
        raise BlockRunError(f"{path}: no usable noise spectrum")
    return data[:, 0], data[:, 1], data[:, 2] / data[:, 1]


def sampled_noise_v2(freq, density, gain, feedback, f_low=100e3):
    """Input-referred noise power that the charge transfer samples: the density through the
    closed loop |f A / (1 + f A)|, with |1 + f A| taken as sqrt(1 + |f A|^2), integrated
    from f_low up.

    The measured gain is used above its unity-gain frequency as well, because the
    input-referred density rises there and a one-pole loop would not bound the integral.
    Flicker noise below f_low is left out because the mirrored integrator carries it as
    y-domain low-frequency noise, which the chopper moves to fs/2."""
    keep = freq >= f_low
    f, s2, loop2 = freq[keep], density[keep] ** 2, (feedback * gain[keep]) ** 2
    return float(np.trapezoid(s2 * loop2 / (1.0 + loop2), f))


# ---- capacitors from the netlist -----------------------------------------------------

def _kit_cap_constants(header):
    """Area (F/um2) and edge (F/um) capacitance of cap_cmim in the header's corner."""
    text = Path(header).read_text()
    m = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text, re.M | re.I)
    if not m:
        raise BlockRunError(f"{header}: no cornerCAP.lib section")
    lib, section = Path(m.group(1)), m.group(2)
    corner_text = lib.read_text()
    block = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", corner_text,
                      re.M | re.I | re.S)
    area = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", block.group(1)) if block else None
    if not area or not re.fullmatch(r"[0-9.eE*+-]+", area.group(1)):
        raise BlockRunError(f"{lib}: no cap_carea in section {section}")
    carea = float(np.prod([float(f) for f in area.group(1).split("*")]))
    model = (lib.parent / "capacitors_mod.lib").read_text()
    edge = re.search(r"model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", model, re.I)
    if not edge:
        raise BlockRunError(f"{lib.parent / 'capacitors_mod.lib'}: no CJSW of cmim_core")
    return carea, float(edge.group(1))


_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text.strip())
    if not m:
        raise BlockRunError(f"not a number: {text}")
    return float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0)


def subckt_caps(netlist, cell, header):
    """{(plus, minus): farads} of the cap_cmim devices in one subcircuit of the netlist."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise BlockRunError(f"{netlist}: no subcircuit {cell}")
    carea, cedge = _kit_cap_constants(header)
    caps = {}
    for line in m.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != "cap_cmim":
            continue
        p = dict(w.split("=", 1) for w in words[4:] if "=" in w)
        w_um, l_um = _number(p["w"]) * 1e6, _number(p["l"]) * 1e6
        value = (carea * w_um * l_um + cedge * 2 * (w_um + l_um)) * float(p.get("m", 1))
        key = (words[1].upper(), words[2].upper())
        caps[key] = caps.get(key, 0.0) + value

    # extracted wiring between two plates adds to that pair
    for line in m.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            for key in ((words[1].upper(), words[2].upper()), (words[2].upper(), words[1].upper())):
                if key in caps:
                    caps[key] += _number(words[3])
    if not caps:
        raise BlockRunError(f"{netlist}: no cap_cmim in {cell}")
    return caps


def capacitors(netlist, header):
    """The loop's capacitors (farads) read from the netlist of this corner."""
    c1 = subckt_caps(netlist, "caps1", header)
    c2 = subckt_caps(netlist, "caps2", header)
    add = subckt_caps(netlist, "adder", header)

    def get(caps, plus, minus, cell):
        if (plus, minus) not in caps:
            raise BlockRunError(f"{netlist}: {cell} has no capacitor {plus}-{minus}")
        return caps[(plus, minus)]

    return {
        "cs1": get(c1, "TOPP", "SBP", "caps1"),
        "cref1_half": get(c1, "TOPP", "RAP", "caps1"),
        "cref1_half_b": get(c1, "TOPP", "RBP", "caps1"),
        "trim16": get(c1, "TOPP", "TP4", "caps1"),
        "trim_all": sum(get(c1, "TOPP", f"TP{i}", "caps1") for i in range(5)),
        "ci1a": get(c1, "CAT", "CAB", "caps1"),
        "ci1b": get(c1, "CBT", "CBB", "caps1"),
        "cs2": get(c2, "TOPP", "SBP", "caps2"),
        "ci2a": get(c2, "CAT", "CAB", "caps2"),
        "ci2b": get(c2, "CBT", "CBB", "caps2"),
        "cu": get(add, "SUMP", "UP", "adder"),
        "c1": get(add, "SUMP", "A1P", "adder"),
        "c2": get(add, "SUMP", "A2P", "adder"),
    }


# ---- loop parameters -----------------------------------------------------------------

def worst_sample(figures, bench, name, pick):
    """The worst of a sampled figure over every BENCH_sN run; pick chooses it."""
    values = [v[name] for run, v in figures.items() if re.fullmatch(rf"{bench}_s\d+", run)]
    if not values:
        raise BlockRunError(f"no sampled runs of {bench} for {name}")
    return pick(values)


def flip_asym_pct(pole_a, pole_b):
    """Difference of the two orientations' pole magnitudes over their mean, in %."""
    return 200.0 * abs(pole_a - pole_b) / (pole_a + pole_b)


def poles(figures):
    """int1's pole magnitudes (pole_a, pole_b) from the two pole runs.

    The difference of the runs with opposite presets cancels the offset: dy[n] = -p dy[n-1].
    Cycles A+1, A+3 and A+5 use one orientation (pole_b), A+2 and A+4 the other (pole_a)."""
    pos, neg = figures["int1_pole_pos"], figures["int1_pole_neg"]
    d = [pos[f"y{k}"] - neg[f"y{k}"] for k in range(6)]
    if any(abs(v) < 1e-6 for v in d):
        raise BlockRunError(f"int1 pole runs: a difference of the presets is zero ({d})")
    pole_b = -(d[1] / d[0] + d[3] / d[2] + d[5] / d[4]) / 3
    pole_a = -(d[2] / d[1] + d[4] / d[3]) / 2
    return pole_a, pole_b


def loop_params(figures, caps, noise, temp_c, dc_only=False):
    """LoopParams from the block runs (figures as run_blocks returns them), the capacitors
    (capacitors()), the OTA1 noise (read_noise()) and the temperature in C.

    dc_only takes the runs of DC_BENCHES: the nominal OTA offsets, the int1 pole from A0, and
    no comparator, clip or supply term."""
    ota1, ota2 = figures["ota1_ac"], figures["ota2_ac"]
    ci1 = 0.5 * (caps["ci1a"] + caps["ci1b"])
    ci2 = 0.5 * (caps["ci2a"] + caps["ci2b"])
    cref1 = caps["cref1_half"] + caps["cref1_half_b"] + caps["trim16"]
    vg1 = caps["cs1"] + caps["cref1_half"] + caps["cref1_half_b"] + caps["trim_all"]
    k1 = 1.0 + vg1 / ci1
    k2 = 1.0 + caps["cs2"] / ci2
    feedback1, feedback2 = 1.0 / k1, 1.0 / k2

    # An input offset v sits on the virtual ground in P2: Ci keeps v and Cs gives a v / Ci
    # each cycle, which the mirror halves, so the y-domain DC is v (1 + a / 2).
    y_per_v1 = (1.0 + 0.5 * vg1 / ci1) / FULL_SCALE_V
    y_per_v2 = (1.0 + 0.5 * caps["cs2"] / ci2) / FULL_SCALE_V

    # adder output over q, for the comparator's offset and hysteresis
    adder_scale = caps["cu"] / (caps["cu"] + caps["c1"] + caps["c2"]) * FULL_SCALE_V

    # kT/C of the input and DAC sampling, 4kT(1 + Cref/Cs)/Cs a sample
    kt = BOLTZMANN * (temp_c + 273.15)
    ktc_v2 = 4 * kt * (1 + cref1 / caps["cs1"]) / caps["cs1"]

    # OTA1 noise sampled through the closed loop; the improved high-pass filter refers it to
    # the input with a factor of about 1 (Jabbour, section 3.3.1.3)
    gbw1 = ota1["gbw_mhz"] * 1e6
    ota_v2 = sampled_noise_v2(*noise, feedback1)

    pole_a, pole_b = (None, None) if dc_only else poles(figures)
    if dc_only:
        offset1 = 1e-3 * figures["ota_offset"]["ota1_offset_mv"]
        offset2 = 1e-3 * figures["ota_offset"]["ota2_offset_mv"]
        supply1, clip = 0.0, math.inf
        comp_offset = comp_hysteresis = 0.0
    else:
        # worst mismatch samples of this corner
        offset1 = 1e-3 * worst_sample(figures, "ota_offset", "ota1_offset_mv",
                                      lambda v: max(v, key=abs))
        offset2 = 1e-3 * worst_sample(figures, "ota_offset", "ota2_offset_mv",
                                      lambda v: max(v, key=abs))
        psrr1 = worst_sample(figures, "ota1_psrr", "psrr_db", min)
        supply1 = 10 ** (-psrr1 / 20)
        # Clip y where the mirror's output switch leaves its 50 ohm budget: that switch joins
        # Ci to the OTA output, and it still conducts well past the unit switch's window edge.
        clip = 2 * (figures["switch_window"]["wmir_hi_v"] - VCMO) / FULL_SCALE_V
        comp_offset = 1e-3 * figures["comp"]["offset_mv"] / adder_scale
        comp_hysteresis = 1e-3 * figures["comp"]["hysteresis_mv"] / adder_scale

    return LoopParams(
        a1=caps["cs1"] / ci1, a2=caps["cs2"] / ci2,
        w1=caps["c1"] / caps["cu"], w2=caps["c2"] / caps["cu"],
        dac_gain=cref1 * V_REF / (caps["cs1"] * FULL_SCALE_V),
        input_gain=1.0 - SOURCE_OHM / (SOURCE_OHM + 1.0 / (caps["cs1"] * FS_HZ)),
        a0_1_db=(ota1["a0_lo_db"], ota1["dc_gain_db"], ota1["a0_hi_db"]),
        a0_2_db=(ota2["a0_lo_db"], ota2["dc_gain_db"], ota2["a0_hi_db"]),
        k1=k1, k2=k2,
        pole_a=pole_a, pole_b=pole_b,
        gbw1_hz=gbw1, gbw2_hz=ota2["gbw_mhz"] * 1e6,
        slew1_vus=ota1["slew_vus"], slew2_vus=ota2["slew_vus"],
        feedback1=feedback1, feedback2=feedback2, t_transfer_s=T_TRANSFER,
        ktc_rms=math.sqrt(ktc_v2) / FULL_SCALE_V,
        ota_noise_rms=math.sqrt(ota_v2) / FULL_SCALE_V,
        comp_offset=comp_offset, comp_hysteresis=comp_hysteresis,
        y1_dc=offset1 * y_per_v1, y2_dc=offset2 * y_per_v2,
        y1_per_supply_v=supply1 * y_per_v1, y2_per_supply_v=supply1 * y_per_v2,
        ci1_mismatch=(caps["ci1a"] - caps["ci1b"]) / ci1,
        ci2_mismatch=(caps["ci2a"] - caps["ci2b"]) / ci2,
        y1_clip=clip, y2_clip=clip,
    )
