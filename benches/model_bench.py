"""model bench: block runs, the model fitted to them, and the transistor sweep at the model's trim code."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bgr import model, trim  # noqa: E402
import tc  # noqa: E402

SWEEP = "dc temp 125 -40 -1"
POINTS = 166
NOISE_BAND = (0.1, 10.0)
CHAIN_DROP_MIN = 0.2   # V from V_O to V_BE2; below it the core has no PTAT current
BIAS_OUTPUTS = ("ib_vtoi", "ib_sum", "ib_buf")


def fail(message):
    sys.exit(f"model: {message}")


def deck_head(title, includes=()):
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT}/cells/{name}"' for name in includes]
    # Each point of a sweep starts from the last one, and with reltol=1e-4 Newton stopped 36 uV short
    # on an npn unit at every 1 K step (tt, 27 C, against a fresh operating point), so the block runs
    # tighten it
    lines.append(".option method=gear reltol=1e-6 rshunt=1e12")
    return lines


def run(folder, name, lines, control):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail(f"{name} ran past 10 minutes")
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal|.*Timestep too small)", text, re.I):
        fail(f"ngspice failed in {name}, see {deck.with_suffix('.log')}")
    return done.stdout


def unit(name, node):
    return f"x{name} {node} {node} 0 0 npn13G2 Nx=1 selft=0"


# Block runs

def npn_run(folder):
    lines = deck_head("model block run: npn13G2 units over temperature")
    for index, current in enumerate(model.NPN_CURRENTS):
        lines += [f"i{index} 0 q{index} dc {current:g}", unit(f"q{index}", f"q{index}")]
    names = " ".join(f"v(q{index})" for index in range(len(model.NPN_CURRENTS)))
    run(folder, "npn", lines, [SWEEP, f"wrdata npn.txt {names}"])


def core_run(folder):
    """The drawn core with its bias, start-up, trim chain at code 0 and Q3 fed from an ideal source.

    Returns the bias currents of the V-to-I, the summer and the buffer against temperature, which
    the other block runs take in place of bgr_bias.
    """
    lines = deck_head("model block run: Kuijk core, I_PTAT over temperature", ["bgr_core.sp"]) + [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en stup ib_core ib_vtoi ib_sum ib_buf vbn bgr_bias",
        "xstartup vdd 0 en stup vbn pg stage1 isense vok bgr_startup",
        "xcore vdd 0 en ib_core pg stage1 isense iptat_o vbe2 vbe3 vptat 0 vdd bgr_core",
        "vchain iptat_o chain_top dc 0",
        "xtrim vdd 0 chain_top vbe2 v_o 0 0 0 0 0 0 bgr_trim",
        # the bias outputs of the other blocks sink from a V_SG-like level, Q3 takes about I3
        *[f"v{name} {name} 0 {{vdd-1}}" for name in BIAS_OUTPUTS],
        "iq3 vdd vbe3 dc 2.1u",
    ]
    control = [tc.OPTRAN, SWEEP, "let chain = v(v_o) - v(vbe2)", "wrdata core.txt i(vchain)",
               "wrdata core_chain.txt chain", *[f"let {name} = -i(v{name})" for name in BIAS_OUTPUTS],
               f"wrdata core_bias.txt {' '.join(BIAS_OUTPUTS)}"]
    run(folder, "core", lines, control)
    chain = read_table(folder / "core_chain.txt", 1)[:, 1]
    if chain.min() < CHAIN_DROP_MIN:
        fail(f"core run: no PTAT current at some temperature ({chain.min():.3f} V across the chain)")
    table = read_table(folder / "core_bias.txt", len(BIAS_OUTPUTS))
    currents = {name: table[:, 2 * index + 1] for index, name in enumerate(BIAS_OUTPUTS)}
    for name, values in currents.items():
        if values.min() <= 0:
            fail(f"core run: bgr_bias gives {name} no current at some temperature")
    return table[:, 0], currents


def bias_sink(name, node, temps, currents):
    """A sink that follows bgr_bias's output current with temperature, as a table in temper."""
    order = np.argsort(temps)
    pairs = [f"{temps[index]:g},{currents[index]:.6e}" for index in order]
    rows = [", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return [f"b{name} {node} 0 i=pwl(temper,", *[f"+ {row}{',' if number < len(rows) - 1 else ')'}"
                                                 for number, row in enumerate(rows)]]


