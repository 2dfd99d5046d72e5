#!/usr/bin/env python3
"""Offset bench on the extracted core with its merged bipolar devices split into the drawn ones."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import command_bench  # noqa: E402
import drawn_devices  # noqa: E402
import offset  # noqa: E402
import waveforms  # noqa: E402
from drawn_devices import NetlistError  # noqa: E402

ROOT = command_bench.ROOT
BENCH = ROOT / "benches" / "offset.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "core.spice"
STEP_NS = 1.5
SKIP = 2


def simulate(folder, home=None):
    """Runs the deck run.sp of the folder and measures the offset from the raw file it writes."""
    command_bench.simulate(folder, "run.sp", home=home)
    return offset.offset_figures(waveforms.read_raw(folder / "offset.raw"), SKIP, STEP_NS * 1e-9)


def main():
    try:
        folder = Path(command_bench.environment("SIGNOFF_DIR"))
        header, netlist = command_bench.prepare(folder)
        drawn = drawn_devices.split_merged(netlist.read_text(), SCHEMATIC.read_text())
        (folder / "drawn.spice").write_text(drawn)
        (folder / "run.sp").write_text(command_bench.deck(BENCH.read_text(), header, folder / "drawn.spice",
                                                          ", drawn bipolar devices"))
        waveforms.emit("drawn_core", simulate(folder))
    except (OSError, NetlistError, waveforms.MeasurementError) as error:
        sys.exit(f"offset_drawn: {error}")


if __name__ == "__main__":
    main()
