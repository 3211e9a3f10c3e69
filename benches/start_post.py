"""Start-up figures from the start bench: EN rising from power-down at a steady VDD, or on a VDD ramp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bgr import measure  # noqa: E402
from startup_post import VREF_WINDOW, fall_back_time, overshoot_pct, vok_drops  # noqa: E402

CORE_MIN = 0.03            # V across R1 at the end; the working core gives about 55 mV
POWER_DOWN_MAX = 1e-3      # V across R1 and R_W; the working state gives tens to hundreds of mV
SETTLE = 100e-6            # VREF is judged from t0 + 100 us to the end of the run
RUN_AFTER = 200e-6         # the run ends this long after t0
# A start counts once the core has held 90% of its final current for 1 us. At EN's edge the
# charge that power-down left on the mirror drains flows through R1 for a few ns and reads as
# a start that falls back, while no mirror current flows.
HOLD = 1e-6
NAMES = ["idd", "vdd_source", "en", "vref", "core", "bias", "vbe2", "vbe3", "qa", "qb", "pg", "stage1", "vok", "vdd",
         "isense", "v_o", "iptat_o", "vref_i", "stup", "chain"]


def edge_time(time, wave, level):
    """First time the waveform passes level going up."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    above = np.nonzero(wave > level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"no rising edge through {level:g}")
    index = above[0]
    return float(np.interp(level, wave[index - 1:index + 1], time[index - 1:index + 1]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    tvdd = float(os.environ.get("SIGNOFF_TVDD", "0"))
    try:
        time, waves = measure.read_wave(folder / "start_wave.txt", NAMES)
        # with EN tied to VDD, t0 is VDD's source passing 3.0 V, as in the startup bench
        t0 = tvdd * 3.0 / vdd if tvdd > 0 else edge_time(time, waves["en"], 0.5 * vdd)
    except measure.MeasureError as problem:
        sys.exit(f"start: {problem}")

    # with EN low the run must start from power-down: no current in the core or the bias
    failures = []
    if tvdd == 0:
        for name in ("core", "bias"):
            if abs(waves[name][0]) > POWER_DOWN_MAX:
                failures.append(f"{name} {waves[name][0] * 1e3:.3f} mV with EN low, not the power-down state")
        print(f"pd_idd_ua = {waves['idd'][0] * 1e6:.4f}")
        print(f"pd_core_mv = {waves['core'][0] * 1e3:.4f}")
    if failures:
        sys.exit("start: " + "; ".join(failures))

    final = {name: float(waves[name][-1]) for name in ("vref", "core", "bias")}
    if time[-1] < t0 + RUN_AFTER:
        failures.append("the run ends before t0 + 200 us")
    if final["core"] < CORE_MIN:
        failures.append(f"no PTAT current at the end of the run ({final['core'] * 1e3:.1f} mV across R1)")
    if not VREF_WINDOW[0] <= final["vref"] <= VREF_WINDOW[1]:
        failures.append(f"VREF {final['vref']:.4f} V at the end of the run lies outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    if failures:
        sys.exit("start: " + "; ".join(failures))

    settle = measure.settle_error_pct(time, waves["vref"], final["vref"], t0 + SETTLE, time[-1])
    core = measure.start_time(time, waves["core"], final["core"], t0)
    bias = measure.start_time(time, waves["bias"], final["bias"], t0)
    vce = max(waves[name].max() for name in ("vbe2", "vbe3", "qa", "qb"))
    overshoot = overshoot_pct(time, waves["vref"], final["vref"])
    after = time >= min(t0, time[-1])
    fall = fall_back_time(time[after], waves["core"][after], final["core"], hold=HOLD)
    drops = vok_drops(time, waves["vok"], waves["vdd"], start=t0 if tvdd == 0 else 0.0)
    vok_high = waves["vok"] > 0.5 * waves["vdd"]
    rises = np.nonzero(vok_high[1:] & ~vok_high[:-1])[0] + 1
    vok_rise = float(time[rises[-1]]) - t0 if rises.size and vok_high[-1] else math.nan

    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"vref_final_v = {final['vref']:.6f}")
    print(f"settle_error_pct = {settle:.5f}")
    print(f"core_start_us = {core * 1e6:.4f}")
    print(f"bias_start_us = {bias * 1e6:.4f}")
    print(f"vok_rise_us = {vok_rise * 1e6:.4f}")
    print(f"npn_vce_max_v = {vce:.4f}")
    print(f"vref_overshoot_pct = {overshoot:.3f}")
    print(f"core_fall_backs = {0 if fall is None else 1}")
    if fall is not None:
        print(f"core_fall_back_us = {(fall - t0) * 1e6:.2f}")
    print(f"vok_drops = {drops}")

    # the chain's swing while the core is still starting, from the summer's coupling through V_O
    early = (time >= t0) & (time <= t0 + core)
    if early.any():
        print(f"chain_high_before_start_v = {waves['chain'][early].max():.4f}")
        print(f"chain_low_before_start_v = {waves['chain'][early].min():.4f}")

    if not vok_high[-1]:
        sys.exit("start: VOK is low at the end of the run")


if __name__ == "__main__":
    main()
