"""Trim figures from the trim bench's code staircase: VREF at 27 C at every code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import measure  # noqa: E402

START, HOLD = 20e-6, 6e-6     # code 0 of a run ends at START, its k-th code at START + k*HOLD
WINDOW = (0.6e-6, 0.05e-6)    # read over the last part of each hold, before the next step
RUNS = {"down": -1, "up": 1}  # each run walks from code 0 one code at a time
LAST = {"down": 32, "up": 31}
CHAIN_MIN = 0.2               # V across the R_O chain; below it the core has no PTAT current
NAMES = ["codestep", "vref", "v_o", "iptat_o", "vbe2"]


def code_values(time, wave, codestep, steps, sign=1):
    """Mean of the waveform over each step's reading window, checked against the staircase."""
    values = []
    for step in range(steps):
        end = START + step * HOLD
        inside = (time >= end - WINDOW[0]) & (time <= end - WINDOW[1])
        if inside.sum() < 2:
            raise measure.MeasureError(f"no points in the window of step {step}")
        if np.any(np.abs(codestep[inside] - sign * step) > 1e-3):
            raise measure.MeasureError(f"the staircase is not at step {step} in its window")
        values.append(float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(values)


def read_run(folder, run):
    """VREF, V_O and the chain drop at codes 0, 1, ... of one run, in the run's direction."""
    try:
        rows = np.loadtxt(folder / f"trim_{run}.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"no waveform of the {run} run: {error}") from None
    steps = LAST[run] + 1
    if rows.ndim != 2 or rows.shape[1] != len(NAMES) + 1 or rows[-1, 0] < START + LAST[run] * HOLD:
        raise measure.MeasureError(f"the {run} run's waveform file is short or has the wrong columns")
    time, waves = rows[:, 0], dict(zip(NAMES, rows[:, 1:].T))
    sign = RUNS[run]
    return (code_values(time, waves["vref"], waves["codestep"], steps, sign),
            code_values(time, waves["v_o"], waves["codestep"], steps, sign),
            code_values(time, waves["iptat_o"] - waves["vbe2"], waves["codestep"], steps, sign))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        down, up = read_run(folder, "down"), read_run(folder, "up")
    except measure.MeasureError as error:
        sys.exit(f"trim: {error}")

    # code order from -32 to +31, index 32 is code 0; both runs start at code 0 and must agree there
    if abs(down[0][0] - up[0][0]) > 50e-6:
        sys.exit(f"trim: the two runs disagree at code 0 ({down[0][0]:.6f} and {up[0][0]:.6f} V)")
    vref, v_o, chain = (np.concatenate([low[:0:-1], high]) for low, high in zip(down, up))
    if chain.min() < CHAIN_MIN:
        sys.exit(f"trim: no PTAT current at code {int(chain.argmin()) - 32}")
    steps = np.diff(vref) * 1e3
    print(f"span_down_mv = {(vref[32] - vref[0]) * 1e3:.4f}")
    print(f"span_up_mv = {(vref[63] - vref[32]) * 1e3:.4f}")
    print(f"step_max_mv = {np.abs(steps).max():.4f}")
    print(f"step_min_mv = {steps.min():.4f}")
    print(f"vref_nominal_v = {vref[32]:.6f}")
    print(f"chain_min_v = {chain.min():.4f}")
    print(f"vref_minus_vo_mv = {(vref[32] - v_o[32]) * 1e3:.4f}")
    print(f"k_v = {(vref[63] - vref[0]) / (v_o[63] - v_o[0]):.5f}")


if __name__ == "__main__":
    main()
