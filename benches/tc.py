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

# One sweep down from 125 C in 1 K steps, which lands on 27 C and on both ends
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 125, -40, -1
CHAIN_DROP_MIN = 0.2   # V across the R_O chain; below it the core has no PTAT current

# ATEST meters: V_O and VPTAT are read with 100 Mohm and 10 pF, VREF with 1 Mohm switched in beside them


def circuit(solver="klu"):
    """The deck's circuit part; solver is "klu" or "sparse" (ngspice's .noise needs SPARSE)."""
    if solver not in ("klu", "sparse"):
        raise ValueError(f"tc: unknown solver {solver!r}")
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
        # 1 pS from every node, as in the other benches with an operating point: without it the
        # fresh point at 125 C took minutes by gmin stepping. KLU: over the 30 samples and three
        # corners it gave the same trim codes and trim errors as SPARSE and box TCs within
        # 0.0005 ppm/C, in 2645 against 4159 CPU seconds (design notes, Whole run time)
        f".option method=gear reltol=1e-4 rshunt=1e12 {solver}",
    ])


# Pseudo-transient start for a fresh operating point. Two other step and ramp settings were
# once tried in turn after a failure; over the CI run of commit fec42e5 and a 30-sample run of
# the pass-device V-to-I no sample needed them, and each failing sample spent minutes in them.
OPTRAN = "optran 1 1 1 50n 100u 20u"

# Step limits of the readings transient, the second only after a stop. In one mismatch sample the
# Q3 units stopped the 50 ns run with 'timestep too small' 4.7 us after the supply ramp, and the
# 20 ns run went through.
READING_STEPS = ("0.05u", "0.02u")


def run(folder, name, control, retry_on_step=False, solver="klu"):
    deck = folder / f"{name}.sp"
    deck.write_text(circuit(solver) + f"\n.control\n{OPTRAN}\n" + control + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    # singular-matrix warnings come from ngspice's gmin stepping and are no failure by themselves
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal|.*Timestep too small)", text, re.I):
        if retry_on_step and re.search(r"Timestep too small", text, re.I):
            return None
        sys.exit(f"tc: ngspice failed in {name}, see {deck.with_suffix('.log')}")
    return done.stdout


def values(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"tc: ngspice printed no {name}")
    return [float(word) for word in found]


def read_at_27(folder, code):
    """The three test-pin readings at 27 C, taken as a tester does after power-up.

    VDD ramps from 0 V over 10 us with every node starting at 0 V, so no DC operating point is
    needed, and the part rests until 40 us before the first selection. Each selection is held
    for 15 to 20 us, about what V_O needs after the meter's 10 pF kicks it. The step is held to 50 ns
    or less: with 0.5 us the extracted core's Q3 units stopped the run with 'timestep too small'
    0.9 us after the VREF gate closed onto the meter.
    """
    # VPTAT first, then V_O, so that the pin sits near VREF when the VREF gate closes: closing it
    # onto the meter's 10 pF at VPTAT pulled VREF down to 0.58 V and stopped the run in some samples
    windows = {"v_ptat": (60e-6, 65e-6), "v_o": (81e-6, 86e-6), "v_ref": (100e-6, 105e-6)}
    for step in READING_STEPS:
        lines = [f"alterparam code={code}", "alterparam ramp=1", "alterparam tramp=10u",
                 "alterparam ton1=50u", "alterparam toff1=65u", "alterparam ton0=66u", "alterparam toff0=86u",
                 "alterparam ton2=87u", "alterparam toff2=105u", "alterparam tmeter=87u",
                 "reset", "option temp=27", f"tran 0.1u 105u 0 {step} uic",
                 "let chain = v(xtop.iptat_o) - v(xtop.vbe2)",
                 "meas tran vref_true avg v(vref) from=40u to=49u", "meas tran chain_rest min chain from=40u to=49u"]
        for name, (start, stop) in windows.items():
            lines += [f"meas tran {name} avg v(atest) from={start} to={stop}",
                      f"meas tran chain_{name} min chain from={start} to={stop}"]
        name = f"readings_{code}" if step == READING_STEPS[0] else f"readings_{code}_step_{step}"
        text = run(folder, name, "\n".join(lines), retry_on_step=step != READING_STEPS[-1])
        if text is not None:
            break
        print(f"note: the readings stopped with 'timestep too small' at a {step} step limit", file=sys.stderr)
    # The meter's own 10 pF kicks V_O as each gate closes, so the core is judged in the reading windows.
    if min(values(text, f"chain_{name}")[0] for name in [*windows, "rest"]) < CHAIN_DROP_MIN:
        sys.exit("tc: no PTAT current while reading at 27 C")
    return {name: values(text, name)[0] for name in windows} | {"vref_true": values(text, "vref_true")[0]}


