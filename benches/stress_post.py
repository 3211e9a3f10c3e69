"""Oxide stress: every hv MOS above 3.3 V, by state, from the raw files of the stress or powerdown bench."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bgr import netlist  # noqa: E402

DC_STATES = ["enabled", "disabled", "select_v_o", "select_vptat", "select_vref"]
# The stress bench's states; the powerdown bench names its own (disabled), taken without rshunt
STRESS_STATES = ["enabled", "select_v_o", "select_vptat", "select_vref", "startup", "start_en"]
LIMIT = 3.3           # V, gate-source rating of hv MOS in the process specification
# s, the end of each start-up transient: a VDD ramp with EN tied to VDD, and EN rising at 3.6 V
TRANSIENT_END = {"startup": 60e-6, "start_en": 60e-6}
RAIL_TO_RAIL = ROOT / "benches" / "stress_rail_to_rail.txt"
WRAPPERS = ("bgr_top", "bgr_core", "bgr_buffer", "bgr_summer")
DRAWN = ("bgr_kuijk", "bgr_opamp")
PINS = "vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel1 vok_l atest vref".split()


class StressError(ValueError):
    """A list or a run that the stress figures can't be taken from."""


def read_rail_to_rail(text):
    """[(pattern, reason)] from the list: an instance path with * and ? inside one name, then a reason."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise StressError(f"line {number}: {words[0]} has no reason")
        entries.append((words[0].lower(), words[1].strip()))
    if not entries:
        raise StressError("the rail-to-rail list is empty")
    return entries


def pattern_regex(pattern):
    text = ""
    for part in re.split(r"(\*|\?|\[[^\]]*\])", pattern):
        if part == "*":
            text += r"[^.]*"
        elif part == "?":
            text += r"[^.]"
        elif part.startswith("["):
            text += part
        else:
            text += re.escape(part)
    return re.compile(text + "$")


def exempt_paths(entries, paths):
    """{path: reason} of the listed devices; an entry that names no device is an error."""
    exempt = {}
    for pattern, reason in entries:
        regex = pattern_regex(pattern)
        matched = [path for path in paths if regex.match(path)]
        if not matched:
            raise StressError(f"{pattern} in the rail-to-rail list names no device")
        for path in matched:
            exempt.setdefault(path, reason)
    return exempt


def analog_offenders(peaks, names, exempt):
    """[(state, name, vgs, vgd, vds)] of analog devices above the limit gate-source or gate-drain.

    peaks is {state: {simulated path: (vgs, vgd, vds)}}; names maps a simulated path to the
    schematic paths it stands for, and a device is exempt only if all of them are listed.
    """
    found = []
    for state, table in peaks.items():
        for path, (vgs, vgd, vds) in sorted(table.items()):
            if max(vgs, vgd) <= LIMIT + 1e-3:
                continue
            listed = [name in exempt for name in names.get(path, [path])]
            if all(listed):
                continue
            if any(listed):
                raise StressError(f"{path} stands for listed and unlisted devices: {names[path]}")
            found.append((state, path, vgs, vgd, vds))
    return found


def devices_and_names(folder):
    """The simulated MOS, and {simulated path: [schematic paths]} for those of the drawn core."""
    wrappers = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in WRAPPERS)
    simulated = netlist.read_subcircuits((folder / "cells.spice").read_text() + "\n" + wrappers)
    devices = netlist.flatten(simulated, "xtop", "bgr_top", PINS)
    if not devices:
        raise StressError("no hv MOS found under bgr_top")

    drawn = dict(simulated)
    for name in DRAWN:
        drawn.update(netlist.read_subcircuits((ROOT / "cells" / f"{name}.sp").read_text()))
    schematic = netlist.flatten(drawn, "xtop", "bgr_top", PINS)
    schematic_paths = {path for path, *_ in schematic}
    simulated_paths = {path for path, *_ in devices}
    names = netlist.trace_extracted([d for d in devices if d[0] not in schematic_paths],
                                    [d for d in schematic if d[0] not in simulated_paths])
    for path in simulated_paths & schematic_paths:
        names[path] = [path]
    return devices, names, sorted(schematic_paths)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    states = sys.argv[1:] or STRESS_STATES
    unknown = [state for state in states if state not in DC_STATES + list(TRANSIENT_END)]
    if unknown:
        sys.exit(f"stress: no state {', '.join(unknown)}")
    try:
        devices, names, schematic_paths = devices_and_names(folder)
        exempt = exempt_paths(read_rail_to_rail(RAIL_TO_RAIL.read_text()), schematic_paths)
    except (OSError, StressError, netlist.NetlistError) as error:
        sys.exit(f"stress: {error}")

    missing = [state for state in states if not (folder / f"stress_{state}.raw").exists()]
    if missing:
        sys.exit(f"stress: no result for {', '.join(missing)} (op or tran failed, see the run log)")

    peaks, worst, over = {}, 0.0, []
    for state in states:
        points = netlist.read_ascii_raw(folder / f"stress_{state}.raw")
        if state in DC_STATES and len(points) != 1:
            sys.exit(f"stress: {state} holds {len(points)} points, not one operating point")
        if state in TRANSIENT_END and points[-1].get("time", 0.0) < TRANSIENT_END[state] * (1 - 1e-6):
            sys.exit(f"stress: the {state} transient stopped at {points[-1].get('time', 0.0):.3g} s")
        peak = {}
        for point in points:
            for path, _, vgs, vgd, vds in netlist.worst_stress(devices, point):
                old = peak.get(path, (0.0, 0.0, 0.0))
                peak[path] = (max(old[0], vgs), max(old[1], vgd), max(old[2], vds))
        peaks[state] = peak
        for path, values in peak.items():
            worst = max(worst, max(values))
            if max(values) > LIMIT + 1e-3:
                over.append((state, path, *values))
        print(f"stress_{state}_max_v = {max(max(v) for v in peak.values()):.4f}")

    try:
        analog = analog_offenders(peaks, names, exempt)
    except StressError as error:
        sys.exit(f"stress: {error}")

    def label(path):
        traced = names.get(path, [path])
        return path if traced == [path] else f"{path} ({' '.join(traced)})"

    with open(folder / "stress_table.txt", "w") as table:
        table.write("state device vgs vgd vds rail_to_rail\n")
        for state, path, vgs, vgd, vds in over:
            listed = "yes" if all(name in exempt for name in names.get(path, [path])) else "no"
            table.write(f"{state} {label(path)} {vgs:.3f} {vgd:.3f} {vds:.3f} {listed}\n")
    print(f"devices = {len(devices)}")
    for state, path, vgs, vgd, vds in analog:
        print(f"analog device over 3.3 V: {state} {label(path)} vgs {vgs:.2f} vgd {vgd:.2f} vds {vds:.2f}")
    print(f"over_3v3 = {len({row[1] for row in over})}")
    print(f"analog_oxide_over_3v3 = {len({row[1] for row in analog})}")
    print(f"max_v = {worst:.4f}")


if __name__ == "__main__":
    main()
