"""Figures of the top bench: VREF with the logic acting, VREF at READY's edge, and the test-pin readback."""

import os
import sys
from pathlib import Path

import numpy as np

NAMES = ["vref", "atest", "ready", "v_o", "vptat"]
VREF_AFTER_READY = (1e-6, 11e-6)      # test mode off, from READY's edge
TEST_START = 160e-6                   # first test selection of the deck
READBACK = {"vptat": ("vptat", (170e-6, 175e-6)), "vo": ("v_o", (185e-6, 190e-6)), "vref": ("vref", (200e-6, 205e-6))}


def mean(time, wave, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        sys.exit(f"top: no points from {window[0]} to {window[1]} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    rows = np.loadtxt(folder / "top_wave.txt", skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != len(NAMES) + 1 or rows[-1, 0] < READBACK["vref"][1][1] * (1 - 1e-6):
        sys.exit("top: the waveform file is short or has the wrong columns")
    time, waves = rows[:, 0], dict(zip(NAMES, rows[:, 1:].T))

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
    vref = mean(time, waves["vref"], window)
    print(f"vref_v = {vref:.6f}")
    print(f"ready_us = {time[edge] * 1e6:.4f}")
    print(f"ready_error_pct = {abs(waves['vref'][edge] - vref) / vref * 100:.4f}")

    errors = {}
    for name, (node, window) in READBACK.items():
        errors[name] = abs(mean(time, waves["atest"], window) - mean(time, waves[node], window)) * 1e3
        print(f"readback_{name}_mv = {errors[name]:.5f}")
    print(f"readback_error_mv = {max(errors.values()):.5f}")


if __name__ == "__main__":
    main()
