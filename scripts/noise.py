#!/usr/bin/env python3
import math
import os
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

BOLTZMANN = 1.380649e-23
SCALARS = ("gm_d", "ti_ps", "gap_ps", "c_node_ff", "temp_c", "gain")
DECK_SCALARS = ("gm_d", "ti_ps", "gap_ps", "c_node_ff", "gain")


def charge_variance(plot, duration):
    """Integrated output current noise weighted by the window |H(f)|^2 = (T sinc(pi f T))^2."""
    frequency = plot.vector("frequency")
    density = plot.vector("onoise_spectrum")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{plot.path}: frequencies are not increasing")
    weight = duration * np.sinc(frequency * duration)
    return float(np.trapezoid(density ** 2 * weight ** 2, frequency))


def noise_figures(window_plot, gap_plot, scalars):
    for name in ("gm_d", "ti_ps", "c_node_ff", "gain"):
        if scalars[name] == 0:
            raise MeasurementError(f"scalar {name} is zero")
    if scalars["gap_ps"] < 0:
        raise MeasurementError("scalar gap_ps is negative")
    window = scalars["ti_ps"] * 1e-12
    gap = scalars["gap_ps"] * 1e-12

    # numpy's sinc is sin(pi x)/(pi x)
    charge = charge_variance(window_plot, window) + charge_variance(gap_plot, gap)
    device = charge / (scalars["gm_d"] * window) ** 2
    temperature = scalars["temp_c"] + 273.15
    reset = 2 * BOLTZMANN * temperature / (scalars["c_node_ff"] * 1e-15) / scalars["gain"] ** 2
    return {
        "noise_uvrms": math.sqrt(device + reset) * 1e6,
        "noise_device_uvrms": math.sqrt(device) * 1e6,
        "noise_ktc_uvrms": math.sqrt(reset) * 1e6,
    }


def read_scalars(log):
    """The deck's scalars; the temperature comes from the log or else from the corner signoff runs."""
    try:
        return waveforms.read_scalars(log, SCALARS)
    except MeasurementError:
        scalars = waveforms.read_scalars(log, DECK_SCALARS)
    corner = os.environ.get("SIGNOFF_TEMP")
    if corner is None:
        raise MeasurementError(f"{log}: scalar 'temp_c' is missing and SIGNOFF_TEMP is not set")
    try:
        scalars["temp_c"] = float(corner)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP '{corner}' is not a number") from None
    return scalars


def main():
    arguments = waveforms.parser("Input-referred noise estimate from .noise.")
    options = arguments.parse_args()

    folder = Path(options.dir)
    window_plot = waveforms.read_raw(folder / "noise_window.raw")
    gap_plot = waveforms.read_raw(folder / "noise_gap.raw")
    scalars = read_scalars(folder / "run.log")
    waveforms.emit(options.view, noise_figures(window_plot, gap_plot, scalars), notes=[
        "estimate from .noise: switch output current noise in the window and gap states, "
        "weighted by sinc squared, plus reset kT/C; not a periodic noise analysis",
    ])


if __name__ == "__main__":
    waveforms.run(main)
