import math
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import ngspice_cases  # noqa: E402

import synthetic  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

RUN = ngspice_cases.run_folder()
NOISE = ngspice_cases.noise_folder()
PS = 1e-12


# raw files written by ngspice

def test_binary_raw_names_follow_ngspice():
    plot = waveforms.read_raw(RUN / "channel.raw")
    # v(gate), v(vcc), i(isupply) and v(xdut.xsw.c1) in the file
    for name in ("out", "vin", "trka", "trkb", "gate", "vcc", "vth", "isupply",
                 "xdut.b9", "xdut.xsw.c1", "xdut.xint.d2", "tp"):
        assert name in plot
    assert plot.scale == "time"
    assert np.allclose(plot.vector("vth"), 0.45)
    assert np.allclose(plot.vector("vcc"), 2.5)
    assert np.allclose(plot.vector("xdut.xsw.c1"), 1.6)


def test_ascii_raw_matches_binary():
    binary = waveforms.read_raw(RUN / "channel.raw")
    ascii = waveforms.read_raw(RUN / "channel_ascii.raw")
    for name in ("time", "out", "vin", "trka", "trkb", "gate", "vth"):
        assert np.allclose(ascii.vector(name), binary.vector(name), rtol=1e-12, atol=1e-15)


def test_noise_raw_with_plot_prefix():
    gap = waveforms.read_raw(NOISE / "noise_gap.raw")
    assert gap.scale == "frequency"
    density = gap.vector("onoise_spectrum")
    # 1 kohm at 27 C
    assert np.allclose(density, math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rtol=1e-3)


def test_periods_of_ngspice_run():
    plot = waveforms.read_raw(RUN / "channel.raw")
    periods = waveforms.find_periods(plot)
    assert len(periods) == 4
    for k, period in enumerate(periods):
        base = k * 250 * PS
        assert period.release == pytest.approx(base + 20 * PS, abs=0.2 * PS)
        assert period.b_off == pytest.approx(base + 25 * PS, abs=0.2 * PS)
        assert period.a_off == pytest.approx(base + 45 * PS, abs=0.2 * PS)
        assert period.reset_on == pytest.approx(base + 190 * PS, abs=0.2 * PS)
        assert period.b_on == pytest.approx(base + 205 * PS, abs=0.2 * PS)
        assert period.a_on == pytest.approx(base + 215 * PS, abs=0.2 * PS)
    held = waveforms.held_samples(plot, periods)
    # held 20 ps after quad A off, at the end of the settling allowance
    times = np.array([p.a_off for p in periods]) + 20 * PS
    assert np.allclose(held, 0.02 + 0.08 * np.sin(2 * np.pi * 1e9 * times - np.radians(21.6)), atol=2e-4)


def test_truncated_binary_fails(tmp_path):
    data = (RUN / "channel.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(MeasurementError, match="cut short"):
        waveforms.read_raw(tmp_path / "cut.raw")


def test_garbled_header_fails(tmp_path):
    text = (RUN / "channel_ascii.raw").read_text().replace("No. Points: ", "No. Points: x")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(MeasurementError, match="garbled"):
        waveforms.read_raw(tmp_path / "bad.raw")


def test_garbled_ascii_value_fails(tmp_path):
    lines = (RUN / "channel_ascii.raw").read_text().splitlines()
    index = lines.index("Values:") + 3
    lines[index] = "\t0.12.5"
    (tmp_path / "bad.raw").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="unparsable"):
        waveforms.read_raw(tmp_path / "bad.raw")


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        waveforms.read_raw(tmp_path / "none.raw")
    plot = waveforms.read_raw(RUN / "channel_ascii.raw")
    with pytest.raises(MeasurementError, match="isupply"):
        plot.vector("isupply")


def test_nan_vector_fails():
    plot = waveforms.read_raw(RUN / "channel_ascii.raw")
    plot.vectors["out"][5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        plot.vector("out")


def test_own_writer_round_trip(tmp_path):
    plot = synthetic.channel_plot(synthetic.event_table(2), lambda t: np.sin(1e9 * t), step=1e-12)
    for binary in (True, False):
        synthetic.write_raw(tmp_path / "x.raw", plot, binary=binary)
        again = waveforms.read_raw(tmp_path / "x.raw")
        assert np.allclose(again.vector("vin"), plot.vector("vin"))


# scalars from run.log

def test_scalars_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ngm_d    =   1.234e-12\nti_ps = 20 targ= 1e-10 trig= 8e-11\n"
                   "ti_ps = 21.5\nGain = -0.8\n")
    values = waveforms.read_scalars(log, ["gm_d", "ti_ps", "gain"])
    assert values == {"gm_d": 1.234e-12, "ti_ps": 21.5, "gain": -0.8}


def test_scalars_from_ngspice_log():
    values = waveforms.read_scalars(RUN / "run.log", ["gm_d", "c_node"])
    assert values["gm_d"] == pytest.approx(1.1e-2)
    assert values["c_node"] == pytest.approx(1.4e-13)


@pytest.mark.parametrize("text, message", [
    ("gm_d = 1e-3\n", "missing"),
    ("gm_d = 1e-3\ngain = abc\n", "unparsable"),
    ("gm_d = 1e-3\ngain = nan\n", "nan"),
    ("gm_d = 1e-3\ngain =\n", "unparsable"),
])
def test_bad_scalars_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        waveforms.read_scalars(log, ["gm_d", "gain"])


# events