def chain_run(folder):
    """Trim chain copies at three codes from an ideal current, and replicas of R1 and R_T."""
    lines = deck_head("model block run: trim chain, R1 and R_T over temperature") + [
        "vsupply vdd 0 {vdd}", "vbottom vbe2 0 dc 0.65"]
    names = []
    for index, code in enumerate(model.CHAIN_CODES):
        bits = round(code + 64 * (code < 0))
        pins = " ".join("vdd" if bits >> bit & 1 else "0" for bit in range(6))
        lines += [f"i{index} 0 top{index} dc {model.CHAIN_CURRENT:g}",
                  f"xtrim{index} vdd 0 top{index} vbe2 out{index} {pins} bgr_trim"]
        names.append(f"code{index}")
    for name in ("r1", "rt"):
        lines.append(f"v{name} {name}_0 0 dc {model.RESISTOR_VOLTAGE:g}")
        nodes = [f"{name}_{index}" for index in range(5)] + ["0"]
        lines += [f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 rppd w=1u l=10u b=0" for index in range(5)]
    control = [SWEEP]
    control += [f"let code{index} = (v(out{index}) - v(vbe2)) / {model.CHAIN_CURRENT:g}"
                for index in range(len(model.CHAIN_CODES))]
    control += [f"let r1 = {model.RESISTOR_VOLTAGE:g} / (-i(vr1))", f"let r_t = {model.RESISTOR_VOLTAGE:g} / (-i(vrt))",
                f"wrdata chain.txt {' '.join(names)} r1 r_t"]
    run(folder, "chain", lines, control)


def vtoi_run(folder, temps, bias):
    """bgr_vtoi alone: V_O from a source, Q3 of four units, bias as bgr_bias gives it."""
    lines = deck_head("model block run: V-to-I converter over temperature") + [
        ".param vo=1.0", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
        *bias_sink("ib", "ib", temps, bias["ib_vtoi"]), "vvo v_o 0 dc {vo}",
        "xvtoi vdd 0 en v_o ib i3_out vc vc bgr_vtoi", "vi3 i3_out vbe3 dc 0",
        *[unit(f"q3_{index}", "vbe3") for index in range(4)]]
    control = [tc.OPTRAN]
    for index, value in enumerate(model.VTOI_V_O):
        control += [f"alterparam vo={value:g}", "reset", SWEEP, f"wrdata vtoi_{index}.txt i(vi3)"]
    run(folder, "vtoi", lines, control)


def summer_run(folder, temps, bias):
    """Summer and buffer from sources: V_BE2 from four units at 6 uA, V_BE3 a set step below it.

    The buffer's offset follows its bias current (-147 uV at 2 uA and -213 uV at 3 uA, 125 C,
    ff_hot), so both blocks take bgr_bias's currents rather than a fixed 2 uA.
    """
    lines = deck_head("model block run: summer and buffer over temperature", ["bgr_summer.sp", "bgr_buffer.sp"]) + [
        ".param dv=0.018 vo=1.0", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
        *bias_sink("sum", "ib_sum", temps, bias["ib_sum"]), *bias_sink("buf", "ib_buf", temps, bias["ib_buf"]),
        "iq2 vdd vbe2 dc 6u", *[unit(f"q2_{index}", "vbe2") for index in range(4)],
        "vdv vbe2 vbe3 dc {dv}", "vvo v_o 0 dc {vo}",
        "xsummer vdd 0 en vbe2 vbe3 v_o vref_i ib_sum bgr_summer",
        "xbuffer vdd 0 en vref_i vref ib_buf bgr_buffer"]
    control = [tc.OPTRAN]
    for index, (step, level) in enumerate(model.SUMMER_POINTS):
        control += [f"alterparam dv={step:g}", f"alterparam vo={level:g}", "reset", SWEEP,
                    f"wrdata summer_{index}.txt v(vref)"]
    run(folder, "summer", lines, control)


def read_table(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path.name}: {error}")
    if table.shape != (POINTS, 2 * count) or not np.all(np.isfinite(table)):
        fail(f"{path.name}: {table.shape[0]} rows of {table.shape[1]} columns, expected {POINTS} of {2 * count}")
    return table


# Noise

def noise(folder, code):
    """VREF noise from 0.1 to 10 Hz in one .noise run of the whole circuit, on ngspice's default solver."""
    low, high = NOISE_BAND
    control = "\n".join([
        f"alterparam code={code}", "reset", "op",
        "let chain = v(xtop.iptat_o) - v(xtop.vbe2)", "print chain",
        f"noise v(vref) vsupply dec 20 {low:g} {high:g}",
        "print onoise_total"])
    text = tc.run(folder, "noise", control, solver="sparse")
    chain = tc.values(text, "chain")[0]
    if chain < CHAIN_DROP_MIN:
        fail(f"noise run: no PTAT current at the operating point ({chain:.3f} V across the chain)")
    return tc.values(text, "onoise_total")[-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # block runs and the model
    npn_run(folder)
    temps, bias = core_run(folder)
    chain_run(folder)
    vtoi_run(folder, temps, bias)
    summer_run(folder, temps, bias)
    try:
        parameters = model.fit(model.read_runs(folder))
        result = model.trimmed(parameters)
    except model.ModelError as error:
        fail(str(error))

    room = model.room_index(parameters)
    code = result["code"]
    for name, value in result["readings"].items():
        print(f"reading_{name}_v = {value:.6f}")
    print(f"trim_code = {code}")
    print(f"vref_trimmed_v = {result['vref'][room]:.6f}")
    print(f"gain_27 = {parameters.gain[room]:.4f}")
    print(f"core_offset_27_mv = {parameters.core_offset[room] * 1e3:.4f}")
    print(f"vref_per_vos1 = {model.sensitivity(parameters, 'v_os1'):.3f}")
    print(f"vref_per_vos2 = {model.sensitivity(parameters, 'v_os2'):.3f}")

    # the whole circuit: its own readings, then the sweep at the model's code
    found = tc.read_at_27(folder, 0)
    try:
        print(f"transistor_trim_code = {trim.new_code(0, found['v_o'], found['v_ptat'], found['v_ref'])}")
    except trim.TrimError as error:
        print(f"note: trim refused the transistor readings: {error}", file=sys.stderr)
    for name in ("v_o", "v_ptat", "v_ref"):
        print(f"reading_{name}_error_mv = {(result['readings'][name] - found[name]) * 1e3:.4f}")
    temps, vref_transistor = tc.sweep(folder, code)
    order = np.argsort(temps)
    temps, vref_transistor = temps[order], vref_transistor[order]
    if temps.shape != parameters.temps.shape or np.abs(temps - np.sort(parameters.temps)).max() > 1e-6:
        fail("the transistor sweep and the block runs have different temperatures")
    vref_model = result["vref"][np.argsort(parameters.temps)]
    try:
        transistor_box = model.box_tc(temps, vref_transistor)
    except model.ModelError as error:
        fail(f"transistor sweep: {error}")
    print(f"transistor_box_tc_ppm = {transistor_box:.4f}")
    print(f"box_tc_ppm = {result['box_tc_ppm']:.4f}")
    print(f"tc_agreement_ppm = {abs(result['box_tc_ppm'] - transistor_box):.4f}")
    print(f"vref_error_max_mv = {np.abs(vref_model - vref_transistor).max() * 1e3:.4f}")
    np.savetxt(folder / "model_tc.txt", np.column_stack([temps, vref_model, vref_transistor]),
               header=f"temperature_c vref_model_v vref_transistor_v code {code}")

    # noise of the whole circuit at the same code
    total = noise(folder, code)
    if not math.isfinite(total) or total <= 0:
        fail(f"noise run gave {total!r}")
    print(f"noise_uv_rms = {total * 1e6:.4f}")
    print("note: noise_uv_rms is an estimate from .noise of the whole circuit at its operating point, 0.1 to 10 Hz",
          file=sys.stderr)


if __name__ == "__main__":
    main()
