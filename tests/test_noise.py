import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import ngspice_cases  # noqa: E402
NOISE = ngspice_cases.noise_folder()

import synthetic  # noqa: E402
import noise  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError, Plot  # noqa: E402

BOLTZMANN = 1.380649e-23
SCRIPT = Path(__file__).parents[1] / "scripts" / "noise.py"
# the synthetic periods have T_i = 20 ps, a 5 ps gap and the held sample 75 ps after the release
TIMING = {"gain": 0.7, "gain_x": 0.8, "ti_ps": 20.0, "gap_ps": 5.0, "sample_ps": 75.0}
STATES = {"c_node_ff": 280.0, "window_trka_v": 0.3, "window_trkb_v": -0.3, "gap_trkb_v": 0.3,
          "hold_trka_v": -0.3, "hold_trkb_v": -0.3, "hold_gate_v": 0.01, "window_gate_v": 0.02}


def flat(density, top=2e12, points=20001, bottom=0.0):
    frequency = np.linspace(bottom, top, points)
    return Plot(Path("flat"), "noise", "frequency",
                {"frequency": frequency, "onoise_spectrum": np.full(points, density)})


def figures_for(window, gap, hold, timing=TIMING, c_node_ff=280.0, temp_c=27.0):
    return noise.noise_figures(window, gap, hold, timing, c_node_ff, temp_c)


def tail(top):
    """Part of the integral of T^2 sinc^2(pi f T), divided by T^2, left out above `top`."""
    return 1 / (2 * math.pi ** 2 * top)


def test_flat_spectra_known_answer():
    figures = figures_for(flat(1e-11), flat(2e-11), flat(1e-9, top=1e11, bottom=1e8))

    # window and gap: a flat S integrates to S T / 2 less the tail above the sweep
    charge = 1e-22 * (20e-12 / 2 - tail(2e12)) + 4e-22 * (5e-12 / 2 - tail(2e12))
    device = math.sqrt(charge) / 280e-15 / 0.8
    assert figures["noise_device_uvrms"] == pytest.approx(device * 1e6, rel=2e-3)

    reset = math.sqrt(2 * BOLTZMANN * 300.15 / 280e-15) / 0.8
    assert figures["noise_ktc_uvrms"] == pytest.approx(reset * 1e6, rel=1e-9)
    assert figures["noise_ktc_uvrms"] == pytest.approx(215.06, abs=0.01)

    # hold: flat 1 nV/sqrt(Hz) from 1 / (2 pi^2 75 ps) = 675.5 MHz to 100 GHz, divided by the output gain
    lowest = 1 / (2 * math.pi ** 2 * 75e-12)
    assert figures["hold_lowest_ghz"] == pytest.approx(0.6755, abs=1e-4)
    hold = 1e-9 * math.sqrt(1e11 - lowest) / 0.7
    assert figures["noise_hold_uvrms"] == pytest.approx(hold * 1e6, rel=1e-9)

    total = math.sqrt(device ** 2 + reset ** 2 + hold ** 2)
    assert figures["noise_uvrms"] == pytest.approx(total * 1e6, rel=2e-3)
    assert figures["ti_ps"] == 20.0 and figures["gap_ps"] == 5.0


def test_gap_and_window_spectra_are_not_swapped():
    hold = flat(0.0, top=1e11)
    one = figures_for(flat(1e-11), flat(3e-11), hold)
    other = figures_for(flat(3e-11), flat(1e-11), hold)
    # the window weight (T_i = 20 ps) is four times the gap weight (5 ps)
    window, gap = 10 - tail(2e12) * 1e12, 2.5 - tail(2e12) * 1e12
    assert other["noise_device_uvrms"] ** 2 / one["noise_device_uvrms"] ** 2 == pytest.approx(
        (9 * window + gap) / (window + 9 * gap), rel=1e-3)


def test_output_and_node_gains_are_not_swapped():
    spectra = (flat(1e-11), flat(1e-11), flat(1e-9, top=1e11))
    one = figures_for(*spectra, timing=dict(TIMING, gain=0.5, gain_x=1.0))
    other = figures_for(*spectra, timing=dict(TIMING, gain=1.0, gain_x=0.5))
    assert one["noise_hold_uvrms"] == pytest.approx(2 * other["noise_hold_uvrms"], rel=1e-9)
    assert other["noise_ktc_uvrms"] == pytest.approx(2 * one["noise_ktc_uvrms"], rel=1e-9)
    assert other["noise_device_uvrms"] == pytest.approx(2 * one["noise_device_uvrms"], rel=1e-9)


