"""Tests of the error-and-noise model"""
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ideal_loop  # noqa: E402
from model.blocks import (BlockRunError, capacitors, flip_asym_pct, loop_params,  # noqa: E402
                          mismatch_header, poles, read_figures, read_noise, sampled_noise_v2)
from model.dsp import FS_HZ, demodulate  # noqa: E402
from model.finite_gain import crossing, sweep  # noqa: E402
from model.loop import (LoopParams, chopped_dc, gain_terms, settle, simulate,  # noqa: E402
                        tone_dbfs)


def tone(n, f_near, level_db):
    k = int(round(f_near * n / FS_HZ)) | 1
    return 10 ** (level_db / 20) * np.sin(2 * np.pi * k / n * np.arange(n))


def same_run(a, b):
    return all(np.array_equal(getattr(a, f), getattr(b, f)) for f in a._fields)


# ---- defaults are the ideal loop -----------------------------------------------------

@pytest.mark.parametrize("state", [(0.0, 0.0), (0.3, -0.2)])
def test_defaults_equal_ideal_loop_bit_for_bit(state):
    x = tone(2 ** 14, 3.2e3, -4)
    print(f"comparing 2^14 samples from state {state}")
    assert same_run(simulate(x, LoopParams(), 0, state), ideal_loop.simulate(x, state))


def test_defaults_give_exact_chopped_dc():
    assert chopped_dc() == (0.5, -0.5)


# ---- known answers -------------------------------------------------------------------

def test_one_step_with_finite_gain():
    # A0 = 40 dB = 100, k = 1.5: alpha = 100/101.5, beta = 101/101.5
    params = LoopParams(a0_1_db=(40.0,) * 3, a0_2_db=(40.0,) * 3)
    run = simulate([0.3, 0.0], params, 0, (0.2, 0.1))
    alpha, beta = 100 / 101.5, 101 / 101.5
    v0 = 1.0 if 0.3 + 4 * 0.2 + 8 * 0.1 >= 0 else -1.0
    assert run.y1[1] == pytest.approx(-beta * 0.2 - alpha * 0.5 * (0.3 - v0), rel=1e-12)
    assert run.y2[1] == pytest.approx(-beta * 0.1 - alpha * 0.25 * 0.2, rel=1e-12)


def test_gain_terms():
    assert gain_terms(math.inf, 1.5) == (1.0, 1.0)
    assert gain_terms(1000.0, 1.5) == pytest.approx((1000 / 1001.5, 1001 / 1001.5))


def test_dac_gain_of_two_is_caught_by_the_chopped_dc():
    means = chopped_dc(LoopParams(dac_gain=2.0))
    print(f"DAC gain 2: chopped DC {means}")
    assert means[0] == pytest.approx(0.25, abs=0.005)
    assert means[1] == pytest.approx(-0.25, abs=0.005)


def test_settle_linear_and_slewing():
    assert settle(0.0, 1.0, 10e-9, math.inf, 20e-9) == pytest.approx(1 - math.exp(-2))
    # step 1, slew 1e8 FS/s, tau 1 ns: slews 9 ns, then 11 ns of exponential from 0.1
    assert settle(0.0, 1.0, 1e-9, 1e8, 20e-9) == pytest.approx(1 - 0.1 * math.exp(-11))
    assert settle(0.0, -1.0, 1e-9, 1e8, 5e-9) == pytest.approx(-0.5)


def test_chopped_comparator_offset_leaves_the_dc():
    ideal = chopped_dc()
    shifted = chopped_dc(LoopParams(comp_offset=0.3, comp_hysteresis=0.05))
    print(f"comparator offset 0.3 FS at q: chopped DC {shifted}")
    assert shifted == pytest.approx(ideal, abs=0.002)


def test_chopped_dc_refuses_a_short_run():
    with pytest.raises(ValueError, match="needs more than"):
        chopped_dc(cycles=256, first=2)


# ---- noise ---------------------------------------------------------------------------

def test_fixed_seed_gives_the_same_bits():
    params = LoopParams(ktc_rms=1e-3, ota_noise_rms=1e-3)
    x = tone(2 ** 13, 3.2e3, -4)
    first, again = simulate(x, params, 7), simulate(x, params, 7)
    other = simulate(x, params, 8)
    assert same_run(first, again)
    assert not np.array_equal(first.out, other.out)


