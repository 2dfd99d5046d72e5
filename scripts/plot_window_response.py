#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from waveforms import MeasurementError, run  # noqa: E402


def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    try:
        frequency = np.array([float(row["f_ghz"]) for row in rows])
        relative = np.array([float(row["gain_rel_db"]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: needs numeric columns f_ghz and gain_rel_db") from None
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(relative)):
        raise MeasurementError(f"{path}: NaN in the response")
    return frequency, relative


def gain_limits(relative):
    """Vertical span of a gain plot, from 4 dB down to 0.5 dB up at least, with room for the whole response."""
    return min(-4.0, float(np.min(relative)) - 0.5), max(0.5, float(np.max(relative)) + 0.5)


def sinc_db(frequency, duration):
    return 20 * np.log10(np.abs(np.sinc(frequency * duration)))


def draw(frequency_ghz, relative, window_ps, edge_ps, run_name, output):
    top = max(frequency_ghz.max() * 1.05, 1.0)
    grid = np.linspace(0.01, top, 400)
    rectangle = sinc_db(grid, window_ps * 1e-3)
    trapezoid = rectangle + sinc_db(grid, edge_ps * 1e-3)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(frequency_ghz, relative, "o-", label="held-value gain (simulated)")
    axes.plot(grid, rectangle, "--", label=f"sinc, T_i = {window_ps:.1f} ps")
    axes.plot(grid, trapezoid, ":", label=f"sinc x edge sinc, t_edge = {edge_ps:.1f} ps")
    axes.axhline(-1, color="grey", linewidth=0.8, label="+-1 dB")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("gain relative to the lowest frequency (dB)")
    axes.set_xlim(0, top)
    axes.set_ylim(*gain_limits(relative))
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    axes.set_title(f"Held-value gain from {run_name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    arguments = argparse.ArgumentParser(description="Window response against the sinc model.")
    arguments.add_argument("csv")
    arguments.add_argument("--ti-ps", type=float, required=True)
    arguments.add_argument("--t-edge-ps", type=float, required=True)
    arguments.add_argument("--run", required=True, help="the run that made the sweep, named on the plot")
    arguments.add_argument("-o", "--output", default="doc/window_response.png")
    options = arguments.parse_args()

    if options.ti_ps <= 0 or options.t_edge_ps < 0:
        raise MeasurementError("window and edge times must be positive")
    if not options.run.strip():
        raise MeasurementError("the run that made the sweep must be named")
    frequency, relative = read_response(options.csv)
    draw(frequency, relative, options.ti_ps, options.t_edge_ps, options.run, options.output)
    print(f"wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    run(main)
