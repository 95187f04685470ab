"""Tests of the CI's CPU sampler"""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cputime", ROOT / ".ci" / "cputime.py")
cputime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cputime)


def stat_line(pid, name, utime, stime, start):
    fields = ["S"] + ["0"] * 10 + [str(utime), str(stime)] + ["0"] * 6 + [str(start)] + ["0"] * 30
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_process(proc, pid, name, utime, stime, start, cwd, environ=b""):
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    (entry / "stat").write_text(stat_line(pid, name, utime, stime, start))
    (entry / "environ").write_bytes(environ)
    os.symlink(cwd, entry / "cwd")


def test_cpu_seconds_reads_user_and_system_after_an_awkward_name():
    ticks = cputime.TICKS
    line = stat_line(42, "ng (spice) x", 3 * ticks, ticks // 2, 7)
    assert cputime.cpu_seconds(line) == pytest.approx(3.5)
    assert cputime.stat_fields(line)[19] == "7"
    with pytest.raises(ValueError):
        cputime.cpu_seconds("42 (ngspice) S 0 0")


def test_group_of_names_the_bench(tmp_path):
    root = tmp_path / "build/signoff/dsm"
    assert cputime.group_of(root / "spec/agree/tt/pos", root) == "spec/agree"
    assert cputime.group_of(root / "faults/ci2_half/run/spec", root) == "faults/ci2_half"
    assert cputime.group_of(root / "cells/ota1", root) == "cells"
    assert cputime.group_of(tmp_path / "elsewhere", root) is None


def test_totals_sum_each_group_and_sort_both_orders():
    one = {(1, 0): ("dsm:spec/agree", 700.0), (2, 0): ("dsm:spec/comp", 40.0),
           (3, 0): ("dsm:spec/agree", 650.0)}
    other = dict(reversed(list(one.items())))
    for seen in (one, other):
        assert cputime.totals(seen) == [("dsm:spec/agree", 1350.0), ("dsm:spec/comp", 40.0)]


def test_sample_takes_signoff_dir_first_and_skips_the_rest(tmp_path):
    proc, root = tmp_path / "proc", tmp_path / "out"
    bench = root / "spec/model/tt"
    bench.mkdir(parents=True)
    ticks = cputime.TICKS
    fake_process(proc, 10, "python3", 2 * ticks, 0, 100, tmp_path,
                 b"HOME=/x\0SIGNOFF_DIR=" + str(bench).encode() + b"\0")
    fake_process(proc, 11, "ngspice", 5 * ticks, ticks, 101, bench)
    fake_process(proc, 12, "bash", 9 * ticks, 0, 102, tmp_path)
    (proc / "self").mkdir()
    seen = {}
    cputime.sample({"dsm": root}, seen, proc)
    assert cputime.totals(seen) == [("dsm:spec/model", 8.0)]

    # a later sample of the same process replaces its earlier CPU
    (proc / "11" / "stat").write_text(stat_line(11, "ngspice", 9 * ticks, ticks, 101))
    cputime.sample({"dsm": root}, seen, proc)
    assert cputime.totals(seen) == [("dsm:spec/model", 12.0)]


def test_garbled_stat_is_passed_over(tmp_path):
    proc, root = tmp_path / "proc", tmp_path / "out"
    root.mkdir()
    fake_process(proc, 13, "ngspice", 1, 1, 1, root)
    (proc / "13" / "stat").write_text("13 (ngspice) S 1 2\n")
    seen = {}
    cputime.sample({"dsm": root}, seen, proc)
    assert seen == {}
