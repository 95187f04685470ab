"""Tests of the common-mode loop probe"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.probe import (ProbeError, cm_loop, cm_probe_copy, crossover,  # noqa: E402
                         current_ratio, double_injection, read_sweep, voltage_ratio)

CELL = """* a cell
.subckt amp INP INN OUTP OUTN VCMO IB VDDA VSS
XM1 d1 INP vs vs sg13_lv_pmos w=8u l=0.5u
XMC1 VCMG VC VSC VSC sg13_lv_pmos w=10u l=1u ng=2 m=1
XMC2 DC2 VCMO VSC VSC sg13_lv_pmos w=10u
+ l=1u ng=2 m=1
XCAA VC OUTP cap_cmim w=8.1u l=8.1u m=1
.ends
.subckt other A B
XMC1 VCMG VC VSC VSC sg13_lv_pmos w=1u l=1u
.ends
"""


# ---- the probe copy ------------------------------------------------------------------

def test_copy_moves_only_the_pair_gate():
    copy = cm_probe_copy(CELL, "amp")
    lines = copy.splitlines()
    print(copy)
    assert lines[0] == ".subckt amp_cmprobe INP INN OUTP OUTN VCMO IB VDDA VSS VC VCG"
    assert "XMC1 VCMG VCG VSC VSC sg13_lv_pmos w=10u l=1u ng=2 m=1" in lines
    assert "XMC2 DC2 VCMO VSC VSC sg13_lv_pmos w=10u l=1u ng=2 m=1" in lines
    assert "XCAA VC OUTP cap_cmim w=8.1u l=8.1u m=1" in lines
    assert lines[-1] == ".ends" and "other" not in copy


def test_copy_reads_an_extraction():
    extracted = (".subckt amp INP OUTP\nXM13 vcmg vc vsc vsc sg13_lv_pmos w=10u m=4\n"
                 "XC2 vc OUTP cap_cmim l=11.5u w=11.5u m=1\nCw1 vc VSS 1f\n.ends\n")
    copy = cm_probe_copy(extracted, "amp")
    assert "XM13 vcmg VCG vsc vsc sg13_lv_pmos w=10u m=4" in copy
    assert "Cw1 vc VSS 1f" in copy


@pytest.mark.parametrize("text, cell", [
    (CELL, "nocell"),
    (CELL.replace("XMC1 VCMG VC", "XMC1 VCMG VX"), "amp"),
    (CELL.replace("XMC2 DC2 VCMO", "XMC2 VCMG VC"), "amp"),
    (CELL.replace(".ends\n.subckt other", ".subckt other"), "other"),
    (CELL.replace("XCAA VC OUTP", "XCAA VX OUTP"), "amp"),
    (CELL.replace("VDDA VSS\n", "VDDA VSS VC\n", 1), "amp"),
    (CELL.split(".ends")[0], "amp"),
])
def test_copy_fails_on_a_cell_it_cannot_break(text, cell):
    with pytest.raises(ProbeError):
        cm_probe_copy(text, cell)


# ---- loop gain from the two injections -----------------------------------------------

def two_pole(freq, a0=1000.0, f1=1e5, f2=2e7):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_crossover(loop_at, low, high):
    """Bisection on |T| = 1 between low and high (|T| falling)."""
    for _ in range(200):
        mid = np.sqrt(low * high)
        low, high = (mid, high) if abs(loop_at(mid)) > 1 else (low, mid)
    f = np.sqrt(low * high)
    return f, 180 + np.degrees(np.angle(loop_at(f)))


@pytest.mark.parametrize("f2", [2e7, 5e6])
def test_crossover_of_a_two_pole_loop(f2):
    freq = np.logspace(3, 9, 241)
    f_c, margin = crossover(freq, two_pole(freq, f2=f2))
    f_exact, margin_exact = exact_crossover(lambda f: two_pole(f, f2=f2), 1e3, 1e9)
    print(f"f2 {f2:g}: {f_c:.4g} Hz, {margin:.3f} deg against {f_exact:.4g} Hz, "
          f"{margin_exact:.3f} deg")
    assert f_c == pytest.approx(f_exact, rel=2e-3)
    assert margin == pytest.approx(margin_exact, abs=0.1)


def test_crossover_takes_the_first_fall():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    for loop in ([10, 2, 0.5, 2, 0.1], [10, 0.5, 2, 0.5, 0.1]):
        f_c, _ = crossover(freq, np.array(loop, dtype=complex))
        first = freq[1] if loop[1] < 1 else freq[2]
        assert freq[list(freq).index(first) - 1] < f_c <= first


@pytest.mark.parametrize("freq, loop", [
    (np.logspace(3, 6, 10), np.full(10, 10.0 + 0j)),
    (np.logspace(3, 6, 10), np.full(10, 0.5 + 0j)),
    (np.logspace(3, 6, 10), np.where(np.arange(10) == 4, np.nan, 1e3 / np.arange(1, 11))),
    (np.logspace(6, 3, 10), 1e3 / np.arange(1, 11) + 0j),
    (np.logspace(3, 6, 10), 1e3 / np.arange(1, 10) + 0j),
])
def test_crossover_fails_on_a_sweep_it_cannot_read(freq, loop):
    with pytest.raises(ProbeError):
        crossover(freq, loop)


@pytest.mark.parametrize("ratio", [0.05, 1.0, 20.0])
def test_double_injection_gives_the_loaded_loop_gain(ratio):
    # return side: v_x = -A v_y + Zo i_x; forward side: v_y = Zi i_y
    freq = np.logspace(4, 9, 51)
    a = two_pole(freq)
    zi = 1 / (2j * np.pi * freq * 1e-13)
    zo = ratio * abs(zi[25]) / (1 + 1j * freq / 1e8)
    exact = a * zi / (zi + zo)

    # voltage run: v_y = v_x + 1, i_y = -i_x
    v_y = 1 / (1 + a + zo / zi)
    v_x = v_y - 1
    # current run: 1 A into the joined node
    v = 1 / (1 / zi + (1 + a) / zo)
    i_x = v * (1 + a) / zo

    loop = double_injection(voltage_ratio(v_x, v_y), current_ratio(i_x))
    assert np.allclose(loop, exact, rtol=1e-9)
    wrong = double_injection(voltage_ratio(v_x, v_y), current_ratio(-i_x))
    assert not np.allclose(wrong, exact, rtol=1e-2)


# ---- the sweep files -----------------------------------------------------------------

def test_sweep_file_must_match(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{f:g} 1 0 {f:g} 2 1" for f in (1e3, 1e4, 1e5)))
    freq, (a, b) = read_sweep(good, 2)
    assert list(freq) == [1e3, 1e4, 1e5] and a[0] == 1 and b[0] == 2 + 1j
    with pytest.raises(ProbeError):
        read_sweep(good, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1 0 1e3 2 x\n")
    with pytest.raises(ProbeError):
        read_sweep(garbled, 2)
    shifted = tmp_path / "shifted.txt"
    shifted.write_text("\n".join(f"{f:g} 1 0 {2 * f:g} 2 1" for f in (1e3, 1e4, 1e5)))
    with pytest.raises(ProbeError):
        read_sweep(shifted, 2)
    with pytest.raises(ProbeError):
        read_sweep(tmp_path / "missing.txt", 2)


def test_ngspice_loop_with_a_capacitive_break(tmp_path):
    """Known two-pole loop, broken where the load is as large as the node's own capacitance."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = ROOT / "tests" / "cases" / "cm_probe_loop.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    freq, loop, tv, ti = cm_loop(tmp_path / "cm_voltage.txt", tmp_path / "cm_current.txt")

    def exact(f):
        s = 2j * np.pi * f
        return 1e-3 * 100e3 / (1 + s * 100e3 * 1.59e-12) * 1e-3 * 1e3 / (1 + s * 1e3 * 2e-12)

    assert np.allclose(loop, exact(freq), rtol=1e-4)
    f_c, margin = crossover(freq, loop)
    f_exact, margin_exact = exact_crossover(exact, 1e5, 1e9)
    _, margin_voltage = crossover(freq, tv)
    print(f"double injection {margin:.2f} deg at {f_c / 1e6:.1f} MHz, exact {margin_exact:.2f} "
          f"deg, voltage injection alone {margin_voltage:.2f} deg")
    assert margin == pytest.approx(margin_exact, abs=0.1)
    assert abs(margin_voltage - margin_exact) > 2
