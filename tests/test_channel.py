import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import ngspice_cases  # noqa: E402

import synthetic  # noqa: E402
import channel  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12
FREQUENCY = 3 / 32 * 4e9
OMEGA = 2 * math.pi * FREQUENCY


def sine_channel(amplitude, harmonic=0.0, count=34, offsets=None, **vectors):
    events = synthetic.event_table(count, offsets)
    centres = [0.5 * (e[1] + e[2]) for e in events]
    held = [amplitude * math.sin(OMEGA * t) + harmonic * math.sin(2 * OMEGA * t) + 0.01
            for t in centres]
    vectors.setdefault("isupply", lambda t: np.full_like(t, 34e-3))
    return synthetic.channel_plot(events, lambda t: 0.15 * np.sin(OMEGA * t),
                                  synthetic.held_output(held), **vectors)


def test_sndr_and_gain_of_held_sine():
    plot = sine_channel(0.12, harmonic=0.0012)
    figures = channel.channel_figures(plot, FREQUENCY, 32, skip=2)
    assert figures["function_sndr_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["gain"] == pytest.approx(0.8, rel=1e-3)
    assert figures["ti_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["gap_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["hold_to_reset_ps"] == pytest.approx(145.0, abs=0.01)


def test_inverted_output_gives_negative_gain():
    figures = channel.channel_figures(sine_channel(-0.12, harmonic=0.0012), FREQUENCY, 32, skip=2)
    assert figures["gain"] == pytest.approx(-0.8, rel=1e-3)
    assert figures["function_sndr_db"] == pytest.approx(40.0, abs=0.05)


def test_small_output_is_no_function():
    figures = channel.channel_figures(sine_channel(0.03, harmonic=0.0001), FREQUENCY, 32, skip=2)
    assert figures["function_sndr_db"] == 0.0
    figures = channel.channel_figures(sine_channel(0.04, harmonic=0.0001), FREQUENCY, 32, skip=2)
    assert figures["function_sndr_db"] > 40


@pytest.mark.parametrize("gaps, resets", [((3, 7), (150, 130)), ((7, 3), (130, 150))])
def test_gap_range_and_shortest_hold_in_both_orders(gaps, resets):
    offsets = []
    for k in range(34):
        gap = gaps[k % 2] if k >= 2 else 5
        reset = resets[k % 2] if k >= 2 else 140
        offsets.append((25 * PS - gap * PS, 25 * PS, 45 * PS, (45 + reset) * PS, 205 * PS, 215 * PS))
    figures = channel.channel_figures(sine_channel(0.12, 0.001, offsets=offsets), FREQUENCY, 32, skip=2)
    assert figures["gap_min_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["gap_max_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["gap_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["hold_to_reset_ps"] == pytest.approx(130.0, abs=0.01)


def test_power_over_whole_periods():
    # 30 mA for the first 100 ps of each period, 38 mA after: 34.8 mA on average
    def current(t):
        return np.where((t % 250e-12) < 100e-12, 30e-3, 38e-3)
    figures = channel.channel_figures(sine_channel(0.12, 0.001, isupply=current), FREQUENCY, 32, skip=2)
    assert figures["power_mw"] == pytest.approx(34.8e-3 * 2.5 * 1e3, rel=2e-3)


def test_too_few_periods_fail():
    with pytest.raises(MeasurementError, match="complete periods"):
        channel.channel_figures(sine_channel(0.12, 0.001), FREQUENCY, 32, skip=3)


def test_ngspice_run_figures():
    import waveforms
    plot = waveforms.read_raw(ngspice_cases.run_folder() / "channel.raw")
    figures = channel.channel_figures(plot, 1e9, 4, skip=0)
    assert figures["gain"] == pytest.approx(0.8, rel=5e-3)
    assert figures["ti_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["gap_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["hold_to_reset_ps"] == pytest.approx(145.0, abs=0.2)
    # 250 ohm load plus the probe devices
    assert 25.0 < figures["power_mw"] < 25.6


def run_script(*arguments):
    script = Path(__file__).parents[1] / "scripts" / "channel.py"
    return subprocess.run([sys.executable, str(script), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_command_line_on_ngspice_run():
    result = run_script("--freq", "1e9", "--count", "4", "--dir", str(ngspice_cases.run_folder()))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# figures from the schematic"
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    assert float(figures["vce_max_v"]) == pytest.approx(1.45, abs=0.01)
    assert "# vce_max_v at xdut.xsw.xq2" in lines
    assert "# mos_vmax_v at xdut.xint.xm2" in lines


def test_command_line_missing_raw_fails(tmp_path):
    result = run_script("--freq", "1e9", "--dir", str(tmp_path), "--view", "extracted")
    assert result.returncode != 0
    assert "channel.raw" in result.stderr
