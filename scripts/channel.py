#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

import stress
import waveforms
from waveforms import MeasurementError


# the reset gate counts as fully on once it has fallen this share of its swing in the period
FULLY_ON = 0.9


def reset_timing(plot, periods):
    """Least time from the reset gate fully on to quad B on, and from quad A off to quad B on.

    The swing of each period runs from the gate's highest level in the hold (quad A off to reset
    on) to its lowest in the reset (reset on to the release that ends it).
    """
    time, gate = plot.time, plot.vector("gate")
    releases = waveforms.release_times(plot)
    leads = []
    for p in periods:
        later = releases[releases > p.reset_on]
        if not len(later):
            raise MeasurementError(f"{plot.path}: the reset turned on at {p.reset_on * 1e12:.1f} ps is not "
                                   "released within the run, so its lowest level is not known")
        hold = (time >= p.a_off) & (time <= p.reset_on)
        reset = (time >= p.reset_on) & (time <= later[0])
        if not hold.any() or not reset.any():
            raise MeasurementError(f"{plot.path}: no time point in the hold or the reset at "
                                   f"{p.a_off * 1e12:.1f} ps")
        top = np.argmax(np.where(hold, gate, -np.inf))
        high, low = gate[top], np.min(gate[reset])
        if high <= low:
            raise MeasurementError(f"{plot.path}: the reset gate does not fall after {p.a_off * 1e12:.1f} ps")

        # first fall through the level after the gate's highest point in the hold
        level = high - FULLY_ON * (high - low)
        span = slice(top, np.searchsorted(time, later[0], side="right"))
        falls = waveforms.crossings(time[span], gate[span] - level, -1)
        if not len(falls):
            raise MeasurementError(f"{plot.path}: the reset gate never falls {FULLY_ON:.0%} of its swing "
                                   f"after {p.a_off * 1e12:.1f} ps")
        leads.append(p.b_on - falls[0])
    return {
        "reset_lead_ps": min(leads) * 1e12,
        "b_return_ps": min(p.b_on - p.a_off for p in periods) * 1e12,
    }


def channel_figures(plot, frequency, count, skip):
    periods = waveforms.find_periods(plot, skip, minimum=count)[:count]
    centres = np.array([p.centre for p in periods])

    # held samples against the input at the window centres
    held = waveforms.held_samples(plot, periods)
    vin = waveforms.value_at(plot.time, plot.vector("vin"), centres)
    amplitude_out, phase_out, residual = waveforms.fit_sine(centres, held, frequency)
    amplitude_in, phase_in, _ = waveforms.fit_sine(centres, vin, frequency)
    if amplitude_in <= 0:
        raise MeasurementError("input amplitude is zero")
    noise_power = float(np.mean(residual ** 2))
    if noise_power <= 0:
        raise MeasurementError("fit residual is exactly zero")
    sndr = 10 * math.log10(amplitude_out ** 2 / 2 / noise_power)
    working = amplitude_out >= 0.25 * amplitude_in

    # supply power over whole periods
    start, stop = waveforms.captured_span(plot, periods)
    current = waveforms.mean_over(plot.time, plot.vector("isupply"), start, stop)
    supply = waveforms.mean_over(plot.time, plot.vector("vcc"), start, stop)

    gaps = np.array([p.gap for p in periods])
    return {
        **reset_timing(plot, periods),
        "function_sndr_db": sndr if working else 0.0,
        "gain": waveforms.signed_ratio(amplitude_out, phase_out, amplitude_in, phase_in),
        "ti_ps": float(np.mean([p.window for p in periods])) * 1e12,
        "gap_ps": float(np.mean(gaps)) * 1e12,
        "gap_min_ps": float(np.min(gaps)) * 1e12,
        "gap_max_ps": float(np.max(gaps)) * 1e12,
        "hold_to_reset_ps": min(p.hold_to_reset for p in periods) * 1e12,
        "power_mw": current * supply * 1e3,
    }


def main():
    arguments = waveforms.parser("Main function, timing, power and stress of the channel.")
    arguments.add_argument("--freq", type=float, required=True, help="input frequency in Hz")
    arguments.add_argument("--count", type=int, default=32, help="held samples to fit")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--raw", default="channel.raw")
    arguments.add_argument("--deck", default="run.sp")
    arguments.add_argument("--cells", default="cells.spice")
    arguments.add_argument("--vbc-cell", default="switch")
    arguments.add_argument("--quad-bases", help="comma-separated base nets of the quads, for a flat netlist")
    arguments.add_argument("--also", action="append", default=[],
                           help="more raw files (an operating point too) whose device voltages count")
    options = arguments.parse_args()

    folder = Path(options.dir)
    plot = waveforms.read_raw(folder / options.raw)
    figures = channel_figures(plot, options.freq, options.count, options.skip)
    devices = stress.read_devices(folder / options.deck, folder / options.cells)
    bases = stress.parse_bases(options.quad_bases)
    stress_values, locations = stress.stress_figures(plot, devices, options.vbc_cell, bases)

    # largest device voltages over every run of the bench
    for name in options.also:
        other = waveforms.read_raw(folder / name, single_point=True)
        values, places = stress.stress_figures(other, devices, options.vbc_cell, bases)
        for figure, value in values.items():
            if value > stress_values[figure]:
                stress_values[figure] = value
                locations[figure] = f"{places[figure]} in {name}"
    figures.update(stress_values)

    # the first period after the parked start saturates the quads briefly, so the forward bias
    # of steady operation is also given, from the first period that the fit uses
    start = waveforms.find_periods(plot, options.skip)[0].release
    steady, places = stress.stress_figures(stress.after(plot, start), devices, options.vbc_cell, bases)
    figures["quad_vbc_steady_v"] = steady["quad_vbc_max_v"]
    locations["quad_vbc_steady_v"] = places["quad_vbc_max_v"]
    waveforms.emit(options.view, figures, locations=locations)


if __name__ == "__main__":
    waveforms.run(main)
