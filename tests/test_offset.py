import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import offset  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12
STEP = 1.125e-9


def offset_plot(gain, input_offset, count=10, step=STEP):
    """Zero input, then +150 mV from `step`; the first period after the step is left unsettled."""
    events = synthetic.event_table(count)
    held = []
    first = True
    for release, b_off, a_off, *_ in events:
        if a_off < step:
            held.append(gain * input_offset)
        elif first and b_off > step:
            held.append(0.0)
            first = False
        else:
            held.append(gain * (0.15 + input_offset))
    return synthetic.channel_plot(events, lambda t: np.where(t > step, 0.15, 0.0),
                                  synthetic.held_output(held))


@pytest.mark.parametrize("gain, input_offset", [(0.8, 3e-3), (0.55, -4e-3), (-1.1, 2e-3)])
def test_offset_and_gain(gain, input_offset):
    figures = offset.offset_figures(offset_plot(gain, input_offset), skip=1, step_time=STEP)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(input_offset * 1e3, rel=1e-6)


def test_too_few_step_periods_fail():
    plot = offset_plot(0.8, 3e-3, step=2.0e-9)
    with pytest.raises(MeasurementError, match="step periods"):
        offset.offset_figures(plot, skip=1, step_time=2.0e-9)


def test_too_few_zero_periods_fail():
    with pytest.raises(MeasurementError, match="zero-input periods"):
        offset.offset_figures(offset_plot(0.8, 3e-3), skip=4, step_time=STEP)
