#!/usr/bin/env python3
import csv
import math
import re
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

MINIMUM_PERIODS = 8
RESAMPLE_STEP = 0.25e-12


def held_gain(plot, frequency, skip):
    """Held-value gain at one frequency, both fits carrying a drift term."""
    periods = waveforms.find_periods(plot, skip, minimum=MINIMUM_PERIODS)
    centres = np.array([p.centre for p in periods])
    held = waveforms.held_samples(plot, periods)
    index = np.arange(len(held), dtype=float)
    amplitude_out, phase_out, _ = waveforms.fit_sine(
        centres, held, frequency, drift=index - index.mean())

    # the solver's time points are uneven, so fit vin on an even grid
    start, stop = waveforms.captured_span(plot, periods)
    grid = np.arange(start, stop, RESAMPLE_STEP)
    vin = np.interp(grid, plot.time, plot.vector("vin"))
    amplitude_in, phase_in, _ = waveforms.fit_sine(
        grid, vin, frequency, drift=grid - grid.mean())
    if amplitude_in <= 0:
        raise MeasurementError(f"{plot.path}: input amplitude is zero")

    gain = waveforms.signed_ratio(amplitude_out, phase_out, amplitude_in, phase_in)
    return gain, float(np.mean([p.window for p in periods])), periods


def edge_times(plot, periods):
    """Trapezoid edge of the window current, from the fall of d(xcm)/dt at quad A off."""
    time = plot.time
    slope = np.gradient(plot.vector("xcm"), time)
    edges = []
    for p in periods:
        plateau = float(np.interp(p.centre, time, slope))
        base = waveforms.mean_over(time, slope, p.a_off + 30e-12, p.a_off + 60e-12)
        if abs(plateau - base) <= 0:
            raise MeasurementError(f"{plot.path}: no window current at {p.centre * 1e12:.1f} ps")
        inside = (time >= p.centre) & (time <= p.reset_on)
        t = time[inside]
        fraction = (slope[inside] - base) / (plateau - base)
        t90 = _first_fall(t, fraction, 0.9)
        t10 = _first_fall(t, fraction, 0.1, after=t90) if t90 is not None else None
        if t90 is None or t10 is None:
            raise MeasurementError(
                f"{plot.path}: window current does not fall after {p.a_off * 1e12:.1f} ps")
        edges.append((t10 - t90) / 0.8)
    return edges


def _first_fall(time, fraction, level, after=None):
    start = 0 if after is None else np.searchsorted(time, after)
    for i in range(max(start, 1), len(time)):
        if fraction[i - 1] >= level > fraction[i]:
            return time[i - 1] + (fraction[i - 1] - level) / (fraction[i - 1] - fraction[i]) * (
                time[i] - time[i - 1])
    return None


def one_db_frequency(frequencies, gains):
    relative = 20 * np.log10(np.abs(gains) / abs(gains[0]))
    for i in range(1, len(frequencies)):
        if relative[i] < -1:
            f0, f1 = frequencies[i - 1], frequencies[i]
            r0, r1 = relative[i - 1], relative[i]
            return f0 + (-1 - r0) * (f1 - f0) / (r1 - r0), relative
    raise MeasurementError(
        f"gain stays within 1 dB up to {frequencies[-1] / 1e9:.3g} GHz, no crossing in the sweep")


def parse_multiples(text):
    try:
        multiples = [int(field) for field in text.split(",")]
    except ValueError:
        raise MeasurementError(f"multiples '{text}' are not integers") from None
    if len(multiples) < 2:
        raise MeasurementError(f"multiples '{text}': at least 2 frequencies are needed")
    if any(m <= 0 or m % 2 == 0 for m in multiples):
        raise MeasurementError(f"multiples '{text}': each must be odd and positive")
    if multiples != sorted(set(multiples)):
        raise MeasurementError(f"multiples '{text}': must rise with no repeat, the reference first")

    # an input one fs/16 from a multiple of fs aliases to fs/16, and a short record of held samples
    # then spans under half of its cycle, where the sine fit and its drift term can hardly be told apart
    near_alias = [m for m in multiples if min(m % 16, 16 - m % 16) == 1]
    if near_alias:
        raise MeasurementError(f"multiples '{text}': M = {', '.join(map(str, near_alias))} alias to fs/16")
    return multiples


def sweep_files(folder, multiples):
    """Raw file of each expected frequency; a missing or unexpected one fails."""
    found = {}
    for path in folder.glob("bw_*.raw"):
        match = re.fullmatch(r"bw_(\d+)\.raw", path.name)
        if not match:
            raise MeasurementError(f"{path}: expected bw_M.raw")
        found[int(match.group(1))] = path
    missing = [m for m in multiples if m not in found]
    if missing:
        raise MeasurementError(f"{folder}: no raw file for M = {', '.join(map(str, missing))}")
    unexpected = sorted(set(found) - set(multiples))
    if unexpected:
        raise MeasurementError(f"{folder}: raw files for M = {', '.join(map(str, unexpected))} "
                               "that the sweep does not name")
    return [(m, found[m]) for m in multiples]


def main():
    arguments = waveforms.parser("Held-value bandwidth and window edge.")
    arguments.add_argument("--fs", type=float, default=4e9, help="sample rate in Hz")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--multiples", required=True,
                           help="the bench's frequencies as multiples M of fs/16, comma-separated, lowest first")
    options = arguments.parse_args()

    folder = Path(options.dir)
    files = sweep_files(folder, parse_multiples(options.multiples))

    frequencies, gains, windows, edges = [], [], [], []
    for multiple, path in files:
        plot = waveforms.read_raw(path)
        frequency = multiple / 16 * options.fs
        gain, window, periods = held_gain(plot, frequency, options.skip)
        frequencies.append(frequency)
        gains.append(gain)
        windows.append(window)
        edges.extend(edge_times(plot, periods))

    frequencies = np.array(frequencies)
    gains = np.array(gains)
    bandwidth, relative = one_db_frequency(frequencies, gains)

    with open(folder / "bandwidth.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_ghz", "gain", "gain_rel_db", "ti_ps"])
        for f, g, r, w in zip(frequencies, gains, relative, windows):
            writer.writerow([f"{f / 1e9:.6g}", f"{g:.6g}", f"{r:.6g}", f"{w * 1e12:.6g}"])

    waveforms.emit(options.view, {
        "bw_1db_ghz": bandwidth / 1e9,
        "t_edge_ps": float(np.mean(edges)) * 1e12,
        "ti_ps": float(np.mean(windows)) * 1e12,
        "gain_low": float(gains[0]),
    })


if __name__ == "__main__":
    waveforms.run(main)
