#!/usr/bin/env python3
import csv
import math
import re
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

HELD_SAMPLES = 8
# an input that aliases to fs/16 needs a whole cycle of its alias
ALIAS_HELD_SAMPLES = 16
RESAMPLE_STEP = 0.25e-12


def held_gain(plot, frequency, skip, count=HELD_SAMPLES):
    """Held-value gain from the last `count` periods of a run, both fits carrying a drift term.

    The first window after the parked start has a release before it at some corners and not at
    others, so a run holds `count` or `count + 1` periods after the skip, and any other number
    means that the run and the sweep named on the command line differ.
    """
    periods = waveforms.find_periods(plot, skip, minimum=count)
    if len(periods) > count + 1:
        raise MeasurementError(f"{plot.path}: {len(periods)} complete periods after skipping {skip}, "
                               f"where the sweep names {count} held samples")
    periods = periods[-count:]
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
    """First frequency where the gain leaves +-1 dB of its value at the lowest one.

    Returns that frequency, interpolated at the +1 or -1 dB crossing that ends the band, the gain
    in dB against the lowest frequency, and the side (+1 or -1) on which the band ends.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.shape != gains.shape or frequencies.ndim != 1 or len(frequencies) < 2:
        raise MeasurementError("the sweep needs two frequencies or more, each with one gain")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise MeasurementError("the sweep holds a NaN or infinite value")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the sweep's frequencies do not rise")
    if np.any(gains == 0):
        raise MeasurementError(f"the gain is zero at {frequencies[gains == 0][0] / 1e9:.4g} GHz")

    relative = 20 * np.log10(np.abs(gains) / abs(gains[0]))
    for i in range(1, len(frequencies)):
        if abs(relative[i]) > 1:
            side = 1.0 if relative[i] > 0 else -1.0
            f0, f1 = frequencies[i - 1], frequencies[i]
            r0, r1 = relative[i - 1], relative[i]
            return f0 + (side - r0) * (f1 - f0) / (r1 - r0), relative, side
    raise MeasurementError(
        f"gain stays within +-1 dB up to {frequencies[-1] / 1e9:.3g} GHz, no crossing in the sweep")


def parse_multiples(text):
    """The sweep as (M, held samples) pairs, from 'M' or 'M:N' fields; a bare M has HELD_SAMPLES."""
    sweep = []
    for field in text.split(","):
        multiple, colon, count = field.partition(":")
        try:
            sweep.append((int(multiple), int(count) if colon else HELD_SAMPLES))
        except ValueError:
            raise MeasurementError(f"multiples '{text}': '{field}' is not M or M:N in integers") from None
    multiples = [m for m, _ in sweep]
    if len(sweep) < 2:
        raise MeasurementError(f"multiples '{text}': at least 2 frequencies are needed")
    if any(m <= 0 or m % 2 == 0 for m in multiples):
        raise MeasurementError(f"multiples '{text}': each must be odd and positive")
    if multiples != sorted(set(multiples)):
        raise MeasurementError(f"multiples '{text}': must rise with no repeat, the reference first")
    short = [f"{m}:{n}" for m, n in sweep if n < HELD_SAMPLES]
    if short:
        raise MeasurementError(f"multiples '{text}': {', '.join(short)} hold fewer than {HELD_SAMPLES} samples")

    # an input one fs/16 from a multiple of fs aliases to fs/16, and eight held samples then span
    # under half of its cycle, where the sine fit and its drift term can hardly be told apart
    near_alias = [f"{m}:{n}" for m, n in sweep if min(m % 16, 16 - m % 16) == 1 and n < ALIAS_HELD_SAMPLES]
    if near_alias:
        raise MeasurementError(f"multiples '{text}': {', '.join(near_alias)} alias to fs/16 and need "
                               f"{ALIAS_HELD_SAMPLES} held samples")
    return sweep


def sweep_files(folder, sweep):
    """Raw file and held samples of each expected frequency; a missing or unexpected one fails."""
    multiples = [m for m, _ in sweep]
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
    return [(m, count, found[m]) for m, count in sweep]


def main():
    arguments = waveforms.parser("Held-value bandwidth and window edge.")
    arguments.add_argument("--fs", type=float, default=4e9, help="sample rate in Hz")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--multiples", required=True,
                           help="the bench's frequencies as multiples M of fs/16, comma-separated, lowest "
                                "first; M:N where the run holds N held samples instead of 8")
    options = arguments.parse_args()

    folder = Path(options.dir)
    files = sweep_files(folder, parse_multiples(options.multiples))

    frequencies, gains, windows, edges = [], [], [], []
    for multiple, count, path in files:
        plot = waveforms.read_raw(path)
        frequency = multiple / 16 * options.fs
        gain, window, periods = held_gain(plot, frequency, options.skip, count)
        frequencies.append(frequency)
        gains.append(gain)
        windows.append(window)
        edges.extend(edge_times(plot, periods))

    frequencies = np.array(frequencies)
    gains = np.array(gains)
    bandwidth, relative, side = one_db_frequency(frequencies, gains)
    above = np.searchsorted(frequencies, bandwidth, side="right")
    crossing = (f"the {side:+.0f} dB crossing between {frequencies[above - 1] / 1e9:.4g} and "
                f"{frequencies[above] / 1e9:.4g} GHz")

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
    }, locations={"bw_1db_ghz": crossing})


if __name__ == "__main__":
    waveforms.run(main)
