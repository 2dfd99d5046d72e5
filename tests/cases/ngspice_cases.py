import functools
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def _kit_files(folder):
    models = KIT / "models"
    if not models.is_dir():
        raise RuntimeError(f"kit models not found under {models}")
    header = [f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerMOSlv.lib mos_tt",
              f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ", ".temp 27"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def _simulate(name):
    # the raw files are simulation output, so they are made here and never stored
    folder = Path(tempfile.mkdtemp(prefix=f"holdwin_{name}_"))
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    _kit_files(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}: {result.stderr[-500:]}")
    return folder


@functools.cache
def run_folder():
    return _simulate("ngspice_run")


@functools.cache
def noise_folder():
    return _simulate("ngspice_noise")
