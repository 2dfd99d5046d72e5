#!/usr/bin/env python3
from pathlib import Path

import waveforms
from waveforms import MeasurementError

BLOCKS = ("bias", "clkbuf", "delay_a", "delay_b", "core")
MINIMUM_PERIODS = 2


def power_figures(plot, skip):
    """Mean supply power of each block over whole periods, and of the supply source as a whole."""
    periods = waveforms.find_periods(plot, skip, minimum=MINIMUM_PERIODS)
    start, stop = waveforms.captured_span(plot, periods)
    time = plot.time
    supply = waveforms.mean_over(time, plot.vector("vcc"), start, stop)
    figures = {}
    for block in BLOCKS:
        current = waveforms.mean_over(time, plot.vector(f"i_{block}"), start, stop)
        if current <= 0:
            raise MeasurementError(f"{plot.path}: block {block} draws {current * 1e3:.4g} mA from the supply")
        figures[f"power_{block}_mw"] = current * supply * 1e3
    figures["power_total_mw"] = sum(figures.values())
    whole = waveforms.mean_over(time, plot.vector("isupply"), start, stop) * supply * 1e3
    figures["power_references_mw"] = whole - figures["power_total_mw"]
    if figures["power_references_mw"] < 0:
        raise MeasurementError(f"{plot.path}: the blocks draw more than the supply source gives")
    return figures


def main():
    arguments = waveforms.parser("Supply power of each block.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--raw", default="power.raw")
    options = arguments.parse_args()

    plot = waveforms.read_raw(Path(options.dir) / options.raw)
    notes = ["power_references_mw is the reference currents and the bench's threshold replica, "
             "which the supply source gives besides the blocks"]
    waveforms.emit(options.view, power_figures(plot, options.skip), notes=notes)


if __name__ == "__main__":
    waveforms.run(main)
