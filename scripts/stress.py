#!/usr/bin/env python3
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError, Plot

PINS = {
    "npn13g2": ("c", "b", "e", "s"),
    "npn13g2v": ("c", "b", "e", "s"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}

# kit devices that carry no stress figure here
OTHER_KIT_DEVICES = {
    "npn13g2l", "pnpmpa", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "rppd", "rhigh",
    "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "dpantenna", "ptap1", "ntap1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "sg13_lv_svaricap",
    "lvsres", "rparasitic",
}

GROUND = {"0", "gnd"}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclass
class Device:
    path: str
    model: str
    terminals: dict
    cells: tuple


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing to continue: '{raw}'")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse_instance(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    end = len(tokens)
    for i, token in enumerate(tokens):
        if "=" in token or token == "params:":
            end = i
            break
    if end < 3:
        raise MeasurementError(f"unparsable instance line '{line}'")
    return Instance(tokens[0], tokens[1:end - 1], tokens[end - 1])


def parse_netlists(texts):
    """Subcircuit definitions, top-level instances and global nodes of the decks."""
    subcircuits = {}
    top = []
    global_nodes = set(GROUND)
    for text in texts:
        stack = []
        in_control = False
        for line in logical_lines(text):
            keyword = line.split()[0]
            if keyword == ".control":
                in_control = True
            elif keyword == ".endc":
                in_control = False
            elif in_control:
                continue
            elif keyword == ".subckt":
                fields = re.sub(r"\s*=\s*", "=", line).split()
                if len(fields) < 2:
                    raise MeasurementError(f"unparsable subcircuit line '{line}'")
                ports = [f for f in fields[2:] if "=" not in f and f != "params:"]
                stack.append((fields[1], ports, []))
            elif keyword == ".ends":
                if not stack:
                    raise MeasurementError(".ends without .subckt")
                name, ports, body = stack.pop()
                if name in subcircuits:
                    raise MeasurementError(f"subcircuit '{name}' is defined twice")
                subcircuits[name] = (ports, body)
            elif keyword == ".global":
                global_nodes.update(line.split()[1:])
            elif keyword.startswith("x"):
                instance = parse_instance(line)
                (stack[-1][2] if stack else top).append(instance)
        if stack:
            raise MeasurementError(f"subcircuit '{stack[-1][0]}' has no .ends")
    return subcircuits, top, global_nodes


def flatten(subcircuits, top, global_nodes):
    devices = []

    def visit(instances, prefix, port_map, cells, depth):
        if depth > 50:
            raise MeasurementError(f"subcircuit nesting too deep at '{prefix}'")
        for instance in instances:
            path = prefix + instance.name
            nodes = []
            for node in instance.nodes:
                if node in global_nodes:
                    nodes.append(None if node in GROUND else node)
                elif node in port_map:
                    nodes.append(port_map[node])
                else:
                    nodes.append(prefix + node)
            if instance.model in PINS:
                pins = PINS[instance.model]
                if len(nodes) != len(pins):
                    raise MeasurementError(
                        f"{path}: {instance.model} needs {len(pins)} nodes, has {len(nodes)}")
                devices.append(Device(path, instance.model, dict(zip(pins, nodes)), cells))
            elif instance.model in subcircuits:
                ports, body = subcircuits[instance.model]
                if len(ports) != len(nodes):
                    raise MeasurementError(
                        f"{path}: {instance.model} has {len(ports)} ports, given {len(nodes)}")
                visit(body, path + ".", dict(zip(ports, nodes)),
                      cells + (instance.model,), depth + 1)
            elif instance.model not in OTHER_KIT_DEVICES:
                raise MeasurementError(f"{path}: subcircuit '{instance.model}' is not defined")

    visit(top, "", {}, (), 0)
    return devices


def read_devices(deck, cells):
    texts = []
    for path in (deck, cells):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist not found")
        texts.append(path.read_text(errors="replace"))
    return flatten(*parse_netlists(texts))


def terminal_voltages(plot, device):
    voltages = {}
    for pin, node in device.terminals.items():
        if node is None:
            voltages[pin] = np.zeros_like(plot.time)
        elif node in plot:
            voltages[pin] = plot.vector(node)
        else:
            raise MeasurementError(
                f"{plot.path}: node '{node}' of {device.path} ({pin}) is not in the raw file")
    return voltages


def worst(devices, plot, measure, label):
    if not devices:
        raise MeasurementError(f"no {label} in the netlist")
    values = [(float(np.max(measure(terminal_voltages(plot, d)))), d.path) for d in devices]
    return max(values)


def collector_emitter(v):
    return v["c"] - v["e"]


def base_collector(v):
    return v["b"] - v["c"]


def any_pair(v):
    stack = np.vstack([v[pin] for pin in ("d", "g", "s", "b")])
    return np.max(stack, axis=0) - np.min(stack, axis=0)


def after(plot, start):
    """The part of a transient from start on, for figures of steady operation."""
    keep = plot.time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{plot.path}: fewer than two points after {start * 1e12:.1f} ps")
    return Plot(plot.path, plot.name, plot.scale, {name: values[keep] for name, values in plot.vectors.items()})


def quad_devices(devices, vbc_cell, quad_bases):
    """npn13G2 inside the named cell, or, in a flat extracted netlist, those whose base is one of the nets named."""
    npn = [d for d in devices if d.model == "npn13g2"]
    if quad_bases:
        names = {name.lower() for name in quad_bases}
        return [d for d in npn if d.terminals["b"] and d.terminals["b"].split(".")[-1] in names]
    return [d for d in npn if vbc_cell.lower() in d.cells]


def stress_figures(plot, devices, vbc_cell, quad_bases=None):
    """Figures and the devices where they occur."""
    by_model = {model: [d for d in devices if d.model == model] for model in PINS}
    mos = by_model["sg13_lv_nmos"] + by_model["sg13_lv_pmos"]
    quads = quad_devices(devices, vbc_cell, quad_bases)

    results = {
        "vce_max_v": worst(by_model["npn13g2"], plot, collector_emitter, "npn13G2"),
        "vce_max_hv_v": worst(by_model["npn13g2v"], plot, collector_emitter, "npn13G2v"),
        "mos_vmax_v": worst(mos, plot, any_pair, "sg13_lv MOS device"),
        "quad_vbc_max_v": worst(quads, plot, base_collector,
                                f"npn13G2 with its base on {', '.join(quad_bases)}" if quad_bases
                                else f"npn13G2 inside '{vbc_cell}'"),
    }
    figures = {name: value for name, (value, _) in results.items()}
    locations = {name: where for name, (_, where) in results.items()}
    return figures, locations


def parse_bases(text):
    if text is None:
        return None
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise MeasurementError(f"quad base nets '{text}' hold an empty name")
    return names


def main():
    arguments = waveforms.parser("Device stress over a transient run.")
    arguments.add_argument("--raw", default="channel.raw")
    arguments.add_argument("--deck", default="run.sp")
    arguments.add_argument("--cells", default="cells.spice")
    arguments.add_argument("--vbc-cell", default="switch")
    arguments.add_argument("--quad-bases", help="comma-separated base nets of the quads, for a flat netlist")
    options = arguments.parse_args()

    folder = Path(options.dir)
    plot = waveforms.read_raw(folder / options.raw)
    devices = read_devices(folder / options.deck, folder / options.cells)
    figures, locations = stress_figures(plot, devices, options.vbc_cell, parse_bases(options.quad_bases))
    waveforms.emit(options.view, figures, locations=locations)


if __name__ == "__main__":
    waveforms.run(main)
