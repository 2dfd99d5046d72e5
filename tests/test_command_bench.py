import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import command_bench  # noqa: E402
from waveforms import MeasurementError  # noqa: E402


def test_deck_puts_header_and_netlist_after_the_title():
    lines = command_bench.deck("Offset bench\n.param a=1\n.end\n", "/run/header.spice", "/run/drawn.spice",
                               ", drawn bipolar devices").splitlines()
    assert lines == ["Offset bench, drawn bipolar devices", ".include /run/header.spice",
                     ".include /run/drawn.spice", ".param a=1", ".end"]


def test_deck_without_end_fails():
    with pytest.raises(MeasurementError, match=".end"):
        command_bench.deck("Offset bench\n.param a=1\n", "h", "n")


def test_spiceinit_loads_every_compiled_model(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (models / name).write_text("")
    lines = command_bench.spiceinit(tmp_path, "/project").splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi {models / 'psp103.osdi'}", f"osdi {models / 'r3_cmc.osdi'}"]
    assert lines[-1] == "setcs sourcepath = ( $sourcepath '/project' )"


def test_spiceinit_without_models_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no compiled models"):
        command_bench.spiceinit(tmp_path, "/project")


def test_deck_without_title_suffix_keeps_the_title():
    lines = command_bench.deck("Model bench\n.end\n", "h.spice", "n.spice").splitlines()
    assert lines == ["Model bench", ".include h.spice", ".include n.spice", ".end"]


def test_prepare_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasurementError, match="cells.spice: netlist not found"):
        command_bench.prepare(tmp_path)


def test_failing_simulation_raises(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nr1 a 0\n.control\nquit 1\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice exited"):
        command_bench.simulate(tmp_path, "broken.sp")
