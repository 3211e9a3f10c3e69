"""Flat list of the kit MOS devices in a hierarchy of SPICE subcircuits, with ngspice's node names."""

import re

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A netlist that can't be flattened."""


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the text."""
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
            found[current][1].append((head, nodes[:-1], nodes[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def flatten(subcircuits, instance, model, nodes):
    """[(path, model, {port: node})] of the kit MOS under one instance of a subcircuit."""
    if model not in subcircuits:
        raise NetlistError(f"{instance}: no subcircuit {model}")
    ports, children = subcircuits[model]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    outside = dict(zip(ports, nodes))
    found = []
    for name, child_nodes, child_model in children:
        mapped = [outside.get(node, node if node in ("0", "gnd") else f"{instance}.{node}") for node in child_nodes]
        if child_model in MOS_MODELS:
            found.append((f"{instance}.{name}", child_model, dict(zip(("d", "g", "s", "b"), mapped))))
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
    for path, model, pins in devices:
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
