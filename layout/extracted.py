"""Copy of the drawn core's extracted netlist with npn13G2 self-heating off, as in the schematic.

The layout carries no instance parameters, so the extracted npn13G2 units come back with the
card's selft=1, and the thermal nodes of the array make the whole-circuit operating points fail
(NaN in the temperature limiter). The schematic runs them with selft=0 for the same reason.
"""

import re
import sys
from pathlib import Path


def without_self_heating(text):
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() == "npn13g2" for word in words):
            if any(word.lower().startswith("selft=") for word in words):
                raise ValueError(f"already sets selft: {line!r}")
            line += " selft=0"
            count += 1
        lines.append(line)
    if not count:
        raise ValueError("no npn13G2 instance found")
    if not re.search(r"(?im)^\.subckt\s+\S+", text) or not re.search(r"(?im)^\.ends", text):
        raise ValueError("no complete .subckt")
    return "\n".join(lines) + "\n", count


def main(source, target):
    try:
        text, count = without_self_heating(Path(source).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"extracted: {source}: {error}")
    Path(target).write_text(text)
    print(f"wrote {target}: {count} npn13G2 units with selft=0")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted.py EXTRACTED.spice OUT.spice")
    main(*sys.argv[1:])
