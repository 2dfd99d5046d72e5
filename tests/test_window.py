import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import window  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12
SCRIPT = Path(__file__).parents[1] / "scripts" / "window.py"


def window_plot(length_ps, count=5):
    offsets = [(20 * PS, 25 * PS, (25 + length_ps) * PS, 190 * PS, 205 * PS, 215 * PS)] * count
    return synthetic.channel_plot(synthetic.event_table(count, offsets), lambda t: 0 * t, step=0.5 * PS)


def test_window_lengths():
    assert np.allclose(window.windows(window_plot(14.0), skip=1), 14.0 * PS, atol=0.01 * PS)
    assert np.allclose(window.windows(window_plot(31.5), skip=1), 31.5 * PS, atol=0.01 * PS)


def test_swapped_edges_fail():
    plot = window_plot(20.0)
    plot.vectors["trka"], plot.vectors["trkb"] = plot.vectors["trkb"], plot.vectors["trka"]
    with pytest.raises(MeasurementError, match="does not turn off"):
        window.windows(plot, skip=0)


def write_runs(folder, lengths=None, supply=(20.5, 19.5)):
    lengths = lengths or {15: 31.5, 20: 26.0, 26: 21.0, 34: 18.0, 42: 15.5, 50: 14.0}
    for itune, name in window.SWEEP.items():
        synthetic.write_raw(folder / name, window_plot(lengths[itune]), binary=itune != 15)
    for (volts, name), length in zip(sorted(window.SUPPLY.items()), supply):
        synthetic.write_raw(folder / name, window_plot(length))


def test_command_line(tmp_path):
    write_runs(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--skip", "1"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "ti_min_ps = 14\n" in result.stdout
    assert "ti_max_ps = 31.5\n" in result.stdout

    # 1 ps shorter at the higher supply end over 0.25 V
    assert "ti_supply_ps_per_v = -4\n" in result.stdout
    rows = (tmp_path / "window_sweep.csv").read_text().split()
    assert rows[0] == "itune_ua,ti_ps"
    assert rows[1:] == ["15,31.5", "20,26", "26,21", "34,18", "42,15.5", "50,14"]


def test_supply_sensitivity_sign(tmp_path):
    write_runs(tmp_path, supply=(19.5, 20.5))
    assert window.supply_sensitivity(tmp_path, 1) * 1e12 == pytest.approx(4.0, abs=0.01)


def test_missing_or_broken_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "window_26ua.raw").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "window_26ua.raw" in result.stderr

    # quad A never turns off in the long-end file
    write_runs(tmp_path)
    plot = window_plot(31.5)
    plot.vectors["trka"] = np.full_like(plot.vectors["trka"], 0.2)
    synthetic.write_raw(tmp_path / "window_long.raw", plot)
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "window_long.raw" in result.stderr
