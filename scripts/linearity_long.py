#!/usr/bin/env python3
import argparse
import csv
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import model_run  # noqa: E402
import spectrum  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError, run  # noqa: E402

TONES_GHZ = (0.1, 0.5, 1.0, 1.5, 1.9375, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)
LEVELS_DBFS = (0.0, -6.0)
TWO_TONES_GHZ = (1.875, 1.925)
TWO_TONE_DBFS = -6.0
SKIP = 8
COLUMNS = ("corner", "case", "frequency_ghz", "frequency2_ghz", "level_dbfs", "sfdr_dbc", "sndr_db",
           "spur_ghz", "spur_dbc", "spur_harmonic", "im3_2f1_f2_dbc", "im3_2f2_f1_dbc", "status")


@dataclass
class Case:
    parameters: Path
    corner: str
    kind: str
    frequencies: tuple
    level_dbfs: float
    rate: float
    seed: int


def corner_cases(path, values, samples, seed):
    rate = 1e12 / values["period_ps"]
    kinds = [("tone", (target * 1e9,), level) for level in LEVELS_DBFS for target in TONES_GHZ]
    kinds.append(("two_tone", tuple(target * 1e9 for target in TWO_TONES_GHZ), TWO_TONE_DBFS))
    return [Case(path, values["corner"], kind,
                 tuple(spectrum.coherent_frequency(target, rate, samples) for target in targets),
                 level, rate, seed + index)
            for index, (kind, targets, level) in enumerate(kinds)]


def measure(case, samples):
    row = {
        "corner": case.corner,
        "case": case.kind,
        "frequency_ghz": f"{case.frequencies[0] / 1e9:.6f}",
        "frequency2_ghz": f"{case.frequencies[1] / 1e9:.6f}" if len(case.frequencies) > 1 else "",
        "level_dbfs": f"{case.level_dbfs:.1f}",
    }
    peak = spectrum.FULL_SCALE_V * 10 ** (case.level_dbfs / 20)
    tones = [(frequency, peak, 0.0) for frequency in case.frequencies]
    try:
        held = model_run.run(case.parameters, samples, skip=SKIP, tones=tones, seed=case.seed, noise=True)
        if case.kind == "tone":
            figures = spectrum.single_tone(held, case.frequencies[0], case.rate)
            product = figures["spur_harmonic"]
        else:
            figures = spectrum.two_tone(held, case.frequencies, case.rate)
            product = figures["spur_product"]
    except (model_run.ModelError, MeasurementError, OSError) as error:
        row["status"] = "failed: " + " ".join(str(error).split())
        return row

    row.update({
        "sfdr_dbc": f"{figures['sfdr_dbc']:.2f}",
        "sndr_db": f"{figures['sndr_db']:.2f}",
        "spur_ghz": f"{figures['spur_hz'] / 1e9:.6f}",
        "spur_dbc": f"{figures['spur_dbc']:.2f}",
        "spur_harmonic": product or "none",
        "status": "ok",
    })
    if case.kind == "two_tone":
        row["im3_2f1_f2_dbc"] = f"{figures['im3_2f1_f2_dbc']:.2f}"
        row["im3_2f2_f1_dbc"] = f"{figures['im3_2f2_f1_dbc']:.2f}"
    return row


def commit():
    try:
        return waveforms.revision(model_run.ROOT)
    except MeasurementError:
        return "unknown"


def command_line():
    script = Path(sys.argv[0]).resolve()
    if script.is_relative_to(model_run.ROOT):
        script = script.relative_to(model_run.ROOT)
    return shlex.join(["python3", str(script), *sys.argv[1:]])


