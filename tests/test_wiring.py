import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import wiring  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "scripts" / "wiring.py"
CORE = CASES / "wiring" / "core.spice"

# the hand-set wiring of the case, in fF
EXPECTED = {
    "x_p_ff": 6 + 1 + 2 + 0.3 + 0.25 + 0.1 + 0.1,
    "x_n_ff": 5.5 + 1 + 2 + 0.2 + 0.25 + 0.5,
    "gate_ff": 12.5 + 2 + 2,
    "outp_ff": 3,
    "outn_ff": 3,
    "trka_p_ff": 0.3 + 0.2 + 4,
    "trka_n_ff": 0.25 + 0.25 + 4,
    "trkb_p_ff": 0.1 + 4,
    "trkb_n_ff": 0.1 + 0.5 + 4,
    "ia_p_ff": 7 + 1,
    "ia_n_ff": 14,
    "ib_p_ff": 7 + 1,
    "ib_n_ff": 7,
    "x_difference_ff": 0.3,
    "trk_coupling_difference_ff": 0.4,
    "total_ff": 138.7,
}


def figures_of(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))}


@pytest.mark.parametrize("text, value", [
    ("1.72397e-14", 1.72397e-14), ("12.5f", 12.5e-15), ("12.5fF", 12.5e-15), ("0.003p", 3e-15),
    ("2.0E-15", 2e-15), ("3MEG", 3e6), ("1m", 1e-3), ("2mil", 50.8e-6), (".5u", 0.5e-6), ("7F", 7e-15),
])
def test_spice_numbers(text, value):
    assert wiring.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2q", "5e", "f", "1.2.3", "{c1}"])
def test_garbled_numbers_refused(text):
    with pytest.raises(ValueError):
        wiring.spice_number(text)


def test_known_wiring():
    figures, locations = wiring.wiring_figures(wiring.read_capacitors(CORE, "core"))
    assert figures == pytest.approx(EXPECTED, abs=1e-9)
    assert locations["trk_coupling_difference_ff"] == "trkb_n"


def test_coupling_counted_on_both_nets_and_once_in_total():
    capacitors = [("c1", "x_p", "x_n", 1e-15), ("c2", "x_p", "gnd", 2e-15), ("c3", "trka_p", "gnd", 0.5e-15)]
    figures, _ = wiring.wiring_figures(capacitors, nets=("x_p", "x_n"), trk_nets=("trka_p",))
    assert figures["x_p_ff"] == pytest.approx(3.0)
    assert figures["x_n_ff"] == pytest.approx(1.0)
    assert figures["total_ff"] == pytest.approx(3.5)


@pytest.mark.parametrize("first, second", [(0.5e-15, 0.2e-15), (0.2e-15, 0.5e-15)])
def test_worst_trk_coupling_in_either_order(first, second):
    # trka_p leans 0.1 fF to x_p, trkb_n 0.3 fF to x_n, whichever is listed first
    capacitors = [("c1", "trka_p", "x_p", 0.3e-15), ("c2", "trka_p", "x_n", 0.2e-15),
                  ("c3", "trkb_n", "x_p", first), ("c4", "x_n", "trkb_n", second)]
    figures, locations = wiring.wiring_figures(capacitors, nets=("x_p", "x_n"), trk_nets=("trka_p", "trkb_n"))
    assert figures["trk_coupling_difference_ff"] == pytest.approx(0.3)
    assert locations["trk_coupling_difference_ff"] == "trkb_n"
    figures, locations = wiring.wiring_figures(capacitors, nets=("x_p", "x_n"), trk_nets=("trkb_n", "trka_p"))
    assert figures["trk_coupling_difference_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("larger, smaller", [("x_p", "x_n"), ("x_n", "x_p")])
def test_x_difference_in_either_order(larger, smaller):
    capacitors = [("c1", larger, "gnd", 5e-15), ("c2", smaller, "gnd", 3e-15), ("c3", "trka_p", "gnd", 1e-15)]
    figures, _ = wiring.wiring_figures(capacitors, nets=("x_p", "x_n"), trk_nets=("trka_p",))
    assert figures["x_difference_ff"] == pytest.approx(2.0)


def test_flat_netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* core, flat\nC1 x_p gnd 2f\nC2 x_n gnd\n+ 3f\nC3 x_p x_n 1f\nC4 trka_p x_p 0.5f\n")
    figures, _ = wiring.wiring_figures(wiring.read_capacitors(path, "core"), nets=("x_p", "x_n"),
                                       trk_nets=("trka_p",))
    assert figures["x_p_ff"] == pytest.approx(3.5)
    assert figures["x_n_ff"] == pytest.approx(4.0)
    assert figures["trk_coupling_difference_ff"] == pytest.approx(0.5)
    assert figures["total_ff"] == pytest.approx(6.5)


def test_other_subcircuit_only_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit core among bias"):
        wiring.read_capacitors(path, "core")


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a b\nC1 a b 1f\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        wiring.read_capacitors(path, "core")


def with_line(tmp_path, old, new):
    text = CORE.read_text()
    assert old in text
    path = tmp_path / "core.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("line", ["Cw6 outp gnd 3q", "Cw6 outp gnd", "Cw6 outp gnd 3f cmodel",
                                  "Cw6 outp gnd 3f tc1=0.01", "Cw6 outp gnd c=three"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = with_line(tmp_path, "Cw6 outp gnd 3f", line)
    with pytest.raises(MeasurementError, match=r"line \d+"):
        wiring.read_capacitors(path, "core")


def test_missing_net_fails(tmp_path):
    path = with_line(tmp_path, "Cw6 outp gnd 3f", "Cw6 outq gnd 3f")
    with pytest.raises(MeasurementError, match="net outp"):
        wiring.wiring_figures(wiring.read_capacitors(path, "core"))


def run_script(netlist, *extra):
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, str(SCRIPT), *extra], capture_output=True, text=True,
                          timeout=60, env=environment)


def test_command_line_on_case():
    result = run_script(CORE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# figures from the extracted layout"
    assert figures_of(result.stdout) == pytest.approx(EXPECTED, abs=1e-5)
    assert "# trk_coupling_difference_ff at trkb_n" in lines


def test_command_line_missing_net_fails(tmp_path):
    result = run_script(with_line(tmp_path, "Cw7 outn gnd 0.003p", "Cw7 outm gnd 0.003p"))
    assert result.returncode != 0
    assert "net outn" in result.stderr


def test_command_line_garbled_line_fails(tmp_path):
    result = run_script(with_line(tmp_path, "Cw20 ia_n gnd 7f m=2", "Cw20 ia_n gnd 7f m="))
    assert result.returncode != 0
    assert "Cw20" in result.stderr


def test_command_line_missing_netlist_fails(tmp_path):
    result = run_script(tmp_path / "core.spice")
    assert result.returncode != 0
    assert "netlist not found" in result.stderr
