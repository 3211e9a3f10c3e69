"""Datasheet plots from a sign-off run's folders (default build/signoff/bgr); it typed out doc/*.png
except layout.png (layout/picture.py).

plots.py [RUN [tc|psrr|startup|trim|mismatch|model ...]] draws the named plots only.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bgr")
OUT = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def table(path):
    """Numeric rows of a wrdata or savetxt file, header line skipped."""
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    return np.loadtxt(path, skiprows=1, ndmin=2)


def finish(figure, axes, name, title):
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)


def vref_against_temperature():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = RUN / f"spec/tc/{corner}/tc_trimmed.txt"
        code = path.read_text().splitlines()[0].rsplit("_", 1)[1] if path.exists() else "?"
        rows = table(path)
        order = np.argsort(rows[:, 0])
        axes.plot(rows[order, 0], rows[order, 1] * 1e3, label=f"{corner}, code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.ticklabel_format(axis="y", useOffset=False)
    finish(figure, axes, "vref_temperature.png", "VREF after trim, extracted core, tc bench")


def psrr():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = table(RUN / f"spec/psrr/{corner}/psrr_curve.txt")
        axes.semilogx(rows[:, 0], rows[:, -1], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR at VREF (dB)")
    finish(figure, axes, "psrr.png", "Supply rejection, extracted core, psrr bench")


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for ramp in ("1e-05", "0.0001", "0.001"):
        rows = table(RUN / f"spec/startup/tt_tramp_{ramp}/startup_wave.txt")
        axes.plot(rows[:, 0] * 1e6, rows[:, 2], label=f"{float(ramp) * 1e6:g} us ramp")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    axes.set_xscale("log")
    axes.set_xlim(1, 2100)
    finish(figure, axes, "startup.png", "VREF start-up, extracted core, tt, startup bench")


def trim_transfer():
    """VREF at the end of each code's hold in the trim bench's two walks from code 0."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        codes, levels = [], []
        for walk in ("trim_down.txt", "trim_up.txt"):
            rows = table(RUN / f"spec/trim/{corner}_temp_27/{walk}")
            code = np.rint(rows[:, 1])
            for value in np.unique(code):
                held = rows[code == value]
                codes.append(value)
                levels.append(held[-1, 2])
        order = np.argsort(codes)
        axes.plot(np.array(codes)[order], np.array(levels)[order] * 1e3, ".-", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VREF at 27 C (mV)")
    finish(figure, axes, "trim.png", "Trim transfer, extracted core, trim bench")


def mismatch_histogram():
    path = RUN / "spec/values.csv"
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    with path.open() as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "box_tc_mismatch"]
    if not values:
        sys.exit("plots: values.csv holds no box_tc_mismatch figures")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(values, bins=15, label=f"{len(values)} samples, tt")
    axes.axvline(50, color="red", linestyle="--", label="limit 50 ppm/C")
    axes.set_xlabel("box TC after trim (ppm/C)")
    axes.set_ylabel("samples")
    finish(figure, axes, "tc_mismatch.png", "Box TC over the mismatch run, extracted core, tc bench")


def model_against_transistors():
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=False)
    for axis, corner in zip(axes, CORNERS):
        path = RUN / "spec/model" / corner / "model_tc.txt"
        data = table(path)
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
    plt.close(figure)


PLOTS = {"tc": vref_against_temperature, "psrr": psrr, "startup": startup, "trim": trim_transfer,
         "mismatch": mismatch_histogram, "model": model_against_transistors}


if __name__ == "__main__":
    for name in sys.argv[2:] or PLOTS:
        PLOTS[name]()
