#!/usr/bin/env python3
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

MINIMUM_WINDOWS = 2


def windows(plot, skip):
    """Quad B off to the next quad A off, before quad B turns back on."""
    time = plot.time
    b_off = waveforms.crossings(time, plot.vector("trkb"), -1)
    b_on = waveforms.crossings(time, plot.vector("trkb"), +1)
    a_off = waveforms.crossings(time, plot.vector("trka"), -1)
    found = []
    for i, start in enumerate(b_off):
        # the settling periods after the parked start are neither judged nor kept
        if i < skip:
            continue
        later = a_off[a_off > start]
        turn_on = b_on[b_on > start]
        limit = turn_on[0] if len(turn_on) else np.inf
        if len(later) and later[0] < limit:
            found.append(later[0] - start)
        elif i + 1 < len(b_off):
            raise MeasurementError(
                f"{plot.path}: quad A does not turn off after quad B at {start * 1e12:.1f} ps")
    if len(found) < MINIMUM_WINDOWS:
        raise MeasurementError(
            f"{plot.path}: window found in {len(found)} periods after skipping {skip}, "
            f"{MINIMUM_WINDOWS} needed")
    return np.array(found)


def main():
    arguments = waveforms.parser("Window length at both ends of the itune range.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    options = arguments.parse_args()

    folder = Path(options.dir)
    short = windows(waveforms.read_raw(folder / "window_short.raw"), options.skip)
    long = windows(waveforms.read_raw(folder / "window_long.raw"), options.skip)
    waveforms.emit(options.view, {
        "ti_min_ps": float(np.mean(short)) * 1e12,
        "ti_max_ps": float(np.mean(long)) * 1e12,
    })


if __name__ == "__main__":
    waveforms.run(main)