# ---- finite gain ---------------------------------------------------------------------

def test_finite_gain_crosses_70_db_near_30_db_at_osr_64():
    gains = [25.0, 30.0, 35.0]
    result = sweep(gains, osrs=(64, 128))
    found = crossing(gains, result[64])
    print(f"OSR 64: {np.round(result[64], 2)} dB at {gains} dB of A0; 70 dB at {found}")
    print(f"OSR 128: {np.round(result[128], 2)} dB")
    assert found is not None and 25.0 <= found <= 35.0
    assert np.all(result[128] > result[64])


def test_crossing_interpolates_and_refuses():
    assert crossing([20, 30, 40], [60, 68, 72]) == pytest.approx(35.0)
    assert crossing([20, 30], [71, 72]) == 20.0
    assert crossing([20, 30], [60, 65]) is None
    with pytest.raises(ValueError):
        crossing([30, 20], [60, 72])


# ---- tone level ----------------------------------------------------------------------

def test_tone_dbfs_reads_a_known_tone():
    n = 256000
    d = 1e-3 * np.sin(2 * np.pi * 1e3 / FS_HZ * np.arange(n) + 0.4)
    assert tone_dbfs(d, 1e3) == pytest.approx(-60.0, abs=0.05)
    assert tone_dbfs(2 * d, 1e3) == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.05)


def test_tone_dbfs_refuses_an_off_bin_tone():
    with pytest.raises(ValueError, match="not on an FFT bin"):
        tone_dbfs(np.zeros(2 ** 16), 1e3)


def test_ripple_reaches_the_spur_only_through_the_supply_term():
    n = 102400
    x = tone(n, 3.2e3, -4)
    quiet = simulate(x, LoopParams(ripple_v=0.05), 1)
    loud = simulate(x, LoopParams(ripple_v=0.05, y1_per_supply_v=1.0), 1)
    assert same_run(quiet, simulate(x, LoopParams(), 1))
    assert not np.array_equal(loud.out, quiet.out)
    assert tone_dbfs(demodulate(quiet.out, quiet.chop), 1e3) < -100


# ---- block runs ----------------------------------------------------------------------

def test_read_figures_needs_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pole_a = 0.9991\npole_b = nan\n")
    assert read_figures(log, ["pole_a"])["pole_a"] == 0.9991
    with pytest.raises(BlockRunError, match="pole_b"):
        read_figures(log, ["pole_a", "pole_b"])
    log.write_text("pole_a = 0.9991\nError: measure failed\n")
    with pytest.raises(BlockRunError, match="Error"):
        read_figures(log, ["pole_a"])
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n"
                   "pole_a = 0.9991\n")
    with pytest.raises(BlockRunError, match="transient fallback"):
        read_figures(log, ["pole_a"])


