"""Flat list of the kit MOS devices in a hierarchy of SPICE subcircuits, with ngspice's node names."""

import re

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A netlist that can't be flattened."""


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model, params)])} of every .subckt in the text."""
    lines, joined = [], ""
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    if joined:
        lines.append(joined)

    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{line!r}: an instance needs nodes and a model")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((head, nodes[:-1], nodes[-1], params))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def flatten(subcircuits, instance, model, nodes):
    """[(path, model, {port: node}, {param: text})] of the kit MOS under one instance of a subcircuit."""
    if model not in subcircuits:
        raise NetlistError(f"{instance}: no subcircuit {model}")
    ports, children = subcircuits[model]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    outside = dict(zip(ports, nodes))
    found = []
    for name, child_nodes, child_model, params in children:
        mapped = [outside.get(node, node if node in ("0", "gnd") else f"{instance}.{node}") for node in child_nodes]
        if child_model in MOS_MODELS:
            found.append((f"{instance}.{name}", child_model, dict(zip(("d", "g", "s", "b"), mapped)), params))
        elif child_model in subcircuits:
            found += flatten(subcircuits, f"{instance}.{name}", child_model, mapped)
    return found


def worst_stress(devices, voltages):
    """[(path, model, vgs, vgd, vds)] with each largest magnitude, from {node: volts}."""
    def volts(node):
        if node in ("0", "gnd"):
            return 0.0
        if node not in voltages:
            raise NetlistError(f"no voltage for node {node}")
        return voltages[node]

    table = []
    for path, model, pins, *_ in devices:
        d, g, s = (volts(pins[name]) for name in ("d", "g", "s"))
        table.append((path, model, abs(g - s), abs(g - d), abs(d - s)))
    return table


def read_ascii_raw(path):
    """[{node: volts}] for each point of an ngspice ASCII raw file (node voltages only)."""
    text = open(path, encoding="ascii", errors="replace").read()
    match = re.search(r"(?s)Variables:\n(.*?)\nValues:\n(.*)", text)
    if not match:
        raise NetlistError(f"{path}: not an ASCII raw file")
    names = []
    for line in match[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            names.append(words[1].lower())
    numbers = match[2].split()
    points = []
    width = len(names) + 1
    if not names or len(numbers) % width:
        raise NetlistError(f"{path}: values do not fit {len(names)} variables")
    for start in range(0, len(numbers), width):
        row = [float(word.split(",")[0]) for word in numbers[start + 1:start + width]]
        points.append({re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in zip(names, row)})
    return points


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 0.6u, 5e-06 or 2meg, as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


UNNAMED = re.compile(r"(^|\.)net_[0-9_]+$")


def trace_extracted(extracted, schematic):
    """{extracted path: [schematic paths]} for the MOS of a drawn block, matched by model, L and nets.

    Both lists come from flatten() of the same hierarchy, one with the block's extracted netlist
    (devices x0, x1, ... and nets flattened to xamp_tail) and one with its schematic. A schematic
    net below the block is compared in the extracted spelling, and a net that the extraction left
    unnamed (net_5_28_169_3) matches any. Dummies, with drain, gate and source on one net, are
    left out. Every extracted device must match, and every schematic device must be matched.
    """
    def spelled(node, block):
        if node.startswith(block + "."):
            return block + "." + node[len(block) + 1:].replace(".", "_")
        return node

    def same(extracted_node, schematic_node):
        return bool(UNNAMED.search(extracted_node)) or extracted_node == schematic_node

    traced, used = {}, set()
    for path, model, pins, params in extracted:
        if len({pins["d"], pins["g"], pins["s"]}) == 1:
            continue
        block = path.rsplit(".", 1)[0]
        length = spice_number(params.get("l", "0"))
        found = []
        for other, other_model, other_pins, other_params in schematic:
            if other_model != model or not other.startswith(block + "."):
                continue
            if abs(spice_number(other_params.get("l", "0")) - length) > 1e-9:
                continue
            d, g, s, b = (spelled(other_pins[pin], block) for pin in ("d", "g", "s", "b"))
            if not (same(pins["g"], g) and same(pins["b"], b)):
                continue
            if (same(pins["d"], d) and same(pins["s"], s)) or (same(pins["d"], s) and same(pins["s"], d)):
                found.append(other)
        if not found:
            raise NetlistError(f"extracted device {path} ({model}, {pins}) matches no schematic device")
        traced[path] = sorted(found)
        used.update(found)
    blocks = {path.rsplit(".", 1)[0] for path, *_ in extracted}
    missed = [path for path, *_ in schematic if any(path.startswith(block + ".") for block in blocks) and path not in used]
    if missed:
        raise NetlistError(f"schematic devices with no extracted match: {', '.join(missed)}")
    return traced
