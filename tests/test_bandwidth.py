import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import tomllib

ROOT = Path(__file__).parents[1]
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
        plot = bandwidth_plot(multiple, gain, count=10)
        measured, window, periods = bandwidth.held_gain(plot, multiple / 16 * RATE, skip=1)
        assert measured == pytest.approx(gain, rel=2e-3)
        assert window == pytest.approx(WINDOW, abs=0.01 * PS)
        assert len(periods) == 8


@pytest.mark.parametrize("multiple", [15, 17, 31, 49])
def test_held_gain_at_quarter_gigahertz_alias(multiple):
    # sixteen held samples span a whole cycle of the 0.25 GHz alias, drift and all
    for gain in (0.81, -0.45):
        plot = bandwidth_plot(multiple, gain, count=17)
        measured, _, periods = bandwidth.held_gain(plot, multiple / 16 * RATE, skip=1, count=16)
        assert measured == pytest.approx(gain, rel=2e-3)
        assert len(periods) == 16


@pytest.mark.parametrize("count, named, message", [
    (9, 16, "complete periods after skipping 1, 16 needed"),
    (18, 8, "17 complete periods after skipping 1, where the sweep names 8"),
])
def test_held_samples_other_than_the_run_fail(count, named, message):
    plot = bandwidth_plot(15, 0.8, count=count)
    with pytest.raises(MeasurementError, match=message):
        bandwidth.held_gain(plot, 15 / 16 * RATE, skip=1, count=named)


def test_run_one_period_longer_takes_the_last_ones():
    # the first window after the parked start counts at some corners only
    plot = bandwidth_plot(3, 0.8, count=10)
    _, _, periods = bandwidth.held_gain(plot, 3 / 16 * RATE, skip=1)
    events = synthetic.event_table(10)
    assert [p.b_off for p in periods] == pytest.approx([e[1] for e in events[2:]])


@pytest.mark.parametrize("edge", [4 * PS, 8 * PS])
def test_window_edge(edge):
    plot = bandwidth_plot(3, 0.8, edge=edge, count=10)
    _, _, periods = bandwidth.held_gain(plot, 3 / 16 * RATE, skip=1)
    edges = bandwidth.edge_times(plot, periods)
    assert np.allclose(edges, edge, atol=0.1 * PS)


def db(value):
    return 10 ** (value / 20)


def test_one_db_interpolation():
    frequencies = np.array([1.0, 5.0, 9.0, 13.0])
    gains = np.array([1.0, db(-0.5), db(-1.5), db(-0.5)])
    crossing, relative, side = bandwidth.one_db_frequency(frequencies, gains)
    assert crossing == pytest.approx(7.0)
    assert relative[2] == pytest.approx(-1.5)
    assert side == -1


def test_rise_ends_the_band_as_a_drop_does():
    frequencies = np.array([1.0, 5.0, 9.0, 13.0])
    crossing, relative, side = bandwidth.one_db_frequency(frequencies, np.array([1.0, db(0.5), db(1.5), db(-3)]))
    assert crossing == pytest.approx(7.0)
    assert relative[2] == pytest.approx(1.5)
    assert side == 1

    # +1 dB is reached a quarter of the way from 5 to 9 GHz, where a -1 dB reading would lie beyond 9 GHz
    crossing, _, side = bandwidth.one_db_frequency(frequencies, np.array([1.0, db(0.6), db(2.2), db(-3)]))
    assert crossing == pytest.approx(6.0)
    assert side == 1


def test_band_relative_to_lowest_frequency():
    # the gain at the lowest frequency sets the band, whatever its value
    frequencies = np.array([1.0, 5.0, 9.0])
    crossing, _, _ = bandwidth.one_db_frequency(frequencies, 0.4 * np.array([1.0, db(0.5), db(1.5)]))
    assert crossing == pytest.approx(7.0)
    crossing, _, _ = bandwidth.one_db_frequency(frequencies, -0.4 * np.array([1.0, db(0.5), db(1.5)]))
    assert crossing == pytest.approx(7.0)


@pytest.mark.parametrize("first, second, side, crossing", [(2.0, -2.0, 1, 3.0), (-2.0, 2.0, -1, 3.0)])
def test_first_departure_wins_in_either_order(first, second, side, crossing):
    frequencies = np.array([1.0, 5.0, 9.0, 13.0])
    found, _, found_side = bandwidth.one_db_frequency(frequencies, np.array([1.0, db(first), db(0), db(second)]))
    assert found == pytest.approx(crossing)
    assert found_side == side


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no crossing"):
        bandwidth.one_db_frequency(np.array([1.0, 2.0, 3.0]), np.array([1.0, 0.95, 1.1]))


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1.0, 3.0, 2.0], [1.0, 0.9, 0.5], "do not rise"),
    ([1.0, 2.0, 2.0], [1.0, 0.9, 0.5], "do not rise"),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 0.5], "NaN"),
    ([1.0, 2.0, 3.0], [0.0, 0.9, 0.5], "zero"),
    ([1.0, 2.0, 3.0], [1.0, 0.9], "two frequencies or more"),
    ([1.0], [1.0], "two frequencies or more"),
])
def test_garbled_sweep_fails(frequencies, gains, message):
    with pytest.raises(MeasurementError, match=message):
        bandwidth.one_db_frequency(np.array(frequencies), np.array(gains))


def write_sweep(folder, multiples, gain=None, counts=None):
    gain = gain or (lambda multiple: 0.8 * np.sinc(multiple / 16 * RATE * WINDOW))
    counts = counts or {}
    for multiple in multiples:
        plot = bandwidth_plot(multiple, gain(multiple), count=counts.get(multiple, 8) + 2)
        synthetic.write_raw(folder / f"bw_{multiple}.raw", plot)


