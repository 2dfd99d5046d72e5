import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import bandwidth  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12
WINDOW = 20 * PS
RATE = 4e9


def trapezoid_slope(events, edge):
    """Common-mode slope: 4 in the gap, 2 in the window, falling over `edge` around quad A off."""
    points = [(-1.0, 0.0)]
    for release, b_off, a_off, reset_on, _, _ in events:
        points += [(release, 0.0), (release + 1 * PS, 4.0), (b_off - edge / 2, 4.0),
                   (b_off + edge / 2, 2.0), (a_off - edge / 2, 2.0), (a_off + edge / 2, 0.0),
                   (reset_on, 0.0)]
    points.append((1.0, 0.0))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def bandwidth_plot(multiple, gain, edge=6 * PS, count=11, offsets=None):
    frequency = multiple / 16 * RATE
    omega = 2 * math.pi * frequency
    events = synthetic.event_table(count, offsets)
    held = [gain * 0.15 * math.sin(omega * 0.5 * (e[1] + e[2])) + 1e-3 * k
            for k, e in enumerate(events)]
    breaks, slopes = trapezoid_slope(events, edge)

    def xcm(time):
        slope = np.interp(time, breaks, slopes) * 1e9
        return np.concatenate(([0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(time))))

    return synthetic.channel_plot(
        events, lambda t: 0.15 * np.sin(omega * t) + 2e6 * t, synthetic.held_output(held),
        step=0.5 * PS, xcm=xcm, isupply=lambda t: np.full_like(t, 0.03))


def test_held_gain_with_drift():
    for multiple, gain in ((1, 0.81), (25, 0.62), (49, -0.4)):
        plot = bandwidth_plot(multiple, gain)
        measured, window, _ = bandwidth.held_gain(plot, multiple / 16 * RATE, skip=1)
        assert measured == pytest.approx(gain, rel=2e-3)
        assert window == pytest.approx(WINDOW, abs=0.01 * PS)


@pytest.mark.parametrize("edge", [4 * PS, 8 * PS])
def test_window_edge(edge):
    plot = bandwidth_plot(3, 0.8, edge=edge)
    _, _, periods = bandwidth.held_gain(plot, 3 / 16 * RATE, skip=1)
    edges = bandwidth.edge_times(plot, periods)
    assert np.allclose(edges, edge, atol=0.1 * PS)


def test_one_db_interpolation():
    frequencies = np.array([1.0, 5.0, 9.0, 13.0])
    gains = np.array([1.0, 10 ** (-0.5 / 20), 10 ** (-1.5 / 20), 10 ** (-0.5 / 20)])
    crossing, relative = bandwidth.one_db_frequency(frequencies, gains)
    assert crossing == pytest.approx(7.0)
    assert relative[2] == pytest.approx(-1.5)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no crossing"):
        bandwidth.one_db_frequency(np.array([1.0, 2.0, 3.0]), np.array([1.0, 0.95, 0.9]))


def write_sweep(folder, multiples):
    for multiple in multiples:
        gain = 0.8 * np.sinc(multiple / 16 * RATE * WINDOW)
        synthetic.write_raw(folder / f"bw_{multiple}.raw", bandwidth_plot(multiple, gain, count=10))


def run_script(folder, multiples, *extra):
    script = Path(__file__).parents[1] / "scripts" / "bandwidth.py"
    return subprocess.run([sys.executable, str(script), "--dir", str(folder), "--skip", "1",
                           "--multiples", ",".join(map(str, multiples)), *extra],
                          capture_output=True, text=True, timeout=60)


def test_command_line_on_sinc_sweep(tmp_path):
    multiples = [3, 25, 45, 51, 53, 57]
    write_sweep(tmp_path, multiples)
    result = run_script(tmp_path, multiples)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    frequencies = np.array(multiples) / 16 * RATE
    relative = 20 * np.log10(np.sinc(frequencies * WINDOW) / np.sinc(frequencies[0] * WINDOW))
    # -1 dB falls between 12.75 and 13.25 GHz
    i = 4
    expected = frequencies[i - 1] + (-1 - relative[i - 1]) * (frequencies[i] - frequencies[i - 1]) / (
        relative[i] - relative[i - 1])
    assert float(figures["bw_1db_ghz"]) == pytest.approx(expected / 1e9, rel=1e-3)
    assert 12.75 < float(figures["bw_1db_ghz"]) < 13.25
    assert float(figures["ti_ps"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["t_edge_ps"]) == pytest.approx(6.0, abs=0.1)
    assert float(figures["gain_low"]) == pytest.approx(0.8 * np.sinc(frequencies[0] * WINDOW), rel=2e-3)

    with open(tmp_path / "bandwidth.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["f_ghz"]) for row in rows] == pytest.approx(frequencies / 1e9)
    assert float(rows[0]["gain_rel_db"]) == 0.0


def test_command_line_without_crossing_fails(tmp_path):
    write_sweep(tmp_path, [3, 5])
    result = run_script(tmp_path, [3, 5])
    assert result.returncode != 0
    assert "no crossing" in result.stderr


@pytest.mark.parametrize("lost", [3, 51, 57])
def test_missing_frequency_fails(tmp_path, lost):
    multiples = [3, 25, 45, 51, 53, 57]
    write_sweep(tmp_path, [m for m in multiples if m != lost])
    result = run_script(tmp_path, multiples)
    assert result.returncode != 0
    assert f"no raw file for M = {lost}" in result.stderr


def test_unnamed_frequency_fails(tmp_path):
    write_sweep(tmp_path, [3, 25, 45])
    result = run_script(tmp_path, [3, 45])
    assert result.returncode != 0
    assert "M = 25" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("3", "at least 2"), ("3,x", "not integers"), ("3,24", "odd"), ("25,3", "rise"), ("3,3,5", "rise"),
])
def test_garbled_multiples_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bandwidth.parse_multiples(text)


@pytest.mark.parametrize("text", ["3,31", "15,27", "3,33", "3,49"])
def test_quarter_gigahertz_alias_refused(text):
    with pytest.raises(MeasurementError, match="alias to fs/16"):
        bandwidth.parse_multiples(text)


def test_fit_conditioning_at_quarter_gigahertz_alias():
    """Eight held samples of an input aliased to fs/16 span under half its cycle, so the sine and the
    drift term are nearly collinear; an alias of 3 fs/16 stays well conditioned."""
    def condition(multiple):
        frequency = multiple / 16 * RATE
        times = np.arange(8) / RATE
        index = np.arange(8) - 3.5
        matrix = np.column_stack([np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times),
                                  np.ones(8), index])
        return np.linalg.cond(matrix)
    assert condition(31) > 8 * condition(29)
    assert condition(47) > 8 * condition(45)
