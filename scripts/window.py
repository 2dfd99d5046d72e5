#!/usr/bin/env python3
import csv
from pathlib import Path

import numpy as np

import waveforms
from waveforms import MeasurementError

MINIMUM_WINDOWS = 2


def windows(plot, skip):
    """Quad B off to the next quad A off, before quad B turns back on."""
    time = plot.time
    b_off = waveforms.crossings(time, plot.vector("trkb"), -1)
    b_on = waveforms.crossings(time, plot.vector("trkb"), +1)
    a_off = waveforms.crossings(time, plot.vector("trka"), -1)
    found = []
    for i, start in enumerate(b_off):
        # the settling periods after the parked start are neither judged nor kept
        if i < skip:
            continue
        later = a_off[a_off > start]
        turn_on = b_on[b_on > start]
        limit = turn_on[0] if len(turn_on) else np.inf
        if len(later) and later[0] < limit:
            found.append(later[0] - start)
        elif i + 1 < len(b_off):
            raise MeasurementError(
                f"{plot.path}: quad A does not turn off after quad B at {start * 1e12:.1f} ps")
    if len(found) < MINIMUM_WINDOWS:
        raise MeasurementError(
            f"{plot.path}: window found in {len(found)} periods after skipping {skip}, "
            f"{MINIMUM_WINDOWS} needed")
    return np.array(found)


# itune of each run in uA, the ends first
SWEEP = {15: "window_long.raw", 20: "window_20ua.raw", 26: "window_26ua.raw", 34: "window_34ua.raw",
         42: "window_42ua.raw", 50: "window_short.raw"}
SUPPLY = {2.375: "window_2.375v.raw", 2.625: "window_2.625v.raw"}


def mean_window(folder, name, skip):
    return float(np.mean(windows(waveforms.read_raw(folder / name), skip)))


def supply_sensitivity(folder, skip):
    """T_i change per volt of supply between the two supply ends."""
    (low, low_name), (high, high_name) = sorted(SUPPLY.items())
    return (mean_window(folder, high_name, skip) - mean_window(folder, low_name, skip)) / (high - low)


def write_sweep(path, sweep):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["itune_ua", "ti_ps"])
        for itune, window in sorted(sweep.items()):
            writer.writerow([f"{itune:g}", f"{window * 1e12:.6g}"])


def main():
    arguments = waveforms.parser("Window length over the itune range and the supply.")
    arguments.add_argument("--skip", type=int, default=0, help="settling periods to drop")
    options = arguments.parse_args()

    folder = Path(options.dir)
    sweep = {itune: mean_window(folder, name, options.skip) for itune, name in SWEEP.items()}
    write_sweep(folder / "window_sweep.csv", sweep)
    waveforms.emit(options.view, {
        "ti_min_ps": sweep[max(SWEEP)] * 1e12,
        "ti_max_ps": sweep[min(SWEEP)] * 1e12,
        "ti_supply_ps_per_v": supply_sensitivity(folder, options.skip) * 1e12,
    }, notes=[f"supply sensitivity at itune = 26 uA, between {min(SUPPLY)} and {max(SUPPLY)} V"])


if __name__ == "__main__":
    waveforms.run(main)
