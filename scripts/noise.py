#!/usr/bin/env python3
import math
import os
import re
from pathlib import Path

import numpy as np

import waveforms
from hold import step_gain
from waveforms import MeasurementError

BOLTZMANN = 1.380649e-23
MINIMUM_PERIODS = 4
SCALARS = ("c_node_ff", "window_trka_v", "window_trkb_v", "gap_trkb_v",
           "hold_trka_v", "hold_trkb_v", "hold_gate_v", "window_gate_v")
# quad drive that counts as fully switched, and reset gate distance from vcc that counts as off
SWITCHED_V = 0.1
GATE_OFF_V = 0.2
TEMPERATURE_TOLERANCE = 0.01


def spectrum(plot):
    frequency = plot.vector("frequency")
    density = plot.vector("onoise_spectrum")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{plot.path}: frequencies are not increasing")
    return frequency, density


def charge_variance(plot, duration):
    """Integrated output current noise weighted by the window |H(f)|^2 = (T sinc(pi f T))^2."""
    frequency, density = spectrum(plot)
    if duration <= 0:
        return 0.0
    # numpy's sinc is sin(pi x)/(pi x)
    weight = duration * np.sinc(frequency * duration)
    return float(np.trapezoid(density ** 2 * weight ** 2, frequency))


def hold_variance(plot, lowest):
    """Output voltage noise of the hold state integrated from `lowest` to the top of the sweep."""
    frequency, density = spectrum(plot)
    if not frequency[0] <= lowest < frequency[-1]:
        raise MeasurementError(f"{plot.path}: {lowest:.3g} Hz is outside the sweep "
                               f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    power = density ** 2
    above = frequency > lowest
    f = np.concatenate(([lowest], frequency[above]))
    p = np.concatenate(([np.interp(lowest, frequency, power)], power[above]))
    return float(np.trapezoid(p, f))


def transient_figures(plot, skip):
    """Window, gap, held gains at the output and at x, and the time from the release to the held sample."""
    periods = waveforms.find_periods(plot, skip, minimum=MINIMUM_PERIODS)
    inputs = waveforms.window_inputs(plot, periods)
    high, low = inputs > 0, inputs < 0
    held = waveforms.held_samples(plot, periods)
    held_x = waveforms.value_at(plot.time, plot.vector("xd"),
                                [p.a_off + waveforms.HELD_DELAY for p in periods])
    gain = step_gain(held, inputs, high, low)
    gain_x = step_gain(held_x, inputs, high, low)
    if gain == 0 or gain_x == 0:
        raise MeasurementError("held-value gain is zero")
    return {
        "gain": gain,
        "gain_x": gain_x,
        "ti_ps": float(np.mean([p.window for p in periods])) * 1e12,
        "gap_ps": float(np.mean([p.gap for p in periods])) * 1e12,
        "sample_ps": float(np.mean([p.a_off + waveforms.HELD_DELAY - p.release for p in periods])) * 1e12,
    }


def check_states(scalars):
    """The .noise states must be the ones they stand for."""
    expected = (
        ("window_trka_v", +1, "quad A on in the window state"),
        ("window_trkb_v", -1, "quad B off in the window state"),
        ("gap_trkb_v", +1, "quad B on in the gap state"),
        ("hold_trka_v", -1, "quad A off in the hold state"),
        ("hold_trkb_v", -1, "quad B off in the hold state"),
    )
    for name, sign, text in expected:
        if sign * scalars[name] < SWITCHED_V:
            raise MeasurementError(f"{text} needs {name} {'above' if sign > 0 else 'below'} "
                                   f"{sign * SWITCHED_V:+.2f} V, got {scalars[name]:.3f} V")
    for state in ("hold", "window"):
        gate = scalars[f"{state}_gate_v"]
        if not 0 <= gate < GATE_OFF_V:
            raise MeasurementError(f"reset not off in the {state} state: gate {gate:.3f} V under vcc")


def temperature_c(log, environment):
    """The analysis temperature that ngspice reports; SIGNOFF_TEMP, where set, must agree with it."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: log file not found")
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text(errors="replace"))
    deck = float(found[-1]) if found else None
    corner = environment.get("SIGNOFF_TEMP")
    if corner is not None:
        try:
            corner = float(corner)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_TEMP '{corner}' is not a number") from None
        if not math.isfinite(corner):
            raise MeasurementError(f"SIGNOFF_TEMP is {corner}")
    if deck is None and corner is None:
        raise MeasurementError(f"{log}: no analysis temperature and SIGNOFF_TEMP is not set")
    if deck is not None and corner is not None and abs(deck - corner) > TEMPERATURE_TOLERANCE:
        raise MeasurementError(f"{log}: analysis at {deck} C, but SIGNOFF_TEMP is {corner} C")
    return deck if deck is not None else corner


def noise_figures(window_plot, gap_plot, hold_plot, timing, c_node_ff, temp_c):
    if c_node_ff <= 0:
        raise MeasurementError(f"node capacitance {c_node_ff} fF is not positive")
    if timing["ti_ps"] <= 0:
        raise MeasurementError(f"window {timing['ti_ps']} ps is not positive")
    if timing["sample_ps"] <= 0:
        raise MeasurementError(f"held sample {timing['sample_ps']} ps after the release is not positive")
    capacitance = c_node_ff * 1e-15
    gain_x = abs(timing["gain_x"])
    gain = abs(timing["gain"])

    # device noise charge of the window and gap states, held on x
    charge = (charge_variance(window_plot, timing["ti_ps"] * 1e-12)
              + charge_variance(gap_plot, max(timing["gap_ps"], 0.0) * 1e-12))
    device = charge / capacitance ** 2 / gain_x ** 2

    # reset kT/C: the differential mode of two nodes sees C/2
    temperature = temp_c + 273.15
    reset = 2 * BOLTZMANN * temperature / capacitance / gain_x ** 2

    # a current noise on x builds up only from the release, which a cut at 1 / (2 pi^2 t) matches
    lowest = 1 / (2 * math.pi ** 2 * timing["sample_ps"] * 1e-12)
    hold = hold_variance(hold_plot, lowest) / gain ** 2

    figures = {
        "noise_uvrms": math.sqrt(device + reset + hold) * 1e6,
        "noise_device_uvrms": math.sqrt(device) * 1e6,
        "noise_ktc_uvrms": math.sqrt(reset) * 1e6,
        "noise_hold_uvrms": math.sqrt(hold) * 1e6,
        "c_node_ff": c_node_ff,
        "temp_c": temp_c,
        "hold_lowest_ghz": lowest * 1e-9,
    }
    figures.update(timing)
    return figures


def folder_figures(folder, skip, environment, log="run.log"):
    """Noise figures from the raw files and the log that the noise bench leaves in its folder."""
    scalars = waveforms.read_scalars(folder / log, SCALARS)
    check_states(scalars)
    timing = transient_figures(waveforms.read_raw(folder / "noise_tran.raw"), skip)
    return noise_figures(waveforms.read_raw(folder / "noise_window.raw"),
                         waveforms.read_raw(folder / "noise_gap.raw"),
                         waveforms.read_raw(folder / "noise_hold.raw"),
                         timing, scalars["c_node_ff"], temperature_c(folder / log, environment))


def main():
    arguments = waveforms.parser("Input-referred noise estimate from .noise.")
    arguments.add_argument("--skip", type=int, default=2, help="settling periods to drop")
    options = arguments.parse_args()

    figures = folder_figures(Path(options.dir), options.skip, os.environ)
    notes = [
        "estimate from .noise, not a periodic noise analysis: gm, quads and source in the window "
        "and gap states weighted by sinc squared, reset kT/C, and the integrator and followers "
        "in the hold state, in quadrature, referred to the input by the held gains of the transient",
    ]
    if figures["gap_ps"] < 0:
        notes.append("the reset is released after quad B turns off, so the gap state counts as zero")
    waveforms.emit(options.view, figures, notes=notes)


if __name__ == "__main__":
    waveforms.run(main)
