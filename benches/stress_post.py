"""Stress figures: every hv MOS above 3.3 V, by state, from the stress bench's raw files."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bgr import netlist  # noqa: E402

STATES = ["enabled", "disabled", "select_v_o", "select_vptat", "select_vref", "startup"]
DC_STATES = STATES[:-1]
LIMIT = 3.3   # V, gate-source rating of hv MOS in the process specification

# Devices that swing rail to rail by design: the shifters, the test mux, and every device whose
# gate sits on a logic net or on a supply rail. The rest are analog devices, whose gate oxide must
# stay at 3.3 V or less in every DC state. The start-up state is left out of that count, because
# the long stacks' inner nodes reach 9 V there in the model alone (design notes).
LOGIC_CELLS = re.compile(r"\.x(shift\d|dnshift|mux)\.")
LOGIC_NETS = re.compile(r"^(vdd|0|en|enb|trim\d|trimb\d|sel_h\d|sel_hb\d|ptest_h|ptest_hb|down|vok|dead|q|qb|isense)$")


def local_net(node):
    """A node's own name, without the instance path that ngspice or an extracted netlist adds."""
    name = node.rsplit(".", 1)[-1]
    return re.sub(r"^(x[a-z0-9]+_)+", "", name)


def swings_rail_to_rail(path, pins):
    return bool(LOGIC_CELLS.search(path)) or bool(LOGIC_NETS.match(local_net(pins["g"])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wrappers = [ROOT / "cells" / f"{name}.sp" for name in ("bgr_top", "bgr_core", "bgr_buffer", "bgr_summer")]
    text = "\n".join(path.read_text() for path in [folder / "cells.spice", *wrappers])
    subcircuits = netlist.read_subcircuits(text)
    nodes = "vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel1 vok_l atest vref".split()
    devices = netlist.flatten(subcircuits, "xtop", "bgr_top", nodes)
    if not devices:
        sys.exit("stress: no hv MOS found under bgr_top")

    gates = {path: pins for path, _, pins in devices}
    over, worst, analog = [], 0.0, set()
    for state in STATES:
        points = netlist.read_ascii_raw(folder / f"stress_{state}.raw")
        peak = {}
        for point in points:
            for path, model, vgs, vgd, vds in netlist.worst_stress(devices, point):
                old = peak.get(path, (model, 0.0, 0.0, 0.0))
                peak[path] = (model, max(old[1], vgs), max(old[2], vgd), max(old[3], vds))
        for path, (model, vgs, vgd, vds) in sorted(peak.items()):
            top = max(vgs, vgd, vds)
            worst = max(worst, top)
            if top > LIMIT + 1e-3:
                over.append((state, path, model, vgs, vgd, vds))
            if state in DC_STATES and max(vgs, vgd) > LIMIT + 1e-3 and not swings_rail_to_rail(path, gates[path]):
                analog.add(path)
        print(f"stress_{state}_max_v = {max(max(v[1:]) for v in peak.values()):.4f}")

    with open(folder / "stress_table.txt", "w") as table:
        table.write("state device model vgs vgd vds\n")
        for row in over:
            table.write(f"{row[0]} {row[1]} {row[2]} {row[3]:.3f} {row[4]:.3f} {row[5]:.3f}\n")
    for row in over:
        print(f"over 3.3 V: {row[0]} {row[1]} vgs {row[3]:.2f} vgd {row[4]:.2f} vds {row[5]:.2f}")
    print(f"devices = {len(devices)}")
    for path in sorted(analog):
        print(f"analog gate oxide over 3.3 V: {path} (gate {gates[path]['g']})")
    print(f"over_3v3 = {len({row[1] for row in over})}")
    print(f"analog_oxide_over_3v3 = {len(analog)}")
    print(f"max_v = {worst:.4f}")


if __name__ == "__main__":
    main()
