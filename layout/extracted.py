"""Copy of the drawn core's extracted netlist for simulation: npn13G2 self-heating off, dummies out.

The layout carries no instance parameters, so the extracted npn13G2 units come back with the
card's selft=1, and the thermal nodes of the array make the whole-circuit operating points fail
(NaN in the temperature limiter). The schematic runs them with selft=0 for the same reason.
A dummy unit whose four pins share one net carries no current and changes no node, but ngspice
starts its junctions at their critical voltage, from which it does not converge, so every
whole-circuit Newton start failed with the array's dummies in. LVS still sees them.
"""

import re
import sys
from pathlib import Path


def without_self_heating(text):
    lines, count, dummies = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() == "npn13g2" for word in words):
            if any(word.lower().startswith("selft=") for word in words):
                raise ValueError(f"already sets selft: {line!r}")
            if len(words) < 6 or words[5].lower() != "npn13g2":
                raise ValueError(f"not an instance with four pins: {line!r}")
            if len({pin.lower() for pin in words[1:5]}) == 1:
                dummies += 1
                continue
            line += " selft=0"
            count += 1
        lines.append(line)
    if not count:
        raise ValueError("no npn13G2 instance found")
    if not re.search(r"(?im)^\.subckt\s+\S+", text) or not re.search(r"(?im)^\.ends", text):
        raise ValueError("no complete .subckt")
    return "\n".join(lines) + "\n", count, dummies


def main(source, target):
    try:
        text, count, dummies = without_self_heating(Path(source).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"extracted: {source}: {error}")
    Path(target).write_text(text)
    print(f"wrote {target}: {count} npn13G2 units with selft=0, {dummies} dummies left out")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted.py EXTRACTED.spice OUT.spice")
    main(*sys.argv[1:])
