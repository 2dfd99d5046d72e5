import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import hold  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

PS = 1e-12


def hold_plot(gain=0.8, droops=None, resets=None, count=8, levels=None):
    """Input alternating +-150 mV per period, out held with a linear droop, then a fast reset."""
    levels = levels or [0.15 if k % 2 == 0 else -0.15 for k in range(count)]
    droops = droops or [0.0] * count
    resets = resets or [145.0] * count
    offsets = [(20 * PS, 25 * PS, 45 * PS, (45 + r) * PS, 205 * PS, 215 * PS) for r in resets]
    events = synthetic.event_table(count, offsets)

    def vin(time):
        index = np.clip(((time - 120 * PS) // synthetic.PERIOD).astype(int) + 1, 0, count - 1)
        return np.array(levels)[index]

    def out(time, events):
        result = np.zeros_like(time)
        for level, droop, (_, _, a_off, reset_on, _, _) in zip(levels, droops, events):
            span = (time >= a_off) & (time < reset_on)
            # droop is the change from 10 ps to 110 ps after quad A off
            result[span] = gain * level + droop * (time[span] - a_off) / (100 * PS)
        return result

    return synthetic.channel_plot(events, vin, out)


def expected_gain(gain, droops, skip=1):
    """Held samples are taken 50 ps after quad A off, halfway down each droop."""
    positive = [gain * 0.15 + 0.5 * d for k, d in enumerate(droops) if k >= skip and k % 2 == 0]
    negative = [-gain * 0.15 + 0.5 * d for k, d in enumerate(droops) if k >= skip and k % 2 == 1]
    return (np.mean(positive) - np.mean(negative)) / 0.3


def test_gain_and_droop():
    droops = [0.0, 0.0, 2e-3, -1e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(droops=droops), skip=1)
    gain = expected_gain(0.8, droops)
    assert gain == pytest.approx(0.8, rel=3e-3)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["droop_pct"] == pytest.approx(2e-3 / gain / 0.3 * 100, rel=1e-4)


def test_droop_is_input_referred_and_gain_signed():
    droops = [0.0, 0.0, 1e-3, -2e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(gain=-0.4, droops=droops), skip=1)
    gain = expected_gain(-0.4, droops)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["droop_pct"] == pytest.approx(2e-3 / abs(gain) / 0.3 * 100, rel=1e-4)


@pytest.mark.parametrize("resets", [[145, 145, 150, 130, 145, 145, 145, 145],
                                    [145, 145, 130, 150, 145, 145, 145, 145]])
def test_shortest_hold_in_both_orders(resets):
    figures = hold.hold_figures(hold_plot(resets=resets), skip=1)
    # out drops from +-120 mV to zero over the 0.25 ps after reset on
    assert figures["hold_ps"] == pytest.approx(130.0, abs=0.3)


def test_droop_out_of_band_shortens_hold():
    droops = [0.0, 0.0, 0.0, 30e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(droops=droops), skip=1)
    # 15 mV band around the value at 10 ps, left at 60 ps
    assert figures["hold_ps"] == pytest.approx(60.0, abs=0.3)


def test_output_that_never_leaves_band_fails():
    plot = hold_plot(levels=[0.01 if k % 2 == 0 else -0.01 for k in range(8)])
    with pytest.raises(MeasurementError, match="stays within"):
        hold.hold_figures(plot, skip=1)


def test_one_sided_input_fails():
    with pytest.raises(MeasurementError, match="both input levels"):
        hold.hold_figures(hold_plot(levels=[0.15] * 8), skip=1)


def test_too_few_periods_fail():
    with pytest.raises(MeasurementError, match="complete periods"):
        hold.hold_figures(hold_plot(), skip=6)