def sweep(folder, code):
    """VREF from 125 to -40 C at one code, in one DC sweep.

    Only the 125 C point needs a fresh operating point, and 27 C is reached by stepping.
    """
    control = "\n".join([
        f"alterparam code={code}", "reset", f"dc temp {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}",
        "let chain = v(xtop.iptat_o) - v(xtop.vbe2)", "set height=1000000",
        "print v(vref) chain > sweep.txt"])
    run(folder, f"sweep_{code}", control)
    rows = []
    for line in (folder / "sweep.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"\d+", words[0]):
            rows.append([float(word) for word in words[1:]])
    table = np.array(rows)
    count = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    if table.shape != (count, 3) or abs(table[0, 0] - SWEEP_START) > 1e-6 or abs(table[-1, 0] - SWEEP_STOP) > 1e-6:
        sys.exit(f"tc: the sweep at code {code} gave {len(rows)} points, not {count} from {SWEEP_START} to {SWEEP_STOP} C")
    if table[:, 2].min() < CHAIN_DROP_MIN:
        sys.exit(f"tc: no PTAT current at code {code}, {table[table[:, 2].argmin(), 0]:g} C")
    return table[:, 0], table[:, 1]


def at_27(temps, vref):
    return float(vref[np.abs(temps - 27) < 1e-6][0])


def box_tc(temps, vref):
    return measure.box_tc_ppm(temps, vref, at_27(temps, vref))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, seed = os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", "")

    readings = read_at_27(folder, 0)
    print(f"reading_v_o_v = {readings['v_o']:.6f}")
    print(f"reading_v_ptat_v = {readings['v_ptat']:.6f}")
    print(f"reading_v_ref_v = {readings['v_ref']:.6f}")
    print(f"reading_offset_mv = {(readings['v_ref'] - readings['v_o']) * 1e3:.4f}")
    print(f"vref_untrimmed_error_mv = {(readings['vref_true'] - trim.VREF_TARGET) * 1e3:.4f}")
    try:
        code = trim.new_code(0, readings["v_o"], readings["v_ptat"], readings["v_ref"])
    except trim.TrimError as error:
        sys.exit(f"tc: trim refused the readings: {error}")
    print(f"trim_code = {code}")

    temps, vref = sweep(folder, code)
    vref_27 = at_27(temps, vref)
    print(f"box_tc_ppm = {box_tc(temps, vref):.4f}")
    print(f"vref_trimmed_v = {vref_27:.6f}")
    print(f"vref_trim_error_mv = {(vref_27 - trim.VREF_TARGET) * 1e3:.4f}")
    np.savetxt(folder / "tc_trimmed.txt", np.column_stack([temps, vref]),
               header=f"temperature_c vref_v_code_{code}")

    # Best code on a typical part: VREF is linear in the code (the tap only picks a voltage), so two
    # sweeps at -16 and +15 place every code within 16 of nominal, and the best one is swept again.
    if corner == "tt" and not seed:
        low, high = -16, 15
        _, vref_low = sweep(folder, low)
        _, vref_high = sweep(folder, high)
        estimate = {candidate: box_tc(temps, vref_low + (candidate - low) / (high - low) * (vref_high - vref_low))
                    for candidate in range(low, high + 1)}
        best = min(estimate, key=estimate.get)

        # Continuous setting of least box TC, the trim target's reference: a coarse pass over the
        # codes, then steps of a thousandth of a code around the best one
        def interpolated(setting):
            return vref_low + (setting - low) / (high - low) * (vref_high - vref_low)

        fine = np.arange(best - 1, best + 1.0005, 0.001)
        fine_tc = [box_tc(temps, interpolated(setting)) for setting in fine]
        zero_tc = float(fine[int(np.argmin(fine_tc))])
        print(f"zero_tc_code = {zero_tc:.3f}")
        print(f"zero_tc_box_tc_ppm = {min(fine_tc):.4f}")
        print(f"zero_tc_vref_v = {at_27(temps, interpolated(zero_tc)):.6f}")
        temps_best, vref_best = sweep(folder, best)
        print(f"best_code = {best}")
        print(f"best_box_tc_estimate_ppm = {estimate[best]:.4f}")
        print(f"best_box_tc_ppm = {box_tc(temps_best, vref_best):.4f}")
        print(f"vref_best_v = {at_27(temps_best, vref_best):.6f}")
        np.savetxt(folder / "tc_sweep.txt", np.column_stack([temps, vref, temps_best, vref_best]),
                   header=f"temperature_c vref_v_code_{code} temperature_c vref_v_code_{best}")


if __name__ == "__main__":
    main()
