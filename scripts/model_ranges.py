#!/usr/bin/env python3
"""A model fit held against the range of each fitted parameter over the corners."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

FITTED = ("gain", "cubic", "residue", "offset_v", "droop", "droop_offset_v", "noise_v", "window_width_ps")
# room on each side of a range, as a share of its span, for the last digits of a refit
ROOM = 0.1
CORNERS = 2


def window_width_ps(values):
    """Width of the rectangle with the window's area and peak."""
    window = values["window"]
    if np.max(window) <= 0:
        raise ModelError(f"corner {values['corner']}: the window has no positive peak")
    return float(np.sum(window) * values["window_step_ps"] / np.max(window))


def fitted(values):
    return {key: (window_width_ps(values) if key == "window_width_ps" else values[key]) for key in FITTED}


def corner_ranges(paths):
    """Least and greatest of each fitted parameter over the corners' files."""
    if len(paths) < CORNERS:
        raise ModelError(f"{len(paths)} parameter files give no range over corners, {CORNERS} needed")
    by_corner = {}
    for path in paths:
        values = model_run.read_parameters(path)
        if values["corner"] in by_corner:
            raise ModelError(f"{path}: corner {values['corner']} is given twice")
        by_corner[values["corner"]] = fitted(values)
    return {key: (min(v[key] for v in by_corner.values()), max(v[key] for v in by_corner.values()))
            for key in FITTED}


def outside(values, ranges):
    """Parameters of one fit that leave their range, widened by ROOM of its span on each side."""
    found = []
    for key, value in fitted(values).items():
        low, high = ranges[key]
        room = ROOM * (high - low)
        if not low - room <= value <= high + room:
            found.append(f"{key} {value:.6g} outside its range {low:.6g} to {high:.6g} over corners")
    return found


def main():
    arguments = argparse.ArgumentParser(description="Holds a model fit to the parameter ranges over corners.")
    arguments.add_argument("fit", help="parameter file of the fit to hold")
    arguments.add_argument("corners", nargs="+", help="parameter files of the corners, which set the ranges")
    options = arguments.parse_args()

    try:
        ranges = corner_ranges(options.corners)
        values = model_run.read_parameters(options.fit)
        misses = outside(values, ranges)
    except ModelError as error:
        sys.exit(f"model ranges: {error}")
    for miss in misses:
        print(miss)
    if misses:
        sys.exit(f"model ranges: the fit at {values['corner']} has {len(misses)} parameters outside their ranges")
    print(f"the fit at {values['corner']} lies inside the parameter ranges of {len(options.corners)} corners")


if __name__ == "__main__":
    main()
