import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import offset_drawn  # noqa: E402
from waveforms import MeasurementError  # noqa: E402


def test_deck_puts_header_and_netlist_after_the_title():
    lines = offset_drawn.deck("Offset bench\n.param a=1\n.end\n", "/run/header.spice", "/run/drawn.spice").splitlines()
    assert lines == ["Offset bench, drawn bipolar devices", ".include /run/header.spice",
                     ".include /run/drawn.spice", ".param a=1", ".end"]


def test_deck_without_end_fails():
    with pytest.raises(MeasurementError, match=".end"):
        offset_drawn.deck("Offset bench\n.param a=1\n", "h", "n")


def test_spiceinit_loads_every_compiled_model(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (models / name).write_text("")
    lines = offset_drawn.spiceinit(tmp_path, "/project").splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi {models / 'psp103.osdi'}", f"osdi {models / 'r3_cmc.osdi'}"]
    assert lines[-1] == "setcs sourcepath = ( $sourcepath '/project' )"


def test_spiceinit_without_models_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no compiled models"):
        offset_drawn.spiceinit(tmp_path, "/project")


def test_run_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPTS / "offset_drawn.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_run_with_missing_netlist_fails(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(SCRIPTS / "offset_drawn.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
