#!/usr/bin/env python3
import re
from pathlib import Path

import numpy as np

import waveforms
from hold import step_gain
from waveforms import HELD_DELAY, MeasurementError

MINIMUM_PERIODS = 4


def windows(plot, skip):
    """Quad B and quad A turn-off times of each complete window, after `skip` settling periods."""
    time = plot.time
    b_off = waveforms.crossings(time, plot.vector("trkb"), -1)
    b_on = waveforms.crossings(time, plot.vector("trkb"), +1)
    a_off = waveforms.crossings(time, plot.vector("trka"), -1)
    pairs = []
    for b in b_off:
        later = a_off[a_off > b]
        if not len(later):
            break
        a = later[0]
        turned_on = b_on[b_on > b]
        if len(turned_on) and a >= turned_on[0]:
            raise MeasurementError(f"quad B off at {b * 1e12:.2f} ps has no quad A off before quad B turns on")
        if a + HELD_DELAY > time[-1]:
            break
        pairs.append((b, a))
    pairs = pairs[skip:]
    if len(pairs) < MINIMUM_PERIODS:
        raise MeasurementError(f"{len(pairs)} windows after skipping {skip}, {MINIMUM_PERIODS} needed")
    return np.array(pairs)


def gain_figures(plot, skip):
    pairs = windows(plot, skip)
    time = plot.time
    held = waveforms.value_at(time, plot.vector("out"), pairs[:, 1] + HELD_DELAY)
    inputs = np.array([waveforms.mean_over(time, plot.vector("vin"), b, a) for b, a in pairs])

    return {
        "gain": step_gain(held, inputs, inputs > 0, inputs < 0),
        "window_ps": float(np.mean(pairs[:, 1] - pairs[:, 0])) * 1e12,
    }


def netlist_view(path):
    """Whether the run simulated the extracted core or its schematic, from the cells it was given."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist of the run not found")
    text = path.read_text(errors="replace")
    extracted = re.search(r"^\* core, extracted", text, re.MULTILINE)
    schematic = re.search(r"^\.subckt gm ", text, re.MULTILINE | re.IGNORECASE)
    if bool(extracted) == bool(schematic):
        raise MeasurementError(f"{path}: cannot tell whether the core is extracted or a schematic")
    return "extracted" if extracted else "schematic"


def main():
    arguments = waveforms.parser("Held-value gain of the core with bench-driven window and reset.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--raw", default="held_gain.raw")
    arguments.add_argument("--netlist", default="cells.spice", help="cells of the run, which tell the view")
    arguments.set_defaults(view=None)
    options = arguments.parse_args()

    view = options.view or netlist_view(Path(options.dir) / options.netlist)
    plot = waveforms.read_raw(Path(options.dir) / options.raw)
    waveforms.emit(view, gain_figures(plot, options.skip))


if __name__ == "__main__":
    waveforms.run(main)
