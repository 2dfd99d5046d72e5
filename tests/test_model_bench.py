import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import model_bench  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_bench.py"
LEVELS = [0.15, -0.15, 0.15, 0.0, 0.15, 0.1, -0.05, -0.15, 0.05, 0.125, -0.1, -0.125, 0.075, 0.025, -0.025,
          0.15, -0.075]

# window of the synthetic channel: quad B off at 25 ps, quad A off at 45 ps in each period
B_OFF, A_OFF = 25 * PS, 45 * PS


def trapezoid(time, start, stop, edge):
    """Unit-height window with linear edges of the given 0 to 100 % time, centred on start and stop."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - time) / edge + 0.5, 0, 1)
    return np.minimum(rise, fall)


def staircase_plot(gain=1.0, cubic=1.2, residue=0.0, offset=0.0, droop=0.0, edge=4 * PS, common=0.02):
    """Channel with a level a period; xd integrates gain (v - cubic v^3) over a trapezoid window of
    20 ps from the residue of the period before, plus a slope that every level shares."""
    count = len(LEVELS)
    events = synthetic.event_table(count, [(20 * PS, B_OFF, A_OFF, 190 * PS, 205 * PS, 215 * PS)] * count)
    held = []
    previous = 0.0
    for level in LEVELS:
        value = gain * (level - cubic * level ** 3) + residue * previous + offset
        held.append(value)
        previous = value

    def period_of(time):
        return np.clip((time // synthetic.PERIOD).astype(int), 0, count - 1)

    def vin(time):
        return np.array(LEVELS)[period_of(time)]

    def xd(time):
        index = period_of(time)
        local = time - index * synthetic.PERIOD
        grid = np.arange(0, synthetic.PERIOD, 0.05 * PS)
        shape = np.cumsum(trapezoid(grid, B_OFF, A_OFF, edge)) * 0.05 * PS
        shape /= shape[-1]
        start = np.array([0.0] + held[:-1]) * residue
        signal = start[index] + (np.array(held) - offset - start)[index] * np.interp(local, grid, shape)
        return signal + common * local / synthetic.PERIOD

    def out(time, events):
        result = np.zeros_like(time)
        for value, (_, _, a_off, reset_on, _, _) in zip(held, events):
            span = (time >= a_off) & (time < reset_on)
            result[span] = value + droop * value * (time[span] - a_off - 20 * PS) / (100 * PS)
        return result

    return synthetic.channel_plot(events, vin, out, step=0.25 * PS, xd=xd)


def test_level_fit_known_answer():
    inputs = np.array(LEVELS)
    held = np.zeros_like(inputs)
    previous = np.zeros_like(inputs)
    value = 0.0
    for k, level in enumerate(inputs):
        previous[k] = value
        value = 0.9 * (level - 1.5 * level ** 3) + 0.08 * value - 0.002
        held[k] = value
    fit = model_bench.level_fit(inputs, held, previous)
    assert fit["gain"] == pytest.approx(0.9, rel=1e-9)
    assert fit["cubic"] == pytest.approx(1.5, rel=1e-9)
    assert fit["residue"] == pytest.approx(0.08, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(-0.002, rel=1e-9)


def test_level_fit_needs_levels():
    with pytest.raises(MeasurementError, match="too few"):
        model_bench.level_fit(np.array([0.1, -0.1, 0.05]), np.zeros(3), np.zeros(3))
    with pytest.raises(MeasurementError, match="single level"):
        model_bench.level_fit(np.full(9, 0.1), np.full(9, 0.1), np.zeros(9))


def test_block_fit_of_a_synthetic_channel():
    fit = model_bench.block_fit(staircase_plot(gain=0.8, cubic=1.2, residue=0.05, offset=-0.003, droop=0.01))
    assert fit["gain"] == pytest.approx(0.8, rel=1e-3)
    assert fit["cubic"] == pytest.approx(1.2, rel=1e-2)
    assert fit["residue"] == pytest.approx(0.05, abs=1e-3)
    assert fit["offset_v"] == pytest.approx(-0.003, abs=1e-5)
    assert fit["droop"] == pytest.approx(0.01, rel=1e-2)
    assert fit["window_ti_ps"] == pytest.approx(20.0, abs=0.1)

    # the window: area over peak is the 20 ps width, and the trapezoid's 4 ps edge is found
    window = fit["window"]
    assert np.max(window) == pytest.approx(1.0)
    assert np.sum(window) * model_bench.WINDOW_STEP / PS == pytest.approx(20.0, abs=0.3)
    assert fit["window_edge_ps"] == pytest.approx(4.0, abs=0.3)


def test_window_width_follows_the_edge():
    narrow = model_bench.block_fit(staircase_plot(edge=2 * PS))
    wide = model_bench.block_fit(staircase_plot(edge=8 * PS))
    assert narrow["window_edge_ps"] == pytest.approx(2.0, abs=0.3)
    assert wide["window_edge_ps"] == pytest.approx(8.0, abs=0.3)


def test_droop_sign():
    up = model_bench.block_fit(staircase_plot(droop=0.02))
    down = model_bench.block_fit(staircase_plot(droop=-0.02))
    assert up["droop"] == pytest.approx(0.02, rel=1e-2)
    assert down["droop"] == pytest.approx(-0.02, rel=1e-2)
    assert model_bench.droop_percent(up) == pytest.approx(0.02 * 0.15 / 0.3 * 100, rel=2e-2)


def test_staircase_too_short_fails():
    plot = staircase_plot()
    keep = plot.time < 6 * synthetic.PERIOD
    for name in plot.vectors:
        plot.vectors[name] = plot.vectors[name][keep]
    with pytest.raises(MeasurementError, match="complete periods"):
        model_bench.block_fit(plot)


def test_trailing_edge_order():
    grid = np.arange(0, 60, 0.25) * PS
    window = trapezoid(grid, 15 * PS, 35 * PS, 6 * PS)
    assert model_bench.trailing_edge(grid, window, 25 * PS) == pytest.approx(6 * PS, rel=1e-2)
    with pytest.raises(MeasurementError, match="centre is not positive"):
        model_bench.trailing_edge(grid, -window, 25 * PS)


def tone_plot(amplitude_out, phase, amplitude_in=0.15, count=12):
    events = synthetic.event_table(count)
    held = [amplitude_out * np.sin(phase) * (-1) ** k for k in range(count)]

    def vin(time):
        return amplitude_in * np.sin(2 * np.pi * model_bench.TONE_FREQUENCY * time + phase)

    return synthetic.channel_plot(events, vin, synthetic.held_output(held), step=0.25 * PS)


def test_channel_tone_gain_in_both_phases():
    gain, amplitude = model_bench.channel_tone_gain(tone_plot(0.12, 0.3), tone_plot(0.12, 0.3 + np.pi / 2))
    assert amplitude == pytest.approx(0.15, rel=1e-3)
    assert gain == pytest.approx(0.8, rel=1e-3)

    # the same gain with the projections the other way round
    gain, _ = model_bench.channel_tone_gain(tone_plot(0.12, 1.2), tone_plot(0.12, 1.2 - np.pi / 2))
    assert gain == pytest.approx(0.8, rel=1e-3)


def test_channel_tone_gain_with_unequal_pins_fails():
    with pytest.raises(MeasurementError, match="pin amplitudes"):
        model_bench.channel_tone_gain(tone_plot(0.12, 0.3), tone_plot(0.12, 1.9, amplitude_in=0.1))


def test_run_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
