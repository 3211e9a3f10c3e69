"""Start-up figures from the startup bench's ramp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import measure  # noqa: E402

CORE_MIN = 0.2              # V across the R_O chain at the end; below it the core has no PTAT current
VREF_WINDOW = (0.90, 1.15)  # V, the corner window of the main function
REACH_LEVEL = 0.9           # share of the final core current that counts as started
FALL_LEVEL = 0.5            # share that must hold after that
NAMES = ["vdd_source", "vref", "core", "bias", "vbe2", "vbe3", "qa", "qb", "pg", "stage1", "vok", "vdd", "isense"]


def overshoot_pct(time, value, final):
    """Largest excursion above the final value, in percent of it; 0 when it never passes it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise measure.MeasureError("overshoot: needs a finite waveform as long as its time")
    if not math.isfinite(final) or final <= 0:
        raise measure.MeasureError(f"overshoot: final value {final!r} is no positive reference")
    return max(0.0, float(value.max() - final) / final * 100)


def fall_back_time(time, value, final, reach=REACH_LEVEL, level=FALL_LEVEL, hold=0.0):
    """First time the waveform drops below level*final after it first held reach*final for hold, or None."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise measure.MeasureError("fall-back: needs a finite waveform as long as its time")
    if not math.isfinite(final) or final <= 0:
        raise measure.MeasureError(f"fall-back: final value {final!r} is no positive reference")
    started = value >= reach * final
    if not started.any():
        raise measure.MeasureError("fall-back: the waveform never reaches its starting level")
    first = None
    rises = np.nonzero(started & ~np.concatenate(([False], started[:-1])))[0]
    for rise in rises:
        ends = np.nonzero(~started[rise:])[0]
        end_time = time[rise + ends[0]] if ends.size else math.inf
        if end_time - time[rise] >= hold:
            first = int(rise)
            break
    if first is None:
        raise measure.MeasureError(f"fall-back: the waveform never holds its starting level for {hold:g} s")
    below = np.nonzero(value[first:] < level * final)[0]
    return None if below.size == 0 else float(time[first + below[0]])


def vok_drops(time, vok, vdd, start=0.0, high=0.7, low=0.3, vdd_min=1.0):
    """Falls of VOK from above high*VDD to below low*VDD from time start on, while VDD is above vdd_min."""
    waves = [np.asarray(wave, dtype=float) for wave in (time, vok, vdd)]
    if len({wave.size for wave in waves}) != 1 or waves[0].size < 2:
        raise measure.MeasureError("VOK drops: the waveforms differ in length or are too short")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasureError("VOK drops: a waveform is not finite")
    time, vok, vdd = waves
    if not time[0] <= start <= time[-1]:
        raise measure.MeasureError(f"VOK drops: start {start:g} s lies outside the run")
    drops, armed = 0, False
    for value, supply in zip(vok[(time >= start) & (vdd > vdd_min)], vdd[(time >= start) & (vdd > vdd_min)]):
        if value > high * supply:
            armed = True
        elif armed and value < low * supply:
            drops, armed = drops + 1, False
    return drops


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tramp, vdd = float(os.environ["SIGNOFF_TRAMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        time, waves = measure.read_wave(folder / "startup_wave.txt", NAMES)
    except measure.MeasureError as problem:
        sys.exit(f"startup: no waveform: {problem}")

    # t0: VDD source passes 3.0 V; final values 1 ms later
    t0 = tramp * 3.0 / vdd
    t_final = t0 + 1e-3
    if time[-1] < t_final:
        sys.exit("startup: the run ends before t0 + 1 ms")
    if abs(np.interp(t_final, time, waves["vdd_source"]) - vdd) > 1e-6:
        sys.exit(f"startup: the supply source is not at {vdd} V at t0 + 1 ms")
    final = {name: float(np.interp(t_final, time, waves[name])) for name in ("vref", "core", "bias")}

    failures = []
    if final["core"] < CORE_MIN:
        failures.append(f"no PTAT current at t0 + 1 ms ({final['core']:.3f} V across the chain)")
    if not VREF_WINDOW[0] <= final["vref"] <= VREF_WINDOW[1]:
        failures.append(f"VREF {final['vref']:.4f} V at t0 + 1 ms lies outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    if failures:
        sys.exit("startup: " + "; ".join(failures))

    settle = measure.settle_error_pct(time, waves["vref"], final["vref"], t0 + 100e-6, t_final)
    core = measure.start_time(time, waves["core"], final["core"], t0)
    bias = measure.start_time(time, waves["bias"], final["bias"], t0)
    vce = max(waves[name].max() for name in ("vbe2", "vbe3", "qa", "qb"))
    overshoot = overshoot_pct(time, waves["vref"], final["vref"])
    after = time >= t0
    fall = fall_back_time(time[after], waves["core"][after], final["core"])

    # core current at VOK's last rise, as a share of its final value
    vok_high = waves["vok"] > 0.5 * waves["vdd"]
    rises = np.nonzero(vok_high[1:] & ~vok_high[:-1])[0] + 1
    vok_ratio = float(waves["core"][rises[-1]] / final["core"]) if rises.size else math.nan

    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"vref_final_v = {final['vref']:.6f}")
    print(f"settle_error_pct = {settle:.5f}")
    print(f"core_start_us = {core * 1e6:.4f}")
    print(f"bias_start_us = {bias * 1e6:.4f}")
    print(f"npn_vce_max_v = {vce:.4f}")
    print(f"vref_overshoot_pct = {overshoot:.3f}")
    print(f"vok_core_ratio = {vok_ratio:.4f}")
    print(f"vok_drops = {vok_drops(time, waves['vok'], waves['vdd'])}")
    # overshoot and fall-back are judged by rows of their own, so the other figures still count
    print(f"core_fall_backs = {0 if fall is None else 1}")
    if fall is not None:
        print(f"core_fall_back_us = {fall * 1e6:.2f}")

    if not vok_high[-1]:
        failures.append("VOK is low at the end of the run")
    if failures:
        sys.exit("startup: " + "; ".join(failures))


if __name__ == "__main__":
    main()