def run_script(folder, multiples, *extra):
    script = ROOT / "scripts" / "bandwidth.py"
    return subprocess.run([sys.executable, str(script), "--dir", str(folder), "--skip", "1",
                           "--multiples", ",".join(map(str, multiples)), *extra],
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line and not line.startswith("#"))


def test_command_line_on_sinc_sweep(tmp_path):
    multiples = [3, 25, 45, 51, 53, 57]
    write_sweep(tmp_path, multiples)
    result = run_script(tmp_path, multiples)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert "# bw_1db_ghz at the -1 dB crossing between 12.75 and 13.25 GHz" in result.stdout.splitlines()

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


def test_command_line_on_peak_near_sample_rate(tmp_path):
    # a 2 dB rise at 4.25 GHz, between points within the band, ends it at +1 dB on its rising side
    sweep = [3, 5, 7, 9, 11, 13, 15, 17, 19, 21]
    rise = {15: 0.8, 17: 2.0, 19: 0.5}
    write_sweep(tmp_path, sweep, gain=lambda m: 0.8 * db(rise.get(m, 0.0)), counts={15: 16, 17: 16})
    result = run_script(tmp_path, [3, 5, 7, 9, 11, 13, "15:16", "17:16", 19, 21])
    assert result.returncode == 0, result.stderr
    expected = 3.75 + (1 - 0.8) / (2.0 - 0.8) * 0.5
    assert float(figures_of(result)["bw_1db_ghz"]) == pytest.approx(expected, abs=0.01)
    assert "# bw_1db_ghz at the +1 dB crossing between 3.75 and 4.25 GHz" in result.stdout.splitlines()

    with open(tmp_path / "bandwidth.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert float(rows[7]["gain_rel_db"]) == pytest.approx(2.0, abs=0.02)


def test_command_line_alias_named_short_fails(tmp_path):
    write_sweep(tmp_path, [3, 15], counts={15: 16})
    result = run_script(tmp_path, [3, 15])
    assert result.returncode != 0
    assert "15:8 alias to fs/16" in result.stderr


def test_command_line_run_shorter_than_named_fails(tmp_path):
    write_sweep(tmp_path, [3, 15])
    result = run_script(tmp_path, [3, "15:16"])
    assert result.returncode != 0
    assert "16 needed" in result.stderr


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
    ("3", "at least 2"), ("3,x", "not M or M:N"), ("3,5:", "not M or M:N"), ("3,5:8:2", "not M or M:N"),
    ("3,24", "odd"), ("25,3", "rise"), ("3,3,5", "rise"), ("3,5:7", "fewer than 8"),
])
def test_garbled_multiples_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bandwidth.parse_multiples(text)


def test_multiples_with_held_samples():
    assert bandwidth.parse_multiples("3,15:16,17:24,19") == [(3, 8), (15, 16), (17, 24), (19, 8)]


@pytest.mark.parametrize("text", ["3,31", "15,27", "3,33", "3,49", "3,17:12"])
def test_quarter_gigahertz_alias_refused(text):
    with pytest.raises(MeasurementError, match="alias to fs/16"):
        bandwidth.parse_multiples(text)


def bench_sweep():
    """Frequencies of the bench's foreach loops with the transient length of each."""
    deck = (ROOT / "benches" / "bandwidth.sp").read_text()
    loops = re.findall(r"^foreach m ([\d ]+)\n(.*?)^end$", deck, re.MULTILINE | re.DOTALL)
    assert loops, "no foreach loop in the bandwidth bench"
    sweep = {}
    for multiples, body in loops:
        stop = re.search(r"^\s*tran \S+ ([\d.]+)n$", body, re.MULTILINE)
        for multiple in multiples.split():
            assert int(multiple) not in sweep
            sweep[int(multiple)] = float(stop.group(1)) * 1e-9
    return sweep


def post_sweep():
    config = tomllib.loads((ROOT / "signoff" / "holdwin.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "bandwidth")
    return bandwidth.parse_multiples(re.search(r"--multiples (\S+)", post).group(1))


def test_bench_and_post_line_in_step():
    # eight held samples take 3.35 ns, and each more sample one period
    simulated = bench_sweep()
    named = post_sweep()
    assert sorted(simulated) == [m for m, _ in named]
    for multiple, count in named:
        assert simulated[multiple] == pytest.approx(3.35e-9 + (count - 8) / RATE), multiple


def test_bench_grid_sees_peaks_below_six_gigahertz():
    frequencies = np.array([m for m, _ in post_sweep()]) / 16 * RATE
    low = frequencies[frequencies <= 6.25e9]
    assert low[-1] == pytest.approx(6.25e9)
    assert np.max(np.diff(low)) <= 0.5e9
    assert np.min(np.abs(frequencies - RATE)) <= 0.25e9
    # the 9 GHz row is read between points on either side of it
    assert np.any((frequencies > 8e9) & (frequencies < 9e9)) and np.any((frequencies > 9e9) & (frequencies < 10e9))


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


def test_sixteen_held_samples_condition_the_alias_fit():
    # columns scaled to unit length, so that records of different lengths compare
    def condition(multiple, count):
        times = np.arange(count) / RATE
        index = np.arange(count) - (count - 1) / 2
        phase = 2 * np.pi * multiple / 16 * RATE * times
        matrix = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count), index])
        return np.linalg.cond(matrix / np.linalg.norm(matrix, axis=0))
    for multiple in (15, 17):
        assert condition(multiple, 16) < 2.5 * condition(29, 8)
        assert condition(multiple, 8) > 5 * condition(multiple, 16)
