#!/usr/bin/env python3
import os
import re
from pathlib import Path

import waveforms
from waveforms import MeasurementError

NETS = ("x_p", "x_n", "gate", "outp", "outn", "trka_p", "trka_n", "trkb_p", "trkb_n",
        "ia_p", "ia_n", "ib_p", "ib_n")
TRK_NETS = ("trka_p", "trka_n", "trkb_p", "trkb_n")

# SPICE scale factors, meg and mil tried before m; a lone F is femto as in SPICE, and an F after a
# scale (12.5fF) is the unit
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Numbered lines with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        # ngspice takes ; anywhere and $ after a blank as the start of an inline comment
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def capacitor(number, line):
    """Name, both nets and the value in farads of one capacitor line."""
    fields = line.split()
    if len(fields) < 4:
        raise MeasurementError(f"line {number}: capacitor '{line}' has no value")
    name, first, second, *rest = fields
    value, multiplier = None, 1.0
    try:
        for index, field in enumerate(rest):
            key, equals, setting = field.partition("=")
            key = key.lower()
            if not equals and index == 0:
                value = spice_number(field)
            elif equals and key == "c" and value is None:
                value = spice_number(setting)
            elif equals and key == "m":
                multiplier = spice_number(setting)
            elif equals and key == "ic":
                continue
            else:
                raise ValueError(field)
    except ValueError as error:
        raise MeasurementError(f"line {number}: cannot read '{error}' in capacitor '{line}'") from None
    if value is None:
        raise MeasurementError(f"line {number}: capacitor '{line}' has no value")
    return name, first.lower(), second.lower(), value * multiplier


def read_capacitors(path, cell):
    """Capacitors of the subcircuit `cell`, or of the whole file where it defines no subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist not found")
    lines = logical_lines(path.read_text(errors="replace"))

    subcircuits = []
    found = {None: []}
    current = [None]
    try:
        for number, line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MeasurementError(f"line {number}: .subckt without a name")
                subcircuits.append(words[1].lower())
                current.append(words[1].lower())
                found.setdefault(current[-1], [])
            elif keyword == ".ends":
                if len(current) == 1:
                    raise MeasurementError(f"line {number}: .ends outside a subcircuit")
                current.pop()
            elif keyword.startswith("c"):
                found[current[-1]].append(capacitor(number, line))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(current) > 1:
        raise MeasurementError(f"{path}: subcircuit {current[-1]} has no .ends")

    if cell.lower() in found:
        return found[cell.lower()]
    if subcircuits:
        raise MeasurementError(f"{path}: no subcircuit {cell} among {', '.join(subcircuits)}")
    return found[None]


def wiring_figures(capacitors, nets=NETS, trk_nets=TRK_NETS):
    """Each net's wiring, the x_p against x_n difference, the worst trk coupling difference and the total, in fF."""
    if not capacitors:
        raise MeasurementError("the netlist holds no capacitor")
    on_net = {}
    coupling = {}
    for _, first, second, value in capacitors:
        for net in {first, second}:
            on_net[net] = on_net.get(net, 0.0) + value
        key = frozenset((first, second))
        coupling[key] = coupling.get(key, 0.0) + value

    missing = [net for net in dict.fromkeys((*nets, *trk_nets)) if net not in on_net]
    if missing:
        raise MeasurementError(f"no capacitor touches the net {', '.join(missing)}")
    figures = {f"{net}_ff": on_net[net] * 1e15 for net in nets}
    figures["x_difference_ff"] = abs(on_net["x_p"] - on_net["x_n"]) * 1e15

    def imbalance(net):
        return abs(coupling.get(frozenset((net, "x_p")), 0.0) - coupling.get(frozenset((net, "x_n")), 0.0))

    worst = max(trk_nets, key=imbalance)
    figures["trk_coupling_difference_ff"] = imbalance(worst) * 1e15
    figures["total_ff"] = sum(value for *_, value in capacitors) * 1e15
    return figures, {"trk_coupling_difference_ff": worst}


def main():
    arguments = waveforms.parser("Extracted wiring capacitance of the drawn core by net.")
    arguments.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""),
                           help="extracted netlist, by default the one that signoff names")
    arguments.add_argument("--cell", default="core")
    arguments.set_defaults(view="extracted")
    options = arguments.parse_args()

    if not options.netlist:
        raise MeasurementError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
    figures, locations = wiring_figures(read_capacitors(options.netlist, options.cell))
    waveforms.emit(options.view, figures, locations=locations)


if __name__ == "__main__":
    waveforms.run(main)
