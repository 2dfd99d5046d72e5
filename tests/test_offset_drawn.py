import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import offset_drawn  # noqa: E402
from waveforms import MeasurementError  # noqa: E402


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
