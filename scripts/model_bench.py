#!/usr/bin/env python3
"""Model bench: block simulations of the channel at one corner, the model's fit, and its comparison."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import command_bench  # noqa: E402
import model_run  # noqa: E402
import noise  # noqa: E402
import spectrum  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = command_bench.ROOT
BENCHES = ROOT / "benches"
RATE = 4e9
PERIOD_PS = 250.0
HOLD_PS = 100.0
FULL_SCALE = 0.3

# staircase: settling periods and the least number of levels that the fit takes
BLOCK_SKIP = 3
BLOCK_LEVELS = 12

# window table: from before quad B turns off to the held sample, on a fine grid
WINDOW_STEP = 0.25e-12
WINDOW_LEAD = 15e-12
WINDOW_START_PS = 10.0

# tone at 1.5 fs: settling periods and held samples of each phase
TONE_FREQUENCY = 6e9
TONE_SKIP = 3
TONE_COUNT = 8
TONE_RESAMPLE = 0.25e-12

# model records: a 6 GHz pair like the channel's, and a long 5 GHz record coherent with 8192 samples
MODEL_SKIP = 4
MODEL_TONE_PERIODS = 16
SNDR_SAMPLES = 8192
SNDR_CYCLES = 10241
SNDR_SKIP = 8
SEED = 1


# staircase fit

def previous_held(plot, periods):
    """Held value of each period and of the period before it."""
    held = waveforms.held_samples(plot, periods)
    return held[1:], held[:-1]


def level_fit(inputs, held, previous):
    """held = a1 v + a3 v^3 + residue previous + offset, by least squares."""
    matrix = np.column_stack([inputs, inputs ** 3, previous, np.ones_like(inputs)])
    if len(held) < 2 * matrix.shape[1]:
        raise MeasurementError(f"{len(held)} levels are too few for the gain, cubic and residue fit")
    spread = np.ptp(inputs)
    if spread <= 0:
        raise MeasurementError("the staircase has a single level")
    (a1, a3, residue, offset), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    if a1 == 0:
        raise MeasurementError("held-value gain is zero")
    return {"gain": float(a1), "cubic": float(-a3 / a1), "residue": float(residue), "offset_v": float(offset)}


def droop_fit(plot, periods, held):
    """Output move over the hold after each held sample, as a share of the held value plus a constant."""
    start = np.array([p.a_off + waveforms.HELD_DELAY for p in periods])
    moved = waveforms.value_at(plot.time, plot.vector("out"), start + HOLD_PS * 1e-12) - held
    matrix = np.column_stack([held, np.ones_like(held)])
    (share, constant), *_ = np.linalg.lstsq(matrix, moved, rcond=None)
    return {"droop": float(share), "droop_offset_v": float(constant)}


def window_shape(plot, periods, inputs):
    """Window weight w(t) from the slope of the integration nodes, against quad B off.

    At each instant of the grid the slopes of all periods are regressed on their input levels,
    so the slope that the input sets is kept and the part common to all levels (reset release,
    feedthrough) is dropped.
    """
    time, xd = plot.time, plot.vector("xd")
    span = WINDOW_LEAD + float(np.mean([p.window for p in periods])) + waveforms.HELD_DELAY
    grid = np.arange(0.0, span + WINDOW_STEP / 2, WINDOW_STEP)
    slopes = []
    for p in periods:
        instants = p.b_off - WINDOW_LEAD + grid
        if instants[0] < time[0] or instants[-1] > time[-1]:
            raise MeasurementError(f"{plot.path}: window of the period at {p.b_off * 1e12:.1f} ps "
                                   "lies outside the run")
        slopes.append(np.gradient(np.interp(instants, time, xd), instants))
    slopes = np.array(slopes)
    centred = inputs - inputs.mean()
    weight = centred @ (slopes - slopes.mean(axis=0)) / (centred @ centred)
    area = float(np.trapezoid(weight, grid))
    if area == 0:
        raise MeasurementError(f"{plot.path}: the window has no area")
    weight = weight / area
    if np.max(weight) <= 0:
        raise MeasurementError(f"{plot.path}: the window weight is nowhere positive")
    return grid, weight


def trailing_edge(grid, weight, centre):
    """90 to 10 % fall of the window weight after its centre, scaled to a full edge."""
    plateau = float(np.interp(centre, grid, weight))
    if plateau <= 0:
        raise MeasurementError("the window weight at its centre is not positive")
    after = grid >= centre
    t, fraction = grid[after], weight[after] / plateau

    def fall(level, start):
        for i in range(max(start, 1), len(t)):
            if fraction[i - 1] >= level > fraction[i]:
                return i, t[i - 1] + (fraction[i - 1] - level) / (fraction[i - 1] - fraction[i]) * (t[i] - t[i - 1])
        raise MeasurementError(f"the window weight does not fall under {level:.0%} of its plateau")

    index, t90 = fall(0.9, 0)
    _, t10 = fall(0.1, index)
    return (t10 - t90) / 0.8


def block_fit(plot, skip=BLOCK_SKIP):
    periods = waveforms.find_periods(plot, skip - 1, minimum=BLOCK_LEVELS + 1)
    inputs = waveforms.window_inputs(plot, periods)[1:]
    held, previous = previous_held(plot, periods)
    periods = periods[1:]
    fit = level_fit(inputs, held, previous)
    fit.update(droop_fit(plot, periods, held))
    grid, weight = window_shape(plot, periods, inputs)
    window = float(np.mean([p.window for p in periods]))
    fit.update({
        "window": weight / np.max(weight),
        "window_ti_ps": window * 1e12,
        "window_edge_ps": trailing_edge(grid, weight, WINDOW_LEAD + window / 2) * 1e12,
    })
    return fit


# held-value gain at 1.5 fs

def pin_amplitude(plot, periods, frequency):
    start, stop = waveforms.captured_span(plot, periods)
    grid = np.arange(start, stop, TONE_RESAMPLE)
    amplitude, _, _ = waveforms.fit_sine(grid, np.interp(grid, plot.time, plot.vector("vin")), frequency)
    return amplitude


def tone_samples(plot, skip=TONE_SKIP, count=TONE_COUNT):
    periods = waveforms.find_periods(plot, skip, minimum=count)[:count]
    return waveforms.held_samples(plot, periods), pin_amplitude(plot, periods, TONE_FREQUENCY)


def channel_tone_gain(sine_plot, cosine_plot):
    """Held-value gain of the channel at 1.5 fs from its two records, and the pin amplitude."""
    held_sine, amplitude_sine = tone_samples(sine_plot)
    held_cosine, amplitude_cosine = tone_samples(cosine_plot)
    if abs(amplitude_sine - amplitude_cosine) > 0.01 * amplitude_sine:
        raise MeasurementError(f"pin amplitudes of the two phases differ: {amplitude_sine:.4g} and "
                               f"{amplitude_cosine:.4g} V")
    amplitude = (amplitude_sine + amplitude_cosine) / 2
    return model_run.quadrature_gain(held_sine, held_cosine, amplitude), amplitude


# parameter file

def parameter_values(fit, noise_uvrms, corner, source):
    return {
        "corner": corner,
        "source": source,
        "period_ps": PERIOD_PS,
        "gain": fit["gain"],
        "cubic": fit["cubic"],
        "residue": fit["residue"],
        "offset_v": fit["offset_v"],
        "droop": fit["droop"],
        "droop_offset_v": fit["droop_offset_v"],
        "hold_ps": HOLD_PS,
        "noise_v": noise_uvrms * 1e-6,
        "window_step_ps": WINDOW_STEP * 1e12,
        "window_start_ps": WINDOW_START_PS,
        "window_count": len(fit["window"]),
    }


def droop_percent(fit):
    """Largest output move over the hold at full scale, referred to the input, in % of full scale."""
    held = fit["gain"] * FULL_SCALE / 2
    moves = [fit["droop"] * held + fit["droop_offset_v"], -fit["droop"] * held + fit["droop_offset_v"]]
    return max(abs(m) for m in moves) / abs(fit["gain"]) / FULL_SCALE * 100


# model records

def model_sndr(parameters, folder):
    frequency = SNDR_CYCLES / SNDR_SAMPLES * RATE
    held = model_run.run(parameters, SNDR_SAMPLES, skip=SNDR_SKIP, seed=SEED, noise=True,
                         tones=[(frequency, FULL_SCALE / 2, 0.0)], folder=folder)
    return frequency, spectrum.single_tone(held, frequency, RATE)


# runs

def write_deck(folder, name, header, netlist):
    bench = (BENCHES / name).read_text()
    (folder / name).write_text(command_bench.deck(bench, header, netlist))


def main():
    arguments = argparse.ArgumentParser(description="Model parameters and the model's agreement with the channel.")
    arguments.add_argument("--source", default="extracted_core", choices=sorted(waveforms.VIEWS))
    options = arguments.parse_args()

    folder = Path(command_bench.environment("SIGNOFF_DIR"))
    corner = command_bench.environment("SIGNOFF_CORNER")
    header, netlist = command_bench.prepare(folder)
    for name in ("model_blocks.sp", "model_tone.sp", "noise.sp"):
        write_deck(folder, name, header, netlist)

    # block simulations
    command_bench.simulate(folder, "model_blocks.sp", "blocks.log")
    fit = block_fit(waveforms.read_raw(folder / "blocks.raw"))
    command_bench.simulate(folder, "noise.sp", "noise.log")
    estimate = noise.folder_figures(folder, 2, os.environ, log="noise.log")
    command_bench.simulate(folder, "model_tone.sp", "tone.log")
    channel_gain, amplitude = channel_tone_gain(waveforms.read_raw(folder / "tone_0.raw"),
                                                waveforms.read_raw(folder / "tone_90.raw"))

    # the model with the fitted parameters
    parameters = folder / "model.params"
    comments = [f"generated by scripts/model_bench.py, the model bench of signoff/holdwin.toml, at {corner}",
                f"fitted on {waveforms.VIEWS[options.source]}"]
    model_run.write_parameters(parameters, parameter_values(fit, estimate["noise_uvrms"], corner, options.source),
                               fit["window"], comments=comments)
    model_gain = model_run.tone_gain(parameters, TONE_FREQUENCY, amplitude, periods=MODEL_TONE_PERIODS,
                                     skip=MODEL_SKIP, folder=folder)
    frequency, figures = model_sndr(parameters, folder)

    waveforms.emit(options.source, {
        "gain_6g_channel": channel_gain,
        "amplitude_6g_v": amplitude,
        "gain": fit["gain"],
        "cubic": fit["cubic"],
        "residue": fit["residue"],
        "offset_mv": fit["offset_v"] * 1e3,
        "droop_pct": droop_percent(fit),
        "noise_uvrms": estimate["noise_uvrms"],
        "window_ti_ps": fit["window_ti_ps"],
        "window_edge_ps": fit["window_edge_ps"],
    }, notes=["block simulations: a staircase of levels (gain, cubic term, residue, droop, window "
              "shape), the noise estimate from .noise, and two 6 GHz records of the channel"])
    waveforms.emit("model", {
        "gain_6g_model": model_gain,
        "sndr_5g_db": figures["sndr_db"],
        "sfdr_5g_dbc": figures["sfdr_dbc"],
    }, notes=[f"parameters fitted above, {parameters.name}; the 5 GHz record is {SNDR_SAMPLES} samples "
              f"at {frequency / 1e9:.6g} GHz, full scale, with noise of seed {SEED}"])
    print("# the model's held-value gain at 6 GHz against the extracted core's")
    print(f"gain_6g_error_db = {abs(20 * math.log10(abs(model_gain / channel_gain))):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, MeasurementError, model_run.ModelError) as error:
        sys.exit(f"model: {error}")