def write_csv(path, rows, notes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def plot(path, rows, corners, revision, rate):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for index, corner in enumerate(corners):
        chosen = [row for row in rows if row["corner"] == corner and row["case"] == "tone"
                  and float(row["level_dbfs"]) == 0.0]
        frequency = [float(row["frequency_ghz"]) for row in chosen]

        def column(name):
            return [float(row[name]) if row["status"] == "ok" else math.nan for row in chosen]

        colour = f"C{index}"
        axes.plot(frequency, column("sfdr_dbc"), "o-", color=colour, markersize=3, label=corner)
        axes.plot(frequency, column("sndr_db"), "s--", color=colour, markersize=3)

    # the tones above half the sample rate fold
    for multiple, name in ((0.5, "fs/2"), (1.0, "fs")):
        axes.axvline(multiple * rate / 1e9, color="grey", linewidth=0.8, linestyle=":")
        axes.annotate(name, (multiple * rate / 1e9, 0), xycoords=("data", "axes fraction"),
                      xytext=(2, 3), textcoords="offset points", fontsize=7, color="grey")
    axes.plot([], [], "k-", label="SFDR (dBc)")
    axes.plot([], [], "k--", label="SNDR (dB)")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("dBc, dB")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    short = revision[:12] + ("-dirty" if revision.endswith("-dirty") else "")
    axes.set_title(f"SFDR and SNDR of full-scale tones, from the model\nmake linearity-long at commit {short}",
                   fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    arguments = argparse.ArgumentParser(description="Long coherent records of the Holdwin model at each corner.")
    arguments.add_argument("--parameters", type=Path, nargs="+", required=True,
                           help="model parameter files, one a corner")
    arguments.add_argument("--csv", type=Path, default=Path("doc/linearity_long.csv"))
    arguments.add_argument("--png", type=Path, default=Path("doc/linearity_long.png"))
    arguments.add_argument("--workers", type=int, default=2, help="model runs at once, one process each")
    arguments.add_argument("--seed", type=int, default=1, help="noise seed of the first case of each corner")
    arguments.add_argument("--samples", type=int, default=8192, help="held samples a record")
    options = arguments.parse_args()

    if options.workers < 1:
        raise MeasurementError("--workers must be at least 1")
    if options.samples < spectrum.MINIMUM_SAMPLES:
        raise MeasurementError(f"--samples must be at least {spectrum.MINIMUM_SAMPLES}")
    if not model_run.BINARY.is_file():
        raise MeasurementError(f"{model_run.BINARY}: model binary not found, build it with make model-binary")

    # every parameter file is read before the first run, so that a bad one stops the script at once
    corners = []
    cases = []
    sources = []
    for path in options.parameters:
        if not path.is_file():
            raise MeasurementError(f"{path}: parameter file not found")
        try:
            values = model_run.read_parameters(path)
        except model_run.ModelError as error:
            raise MeasurementError(str(error)) from None
        corners.append(values["corner"])
        cases += corner_cases(path, values, options.samples, options.seed)
        sources.append(f"figures from the model, parameters {path} (corner {values['corner']}, "
                       f"fitted on {values['source']})")
    if len(set(corners)) != len(corners):
        raise MeasurementError(f"two parameter files name the same corner: {', '.join(corners)}")

    revision = commit()
    notes = [
        "generated by scripts/linearity_long.py from the model; do not edit by hand",
        f"command: {command_line()}",
        f"commit: {revision}",
        *sources,
        f"{options.samples} held samples a record after {SKIP} skipped periods, coherent tones, no window "
        f"function, noise on, seed {options.seed} plus the case's index within its corner",
        "sfdr_dbc, spur_dbc and the im3 columns are against the tone, or the smaller of two tones; sndr_db counts "
        "every tone as signal; spur_ghz is folded into the first Nyquist zone",
    ]

    with ThreadPoolExecutor(options.workers) as pool:
        rows = list(pool.map(lambda case: measure(case, options.samples), cases))

    write_csv(options.csv, rows, notes)
    plot(options.png, rows, corners, revision, cases[0].rate)
    print(f"wrote {options.csv} and {options.png}", file=sys.stderr)

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"{row['corner']} {row['case']} {row['frequency_ghz']} GHz {row['level_dbfs']} dBFS "
              f"{row['status']}", file=sys.stderr)
    if failed:
        raise MeasurementError(f"{len(failed)} of {len(rows)} cases failed")


if __name__ == "__main__":
    run(main)
