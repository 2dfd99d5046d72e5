#!/usr/bin/env python3
"""Offset sigma of each device group, and the input-referred factor of a fixed offset on each gm pair.

Reruns the mismatch samples of a `signoff sim ... offset --samples N` run with
the kit's mismatch switched off (mm_ok=0) on every device outside one group,
on the core with its merged bipolar devices split back into the drawn ones.
"""
import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import drawn_devices  # noqa: E402
import offset_drawn  # noqa: E402
import waveforms  # noqa: E402
from drawn_devices import NetlistError  # noqa: E402

KIT_MODELS = ("npn13g2", "npn13g2v", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
              "rsil", "rhigh", "rppd", "cap_cmim")
GROUPS = ("gm pair A", "gm pair B", "quads", "followers and tails", "reset switches",
          "gm resistors", "cap_cmim", "rest")


def core_group(nodes, model):
    """Group of a device of the extracted core, from its model and nets."""
    if model == "npn13g2":
        collector, base = nodes[0], nodes[1]
        if base in ("inp", "inn"):
            return "gm pair A" if collector.startswith("ia_") else "gm pair B"
        if base.startswith("trk"):
            return "quads"
    if model == "npn13g2v" and (nodes[1] in ("x_p", "x_n") or nodes[0] in ("outp", "outn")):
        return "followers and tails"
    if model == "sg13_lv_pmos" and nodes[1] == "gate" and {nodes[0], nodes[2]} & {"x_p", "x_n"}:
        return "reset switches"
    if model in ("rsil", "rhigh", "rppd") and any(node.startswith("xgm_") for node in nodes[:2]):
        return "gm resistors"
    if model == "cap_cmim":
        return "cap_cmim"
    return "rest"


def with_mismatch_only(netlist, group, cell="core"):
    """The netlist with mm_ok=0 on every kit device outside `group`."""
    output = []
    kept = 0
    for line, keyword, inside in drawn_devices.cell_lines(netlist, cell):
        if keyword.startswith("x"):
            _, nodes, model, parameters = drawn_devices.split_instance(line)
            if model in KIT_MODELS and "mm_ok" not in parameters:
                if inside and core_group(nodes, model) == group:
                    kept += 1
                elif group == "rest" and not inside:
                    kept += 1
                else:
                    line += " mm_ok=0"
        output.append(line)
    if group != "none" and kept == 0:
        raise NetlistError(f"no device of group '{group}'")
    return "\n".join(output) + "\n"


def with_pair_shift(netlist, pair, shift_v, cell="core"):
    """Every device of one gm pair's inp side sees its base `shift_v` above inp."""
    collector = {"A": "ia_", "B": "ib_"}[pair]
    node = f"inp_shift_{pair.lower()}"
    output = []
    moved = 0
    for line, keyword, inside in drawn_devices.cell_lines(netlist, cell):
        if keyword == ".subckt" and inside:
            output += [line, f"vshift_{pair.lower()} {node} inp dc {shift_v}"]
            continue
        if inside and keyword.startswith("x"):
            name, nodes, model, _ = drawn_devices.split_instance(line)
            if model == "npn13g2" and nodes[1] == "inp" and nodes[0].startswith(collector):
                fields = line.split()
                fields[2] = node
                line = " ".join(fields)
                moved += 1
        output.append(line)
    if moved == 0:
        raise NetlistError(f"no device of gm pair {pair} on inp")
    return "\n".join(output) + "\n"


def run_case(sample, folder, netlist, home):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(netlist)
    return offset_drawn.simulate(folder, home)["offset_mv"]


def samples_of(runs):
    samples = sorted((path for path in runs.glob("*_sample_*") if path.is_dir()),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise waveforms.MeasurementError(f"{runs}: fewer than two sample folders")
    for sample in samples:
        for name in ("run.sp", "cells.spice"):
            if not (sample / name).is_file():
                raise waveforms.MeasurementError(f"{sample}: {name} is missing")
    return samples


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise waveforms.MeasurementError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("runs", type=Path, help="folder of the offset bench's sample runs")
    arguments.add_argument("--schematic", type=Path, default=Path("build/netlist/core.spice"))
    arguments.add_argument("--out", type=Path, required=True)
    arguments.add_argument("--samples", type=int, default=10, help="samples a group, from the first")
    arguments.add_argument("--shift-mv", type=float, default=5.0)
    arguments.add_argument("--jobs", type=int, default=8)
    options = arguments.parse_args()

    try:
        samples = samples_of(options.runs)[:options.samples]
        home = options.runs.parent.parent / "spice"
        schematic = options.schematic.read_text()
        drawn = {sample: drawn_devices.split_merged((sample / "cells.spice").read_text(), schematic)
                 for sample in samples}

        cases = {}
        for group in ("all",) + GROUPS:
            for index, sample in enumerate(samples, 1):
                text = drawn[sample] if group == "all" else with_mismatch_only(drawn[sample], group)
                cases[(group, index)] = (sample, text)
        nominal = with_mismatch_only(drawn[samples[0]], "none")
        cases[("none", 1)] = (samples[0], nominal)
        for pair in ("A", "B"):
            cases[(f"shift {pair}", 1)] = (samples[0], with_pair_shift(nominal, pair, options.shift_mv * 1e-3))

        def job(key):
            group, index = key
            sample, text = cases[key]
            folder = options.out / group.replace(" ", "_") / f"sample_{index}"
            return key, run_case(sample, folder, text, home)

        with ThreadPoolExecutor(options.jobs) as pool:
            results = dict(pool.map(job, cases))
    except (OSError, NetlistError, waveforms.MeasurementError) as error:
        sys.exit(f"offset_contributors: {error}")

    print(f"# offset sigma by group over {len(samples)} samples, merged bipolars split into drawn devices")
    for group in ("all",) + GROUPS:
        values = [results[(group, index)] for index in range(1, len(samples) + 1)]
        print(f"{group.replace(' ', '_')}_mv = {sigma(values):.3f}")
    for pair in ("A", "B"):
        factor = (results[(f"shift {pair}", 1)] - results[("none", 1)]) / options.shift_mv
        print(f"factor_pair_{pair.lower()} = {abs(factor):.3f}")


if __name__ == "__main__":
    main()
