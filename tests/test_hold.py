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


def hold_plot(gain=0.8, droops=None, resets=None, count=8, levels=None, settling=None):
    """Input alternating +-150 mV per period, out held with a linear droop, then a fast reset.

    droops are the change of out per 100 ps; settling is (amplitude, time constant) of an
    exponential tail after quad A off.
    """
    levels = levels or [0.15 if k % 2 == 0 else -0.15 for k in range(count)]
    droops = droops or [0.0] * count
    resets = resets or [165.0] * count
    offsets = [(20 * PS, 25 * PS, 45 * PS, (45 + r) * PS, 215 * PS, 225 * PS) for r in resets]
    events = synthetic.event_table(count, offsets)

    def vin(time):
        index = np.clip(((time - 120 * PS) // synthetic.PERIOD).astype(int) + 1, 0, count - 1)
        return np.array(levels)[index]

    def out(time, events):
        result = np.zeros_like(time)
        for level, droop, (_, _, a_off, reset_on, _, _) in zip(levels, droops, events):
            span = (time >= a_off) & (time < reset_on)
            result[span] = gain * level + droop * (time[span] - a_off) / (100 * PS)
            if settling:
                amplitude, tau = settling
                result[span] += np.sign(level) * amplitude * np.exp(-(time[span] - a_off) / tau)
        return result

    return synthetic.channel_plot(events, vin, out)


def expected_gain(gain, droops, skip=1):
    """Held samples are taken 20 ps after quad A off, a fifth of the way down each droop."""
    positive = [gain * 0.15 + 0.2 * d for k, d in enumerate(droops) if k >= skip and k % 2 == 0]
    negative = [-gain * 0.15 + 0.2 * d for k, d in enumerate(droops) if k >= skip and k % 2 == 1]
    return (np.mean(positive) - np.mean(negative)) / 0.3


@pytest.mark.parametrize("droops", [[0.0, 0.0, 2e-3, -1e-3, 0.0, 0.0, 0.0, 0.0],
                                    [0.0, 0.0, -1e-3, 2e-3, 0.0, 0.0, 0.0, 0.0]])
def test_gain_and_worst_droop_in_both_orders(droops):
    figures = hold.hold_figures(hold_plot(droops=droops), skip=1)
    gain = expected_gain(0.8, droops)
    assert gain == pytest.approx(0.8, rel=3e-3)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    # 2 mV over the 100 ps from the end of settling, referred to the input
    assert figures["droop_pct"] == pytest.approx(2e-3 / gain / 0.3 * 100, rel=1e-4)


def test_droop_is_input_referred_and_gain_signed():
    droops = [0.0, 0.0, 1e-3, -2e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(gain=-0.4, droops=droops), skip=1)
    gain = expected_gain(-0.4, droops)
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["droop_pct"] == pytest.approx(2e-3 / abs(gain) / 0.3 * 100, rel=1e-4)


def test_settling_tail_is_held_at_the_end_of_the_allowance():
    # a 20 mV tail with 5 ps time constant is 0.37 mV at 20 ps and 3e-3 mV at 45 ps
    figures = hold.hold_figures(hold_plot(settling=(20e-3, 5 * PS)), skip=1)
    tail = 20e-3 * np.exp(-4)
    assert figures["gain"] == pytest.approx((0.8 * 0.15 + tail) / 0.15, rel=1e-4)
    assert figures["droop_pct"] == pytest.approx(tail / figures["gain"] / 0.3 * 100, rel=1e-3)
    assert figures["hold_ps"] == pytest.approx(145.0, abs=0.3)


@pytest.mark.parametrize("resets", [[165, 165, 170, 150, 165, 165, 165, 165],
                                    [165, 165, 150, 170, 165, 165, 165, 165]])
def test_shortest_hold_from_the_end_of_settling_in_both_orders(resets):
    figures = hold.hold_figures(hold_plot(resets=resets), skip=1)
    # out drops from +-120 mV to zero at the reset, 150 ps after quad A off
    assert figures["hold_ps"] == pytest.approx(130.0, abs=0.3)


def test_band_is_one_percent_of_full_scale_times_gain():
    droops = [0.0, 0.0, 0.0, 6e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(droops=droops), skip=1)
    # 6 mV per 100 ps leaves a band of 3 mV times the gain after about 40 ps
    band = 3e-3 * figures["gain"]
    assert figures["hold_ps"] == pytest.approx(band / 6e-3 * 100, abs=0.3)


def test_band_follows_the_gain():
    droops = [0.0, 0.0, 0.0, 6e-3, 0.0, 0.0, 0.0, 0.0]
    figures = hold.hold_figures(hold_plot(gain=0.4, droops=droops), skip=1)
    assert figures["hold_ps"] == pytest.approx(3e-3 * figures["gain"] / 6e-3 * 100, abs=0.3)
    assert figures["hold_ps"] == pytest.approx(20.0, abs=0.5)


def test_output_that_never_leaves_band_fails():
    plot = hold_plot(levels=[0.001 if k % 2 == 0 else -0.001 for k in range(8)])
    with pytest.raises(MeasurementError, match="stays within"):
        hold.hold_figures(plot, skip=1)


def test_one_sided_input_fails():
    with pytest.raises(MeasurementError, match="both input levels"):
        hold.hold_figures(hold_plot(levels=[0.15] * 8), skip=1)


def test_too_few_periods_fail():
    with pytest.raises(MeasurementError, match="complete periods"):
        hold.hold_figures(hold_plot(), skip=6)


@pytest.mark.parametrize("name", ["out", "vin", "trka", "gate", "vth"])
def test_missing_vector_fails(name):
    plot = hold_plot()
    del plot.vectors[name]
    with pytest.raises(MeasurementError, match=name):
        hold.hold_figures(plot, skip=1)
