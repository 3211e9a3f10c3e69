"""Start-up figures from the startup bench's operating point and ramp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import measure  # noqa: E402

CORE_MIN = 0.2   # V across the R_O chain at the operating point; below it the core has no PTAT current
NAMES = ["vdd", "vref", "core", "bias", "vbe2", "vbe3", "qa", "qb"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tramp, vdd = float(os.environ["SIGNOFF_TRAMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        words = (folder / "startup_final.txt").read_text().split()
        vref_final, core_final, bias_final, vdd_final = (float(word) for word in words)
    except (OSError, ValueError) as error:
        sys.exit(f"startup: no operating point: {error}")
    if abs(vdd_final - vdd) > 1e-6:
        sys.exit(f"startup: the operating point ran at {vdd_final} V, not {vdd} V")
    if core_final < CORE_MIN:
        sys.exit(f"startup: the operating point has no PTAT current ({core_final:.3f} V across the chain)")

    rows = np.loadtxt(folder / "startup_wave.txt", skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != len(NAMES) + 1:
        sys.exit("startup: the waveform file has the wrong columns")
    time, waves = rows[:, 0], dict(zip(NAMES, rows[:, 1:].T))

    # t0: VDD source passes 3.0 V
    t0 = tramp * 3.0 / vdd
    if time[-1] < t0 + 1e-3:
        sys.exit("startup: the run ends before t0 + 1 ms")

    settle = measure.settle_error_pct(time, waves["vref"], vref_final, t0 + 100e-6, t0 + 1e-3)
    core = measure.start_time(time, waves["core"], core_final, t0)
    bias = measure.start_time(time, waves["bias"], bias_final, t0)
    vce = max(waves[name].max() for name in ("vbe2", "vbe3", "qa", "qb"))

    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"vref_final_v = {vref_final:.6f}")
    print(f"settle_error_pct = {settle:.5f}")
    print(f"core_start_us = {core * 1e6:.4f}")
    print(f"bias_start_us = {bias * 1e6:.4f}")
    print(f"npn_vce_max_v = {vce:.4f}")


if __name__ == "__main__":
    main()
