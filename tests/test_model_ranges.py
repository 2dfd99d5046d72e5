import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import model_ranges  # noqa: E402
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

SCRIPT = SCRIPTS / "model_ranges.py"
BASE = {"source": "hand_written", "period_ps": 250.0, "cubic": 1.2, "residue": 0.0013, "offset_v": -0.003,
        "droop": 0.005, "droop_offset_v": -0.0015, "hold_ps": 100.0, "noise_v": 5e-4,
        "window_step_ps": 0.25, "window_start_ps": 10.0}


def rectangle(width_ps):
    return np.concatenate([np.zeros(4), np.ones(int(width_ps / 0.25) + 1), np.zeros(4)])


def write(folder, corner, gain, width_ps=20.0, **changes):
    path = folder / f"{corner}.params"
    values = {**BASE, "corner": corner, "gain": gain, **changes}
    model_run.write_parameters(path, values, rectangle(width_ps))
    return path


@pytest.fixture
def corners(tmp_path):
    return [write(tmp_path, "slow_hot", 0.73), write(tmp_path, "fast_cold", 1.25, width_ps=18.0),
            write(tmp_path, "typ", 0.97, width_ps=19.0)]


def test_ranges_over_corners(corners):
    ranges = model_ranges.corner_ranges(corners)
    assert ranges["gain"] == (0.73, 1.25)
    assert ranges["window_width_ps"] == pytest.approx((18.25, 20.25))


def test_fit_inside_and_outside(tmp_path, corners):
    ranges = model_ranges.corner_ranges(corners)
    fit = tmp_path / "fit"
    fit.mkdir()
    assert model_ranges.outside(model_run.read_parameters(write(fit, "typ", 0.97)), ranges) == []

    # a third more gain, as with one integration unit of three missing
    misses = model_ranges.outside(model_run.read_parameters(write(fit, "typ", 1.45)), ranges)
    assert misses == ["gain 1.45 outside its range 0.73 to 1.25 over corners"]

    # low side and the room of a tenth of the span
    assert model_ranges.outside(model_run.read_parameters(write(fit, "typ", 0.70)), ranges) == []
    assert len(model_ranges.outside(model_run.read_parameters(write(fit, "typ", 0.67)), ranges)) == 1

    # a sign flip of the cubic term, whose range is one point
    misses = model_ranges.outside(model_run.read_parameters(write(fit, "typ", 0.97, cubic=-1.2)), ranges)
    assert misses == ["cubic -1.2 outside its range 1.2 to 1.2 over corners"]


def test_one_corner_or_a_repeated_corner_fails(tmp_path, corners):
    with pytest.raises(ModelError, match="no range over corners"):
        model_ranges.corner_ranges(corners[:1])
    twice = tmp_path / "again"
    twice.mkdir()
    with pytest.raises(ModelError, match="given twice"):
        model_ranges.corner_ranges(corners + [write(twice, "typ", 1.0)])


def test_command_line(tmp_path, corners):
    fit = tmp_path / "fit"
    fit.mkdir()
    good = subprocess.run([sys.executable, str(SCRIPT), str(write(fit, "typ", 1.0)), *map(str, corners)],
                          capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert "inside the parameter ranges of 3 corners" in good.stdout

    bad = subprocess.run([sys.executable, str(SCRIPT), str(write(fit, "typ", 1.6)), *map(str, corners)],
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
    assert "gain 1.6 outside its range" in bad.stdout

    garbled = fit / "garbled.params"
    garbled.write_text("corner typ\ngain one\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), *map(str, corners)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "garbled.params" in result.stderr

    missing = subprocess.run([sys.executable, str(SCRIPT), str(fit / "none.params"), *map(str, corners)],
                             capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert "none.params" in missing.stderr
