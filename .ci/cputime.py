#!/usr/bin/env python3
"""CPU time by bench"""
import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(stat_text):
    """The fields of one /proc/PID/stat line after the command name."""
    # The command name may hold spaces and parentheses, so the fields after it are counted
    # from its last closing parenthesis.
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    if len(fields) < 20:
        raise ValueError(f"short stat line: {stat_text!r}")
    return fields


def cpu_seconds(stat_text):
    """User plus system CPU seconds of one /proc/PID/stat line."""
    fields = stat_fields(stat_text)
    return (int(fields[11]) + int(fields[12])) / TICKS


def group_of(folder, root):
    """The bench a folder belongs to: spec/BENCH, faults/NAME or the first folder under the
    sign-off output root; None outside it."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if not parts:
        return "."
    if len(parts) >= 2 and parts[0] in ("spec", "faults"):
        return f"{parts[0]}/{parts[1]}"
    return parts[0]


def run_folder(entry):
    """SIGNOFF_DIR of a command bench and its children, else the working folder."""
    for item in (entry / "environ").read_bytes().split(b"\0"):
        if item.startswith(b"SIGNOFF_DIR="):
            return item.split(b"=", 1)[1].decode(errors="replace")
    return os.readlink(entry / "cwd")


def sample(roots, seen, proc=Path("/proc")):
    """One pass over the processes: the latest CPU of each one working under a root, keyed by
    its pid and start time."""
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = run_folder(entry)
            stat = (entry / "stat").read_text()
            key = (int(entry.name), int(stat_fields(stat)[19]))
            seconds = cpu_seconds(stat)
        except (OSError, ValueError):
            continue
        for name, root in roots.items():
            group = group_of(folder, root)
            if group is not None:
                seen[key] = (f"{name}:{group}", seconds)
                break


def totals(seen):
    """CPU seconds summed over the processes of each group, largest first."""
    summed = {}
    for group, seconds in seen.values():
        summed[group] = summed.get(group, 0.0) + seconds
    return sorted(summed.items(), key=lambda item: (-item[1], item[0]))


def report(seen, out):
    rows = totals(seen)
    with open(out, "w") as table:
        table.write("group\tcpu_s\n")
        for group, seconds in rows:
            table.write(f"{group}\t{seconds:.1f}\n")
    print(f"CPU by bench, sampled from /proc every second ({len(seen)} processes):")
    for group, seconds in rows:
        print(f"  {group:40s} {seconds:9.1f} s")
    print(f"  {'total':40s} {sum(s for _, s in rows):9.1f} s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--every", type=float, default=1.0)
    parser.add_argument("roots", nargs="+", help="NAME=FOLDER")
    args = parser.parse_args()
    roots = dict(pair.split("=", 1) for pair in args.roots)
    seen, stop = {}, []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        sample(roots, seen)
        time.sleep(args.every)
    report(seen, args.out)


if __name__ == "__main__":
    sys.exit(main())
