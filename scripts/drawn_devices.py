#!/usr/bin/env python3
"""Split the merged bipolar devices of an extracted netlist back into the instances the layout draws.

The extracted core lists the separately drawn npn13G2 and npn13G2v of one
position as one device of summed Nx. The kit's bipolar mismatch is one draw
of 10 % emitter area per instance whatever its Nx, so the merged netlist gives
each position the mismatch of a single device instead of the average over its
separate ones. Splitting against the schematic, which LVS has matched, restores
one instance and one draw per drawn device.
"""
import argparse
import re
import sys
from collections import defaultdict

BIPOLAR_MODELS = ("npn13g2", "npn13g2v")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_lines(netlist, cell):
    """Each logical line with its lower-case first word, and whether it lies inside the named subcircuit."""
    inside = False
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        yield line, keyword, inside


def split_instance(line):
    """Name, nodes, model and parameters of a subcircuit instance line."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3:
        raise NetlistError(f"unparsable instance line '{line}'")
    parameters = {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"unparsable parameter '{field}' in '{line}'")
            parameters[key.lower()] = value
    return positional[0], [node.lower() for node in positional[1:-1]], positional[-1].lower(), parameters


def subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unparsable subcircuit line '{line}'")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append(line)
    return cells


def number(value):
    match = re.fullmatch(r"([-+0-9.eE]+)(u)?", value.strip("'{}"))
    if not match:
        raise NetlistError(f"unreadable number '{value}'")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def schematic_bipolars(text, cell):
    """Drawn bipolar instances of the flattened cell, by model and c, b, e nets, as a list of Nx."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"schematic has no subcircuit {cell}")
    found = defaultdict(list)

    def walk(name, nets, prefix):
        ports, instances = cells[name]
        for line in instances:
            instance, nodes, model, parameters = split_instance(line)

            def net(node):
                if node in ports:
                    return nets[ports.index(node)]
                return f"{prefix}{node}" if prefix else node

            if model in cells:
                walk(model, [net(node) for node in nodes], f"{prefix}{instance.lower()}_")
            elif model in BIPOLAR_MODELS:
                found[(model, net(nodes[0]), net(nodes[1]), net(nodes[2]))].append(
                    int(number(parameters.get("nx", "1"))))

    walk(cell, cells[cell][0], "")
    return found


def split_merged(netlist, schematic, cell="core"):
    drawn = schematic_bipolars(schematic, cell)
    output = []
    split = 0
    for line, keyword, inside in cell_lines(netlist, cell):
        if not (inside and keyword.startswith("x")):
            output.append(line)
            continue
        name, nodes, model, parameters = split_instance(line)
        if model not in BIPOLAR_MODELS:
            output.append(line)
            continue

        key = (model, *nodes[:3])
        if key not in drawn:
            raise NetlistError(f"{name}: no {model} of the schematic sits at c, b, e = {', '.join(nodes[:3])}")
        merged = int(number(parameters.get("nx", "1")))
        counts = drawn[key]
        if sum(counts) != merged:
            raise NetlistError(f"{name}: Nx {merged} against {sum(counts)} in the schematic at {', '.join(nodes[:3])}")
        if len(counts) == 1:
            output.append(line)
            continue

        rest = [field for field in line.split()[len(nodes) + 2:] if not field.lower().startswith("nx=")]
        for index, count in enumerate(counts, 1):
            output.append(" ".join([f"{name}_{index}", *nodes, model, f"nx={count}", *rest]))
        split += 1
    if split == 0:
        raise NetlistError(f"no merged bipolar device found in {cell}")
    return "\n".join(output) + "\n"


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("netlist", help="netlist with the extracted cell")
    arguments.add_argument("schematic", help="schematic netlist of the cell and its children")
    arguments.add_argument("--cell", default="core")
    arguments.add_argument("-o", "--output", required=True)
    options = arguments.parse_args()
    try:
        with open(options.netlist) as netlist, open(options.schematic) as schematic:
            text = split_merged(netlist.read(), schematic.read(), options.cell.lower())
    except (OSError, NetlistError) as error:
        sys.exit(f"drawn_devices: {error}")
    with open(options.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
