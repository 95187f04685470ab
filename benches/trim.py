#!/usr/bin/env python3
"""Gain trim of one mismatch sample"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ideal_loop import simulate  # noqa: E402
from model.tester import NOMINAL_CODE, sample_gain, trim  # noqa: E402

TRIM_TEMP = 27.0
PLATES = ("TOPP", "TOPN")
NETS = ["SBP", "SBN", "RAP", "RBP", "RAN", "RBN"] + [f"T{s}{k}" for s in "PN" for k in range(5)]
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                   r"singular matrix|iteration limit", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2).lower(), 1.0)


def caps1_devices(netlist):
    """The cap_cmim instances of caps1 (name, plus, minus) and its plain capacitors."""
    body = re.search(r"^\.subckt\s+caps1\s+(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        fail("the netlist has no caps1 subcircuit")
    lines = body.group(1).replace("\n+", " ").splitlines()
    mims, plain = [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX" and "cap_cmim" in words:
            mims.append((words[0].lower(), words[1].upper(), words[2].upper()))
        elif words[0][0] in "cC":
            plain.append((words[1].upper(), words[2].upper(), number(words[3])))
    if not mims:
        fail("caps1 holds no cap_cmim")
    return mims, plain


def deck(header, netlist, mims, temp):
    """trim_a0.sp behind the sample's header at temp, with a read of each MIM."""
    text = (ROOT / "benches" / "trim_a0.sp").read_text()
    title, body = text.split("\n", 1)
    if "* mim reads\n" not in body:
        fail("trim_a0.sp has no '* mim reads' line")
    reads = []
    for i, (name, _, _) in enumerate(mims):
        reads.append(f"let mim{i} = @c.xcaps.{name}.c1[capacitance]")
        reads.append(f'echo "mim{i} = $&mim{i}"')
    body = body.replace("* mim reads\n", "\n".join(reads) + "\n")
    header_text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", Path(header).read_text(),
                                 flags=re.M)
    if count != 1:
        fail(f"the header holds {count} .temp lines, expected one")
    return "\n".join([title, header_text, f".include {netlist}", body])


def read_log(path):
    """The figures of one ngspice log, or the first error line."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if ERROR.search(line):
            fail(f"{path.name}: {line.strip()}")
        m = VALUE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def run(folder, name, text):
    """One ngspice run; its log's figures, or the first error line."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    found = read_log(folder / f"{name}.log")
    if code != 0:
        fail(f"ngspice ended with status {code} in {name}")
    return found


def couplings(found, mims, plain):
    """coupling(net): capacitance from TOPP to net minus that from TOPN to net."""
    table = {}
    for i, (_, a, b) in enumerate(mims):
        key = f"mim{i}"
        if key not in found:
            fail(f"no value for {key} ({mims[i][0]})")
        table[(a, b)] = table.get((a, b), 0.0) + found[key]
    for a, b, c in plain:
        table[(a, b)] = table.get((a, b), 0.0) + c

    def between(x, y):
        return table.get((x, y), 0.0) + table.get((y, x), 0.0)

    for net in NETS:
        if not any(between(plate, net) > 0 for plate in PLATES):
            fail(f"caps1 has no capacitor from TOPP or TOPN to {net}")
    return lambda net: between("TOPP", net) - between("TOPN", net)


def part(tag, found, mims, plain):
    """One run's caps1 couplings, A0 and A0 in dB."""
    for key in ("a0_lin", "a0_db", "cm_err_mv"):
        if key not in found:
            fail(f"{tag}: no value for {key}")
    return couplings(found, mims, plain), found["a0_lin"], found["a0_db"]


def read_parts(folder, temp):
    """The parts of a finished run in folder, from its netlist and logs."""
    mims, plain = caps1_devices((folder / "cells.spice").read_text())
    parts = {"trim27": part("trim27", read_log(folder / "trim27.log"), mims, plain)}
    if temp == TRIM_TEMP:
        parts["corner"] = parts["trim27"]
    else:
        parts["corner"] = part("corner", read_log(folder / "corner.log"), mims, plain)
    return parts


def trim_part(parts, planted=0.0):
    """Pick the code on the part at 27 C and hold it at the corner, with an error planted."""
    def loops(tag):
        coupling, a0, _ = parts[tag]
        return lambda code: (lambda x: simulate(
            (1 + planted) * sample_gain(coupling, code, a0).gain * x))

    return trim(loops("trim27"), loops("corner"))


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    netlist = env["SIGNOFF_NETLIST"]
    temp = float(env["SIGNOFF_TEMP"])
    print(f"trim: corner {env.get('SIGNOFF_CORNER')} at {temp:g} C, seed {env.get('SIGNOFF_SEED')}",
          flush=True)

    # read caps1 and simulate at 27 C and at the corner
    mims, plain = caps1_devices(Path(netlist).read_text())
    print(f"trim: caps1 has {len(mims)} MIM devices and {len(plain)} wire capacitors", flush=True)
    parts = {}
    for tag, t in (("trim27", TRIM_TEMP), ("corner", temp)):
        if tag == "corner" and t == TRIM_TEMP:
            parts[tag] = parts["trim27"]
            print("trim: the corner is at 27 C, so its run is the trim run", flush=True)
            continue
        found = run(folder, tag, deck(env["SIGNOFF_HEADER"], netlist, mims, t))
        parts[tag] = part(tag, found, mims, plain)
        print(f"trim: {tag} at {t:g} C: A0 {found['a0_db']:.2f} dB, output CM off by "
              f"{found['cm_err_mv']:.2f} mV", flush=True)

    # pick the code at 27 C and hold it at the corner
    result = trim_part(parts)
    print(f"trim: code {result.code}, gain error at 27 C {result.errors_pct[result.code]:+.4f} %",
          flush=True)

    # repeat with +3 % and -3 % planted on this part
    planted = {}
    for error in (0.03, -0.03):
        planted[error] = trim_part(parts, error)
        print(f"trim: planted {100 * error:+.0f} %: code {planted[error].code}, "
              f"{planted[error].trimmed_pct:+.4f} % after trim", flush=True)

    # split the gain at the corner into its terms
    coupling, a0, a0_db = parts["corner"]
    held = sample_gain(coupling, result.code, a0)
    nominal = sample_gain(coupling, NOMINAL_CODE, a0)
    lowest, highest = sample_gain(coupling, 0, a0), sample_gain(coupling, 31, a0)
    span = lowest.cap_ratio / highest.cap_ratio

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(u.ru_utime + u.ru_stime for u in used)
    print(f"gain_error_pct = {result.trimmed_pct:.5f}")
    print(f"gain_error_untrimmed_pct = {result.untrimmed_pct:.5f}")
    print(f"trim_code = {result.code}")
    print(f"gain_model_pct = {100 * (held.gain - 1):.5f}")
    print(f"cap_ratio = {held.cap_ratio:.6f}")
    print(f"cap_ratio_untrimmed = {nominal.cap_ratio:.6f}")
    print(f"trim_lsb_pct = {100 * (span - 1) / 31:.5f}")
    print(f"trim_reach_low_pct = {100 * (1 / lowest.gain - 1):.4f}")
    print(f"trim_reach_high_pct = {100 * (1 / highest.gain - 1):.4f}")
    print(f"planted_plus3_pct = {planted[0.03].trimmed_pct:.5f}")
    print(f"planted_minus3_pct = {planted[-0.03].trimmed_pct:.5f}")
    print(f"a0_db = {a0_db:.3f}")
    print(f"a0_term = {held.a0_term:.9f}")
    print(f"source_term = {held.source_term:.6f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
