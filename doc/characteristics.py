"""Electrical characteristics table of the datasheet, typed out from a sign-off run's folder.

Usage: characteristics.py RUN_FOLDER "RUN NAME" > doc/characteristics.rst
RUN_FOLDER is a signoff run's build/signoff/bgr; RUN NAME says which run it was (commit, date).
Rows with a value in spec/values.csv take it from there. A row whose runs only partly gave a
figure has no line in values.csv, so its figures are read from each run's post.log, and the runs
without one are counted as giving no figure.
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each bench's figure comes from
SOURCE = {
    "tc": "whole circuit, extracted core",
    "psrr": "whole circuit, extracted core",
    "startup": "whole circuit, extracted core",
    "testload": "whole circuit with logic, extracted core",
    "top": "whole circuit with logic, extracted core",
    "sequence": "whole circuit with logic, extracted core",
    "vddl_loss": "whole circuit with logic, extracted core",
    "trim": "whole circuit, extracted core",
    "idd": "whole circuit, extracted core",
    "stress": "whole circuit, extracted core",
    "powerdown": "whole circuit, extracted core, EN low",
    "start": "whole circuit, extracted core, from power-down",
    "opamp": "core op-amp alone, schematic",
    "stability": "loop benches, extracted core and schematic blocks",
    "model": "model, from block runs of the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed netlist, OpenROAD",
}


def rows():
    """Every row of the locked limits and of the project's own configuration, in file order."""
    found = []
    for path in (ROOT / "signoff/bgr.limits.toml", ROOT / "signoff/bgr.toml"):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        unit = ""
        text = "reported"
    text = f"{text} {unit}".strip()
    return text + (" (stretch)" if row.get("stretch") else "")


def values_csv(run):
    path = run / "spec/values.csv"
    if not path.exists():
        sys.exit(f"characteristics: {path} is missing")
    found = defaultdict(list)
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            found[entry["row"]].append((entry["where"], float(entry["value"])))
    return found


def run_where(name):
    """'tt_tramp_1e-05' -> 'tt tramp=1e-05', 'ss_cold_tvdd_0' -> 'ss_cold tvdd=0', 'ff_hot' -> 'ff_hot'."""
    for corner in CORNERS:
        if name == corner:
            return corner
        if name.startswith(corner + "_"):
            key, _, value = name[len(corner) + 1:].partition("_")
            return f"{corner} {key}={value}" if value else f"{corner} {key}"
    return name


def from_post_logs(run, bench, figure):
    """(where, value) of each run folder of a bench, None where the run printed no figure."""
    found = []
    for folder in sorted((run / "spec" / bench).glob("*")):
        if not folder.is_dir():
            continue
        where = run_where(folder.name)
        log = folder / "post.log"
        match = re.search(rf"(?m)^{re.escape(figure)}\s*=\s*(\S+)", log.read_text()) if log.exists() else None
        found.append((where, float(match.group(1)) if match else None))
    return found


def worst(row, values):
    """The value nearest to (or past) the limit; the span when the row has no one-sided limit."""
    if not values:
        return "-"
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return f"{max(values):.4g}"
    if low is not None and high is None:
        return f"{min(values):.4g}"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def main(run, name):
    measured = values_csv(run)
    lines = [
        ".. Typed out by doc/characteristics.py from the sign-off run named below; do not edit by hand.",
        "",
        f"Figures from {name}. Each cell gives the worst figure at that corner (the span for a",
        "two-sided limit or a reported figure); mismatch rows are at tt over the 30 fixed-seed samples.",
        "A dash means that no run there gave a figure, 'n of m' that only n of its m runs did, and an",
        "empty cell that the row is not run at that corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - tt",
        "     - ss_cold",
        "     - ff_hot",
        "     - Source",
    ]
    for row in rows():
        bench, figure = row["figure"].split(".", 1)
        pairs = measured.get(row["name"])
        partial = False
        if pairs is None:
            pairs = from_post_logs(run, bench, figure)
            partial = any(value is None for _, value in pairs)
        cells = []
        for corner in CORNERS:
            here = [value for where, value in pairs if where.split()[0] == corner]
            given = [value for value in here if value is not None]
            text = worst(row, given) if here else ""
            if partial and here and len(given) < len(here):
                text += f" ({len(given)} of {len(here)})"
            cells.append(text)
        if row.get("corners") == ["tt"]:
            cells[1] = cells[2] = ""
        lines += [f"   * - {row['about']}", f"     - {limit_text(row)}",
                  *[f"     - {cell}" for cell in cells], f"     - {SOURCE.get(bench, bench)}"]
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: characteristics.py RUN_FOLDER 'RUN NAME'")
    main(Path(sys.argv[1]), sys.argv[2])
