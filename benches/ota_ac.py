#!/usr/bin/env python3
"""OTA loop gains at one corner"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.blocks import BENCHES, BlockRunError, run_blocks  # noqa: E402
from model.probe import ProbeError, cm_loop, cm_probe_copy, crossover  # noqa: E402

OTAS = ("ota1", "ota2")
OP_FIGURES = ["cm_out_v", "cm_err_mv", "vctrl_v", "power_mw"]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in OTAS:
        raise SystemExit(f"usage: ota_ac.py {'|'.join(OTAS)}")
    ota = sys.argv[1]
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: run this through the sign-off command")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"{ota} loop gains at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # copy the OTA with its CM loop brought out at MC1's gate
    try:
        probe = run_dir / f"{ota}_cmprobe.spice"
        probe.write_text(cm_probe_copy(Path(netlist).read_text(), ota))
    except ProbeError as error:
        raise SystemExit(f"no probe copy of {ota}: {error}")

    # run the open loop, differential loop and slew, then the CM loop, one at a time
    benches = {f"{ota}_ac": BENCHES[f"{ota}_ac"] + OP_FIGURES, f"{ota}_cm": ["cm_loop_out_v"]}
    try:
        figures, _ = run_blocks(run_dir, header, netlist, benches=benches, parallel=1,
                                sampled={}, samples=0, includes=[probe],
                                log=lambda text: print(text, flush=True))
    except BlockRunError as error:
        raise SystemExit(f"block run failed: {error}")
    for name, value in figures[f"{ota}_ac"].items():
        print(f"{name} = {value:.6g}")

    # read the CM loop by double injection
    try:
        folder = run_dir / f"{ota}_cm"
        freq, loop, tv, ti = cm_loop(folder / "cm_voltage.txt", folder / "cm_current.txt")
        f_c, margin = crossover(freq, loop)
        _, margin_v = crossover(freq, tv)
    except ProbeError as error:
        raise SystemExit(f"CM loop of {ota}: {error}")
    ti_c = np.interp(np.log10(f_c), np.log10(freq), np.abs(ti))
    print(f"cm_loop_out_v = {figures[f'{ota}_cm']['cm_loop_out_v']:.6g}")
    print(f"cm_pm_deg = {margin:.4g}")
    print(f"cm_ugf_mhz = {f_c / 1e6:.4g}")
    print(f"cm_pm_voltage_only_deg = {margin_v:.4g}")
    print(f"cm_ti_at_crossover = {ti_c:.4g}")


if __name__ == "__main__":
    main()
