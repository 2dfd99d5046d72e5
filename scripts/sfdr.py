#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError


def one_sided_power(held):
    """Power in each bin from DC to Nyquist, the Nyquist bin counted once."""
    power = np.abs(np.fft.rfft(held)) ** 2
    power[1:] *= 2
    if len(held) % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_figures(held, frequency, rate):
    """SFDR and SNDR of coherently sampled held values, no window."""
    count = len(held)
    cycles = frequency / rate * count
    fundamental = round(cycles)
    if abs(cycles - fundamental) > 1e-6 or not 0 < fundamental < count / 2:
        raise MeasurementError(
            f"{frequency:.6g} Hz is not coherent with {count} samples at {rate:.6g} Hz")

    power = one_sided_power(held)
    signal = power[fundamental]
    others = np.delete(power, [0, fundamental])
    if signal <= 0 or np.sum(others) <= 0:
        raise MeasurementError("spectrum has no signal or no distortion bin above zero")
    return {
        "sfdr_dbc": 10 * math.log10(signal / np.max(others)),
        "sndr_db": 10 * math.log10(signal / np.sum(others)),
    }


def main():
    arguments = waveforms.parser("Spurious-free dynamic range of the held samples.")
    arguments.add_argument("--freq", type=float, required=True, help="input frequency in Hz")
    arguments.add_argument("--fs", type=float, default=4e9, help="sample rate in Hz")
    arguments.add_argument("--count", type=int, default=64, help="held samples in the FFT")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    arguments.add_argument("--raw", default="sfdr.raw")
    options = arguments.parse_args()

    plot = waveforms.read_raw(Path(options.dir) / options.raw)
    periods = waveforms.find_periods(plot, options.skip, minimum=options.count)[:options.count]
    held = waveforms.held_samples(plot, periods)
    waveforms.emit(options.view, spectrum_figures(held, options.freq, options.fs))


if __name__ == "__main__":
    waveforms.run(main)