def kit_models():
    """The kit's ngspice models under PDK_ROOT; a missing kit fails the test."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    assert models.is_dir(), f"the kit's models are not at {models}"
    return models


def test_capacitors_from_a_netlist(tmp_path):
    models = kit_models()
    header = tmp_path / "header.spice"
    header.write_text(f"* wcs\n.lib {models / 'cornerCAP.lib'} cap_wcs\n")
    unit = "cap_cmim w=10u l=10u m=1"
    cells = [".subckt caps1 TOPP SBP RAP RBP TP0 TP1 TP2 TP3 TP4 CAT CAB CBT CBB",
             f"XCS0 TOPP SBP {unit}", f"XCS1 TOPP SBP {unit}", f"XRA TOPP RAP {unit}",
             f"XRB TOPP RBP {unit}"]
    cells += [f"XT{i} TOPP TP{i} {unit}" for i in range(5)]
    cells += [f"XIA CAT CAB {unit}", f"XIB CBT CBB {unit}", ".ends",
              ".subckt caps2 TOPP SBP CAT CAB CBT CBB", f"XS TOPP SBP {unit}",
              f"XA CAT CAB {unit}", f"XB CBT CBB {unit}", ".ends",
              ".subckt adder SUMP UP A1P A2P", f"XU SUMP UP {unit}", f"X1 SUMP A1P {unit}",
              f"X2 SUMP A2P {unit}", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    caps = capacitors(netlist, header)
    one = 1.1 * 1.5e-15 * 100 + 40e-18 * 40
    assert caps["cs1"] == pytest.approx(2 * one)
    assert caps["trim_all"] == pytest.approx(5 * one)
    netlist.write_text("\n".join(cells[:-5]) + "\n")
    with pytest.raises(BlockRunError, match="adder"):
        capacitors(netlist, header)


def test_sampled_noise_of_a_one_pole_ota():
    # white 10 nV/sqrt(Hz), A = GBW / (j f), feedback 0.6: the closed loop is one pole at
    # 0.6 GBW, so the power is S (pi/2 fc - f_low) to within the tail left out above 100 GHz
    f = np.logspace(3, 11, 4001)
    gbw, feedback = 35e6, 0.6
    fc = feedback * gbw
    found = sampled_noise_v2(f, np.full(f.size, 10e-9), gbw / f, feedback)
    assert found == pytest.approx(1e-16 * (math.pi / 2 * fc - 100e3), rel=0.01)


def test_read_noise_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 1e-8\n" * 20)
    with pytest.raises(BlockRunError, match="no usable noise"):
        read_noise(path)


def pole_runs(pole_a, pole_b, offset=0.013):
    """The two int1 pole runs for given poles: dy alternates orientations, both runs share
    the offset term."""
    d = [0.18]
    for k in range(1, 6):
        d.append(-(pole_b if k % 2 else pole_a) * d[-1])
    pos = {f"y{k}": offset + v / 2 for k, v in enumerate(d)}
    neg = {f"y{k}": offset - v / 2 for k, v in enumerate(d)}
    return pos, neg


def test_flip_asymmetry_from_the_pole_runs():
    pos, neg = pole_runs(0.9996, 1.0002)
    pole_a, pole_b = poles({"int1_pole_pos": pos, "int1_pole_neg": neg})
    assert (pole_a, pole_b) == (pytest.approx(0.9996), pytest.approx(1.0002))
    assert flip_asym_pct(pole_a, pole_b) == pytest.approx(200 * 0.0006 / 1.9998)
    assert flip_asym_pct(pole_b, pole_a) == flip_asym_pct(pole_a, pole_b)
    assert flip_asym_pct(0.9998, 0.9998) == 0.0


def flat_noise():
    """A white 9 nV/sqrt(Hz) OTA noise with a one-pole gain of 37 MHz."""
    f = np.logspace(3, 9, 121)
    return f, np.full(f.size, 9e-9), 37e6 / f


def block_figures():
    pos, neg = pole_runs(0.9997, 0.9998)
    ota = {"dc_gain_db": 70.0, "a0_lo_db": 69.0, "a0_hi_db": 69.0, "gbw_mhz": 37.0,
           "slew_vus": 38.0}
    return {"ota1_ac": ota, "ota2_ac": dict(ota, gbw_mhz=24.0, slew_vus=14.0),
            "int1_pole_pos": pos, "int1_pole_neg": neg,
            "comp": {"offset_mv": 0.5, "hysteresis_mv": 0.1},
            "switch_window": {"wn_hi_v": 0.33, "wmir_hi_v": 0.39},
            "ota_offset_s1": {"ota1_offset_mv": 1.0, "ota2_offset_mv": -0.4},
            "ota_offset_s2": {"ota1_offset_mv": -2.0, "ota2_offset_mv": 0.3},
            "ota1_psrr_s1": {"psrr_db": 70.0}, "ota1_psrr_s2": {"psrr_db": 60.0}}


def block_caps(ci2=2e-12):
    return {"cs1": 8e-12, "cref1_half": 0.968e-12, "cref1_half_b": 0.968e-12,
            "trim16": 64e-15, "trim_all": 124e-15, "ci1a": 16e-12, "ci1b": 16e-12,
            "cs2": 0.5e-12, "ci2a": ci2, "ci2b": ci2, "cu": 50e-15, "c1": 200e-15,
            "c2": 400e-15}


def test_loop_params_follow_the_capacitors():
    noise = flat_noise()
    good = loop_params(block_figures(), block_caps(), noise, 27.0)
    half = loop_params(block_figures(), block_caps(ci2=1e-12), noise, 27.0)
    assert good.a2 == pytest.approx(0.25) and half.a2 == pytest.approx(0.5)
    assert good.w1 == pytest.approx(4.0) and good.w2 == pytest.approx(8.0)
    assert good.dac_gain == pytest.approx(2.0 * 0.8 / 1.6)
    assert good.a0_1_db == (69.0, 70.0, 69.0)
    # 0.5 mV at the comparator is 0.5 mV x 13 / 0.2 V of q
    assert good.comp_offset == pytest.approx(0.5e-3 * 13 / 0.2)
    assert good.y1_clip == pytest.approx(2 * (0.39 - 0.26) / 0.2)
    assert good.pole_a == pytest.approx(0.9997) and good.pole_b == pytest.approx(0.9998)
    # worst samples: -2 mV on OTA1, -0.4 mV on OTA2, 60 dB of PSRR
    assert good.y1_dc < 0 and good.y2_dc < 0
    assert good.y1_dc / good.y2_dc == pytest.approx(
        (2.0 * (1 + 0.5 * (8 + 0.968 * 2 + 0.124) / 16)) / (0.4 * (1 + 0.5 * 0.5 / 2)))
    assert good.y1_per_supply_v * 0.2 == pytest.approx(
        1e-3 * (1 + 0.5 * (8 + 0.968 * 2 + 0.124) / 16))


def dc_figures():
    """The runs of DC_BENCHES alone: one nominal ota_offset run, no pole, comp, switch or PSRR
    runs."""
    full = block_figures()
    figures = {name: full[name] for name in ("ota1_ac", "ota2_ac")}
    figures["ota_offset"] = {"ota1_offset_mv": 0.7, "ota2_offset_mv": -0.2}
    return figures


def test_dc_params_take_the_nominal_offsets_and_drop_the_other_terms():
    noise = flat_noise()
    full = loop_params(block_figures(), block_caps(), noise, 27.0)
    dc = loop_params(dc_figures(), block_caps(), noise, 27.0, dc_only=True)
    assert dc.comp_offset == 0.0 and dc.comp_hysteresis == 0.0
    assert dc.y1_clip == math.inf and dc.y1_per_supply_v == 0.0
    # nominal 0.7 mV and -0.2 mV against the worst samples -2 mV and -0.4 mV
    assert dc.y1_dc == pytest.approx(full.y1_dc * 0.7 / -2.0)
    assert dc.y2_dc == pytest.approx(full.y2_dc * -0.2 / -0.4)
    assert dc.pole_a is None and dc.pole_b is None
    for name in ("a1", "a2", "dac_gain", "k1", "gbw1_hz", "ota_noise_rms"):
        assert getattr(dc, name) == pytest.approx(getattr(full, name))


def test_dc_params_need_their_runs():
    noise = flat_noise()
    figures = dc_figures()
    del figures["ota_offset"]
    with pytest.raises(KeyError):
        loop_params(figures, block_caps(), noise, 27.0, dc_only=True)
    with pytest.raises((KeyError, BlockRunError)):
        loop_params(dc_figures(), block_caps(), noise, 27.0)


def test_mismatch_header_takes_the_kit_sections_and_seed(tmp_path):
    libs = "/kit/models"
    header = tmp_path / "header.spice"
    header.write_text("* ss\n" + "".join(
        f".lib {libs}/{lib} {section}\n" for lib, section in
        (("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
         ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")))
        + ".option seed=1 method=gear reltol=1e-4\n.temp -20\n")
    text = mismatch_header(header, 7, tmp_path / "m7.spice").read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert "seed=7 method=gear" in text and "seed=1" not in text

    # a header without the capacitor section must fail
    header.write_text(header.read_text().replace(f".lib {libs}/cornerCAP.lib cap_wcs\n", ""))
    with pytest.raises(BlockRunError):
        mismatch_header(header, 7, tmp_path / "bad.spice")
