"""Our own count of LU.b and wide-metal spacing violations in a GDS (exit 1 on any, 2 if unreadable)."""
import argparse
import math
import os
import re
import sys

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# rule, layer, width over which a line is wide, parallel run over which it counts, least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24), ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24), ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24), ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24), ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
LATCH_UP_REACH = 20.0


class Unreadable(Exception):
    pass


def layer_numbers(path):
    """Drawing layers of the kit's layer table, by name: {"Metal1": (8, 0), ...}."""
    try:
        text = open(path).read()
    except OSError as error:
        raise Unreadable(f"cannot read the kit's layer table {path}: {error}")
    numbers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<.]+)\.drawing</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            numbers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    needed = {"Activ", "pSD", "NWell", "Cont", "GatPoly", "TopMetal2"} | {f"Metal{n}" for n in range(1, 6)}
    if needed - set(numbers):
        raise Unreadable(f"the layer table lacks {sorted(needed - set(numbers))}")
    return numbers


def read(gds, top=None):
    if not os.path.isfile(gds):
        raise Unreadable(f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {gds}: {error}")
    if top:
        if not layout.has_cell(top):
            raise Unreadable(f"{gds} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unreadable(f"{gds} has {len(tops)} top cells; name one with --top")
        cell = layout.cell(tops[0])
    return layout, cell


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius, points=64):
    # inscribed, so that the reach is never overstated
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latch_up(layout, cell, numbers):
    """Pieces of N+ Activ outside NWell farther than 20 um from a substrate tie."""
    activ = region(layout, cell, numbers, "Activ")
    psd = region(layout, cell, numbers, "pSD")
    nwell = region(layout, cell, numbers, "NWell")
    cont = region(layout, cell, numbers, "Cont")
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = round(LATCH_UP_REACH / layout.dbu)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(circle(reach), False))
    covered.merge()
    return (n_plus - covered).count()


def wide_spacing(layout, cell, numbers, layer, width, run, space):
    """Pairs of edges closer than space over a parallel run above run, beside a part wider than width."""
    metal = region(layout, cell, numbers, layer)
    if metal.is_empty():
        return 0
    dbu = layout.dbu
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1)
    found = 0
    for pair in pairs.each():
        near = db.Region([db.Box(edge.bbox()).enlarged(1) for edge in (pair.first, pair.second)])
        if not (near & wide).is_empty():
            found += 1
    return found


def measure(gds, top=None, table=None):
    numbers = layer_numbers(table or os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_TABLE))
    layout, cell = read(gds, top)
    counts = {"LU.b": latch_up(layout, cell, numbers)}
    for rule, layer, width, run, space in SPACING:
        counts[rule] = wide_spacing(layout, cell, numbers, layer, width, run, space)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        counts = measure(args.gds, args.top)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for rule, count in counts.items():
        print(f"{rule} = {count}")
    total = sum(counts.values())
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