def test_events_with_partial_periods_and_skip():
    events = synthetic.event_table(5, start=-100 * PS)
    plot = synthetic.channel_plot(events, lambda t: 0 * t)
    periods = waveforms.find_periods(plot)
    # the first period has lost its release and B off before t = 0
    assert len(periods) == 4
    assert periods[0].release == pytest.approx(170 * PS)
    skipped = waveforms.find_periods(plot, skip=2)
    assert skipped[0].release == pytest.approx(670 * PS)
    with pytest.raises(MeasurementError, match="complete periods"):
        waveforms.find_periods(plot, skip=2, minimum=3)


def missing_first_quad_a_edge(count):
    events = synthetic.event_table(count)
    plot = synthetic.channel_plot(events, lambda t: 0 * t)
    a_off, a_on = [e[2] for e in events[1:]], [e[5] for e in events[1:]]
    plot.vectors["trka"] = synthetic.edge_wave(plot.time, a_off, a_on, 0.2, -0.2)
    return events, plot


def test_leading_window_without_quad_a_is_a_settling_period():
    events, plot = missing_first_quad_a_edge(6)
    periods = waveforms.find_periods(plot, skip=2)
    assert [p.b_off for p in periods] == pytest.approx([e[1] for e in events[2:]])
    assert len(waveforms.find_periods(plot, skip=1)) == 5


def test_leading_window_without_quad_a_fails_unskipped():
    _, plot = missing_first_quad_a_edge(6)
    with pytest.raises(MeasurementError, match="has no quad A off"):
        waveforms.find_periods(plot)


def test_later_window_without_quad_a_fails():
    events = synthetic.event_table(6)
    plot = synthetic.channel_plot(events, lambda t: 0 * t)
    kept = [e for k, e in enumerate(events) if k != 3]
    plot.vectors["trka"] = synthetic.edge_wave(plot.time, [e[2] for e in kept], [e[5] for e in kept], 0.2, -0.2)
    with pytest.raises(MeasurementError, match="has no quad A off"):
        waveforms.find_periods(plot, skip=4)


def test_swapped_quads_break_event_order():
    events = synthetic.event_table(3)
    plot = synthetic.channel_plot(events, lambda t: 0 * t)
    plot.vectors["trka"], plot.vectors["trkb"] = plot.vectors["trkb"], plot.vectors["trka"]
    with pytest.raises(MeasurementError, match="out of order"):
        waveforms.find_periods(plot)


def test_inverted_gate_breaks_event_order():
    plot = synthetic.channel_plot(synthetic.event_table(3), lambda t: 0 * t)
    plot.vectors["gate"] = 2 * 2.05 - plot.vectors["gate"]
    with pytest.raises(MeasurementError):
        waveforms.find_periods(plot)


def test_window_mean_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    signal = time.copy()
    assert waveforms.mean_over(time, signal, 0.5, 3.5) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        waveforms.mean_over(time, signal, 3.0, 5.0)


# reset switches on their own drives

def split_gate_plot(node_release, across_release, node_on=190, across_on=195, vth_across=0.3):
    """Node switches on gate, the across switch on gate_across with its own threshold replica."""
    count = 4
    events = synthetic.event_table(count, [(node_release * PS, 25 * PS, 45 * PS, node_on * PS, 205 * PS, 215 * PS)] * count)
    plot = synthetic.channel_plot(events, lambda t: 0 * t)
    release = [k * synthetic.PERIOD + across_release * PS for k in range(count)]
    reset_on = [k * synthetic.PERIOD + across_on * PS for k in range(count)]
    time = plot.time
    plot.vectors["gate_across"] = synthetic.VCC - 2 * vth_across + synthetic.edge_wave(time, release, reset_on, 0.0, 2 * vth_across)
    plot.vectors["vth_across"] = np.full_like(time, vth_across)
    return plot


@pytest.mark.parametrize("node_release, across_release", [(18, 22), (22, 18)])
def test_release_is_the_last_switch_to_open(node_release, across_release):
    periods = waveforms.find_periods(split_gate_plot(node_release, across_release))
    assert len(periods) == 4
    for period in periods:
        assert period.gap == pytest.approx(25 * PS - 22 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("node_on, across_on", [(185, 195), (195, 185)])
def test_reset_on_is_the_first_switch_to_conduct(node_on, across_on):
    periods = waveforms.find_periods(split_gate_plot(20, 20, node_on, across_on))
    for k, period in enumerate(periods):
        assert period.reset_on == pytest.approx(k * 250 * PS + 185 * PS, abs=0.05 * PS)


def test_each_gate_against_its_own_threshold():
    # a 0.3 V replica: the across gate crosses 0.15 V from its edge ends, not at the node switches' 0.45 V
    plot = split_gate_plot(20, 20)
    time = plot.time
    edges = [k * synthetic.PERIOD + 20 * PS for k in range(4)]
    plot.vectors["gate_across"] = synthetic.VCC - 0.6 + synthetic.edge_wave(time, np.array(edges) + 2 * PS, np.array(edges) + 175 * PS, 0.0, 0.6)
    periods = waveforms.find_periods(plot)
    assert periods[0].gap == pytest.approx(3 * PS, abs=0.05 * PS)


def test_split_gate_without_its_threshold_fails():
    plot = split_gate_plot(18, 22)
    del plot.vectors["vth_across"]
    with pytest.raises(MeasurementError, match="vth_across"):
        waveforms.find_periods(plot)
