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


# two settling periods, the 32 of the fit and one more whose release ends the last reset of the fit
def sine_channel(amplitude, harmonic=0.0, count=35, offsets=None, **vectors):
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
    for k in range(35):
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
        channel.channel_figures(sine_channel(0.12, 0.001), FREQUENCY, 32, skip=4)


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


# reset gate falling 1 V in 40 ps, so that it is fully on 18 ps after it crosses vcc - vth (reset on)
# and 10 % down 14 ps before; quad B turns on at 205 ps and quad A at 215 ps of each period
FALL = 40 * PS


def reset_channel(reset_ons, b_ons=(205,), count=35, lows=None):
    offsets = []
    for k in range(count):
        reset_on = reset_ons[k % len(reset_ons)]
        b_on = b_ons[k % len(b_ons)]
        offsets.append((20 * PS, 25 * PS, 45 * PS, reset_on * PS, b_on * PS, 215 * PS))
    events = synthetic.event_table(count, offsets)
    gate = synthetic.reset_gate(events, FALL, rise=30 * PS, swing=1.0, lows=lows)
    return sine_channel(0.12, 0.001, count=count, offsets=offsets, gate=gate)


@pytest.mark.parametrize("reset_on, lead", [(170, 17.0), (200, -13.0)])
def test_reset_lead_known_answer(reset_on, lead):
    # 10 % down would give 49 and 19 ps, quad A on 27 and -3 ps, the release edge about -50 ps
    figures = channel.channel_figures(reset_channel([reset_on]), FREQUENCY, 32, skip=2)
    assert figures["reset_lead_ps"] == pytest.approx(lead, abs=0.05)
    assert figures["b_return_ps"] == pytest.approx(160.0, abs=0.01)


@pytest.mark.parametrize("reset_ons", [(170, 180), (180, 170)])
def test_smallest_reset_lead_in_both_orders(reset_ons):
    figures = channel.channel_figures(reset_channel(reset_ons), FREQUENCY, 32, skip=2)
    assert figures["reset_lead_ps"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("b_ons", [(205, 195), (195, 205)])
def test_smallest_b_return_in_both_orders(b_ons):
    figures = channel.channel_figures(reset_channel([170], b_ons=b_ons), FREQUENCY, 32, skip=2)
    assert figures["b_return_ps"] == pytest.approx(150.0, abs=0.01)
    assert figures["reset_lead_ps"] == pytest.approx(7.0, abs=0.05)


def test_reset_lead_from_the_swing_of_each_period():
    # period 20 falls only 0.6 V from 185 - 18 ps, so it is fully on 0.54 V down at 188.6 ps
    reset_ons = [185 if k == 20 else 170 for k in range(35)]
    lows = [0.6 if k == 20 else 1.0 for k in range(35)]
    figures = channel.channel_figures(reset_channel(reset_ons, lows=lows), FREQUENCY, 32, skip=2)
    assert figures["reset_lead_ps"] == pytest.approx(205 - 188.6, abs=0.05)


def test_gate_not_fully_on_within_the_run_fails():
    # the last period of the fit is still in its reset, gate falling, when the run ends
    with pytest.raises(MeasurementError, match="not released within the run"):
        channel.channel_figures(reset_channel([170], count=34), FREQUENCY, 32, skip=2)
