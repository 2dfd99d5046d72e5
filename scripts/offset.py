#!/usr/bin/env python3
from pathlib import Path

import numpy as np

import waveforms
from hold import step_gain
from waveforms import MeasurementError

MINIMUM_GROUP = 2


def offset_figures(plot, skip, step_time):
    periods = waveforms.find_periods(plot, skip, minimum=2 * MINIMUM_GROUP + 1)
    held = waveforms.held_samples(plot, periods)
    inputs = waveforms.window_inputs(plot, periods)

    # the first period after the step settles and is left out
    zero = np.array([p.a_off < step_time for p in periods])
    after = np.nonzero([p.b_off > step_time for p in periods])[0]
    settled = np.zeros(len(periods), dtype=bool)
    settled[after[1:]] = True
    for name, group in (("zero-input", zero), ("step", settled)):
        if np.count_nonzero(group) < MINIMUM_GROUP:
            raise MeasurementError(
                f"{plot.path}: {np.count_nonzero(group)} {name} periods, {MINIMUM_GROUP} needed")

    gain = step_gain(held, inputs, settled, zero)
    if gain == 0:
        raise MeasurementError("held-value gain is zero")
    return {
        "offset_mv": float(np.mean(held[zero])) / gain * 1e3,
        "gain": gain,
    }


def main():
    arguments = waveforms.parser("Input-referred offset of the held output.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--step-ns", type=float, required=True, help="input step time in ns")
    arguments.add_argument("--raw", default="offset.raw")
    options = arguments.parse_args()

    plot = waveforms.read_raw(Path(options.dir) / options.raw)
    waveforms.emit(options.view, offset_figures(plot, options.skip, options.step_ns * 1e-9))


if __name__ == "__main__":
    waveforms.run(main)
