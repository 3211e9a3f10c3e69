"""Figures of the sequence bench: VREF against the code's own value, and READY against VOK and its count."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import measure  # noqa: E402

START_CYCLES = 1024           # bgr_ctrl's READY count
SETTLE = 100e-6               # VREF is judged from t0 + 100 us to the end of the run
VREF_WINDOW = (0.90, 1.15)    # V, the corner window of the main function
NAMES = ["vdd_source", "vref", "vref_ref", "ready", "vok_l", "rst_n", "clk", "vddl"]


def rising_edges(time, wave, level):
    """Times at which the waveform first passes level going up, interpolated; one per crossing."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t_a, t_b, v_a, v_b = time[index], time[index + 1], wave[index], wave[index + 1]
    return t_a + (level - v_a) * (t_b - t_a) / (v_b - v_a)


def ready_check(time, ready, vok, reset_n, clock, level, cycles=START_CYCLES):
    """READY against VOK, RST_N and the clock: (clocks from the later of VOK and RST_N to READY, or None; failures).

    A failure is a READY that is high before VOK and RST_N are first both up or while RST_N is low,
    one that rises with fewer than `cycles` clock edges after that point, one that falls again while
    both stay up, or one that never rises although the run gives it more than cycles + 4 clocks.
    """
    waves = [np.asarray(wave, dtype=float) for wave in (time, ready, vok, reset_n, clock)]
    if len({wave.size for wave in waves}) != 1 or waves[0].size < 2:
        raise measure.MeasureError("READY check: the waveforms differ in length or are too short")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasureError("READY check: a waveform is not finite")
    time, ready, vok, reset_n, clock = waves
    high = ready > level
    enabled = (vok > level) & (reset_n > level)
    both_up = np.nonzero(enabled)[0]
    start = time[both_up[0]] if both_up.size else np.inf

    # each stretch of READY high before that point or under reset counts once
    wrong = high & ((time < start) | (reset_n <= level))
    failures = int(np.count_nonzero(wrong[1:] & ~wrong[:-1]) + wrong[0])
    if not both_up.size:
        return None, failures

    edges = rising_edges(time, clock, level)
    rises = rising_edges(time, ready, level)
    later = rises[rises >= start]
    if later.size == 0:
        if np.count_nonzero(edges > start) > cycles + 4:
            failures += 1
        return None, failures
    clocks = int(np.count_nonzero((edges > start) & (edges <= later[0])))
    if clocks < cycles:
        failures += 1
    after = time >= later[0]
    if np.any(~high[after] & enabled[after]):
        failures += 1
    return clocks, failures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, columns = measure.read_wave(folder / "sequence_wave.txt", NAMES)
    except measure.MeasureError as problem:
        sys.exit(f"sequence: no waveform: {problem}")

    # t0: the VDD source passes 3.0 V (its end value at ss_cold)
    reached = np.nonzero(columns["vdd_source"] >= min(3.0, vdd) * (1 - 1e-6))[0]
    if not reached.size:
        sys.exit("sequence: the VDD source never reaches 3.0 V")
    start = time[reached[0]] + SETTLE
    if time[-1] < start + 10e-6:
        sys.exit("sequence: the run ends less than 10 us after t0 + 100 us")

    try:
        vref_code = measure.window_mean(time, columns["vref_ref"], start)
        if not VREF_WINDOW[0] <= vref_code <= VREF_WINDOW[1]:
            sys.exit(f"sequence: the reference copy gives VREF = {vref_code:.4f} V, outside its window")
        # largest |VREF - the code's value| from t0 + 100 us to the end, in percent of that value
        error = measure.settle_error_pct(time, columns["vref"], vref_code, start, time[-1])
        clocks, failures = ready_check(time, columns["ready"], columns["vok_l"], columns["rst_n"],
                                       columns["clk"], vddl / 2)
    except measure.MeasureError as problem:
        sys.exit(f"sequence: {problem}")

    print(f"vref_code_v = {vref_code:.6f}")
    print(f"vref_v = {float(np.interp(start, time, columns['vref'])):.6f}")
    print(f"vref_error_pct = {error:.4f}")
    vok = rising_edges(time, columns["vok_l"], vddl / 2)
    print(f"vok_us = {vok[0] * 1e6:.3f}" if vok.size else "sequence: VOK_L never rose")
    if clocks is None:
        print("sequence: READY did not rise")
    else:
        print(f"ready_us = {rising_edges(time, columns['ready'], vddl / 2)[0] * 1e6:.3f}")
        print(f"ready_clocks = {clocks}")
    print(f"ready_failures = {failures}")


if __name__ == "__main__":
    main()
