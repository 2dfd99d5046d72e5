import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import held_gain  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12


def gain_plot(gain=0.7, offset=0.0, count=8, levels=None, settle_error=0.0, swap=False):
    """Input alternating +-150 mV per period; out jumps to gain times the window input at quad A off."""
    levels = levels or [0.15 if k % 2 == 0 else -0.15 for k in range(count)]
    events = synthetic.event_table(count)

    def vin(time):
        index = np.clip(((time - 120 * PS) // synthetic.PERIOD).astype(int) + 1, 0, count - 1)
        return np.array(levels)[index]

    def out(time, events):
        result = np.zeros_like(time)
        for level, (_, _, a_off, reset_on, _, _) in zip(levels, events):
            span = (time >= a_off) & (time < reset_on)
            # the output still moves by settle_error until the end of the settling allowance
            late = np.clip(1 - (time[span] - a_off) / waveforms.HELD_DELAY, 0, 1)
            result[span] = gain * level + offset + settle_error * late
        return result

    plot = synthetic.channel_plot(events, vin, out)
    if swap:
        plot.vectors["trka"], plot.vectors["trkb"] = plot.vectors["trkb"], plot.vectors["trka"]
    return plot


def test_known_gain():
    figures = held_gain.gain_figures(gain_plot(gain=0.7), skip=1)
    assert figures["gain"] == pytest.approx(0.7, rel=1e-6)
    assert figures["window_ps"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("gain", [0.35, 1.4])
def test_gain_scales_with_output(gain):
    figures = held_gain.gain_figures(gain_plot(gain=gain), skip=1)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)


def test_inverted_output_gives_negative_gain():
    figures = held_gain.gain_figures(gain_plot(gain=-0.7), skip=1)
    assert figures["gain"] == pytest.approx(-0.7, rel=1e-6)


def test_offset_cancels():
    figures = held_gain.gain_figures(gain_plot(gain=0.7, offset=0.02), skip=1)
    assert figures["gain"] == pytest.approx(0.7, rel=1e-6)


def test_sample_taken_at_end_of_settling():
    # an output still 10 mV off at quad A off has settled at the sampling instant
    figures = held_gain.gain_figures(gain_plot(gain=0.7, settle_error=0.01), skip=1)
    assert figures["gain"] == pytest.approx(0.7, rel=1e-6)


def test_swapped_drives_fail():
    # with trka and trkb exchanged, the next quad A off after a quad B off comes only after
    # quad B has turned back on
    with pytest.raises(MeasurementError, match="quad A off"):
        held_gain.gain_figures(gain_plot(swap=True), skip=1)


def test_one_sided_input_fails():
    with pytest.raises(MeasurementError, match="both input levels"):
        held_gain.gain_figures(gain_plot(levels=[0.15] * 8), skip=1)


def test_too_few_windows_fail():
    with pytest.raises(MeasurementError, match="windows after skipping"):
        held_gain.gain_figures(gain_plot(), skip=6)


def test_missing_vector_fails():
    plot = gain_plot()
    del plot.vectors["out"]
    with pytest.raises(MeasurementError, match="'out' is missing"):
        held_gain.gain_figures(plot, skip=1)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        waveforms.read_raw(tmp_path / "held_gain.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "held_gain.raw"
    path.write_text("Title: held_gain\nNo. Variables: two\n")
    with pytest.raises(MeasurementError):
        waveforms.read_raw(path)


def test_view_of_extracted_run(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench held_gain\n* core, extracted by Magic\n.subckt core inp inn\n.ends\n")
    assert held_gain.netlist_view(path) == "extracted"


def test_view_of_schematic_run(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench held_gain\n* core\n.subckt gm inp inn\n.ends\n.subckt core inp inn\n.ends\n")
    assert held_gain.netlist_view(path) == "schematic"


def test_view_needs_the_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        held_gain.netlist_view(tmp_path / "cells.spice")


def test_view_of_unknown_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* something else\n.subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError, match="cannot tell"):
        held_gain.netlist_view(path)
