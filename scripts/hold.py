#!/usr/bin/env python3
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

BAND = 15e-3
SETTLE = 10e-12
DROOP_END = 110e-12
# the reset gate falls over tens of ps, so the output is followed well past the reset turning on
RESET_MARGIN = 80e-12
FULL_SCALE = 0.3
MINIMUM_PERIODS = 4


def hold_time(time, out, period):
    """From quad A off until out leaves the band around its value 10 ps later."""
    start = period.a_off + SETTLE
    stop = period.reset_on + RESET_MARGIN
    reference = waveforms.value_at(time, out, start)
    inside = (time > start) & (time <= stop)
    t = np.concatenate(([start], time[inside]))
    deviation = np.abs(np.concatenate(([reference], out[inside])) - reference)
    outside = np.nonzero(deviation > BAND)[0]
    if not len(outside):
        raise MeasurementError(
            f"out stays within {BAND * 1e3:.0f} mV from {start * 1e12:.1f} to {stop * 1e12:.1f} ps")
    i = outside[0]
    leave = t[i - 1] + (BAND - deviation[i - 1]) / (deviation[i] - deviation[i - 1]) * (t[i] - t[i - 1])
    return leave - period.a_off


def step_gain(held, inputs, high, low):
    """Held-value gain from two groups of periods."""
    if not np.any(high) or not np.any(low):
        raise MeasurementError("both input levels are needed for the gain")
    swing = np.mean(inputs[high]) - np.mean(inputs[low])
    if swing == 0:
        raise MeasurementError("window input does not change between the two groups")
    return (np.mean(held[high]) - np.mean(held[low])) / swing


def hold_figures(plot, skip):
    periods = waveforms.find_periods(plot, skip, minimum=MINIMUM_PERIODS)
    time, out = plot.time, plot.vector("out")
    held = waveforms.held_samples(plot, periods)
    inputs = waveforms.window_inputs(plot, periods)
    gain = step_gain(held, inputs, inputs > 0, inputs < 0)
    if gain == 0:
        raise MeasurementError("held-value gain is zero")

    holds = [hold_time(time, out, p) for p in periods]
    droops = [waveforms.value_at(time, out, p.a_off + DROOP_END)
              - waveforms.value_at(time, out, p.a_off + SETTLE) for p in periods]
    return {
        "hold_ps": min(holds) * 1e12,
        "droop_pct": max(abs(d) for d in droops) / abs(gain) / FULL_SCALE * 100,
        "gain": gain,
    }


def main():
    arguments = waveforms.parser("Hold time and droop of the held output.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--raw", default="hold.raw")
    options = arguments.parse_args()

    plot = waveforms.read_raw(Path(options.dir) / options.raw)
    waveforms.emit(options.view, hold_figures(plot, options.skip))


if __name__ == "__main__":
    waveforms.run(main)
