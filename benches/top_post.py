"""Figures of the top bench: VREF with the logic acting, VREF at READY's edge, and the test-pin readback."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import measure  # noqa: E402

NAMES = ["vref", "atest", "ready", "v_o", "vptat"]
VREF_AFTER_READY = (1e-6, 11e-6)      # test mode off, from READY's edge
TEST_START = 160e-6                   # first test selection of the deck
READBACK = {"vptat": ("vptat", (170e-6, 175e-6)), "vo": ("v_o", (185e-6, 190e-6)), "vref": ("vref", (200e-6, 205e-6))}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    try:
        time, waves = measure.read_wave(folder / "top_wave.txt", NAMES)
    except measure.MeasureError as problem:
        sys.exit(f"top: no waveform: {problem}")
    if time[-1] < READBACK["vref"][1][1] * (1 - 1e-6):
        sys.exit("top: the run ends before the last readback window")

    # VREF is judged after READY, so a READY that never rises, or rises too late for the
    # window to end before the test selections, gives no figure
    high = np.nonzero(waves["ready"] > vddl / 2)[0]
    if not high.size:
        sys.exit("top: READY never rose")
    edge = high[0]
    window = (time[edge] + VREF_AFTER_READY[0], time[edge] + VREF_AFTER_READY[1])
    if window[1] > TEST_START:
        sys.exit(f"top: READY rose at {time[edge] * 1e6:.1f} us, too late to judge VREF before the test mode")
    if np.any(waves["ready"][edge:] < vddl / 2):
        sys.exit("top: READY fell again after rising")
    try:
        vref = measure.window_mean(time, waves["vref"], *window)
        errors = {}
        for name, (node, readback) in READBACK.items():
            errors[name] = abs(measure.window_mean(time, waves["atest"], *readback)
                               - measure.window_mean(time, waves[node], *readback)) * 1e3
    except measure.MeasureError as problem:
        sys.exit(f"top: {problem}")
    print(f"vref_v = {vref:.6f}")
    print(f"ready_us = {time[edge] * 1e6:.4f}")
    print(f"ready_error_pct = {abs(waves['vref'][edge] - vref) / vref * 100:.4f}")

    for name in READBACK:
        print(f"readback_{name}_mv = {errors[name]:.5f}")
    print(f"readback_error_mv = {max(errors.values()):.5f}")


if __name__ == "__main__":
    main()
