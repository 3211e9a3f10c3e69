"""Stress figures: every hv MOS above 3.3 V, by state, from the stress bench's raw files."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bgr import netlist  # noqa: E402

STATES = ["enabled", "disabled", "select_v_o", "select_vptat", "select_vref", "startup"]
LIMIT = 3.3   # V, gate-source rating of hv MOS in the process specification
ANALOG_LIMIT = 3.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wrappers = [ROOT / "cells" / f"{name}.sp" for name in ("bgr_top", "bgr_core", "bgr_buffer", "bgr_summer")]
    text = "\n".join(path.read_text() for path in [folder / "cells.spice", *wrappers])
    subcircuits = netlist.read_subcircuits(text)
    nodes = "vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel1 vok_l atest vref".split()
    devices = netlist.flatten(subcircuits, "xtop", "bgr_top", nodes)
    if not devices:
        sys.exit("stress: no hv MOS found under bgr_top")

    over, worst = [], 0.0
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
        print(f"stress_{state}_max_v = {max(max(v[1:]) for v in peak.values()):.4f}")

    with open(folder / "stress_table.txt", "w") as table:
        table.write("state device model vgs vgd vds\n")
        for row in over:
            table.write(f"{row[0]} {row[1]} {row[2]} {row[3]:.3f} {row[4]:.3f} {row[5]:.3f}\n")
    for row in over:
        print(f"over 3.3 V: {row[0]} {row[1]} vgs {row[3]:.2f} vgd {row[4]:.2f} vds {row[5]:.2f}")
    print(f"devices = {len(devices)}")
    print(f"over_3v3 = {len({row[1] for row in over})}")
    print(f"max_v = {worst:.4f}")


if __name__ == "__main__":
    main()
