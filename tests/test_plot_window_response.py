import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import plot_window_response  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "scripts" / "plot_window_response.py"


def run_plot(csv_path, output, run="the schematic, make typ at typ"):
    return subprocess.run([sys.executable, str(SCRIPT), str(csv_path), "--ti-ps", "20",
                           "--t-edge-ps", "6", "--run", run, "-o", str(output)],
                          capture_output=True, text=True, timeout=60)


def test_png_written(tmp_path):
    table = tmp_path / "bandwidth.csv"
    table.write_text("f_ghz,gain,gain_rel_db,ti_ps\n0.75,0.8,0,20\n6.25,0.76,-0.45,20\n"
                     "12.25,0.62,-2.2,20\n")
    result = run_plot(table, tmp_path / "window_response.png")
    assert result.returncode == 0, result.stderr
    image = matplotlib.image.imread(tmp_path / "window_response.png")
    assert image.shape[:2] == (500, 800)


def test_garbled_csv_fails(tmp_path):
    table = tmp_path / "bandwidth.csv"
    table.write_text("f_ghz,gain,gain_rel_db,ti_ps\n0.75,0.8,zero,20\n6.25,0.76,-0.45,20\n")
    result = run_plot(table, tmp_path / "out.png")
    assert result.returncode != 0
    assert "numeric" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_unnamed_run_fails(tmp_path):
    table = tmp_path / "bandwidth.csv"
    table.write_text("f_ghz,gain,gain_rel_db,ti_ps\n0.75,0.8,0,20\n6.25,0.76,-0.45,20\n")
    result = run_plot(table, tmp_path / "out.png", run=" ")
    assert result.returncode != 0
    assert "must be named" in result.stderr
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("relative, limits", [
    ([0.0, -0.4, -2.2], (-4.0, 0.5)),
    ([0.0, 4.2, -6.0], (-6.5, 4.7)),
])
def test_gain_span_holds_rise_and_drop(relative, limits):
    assert plot_window_response.gain_limits(np.array(relative)) == pytest.approx(limits)


def test_png_of_rising_response(tmp_path):
    table = tmp_path / "bandwidth.csv"
    table.write_text("f_ghz,gain,gain_rel_db,ti_ps\n0.75,0.8,0,20\n4.25,1.2,3.5,20\n6.25,0.76,-0.45,20\n")
    result = run_plot(table, tmp_path / "window_response.png")
    assert result.returncode == 0, result.stderr
