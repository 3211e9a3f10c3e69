"""Datasheet plots from a sign-off run's folders (default build/signoff/bgr); it typed out doc/*.png.

plots.py [RUN [tc|startup|model ...]] draws the named plots only.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bgr")
OUT = Path(__file__).resolve().parent


def vref_against_temperature():
    data = np.loadtxt(RUN / "spec/tc/tt/tc_sweep.txt")
    header = (RUN / "spec/tc/tt/tc_sweep.txt").read_text().splitlines()[0].split()
    trimmed, best = header[2].rsplit("_", 1)[1], header[4].rsplit("_", 1)[1]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for temps, vref, label in ((data[:, 0], data[:, 1], f"code {trimmed} (trim from readings)"),
                               (data[:, 2], data[:, 3], f"code {best} (lowest box TC)")):
        order = np.argsort(temps)
        axes.plot(temps[order], vref[order] * 1e3, label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_title("VREF, extracted core, tt, tc bench")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "vref_temperature.png", dpi=100)


def startup():
    folder = RUN / "spec/startup"
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for run in sorted(folder.glob("tt_tramp_*")):
        rows = np.loadtxt(run / "startup_wave.txt", skiprows=1)
        ramp = float(run.name.replace("tt_tramp_", ""))
        axes.plot(rows[:, 0] * 1e6, rows[:, 2], label=f"{ramp * 1e6:g} us ramp")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF start-up, extracted core, tt, startup bench")
    axes.set_xscale("log")
    axes.set_xlim(1, 2100)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "startup.png", dpi=100)


def model_against_transistors():
    runs = {corner: RUN / "spec/model" / corner / "model_tc.txt" for corner in ("tt", "ss_cold", "ff_hot")}
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=False)
    for axis, (corner, path) in zip(axes, runs.items()):
        data = np.loadtxt(path)
        code = path.read_text().splitlines()[0].split()[-1]
        axis.plot(data[:, 0], data[:, 2] * 1e3, label="transistors")
        axis.plot(data[:, 0], data[:, 1] * 1e3, "--", label="model")
        axis.set_title(f"{corner}, code {code}")
        axis.set_xlabel("temperature (C)")
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF (mV)")
    axes[0].legend()
    figure.suptitle("VREF after trim, model against the whole circuit (model bench)")
    figure.tight_layout()
    figure.savefig(OUT / "model_temperature.png", dpi=100)


PLOTS = {"tc": vref_against_temperature, "startup": startup, "model": model_against_transistors}

if __name__ == "__main__":
    for name in sys.argv[2:] or PLOTS:
        PLOTS[name]()
