#!/usr/bin/env python3
"""Offset bench on the extracted core with its merged bipolar devices split into the drawn ones."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawn_devices  # noqa: E402
import offset  # noqa: E402
import waveforms  # noqa: E402
from drawn_devices import NetlistError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "core.spice"
STEP_NS = 1.5
SKIP = 2


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise waveforms.MeasurementError(f"{name} is not set")
    return value


def spiceinit(pdk_root, root):
    """ngspice set-up for a run folder: the kit's compact models, one thread, the project on the source path."""
    models = sorted(Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not models:
        raise waveforms.MeasurementError(f"no compiled models under {pdk_root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


def deck(bench, header, netlist):
    """The offset bench with the corner header and the split netlist in place of its title line."""
    lines = bench.splitlines()
    if not lines or not lines[-1].strip().lower() == ".end":
        raise waveforms.MeasurementError("offset bench does not end with .end")
    return "\n".join([lines[0] + ", drawn bipolar devices", f".include {header}", f".include {netlist}",
                      *lines[1:]]) + "\n"


def simulate(folder, home):
    """Runs the deck run.sp of the folder and measures the offset from the raw file it writes."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(home)})
    if result.returncode != 0:
        raise waveforms.MeasurementError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return offset.offset_figures(waveforms.read_raw(folder / "offset.raw"), SKIP, STEP_NS * 1e-9)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        drawn = drawn_devices.split_merged(netlist, SCHEMATIC.read_text())
        (folder / "drawn.spice").write_text(drawn)
        (folder / ".spiceinit").write_text(spiceinit(environment("PDK_ROOT"), ROOT))
        (folder / "run.sp").write_text(deck(BENCH.read_text(), header, folder / "drawn.spice"))
        waveforms.emit("drawn_core", simulate(folder, folder))
    except (OSError, NetlistError, waveforms.MeasurementError) as error:
        sys.exit(f"offset_drawn: {error}")


if __name__ == "__main__":
    main()
