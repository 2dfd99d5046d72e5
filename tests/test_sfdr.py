import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import sfdr  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

RATE = 4e9
FREQUENCY = 31 / 64 * RATE


def held_tone(spurs, count=64):
    k = np.arange(count)
    held = 0.12 * np.sin(2 * np.pi * 31 / 64 * k) + 0.004
    for cycles, amplitude in spurs:
        held = held + amplitude * np.cos(2 * np.pi * cycles / count * k + 0.3)
    return held


@pytest.mark.parametrize("spurs", [[(29, 1.2e-3), (3, 0.6e-3)], [(29, 0.6e-3), (3, 1.2e-3)]])
def test_largest_spur_in_both_orders(spurs):
    figures = sfdr.spectrum_figures(held_tone(spurs), FREQUENCY, RATE)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(0.12 / 1.2e-3), abs=1e-6)
    total = math.sqrt(1.2e-3 ** 2 + 0.6e-3 ** 2)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.12 / total), abs=1e-6)


def test_spur_at_nyquist_counted_once():
    held = held_tone([]) + 1e-3 * (-1.0) ** np.arange(64)
    figures = sfdr.spectrum_figures(held, FREQUENCY, RATE)
    # a Nyquist tone of peak a has power a^2, a sine of peak A has A^2/2
    assert figures["sfdr_dbc"] == pytest.approx(10 * math.log10(0.12 ** 2 / 2 / 1e-3 ** 2), abs=1e-6)


def test_incoherent_frequency_fails():
    with pytest.raises(MeasurementError, match="not coherent"):
        sfdr.spectrum_figures(held_tone([(29, 1e-3)]), 1.9e9, RATE)


def test_command_line(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    events = synthetic.event_table(67)
    centres = [0.5 * (e[1] + e[2]) for e in events]
    held = [0.1 * math.sin(omega * t) + 1e-3 * math.sin(3 * omega * t) for t in centres]
    plot = synthetic.channel_plot(events, lambda t: 0.15 * np.sin(omega * t),
                                  synthetic.held_output(held), step=1e-12)
    synthetic.write_raw(tmp_path / "sfdr.raw", plot)
    script = Path(__file__).parents[1] / "scripts" / "sfdr.py"
    command = [sys.executable, str(script), "--freq", str(FREQUENCY), "--dir", str(tmp_path)]
    result = subprocess.run(command + ["--skip", "2"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "sfdr_dbc = 40" in result.stdout
    result = subprocess.run(command + ["--skip", "4"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "complete periods" in result.stderr
