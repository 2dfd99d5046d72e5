import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parents[2] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from waveforms import Plot  # noqa: E402

PERIOD = 250e-12
STEP = 0.25e-12
RAMP = 2e-12
VCC = 2.5
VTH = 0.45

# event offsets within a period: release, B off, A off, reset on, B on, A on
NOMINAL = (20e-12, 25e-12, 45e-12, 190e-12, 205e-12, 215e-12)


def edge_wave(time, falls, rises, high, low):
    """High level except between each fall and the following rise; crossings exactly at the events."""
    points = [(time[0], high)]
    for fall, rise in zip(falls, rises):
        points += [(fall - RAMP, high), (fall + RAMP, low), (rise - RAMP, low), (rise + RAMP, high)]
    points.append((time[-1], high))
    t, v = zip(*points)
    return np.interp(time, t, v)


def event_table(count, offsets=None, start=0.0):
    """Absolute event times of `count` periods, offsets per period or the nominal ones."""
    offsets = offsets or [NOMINAL] * count
    return [tuple(start + k * PERIOD + o for o in offsets[k]) for k in range(count)]


def channel_plot(events, vin, out=None, extra_periods=0.6, step=STEP, **vectors):
    """Transient plot with the drive, reset gate and signal vectors of the benches.

    vin is a function of time; out is a function of (time, events) or None for a zero output.
    """
    stop = (len(events) + extra_periods) * PERIOD
    time = np.arange(0.0, stop, step)
    release, b_off, a_off, reset_on, b_on, a_on = (np.array(column) for column in zip(*events))

    # gate low (reset on) outside the release to reset-on span, crossing vcc - vth midway
    gate = VCC - 2 * VTH + edge_wave(time, release, reset_on, 0.0, 2 * VTH)
    data = {
        "time": time,
        "trka": edge_wave(time, a_off, a_on, 0.2, -0.2),
        "trkb": edge_wave(time, b_off, b_on, 0.2, -0.2),
        "gate": gate,
        "vcc": np.full_like(time, VCC),
        "vth": np.full_like(time, VTH),
        "vin": vin(time),
        "out": out(time, events) if out else np.zeros_like(time),
    }
    for name, function in vectors.items():
        data[name] = function(time)
    return Plot(Path("synthetic"), "Transient Analysis", "time", data)


def reset_gate(events, fall, rise=2 * RAMP, swing=2 * VTH, lows=None):
    """Reset gate at vcc while the reset is off, with straight edges that cross vcc - vth at the events.

    The gate falls at `swing` per `fall` after each period's hold, down to lows[k] under vcc in
    period k (the whole swing unless given), and rises over `rise` at each release.
    """
    lows = lows or [swing] * len(events)
    points = [(-1.0, VCC - lows[0])]
    for k, (release, _, _, reset_on, _, _) in enumerate(events):
        before = lows[max(k - 1, 0)]
        start = release - (before - VTH) / before * rise
        points += [(start, VCC - before), (start + rise, VCC)]
        start = reset_on - VTH / swing * fall
        points += [(start, VCC), (start + lows[k] / swing * fall, VCC - lows[k])]
    points.append((1.0, VCC - lows[-1]))
    t, v = zip(*points)
    return lambda time: np.interp(time, t, v)


def held_output(values, delay=0.0):
    """out holding values[k] from quad A off until reset on, zero during the reset."""
    def build(time, events):
        out = np.zeros_like(time)
        for value, (_, _, a_off, reset_on, _, _) in zip(values, events):
            span = (time >= a_off + delay) & (time < reset_on)
            out[span] = value
        return out
    return build


def write_raw(path, plot, binary=True):
    names = list(plot.vectors)
    table = np.column_stack([plot.vectors[name] for name in names])
    header = [
        "Title: synthetic test case",
        "Date: none",
        f"Plotname: {plot.name}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row, values in enumerate(table):
                handle.write(f" {row}\t{values[0]:.15e}\n".encode())
                for value in values[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
                handle.write(b"\n")
