#!/usr/bin/env python3
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

FULL_SCALE = 0.3
# hold band and droop limit, 1 % of full scale referred to the input
BAND_FRACTION = 0.01
DROOP_SPAN = 100e-12
# the output is followed until the reset and quad B have both turned on, and a little beyond
FOLLOW_MARGIN = 60e-12
MINIMUM_PERIODS = 4


def settled(period):
    return period.a_off + waveforms.HELD_DELAY


def hold_time(time, out, period, band):
    """From the end of the settling allowance until out leaves the band around its value there."""
    start = settled(period)
    stop = min(max(period.reset_on, period.b_on) + FOLLOW_MARGIN, time[-1])
    reference = waveforms.value_at(time, out, start)
    inside = (time > start) & (time <= stop)
    t = np.concatenate(([start], time[inside]))
    deviation = np.abs(np.concatenate(([reference], out[inside])) - reference)
    outside = np.nonzero(deviation > band)[0]
    if not len(outside):
        raise MeasurementError(
            f"out stays within {band * 1e3:.2f} mV from {start * 1e12:.1f} to {stop * 1e12:.1f} ps")
    i = outside[0]
    leave = t[i - 1] + (band - deviation[i - 1]) / (deviation[i] - deviation[i - 1]) * (t[i] - t[i - 1])
    return leave - start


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

    band = BAND_FRACTION * FULL_SCALE * abs(gain)
    holds = [hold_time(time, out, p, band) for p in periods]
    droops = [waveforms.value_at(time, out, settled(p) + DROOP_SPAN) - waveforms.value_at(time, out, settled(p))
              for p in periods]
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
    note = f"held value and hold start {waveforms.HELD_DELAY * 1e12:.0f} ps after quad A off"
    waveforms.emit(options.view, hold_figures(plot, options.skip), notes=[note])


if __name__ == "__main__":
    waveforms.run(main)
