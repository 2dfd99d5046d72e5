import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import ngspice_cases  # noqa: E402
NOISE = ngspice_cases.noise_folder()

import synthetic  # noqa: E402,F401
import noise  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError, Plot  # noqa: E402

BOLTZMANN = 1.380649e-23
SCRIPT = Path(__file__).parents[1] / "scripts" / "noise.py"
SCALARS = {"gm_d": 1e-2, "ti_ps": 20.0, "gap_ps": 5.0, "c_node_ff": 280.0, "temp_c": 27.0, "gain": 0.8}


def flat(density, top=2e12, points=20001):
    frequency = np.linspace(0, top, points)
    return Plot(Path("flat"), "noise", "frequency",
                {"frequency": frequency, "onoise_spectrum": np.full(points, density)})


def test_flat_spectrum_integrates_to_half_window():
    # integral of T^2 sinc^2(pi f T) over f from 0 to F is T/2 less about 1 / (2 pi^2 F)
    figures = noise.noise_figures(flat(1e-11), flat(2e-11), SCALARS)
    tail = 1 / (2 * math.pi ** 2 * 2e12)
    charge = 1e-22 * (20e-12 / 2 - tail) + 4e-22 * (5e-12 / 2 - tail)
    device = charge / (1e-2 * 20e-12) ** 2
    assert figures["noise_device_uvrms"] == pytest.approx(math.sqrt(device) * 1e6, rel=2e-3)

    reset = 2 * BOLTZMANN * 300.15 / 280e-15 / 0.8 ** 2
    assert figures["noise_ktc_uvrms"] == pytest.approx(math.sqrt(reset) * 1e6, rel=1e-9)
    assert figures["noise_ktc_uvrms"] == pytest.approx(215.06, abs=0.01)
    assert figures["noise_uvrms"] == pytest.approx(math.sqrt(device + reset) * 1e6, rel=2e-3)


def test_gap_and_window_spectra_are_not_swapped():
    one = noise.noise_figures(flat(1e-11), flat(3e-11), SCALARS)
    other = noise.noise_figures(flat(3e-11), flat(1e-11), SCALARS)
    # the window weight (T_i = 20 ps) is four times the gap weight (5 ps)
    tail = 1 / (2 * math.pi ** 2 * 2e12) * 1e12
    window, gap = 10 - tail, 2.5 - tail
    assert other["noise_device_uvrms"] ** 2 / one["noise_device_uvrms"] ** 2 == pytest.approx(
        (9 * window + gap) / (window + 9 * gap), rel=1e-3)


def test_ngspice_noise_case():
    window_plot = waveforms.read_raw(NOISE / "noise_window.raw")
    gap_plot = waveforms.read_raw(NOISE / "noise_gap.raw")
    scalars = waveforms.read_scalars(NOISE / "run.log", noise.SCALARS)
    figures = noise.noise_figures(window_plot, gap_plot, scalars)
    density = 4 * BOLTZMANN * 300.15 * 1e3
    # the sweeps stop at 500 GHz, which leaves out about 1 / (2 pi^2 F) of each integral
    tail = 1 / (2 * math.pi ** 2 * 500e9)
    charge = density * (20e-12 / 2 - tail + 5e-12 / 2 - tail)
    expected = math.sqrt(charge) / (1e-2 * 20e-12) * 1e6
    assert figures["noise_device_uvrms"] == pytest.approx(expected, rel=5e-3)


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(NOISE)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "estimate from .noise" in result.stdout
    assert "noise_ktc_uvrms = 215.059" in result.stdout

    for name in ("noise_window.raw", "noise_gap.raw"):
        (tmp_path / name).write_bytes((NOISE / name).read_bytes())
    (tmp_path / "run.log").write_text((NOISE / "run.log").read_text().replace("gain = 0.8", ""))
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "'gain' is missing" in result.stderr


def test_zero_gain_fails():
    with pytest.raises(MeasurementError, match="gain is zero"):
        noise.noise_figures(flat(1e-11), flat(1e-11), dict(SCALARS, gain=0.0))