def test_kt_over_c_follows_temperature_and_capacitance():
    spectra = (flat(0.0), flat(0.0), flat(0.0, top=1e11))
    cold = figures_for(*spectra, temp_c=0.0)
    hot = figures_for(*spectra, temp_c=85.0, c_node_ff=140.0)
    assert hot["noise_ktc_uvrms"] ** 2 / cold["noise_ktc_uvrms"] ** 2 == pytest.approx(
        2 * 358.15 / 273.15, rel=1e-9)


def test_negative_gap_counts_as_no_gap():
    spectra = (flat(1e-11), flat(5e-11), flat(0.0, top=1e11))
    late = figures_for(*spectra, timing=dict(TIMING, gap_ps=-2.0))
    none = figures_for(*spectra, timing=dict(TIMING, gap_ps=0.0))
    assert late["noise_device_uvrms"] == none["noise_device_uvrms"]
    assert late["gap_ps"] == -2.0


@pytest.mark.parametrize("name, value", [("c_node_ff", 0.0), ("ti_ps", 0.0), ("sample_ps", -1.0)])
def test_bad_scalars_fail(name, value):
    timing = dict(TIMING)
    c_node_ff = 280.0
    if name == "c_node_ff":
        c_node_ff = value
    else:
        timing[name] = value
    with pytest.raises(MeasurementError):
        figures_for(flat(1e-11), flat(1e-11), flat(1e-9, top=1e11), timing=timing, c_node_ff=c_node_ff)


def test_hold_cut_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        figures_for(flat(1e-11), flat(1e-11), flat(1e-9, top=1e11, bottom=1e9))


@pytest.mark.parametrize("name, value", [
    ("window_trka_v", -0.3), ("window_trkb_v", 0.3), ("gap_trkb_v", -0.3),
    ("hold_trka_v", 0.3), ("hold_trkb_v", 0.05), ("hold_gate_v", 0.5), ("hold_gate_v", -0.05),
    ("window_gate_v", 0.5)])
def test_wrong_state_fails(name, value):
    noise.check_states(STATES)
    with pytest.raises(MeasurementError):
        noise.check_states(dict(STATES, **{name: value}))


