"""tc bench: test-pin readings at 27 C, the product trim code, then VREF from -40 to 125 C.

Both ngspice runs use the same circuit text, so a mismatch sample draws the same devices in each;
only parameters (code, selection, meter) and analyses change between them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bgr import measure, trim  # noqa: E402

TEMPS = (-40, 125, 1)   # 1 K steps from 27 C reach both ends and hold the 5 K grid
CHAIN_DROP_MIN = 0.2   # V across the R_O chain; below it the core has no PTAT current

# ATEST meters: V_O and VPTAT need 100 Mohm or more, VREF is read into 10 pF and 1 Mohm
READINGS = {"v_o": ("sel0=1", "100meg"), "v_ptat": ("sel1=1", "100meg"), "v_ref": ("sel2=1", "1meg")}


def circuit():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        "tc bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/bgr_top.sp"',
        f'.include "{ROOT}/cells/bgr_core.sp"',
        f'.include "{ROOT}/cells/bgr_buffer.sp"',
        f'.include "{ROOT}/cells/bgr_summer.sp"',
        f'.include "{ROOT}/benches/include/harness.sp"',
        ".option method=gear reltol=1e-4",
    ])


def run(folder, name, control):
    deck = folder / f"{name}.sp"
    # The core loop has no Newton start from zero, so each first point comes from a pseudo-transient.
    deck.write_text(circuit() + "\n.control\noptran 1 1 1 50n 100u 20u\n" + control + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal|.*singular matrix|.*Timestep too small)", done.stdout + done.stderr, re.I):
        sys.exit(f"tc: ngspice failed in {name}, see {folder / (name + '.log')}")
    return done.stdout


def values(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        sys.exit(f"tc: ngspice printed no {name}")
    return [float(word) for word in found]


def read_at_27(folder, code):
    lines = []
    for name, (select, meter) in READINGS.items():
        lines += [f"alterparam code={code}", "alterparam sel0=0", "alterparam sel1=0", "alterparam sel2=0",
                  f"alterparam {select}", f"alterparam rmeter={meter}", "reset", "option temp=27", "op",
                  "let reading = v(atest)", f"echo {name} = $&reading",
                  "let chain = v(xtop.iptat_o) - v(xtop.vbe2)", "echo chain = $&chain"]
    lines += [f"alterparam code={code}", "alterparam sel0=0", "alterparam sel1=0", "alterparam sel2=0",
              "alterparam rmeter=100meg", "reset", "option temp=27", "op", "let vref_true = v(vref)", "echo vref_true = $&vref_true"]
    text = run(folder, f"readings_{code}", "\n".join(lines))
    if min(values(text, "chain")) < CHAIN_DROP_MIN:
        sys.exit("tc: no PTAT current at 27 C")
    return {name: values(text, name)[0] for name in READINGS} | {"vref_true": values(text, "vref_true")[0]}


def sweep(folder, code):
    """Box TC at one code: two sweeps that both start from the working point at 27 C."""
    control = "\n".join([
        f"alterparam code={code}", "reset", "option temp=27", "op", "let vref_27 = v(vref)", "echo vref_27 = $&vref_27",
        "reset", f"dc temp 27 {TEMPS[0]} -{TEMPS[2]}", "let chain = v(xtop.iptat_o) - v(xtop.vbe2)",
        "set height=10000", "print v(vref) chain > sweep_down.txt",
        "reset", f"dc temp 27 {TEMPS[1]} {TEMPS[2]}", "let chain = v(xtop.iptat_o) - v(xtop.vbe2)",
        "print v(vref) chain > sweep_up.txt"])
    text = run(folder, f"sweep_{code}", control)
    rows = []
    for name in ("sweep_down.txt", "sweep_up.txt"):
        for line in (folder / name).read_text().splitlines():
            words = line.split()
            if len(words) == 4 and re.fullmatch(r"\d+", words[0]):
                rows.append([float(word) for word in words[1:]])
    table = np.array(rows)
    expected = (27 - TEMPS[0]) // TEMPS[2] + (TEMPS[1] - 27) // TEMPS[2] + 2
    if table.shape != (expected, 3):
        sys.exit(f"tc: the sweeps gave {len(rows)} points, not {expected}")
    if table[:, 2].min() < CHAIN_DROP_MIN:
        sys.exit(f"tc: no PTAT current at {table[table[:, 2].argmin(), 0]:g} C")
    vref_27 = values(text, "vref_27")[0]
    if abs(table[0, 1] - vref_27) > 1e-6:
        sys.exit("tc: the sweep does not start from the working point at 27 C")
    return measure.box_tc_ppm(table[:, 0], table[:, 1], vref_27), vref_27


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, seed = os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", "")

    readings = read_at_27(folder, 0)
    print(f"reading_v_o_v = {readings['v_o']:.6f}")
    print(f"reading_v_ptat_v = {readings['v_ptat']:.6f}")
    print(f"reading_v_ref_v = {readings['v_ref']:.6f}")
    print(f"vref_untrimmed_error_mv = {(readings['vref_true'] - trim.VREF_TARGET) * 1e3:.4f}")
    try:
        code = trim.new_code(0, readings["v_o"], readings["v_ptat"], readings["v_ref"])
    except trim.TrimError as error:
        sys.exit(f"tc: trim refused the readings: {error}")
    print(f"trim_code = {code}")

    box_tc, vref_27 = sweep(folder, code)
    print(f"box_tc_ppm = {box_tc:.4f}")
    print(f"vref_trimmed_v = {vref_27:.6f}")
    print(f"vref_trim_error_mv = {(vref_27 - trim.VREF_TARGET) * 1e3:.4f}")

    # Best code on a typical part, forced over the range
    if corner == "tt" and not seed and os.environ.get("BGR_TC_CODE_SEARCH", "1") == "1":
        results = {candidate: sweep(folder, candidate) for candidate in range(trim.CODE_MIN, trim.CODE_MAX + 1, 8)}
        coarse = min(results, key=lambda candidate: results[candidate][0])
        for candidate in range(max(trim.CODE_MIN, coarse - 4), min(trim.CODE_MAX, coarse + 4) + 1):
            results.setdefault(candidate, sweep(folder, candidate))
        best = min(results, key=lambda candidate: results[candidate][0])
        print(f"best_code = {best}")
        print(f"best_box_tc_ppm = {results[best][0]:.4f}")
        print(f"vref_best_v = {results[best][1]:.6f}")


if __name__ == "__main__":
    main()
