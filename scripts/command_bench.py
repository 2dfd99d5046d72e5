"""Shared steps of the command benches: the environment signoff sets, ngspice set-up and runs."""
import os
import subprocess
from pathlib import Path

import waveforms

ROOT = Path(__file__).resolve().parent.parent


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


def deck(bench, header, netlist, title=""):
    """A bench deck with the corner header and a netlist included right after its title line."""
    lines = bench.splitlines()
    if not lines or not lines[-1].strip().lower() == ".end":
        raise waveforms.MeasurementError("bench does not end with .end")
    return "\n".join([lines[0] + title, f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def prepare(folder):
    """Writes the run folder's .spiceinit and returns the corner header and the signoff netlist."""
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise waveforms.MeasurementError(f"{netlist}: netlist not found")
    (folder / ".spiceinit").write_text(spiceinit(environment("PDK_ROOT"), ROOT))
    return header, netlist


def simulate(folder, deck_name, log_name="run.log", home=None):
    """Runs one deck of the folder in ngspice, with HOME (the folder by default) holding the .spiceinit."""
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(home or folder)})
    if result.returncode != 0:
        raise waveforms.MeasurementError(f"ngspice exited with {result.returncode}, see {folder / log_name}")