def transient_plot(gain, gain_x, count=8):
    """Input alternating +-150 mV by period; out and xd hold gain times the window input."""
    events = synthetic.event_table(count)
    levels = [0.15 if k % 2 == 0 else -0.15 for k in range(count)]

    def vin(time):
        index = np.clip((time // synthetic.PERIOD).astype(int), 0, count - 1)
        return np.array(levels)[index]

    xd = synthetic.held_output([gain_x * v for v in levels])
    return synthetic.channel_plot(events, vin, synthetic.held_output([gain * v for v in levels]),
                                  xd=lambda time: xd(time, events))


def test_transient_gains_and_timing():
    timing = noise.transient_figures(transient_plot(0.7, 0.8), skip=1)
    assert timing["gain"] == pytest.approx(0.7, rel=1e-6)
    assert timing["gain_x"] == pytest.approx(0.8, rel=1e-6)
    assert timing["ti_ps"] == pytest.approx(20.0, abs=1e-3)
    assert timing["gap_ps"] == pytest.approx(5.0, abs=1e-3)
    # release to held sample: the 5 ps gap, the 20 ps window and the settling allowance
    assert timing["sample_ps"] == pytest.approx(25.0 + waveforms.HELD_DELAY * 1e12, abs=1e-3)
    assert timing["sample_ps"] == pytest.approx(45.0, abs=1e-3)


def test_transient_with_too_few_periods_fails():
    with pytest.raises(MeasurementError, match="periods"):
        noise.transient_figures(transient_plot(0.7, 0.8, count=4), skip=2)


def test_flat_output_fails():
    with pytest.raises(MeasurementError, match="gain is zero"):
        noise.transient_figures(transient_plot(0.0, 0.8), skip=1)


def log_with(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_temperature_from_the_log(tmp_path):
    log = log_with(tmp_path, "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
                             "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    assert noise.temperature_c(log, {}) == 85.0
    assert noise.temperature_c(log, {"SIGNOFF_TEMP": "85"}) == 85.0


def test_temperature_from_signoff_alone(tmp_path):
    log = log_with(tmp_path, "no analysis line\n")
    assert noise.temperature_c(log, {"SIGNOFF_TEMP": "0"}) == 0.0


@pytest.mark.parametrize("environment, message", [
    ({}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_TEMP": "hot"}, "not a number"),
    ({"SIGNOFF_TEMP": "nan"}, "SIGNOFF_TEMP is nan"),
])
def test_temperature_missing_or_garbled_fails(tmp_path, environment, message):
    log = log_with(tmp_path, "no analysis line\n")
    with pytest.raises(MeasurementError, match=message):
        noise.temperature_c(log, environment)


def test_temperature_disagreeing_with_the_log_fails(tmp_path):
    log = log_with(tmp_path, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP is 85"):
        noise.temperature_c(log, {"SIGNOFF_TEMP": "85"})


def test_ngspice_spectra():
    window_plot = waveforms.read_raw(NOISE / "noise_window.raw")
    gap_plot = waveforms.read_raw(NOISE / "noise_gap.raw")
    hold_plot = waveforms.read_raw(NOISE / "noise_hold.raw")
    figures = figures_for(window_plot, gap_plot, hold_plot, timing=dict(TIMING, gain=1.0))

    # 1 kohm at 27 C in the window and gap states, read as a current density
    density = 4 * BOLTZMANN * 300.15 * 1e3
    charge = density * (20e-12 / 2 - tail(500e9) + 5e-12 / 2 - tail(500e9))
    assert figures["noise_device_uvrms"] == pytest.approx(
        math.sqrt(charge) / 280e-15 / 0.8 * 1e6, rel=5e-3)

    # 100 ohm across 100 fF: 4kTR over a single pole at 15.9 GHz, from the cut to the top of the sweep
    frequency = hold_plot.vector("frequency")
    pole = 1 / (2 * math.pi * 100 * 100e-15)
    lowest = figures["hold_lowest_ghz"] * 1e9
    power = 4 * BOLTZMANN * 300.15 * 100 * pole * (
        math.atan(frequency[-1] / pole) - math.atan(lowest / pole))
    assert figures["noise_hold_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=2e-3)
    assert figures["noise_hold_uvrms"] == pytest.approx(200.6, abs=0.3)


def run_folder(tmp_path, log_text=None, environment=None, tran=True):
    for name in ("noise_window.raw", "noise_gap.raw", "noise_hold.raw"):
        (tmp_path / name).write_bytes((NOISE / name).read_bytes())
    (tmp_path / "run.log").write_text(log_text if log_text is not None else (NOISE / "run.log").read_text())
    if tran:
        synthetic.write_raw(tmp_path / "noise_tran.raw", transient_plot(0.7, 0.8))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--skip", "1"],
                          capture_output=True, text=True, timeout=60, env=env)


def test_command_line(tmp_path):
    result = run_folder(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "estimate from .noise" in result.stdout
    assert "noise_ktc_uvrms = 215.059" in result.stdout
    assert "temp_c = 27" in result.stdout


def test_command_line_with_signoff_temperature(tmp_path):
    result = run_folder(tmp_path, environment={"SIGNOFF_TEMP": "27"})
    assert result.returncode == 0, result.stderr
    result = run_folder(tmp_path, environment={"SIGNOFF_TEMP": "warm"})
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_command_line_missing_scalar_fails(tmp_path):
    result = run_folder(tmp_path, log_text=(NOISE / "run.log").read_text().replace("c_node_ff = 280", ""))
    assert result.returncode != 0
    assert "'c_node_ff' is missing" in result.stderr


def test_command_line_missing_transient_fails(tmp_path):
    result = run_folder(tmp_path, tran=False)
    assert result.returncode != 0
    assert "noise_tran.raw: raw file not found" in result.stderr


def test_command_line_garbled_spectrum_fails(tmp_path):
    run_folder(tmp_path)
    data = (tmp_path / "noise_hold.raw").read_bytes()
    (tmp_path / "noise_hold.raw").write_bytes(data[: len(data) // 2])
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--skip", "1"],
                            capture_output=True, text=True, timeout=60, env=env)
    assert result.returncode != 0
    assert "cut short" in result.stderr
