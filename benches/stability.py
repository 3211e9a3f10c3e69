"""stability bench: benches/stability.sp on KLU, and on SPARSE where KLU finds no operating point.

At ss_cold SPARSE needs about 200 s of gmin stepping for each of the deck's six operating points,
which KLU finds in seconds. Before the deck had its 1 pS leakage path, KLU's operating point at tt
failed and SPARSE's converged. The deck text is the same on both solvers.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("core_pm_deg", "summer_pm_deg", "buffer_pm_deg")
SOLVERS = ("klu", "klu=0")


def deck(solver):
    lines = (ROOT / "benches" / "stability.sp").read_text().splitlines()
    cload = os.environ.get("SIGNOFF_CLOAD")
    if not cload:
        sys.exit("stability: SIGNOFF_CLOAD is not set")
    body = [re.sub(r"\bcload=\S+", f"cload={cload}", line) if line.startswith(".param cload") else line
            for line in lines[1:]]
    return "\n".join([lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f".options {solver}", *body]) + "\n"


def figures(text):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            return None
        try:
            value = float(values[0])
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        found[name] = value
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for attempt, solver in enumerate(SOLVERS):
        name = "klu" if solver == "klu" else "sparse"
        path = folder / f"stability_{name}.sp"
        path.write_text(deck(solver))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=570)
        text = done.stdout + done.stderr
        (folder / f"stability_{name}.log").write_text(text)
        found = figures(done.stdout)
        failed = done.returncode != 0 or re.search(r"(?m)^(Error|.*[Tt]imestep too small)", text)
        if found and not failed:
            if attempt:
                print(f"note: {name} after KLU found no operating point", file=sys.stderr)
            for key, value in found.items():
                print(f"{key} = {value:.4f}")
            return
    sys.exit(f"stability: no solver gave the three margins, see {folder}/stability_*.log")


if __name__ == "__main__":
    main()
