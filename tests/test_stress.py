import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import ngspice_cases  # noqa: E402
RUN = ngspice_cases.run_folder()

import synthetic  # noqa: E402,F401
import stress  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError, Plot  # noqa: E402


def ngspice_figures(cell="switch"):
    plot = waveforms.read_raw(RUN / "channel.raw")
    devices = stress.read_devices(RUN / "run.sp", RUN / "cells.spice")
    return stress.stress_figures(plot, devices, cell)


def test_ngspice_run_stress():
    figures, locations = ngspice_figures()
    assert figures["vce_max_v"] == pytest.approx(1.45, abs=0.005)
    assert locations["vce_max_v"] == "xdut.xsw.xq2"
    assert figures["vce_max_hv_v"] == pytest.approx(2.0, abs=0.005)
    assert locations["vce_max_hv_v"] == "xdut.xq9"
    assert figures["mos_vmax_v"] == pytest.approx(1.25, abs=0.005)
    assert locations["mos_vmax_v"] == "xdut.xint.xm2"
    assert figures["quad_vbc_max_v"] == pytest.approx(0.2, abs=0.005)
    assert locations["quad_vbc_max_v"] == "xdut.xsw.xq2"


def test_vbc_limited_to_named_cell():
    figures, locations = ngspice_figures("integrator")
    assert figures["quad_vbc_max_v"] == pytest.approx(0.4, abs=0.005)
    assert locations["quad_vbc_max_v"] == "xdut.xint.xq3"


def test_netlist_parsing():
    devices = stress.read_devices(RUN / "run.sp", RUN / "cells.spice")
    by_path = {d.path: d for d in devices}
    assert sorted(by_path) == ["xdut.xint.xm1", "xdut.xint.xm2", "xdut.xint.xq3", "xdut.xint.xq4",
                               "xdut.xq9", "xdut.xsw.xq1", "xdut.xsw.xq2"]
    # continuation line, port mapping to a top node, ground in a cell
    assert by_path["xdut.xsw.xq1"].terminals == {
        "c": "xdut.xsw.c1", "b": "xdut.xsw.b1", "e": "xdut.xsw.e1", "s": None}
    assert by_path["xdut.xsw.xq2"].terminals["c"] == "tp"
    assert by_path["xdut.xsw.xq2"].terminals["e"] is None
    assert by_path["xdut.xint.xm1"].terminals["s"] == "vcc"
    assert by_path["xdut.xsw.xq2"].cells == ("holdwin", "switch")


DECK = """probe
vs vcc 0 2.5
xtop vcc top
.control
tran 1p 1n
.endc
"""
CELLS = """.subckt top vcc
xa ca ba ea 0 npn13G2 Nx=1
xb cb bb eb 0 npn13G2 Nx=1
xh ch bh eh 0 npn13G2v Nx=1 El=1.0
xm dm gm sm 0 sg13_lv_nmos w=1u l=0.13u
xp dp gp vcc vcc sg13_lv_pmos w=1u l=0.13u
.ends
"""


def synthetic_run(tmp_path, values, cells=CELLS):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(cells)
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time}
    for node in ("ca", "ba", "ea", "cb", "bb", "eb", "ch", "bh", "eh", "dm", "gm", "sm", "dp", "gp"):
        vectors["xtop." + node] = np.full_like(time, values.get(node, 0.0))
    vectors["vcc"] = np.full_like(time, 2.5)
    # one peak in the middle of the run
    for node, peak in values.get("peaks", {}).items():
        vectors["xtop." + node][5] = peak
    plot = Plot(tmp_path / "x.raw", "Transient Analysis", "time", vectors)
    return plot, stress.read_devices(tmp_path / "run.sp", tmp_path / "cells.spice")


def synthetic_stress(tmp_path, values, cells=CELLS):
    plot, devices = synthetic_run(tmp_path, values, cells)
    return stress.stress_figures(plot, devices, "top")


@pytest.mark.parametrize("first, second, where", [(1.2, 1.4, "xtop.xb"), (1.4, 1.2, "xtop.xa")])
def test_largest_vce_in_both_orders(tmp_path, first, second, where):
    values = {"ca": first + 0.1, "ea": 0.1, "cb": second + 0.1, "eb": 0.1, "dp": 2.0, "gp": 1.5}
    figures, locations = synthetic_stress(tmp_path, values)
    assert figures["vce_max_v"] == pytest.approx(1.4)
    assert locations["vce_max_v"] == where


@pytest.mark.parametrize("nmos_gate, pmos_gate, value, where", [
    (1.3, 2.2, 1.3, "xtop.xm"),
    (0.4, 1.2, 1.3, "xtop.xp"),
])
def test_largest_mos_pair_in_both_devices(tmp_path, nmos_gate, pmos_gate, value, where):
    values = {"gm": nmos_gate, "dm": 0.2, "sm": 0.0, "gp": pmos_gate, "dp": 2.3}
    figures, locations = synthetic_stress(tmp_path, values)
    assert figures["mos_vmax_v"] == pytest.approx(value)
    assert locations["mos_vmax_v"] == where


def test_peak_in_time_counts_and_sign_is_collector_minus_emitter(tmp_path):
    # emitter above collector must not count as collector-emitter stress
    values = {"ca": 0.1, "ea": 1.6, "cb": 0.5, "eb": 0.0, "peaks": {"cb": 1.45}}
    figures, locations = synthetic_stress(tmp_path, values)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert locations["vce_max_v"] == "xtop.xb"


def test_missing_node_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    plot = Plot(tmp_path / "x.raw", "", "time", {"time": np.arange(3.0), "vcc": np.ones(3)})
    devices = stress.read_devices(tmp_path / "run.sp", tmp_path / "cells.spice")
    with pytest.raises(MeasurementError, match="not in the raw file"):
        stress.stress_figures(plot, devices, "top")


def test_undefined_cell_and_missing_class_fail(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("top\n", "toq\n", 1))
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasurementError, match="not defined"):
        stress.read_devices(tmp_path / "run.sp", tmp_path / "cells.spice")
    without_hv = CELLS.replace("xh ch bh eh 0 npn13G2v Nx=1 El=1.0\n", "")
    with pytest.raises(MeasurementError, match="no npn13G2v"):
        synthetic_stress(tmp_path, {}, cells=without_hv)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS.replace(".ends\n", ""))
    with pytest.raises(MeasurementError, match="no .ends"):
        stress.read_devices(tmp_path / "run.sp", tmp_path / "cells.spice")


def test_command_line():
    script = Path(__file__).parents[1] / "scripts" / "stress.py"
    result = subprocess.run([sys.executable, str(script), "--dir", str(RUN), "--view", "model"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "# figures from the model"
    assert "vce_max_hv_v = 2" in result.stdout
    assert "# vce_max_hv_v at xdut.xq9" in result.stdout


def test_steady_part_drops_the_start(tmp_path):
    values = {"cb": 0.5, "bb": 0.9, "peaks": {}}
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "vcc": np.full_like(time, 2.5)}
    for node in ("ca", "ba", "ea", "cb", "bb", "eb", "ch", "bh", "eh", "dm", "gm", "sm", "dp", "gp"):
        vectors["xtop." + node] = np.full_like(time, values.get(node, 0.0))
    # 0.6 V of forward bias at the start, 0.4 V from 0.5 ns on
    vectors["xtop.bb"][1] = 1.1
    vectors["xtop.bb"][5:] = 0.9
    vectors["xtop.bb"][:5] = np.where(np.arange(5) == 1, 1.1, 0.0)
    plot = Plot(tmp_path / "x.raw", "Transient Analysis", "time", vectors)
    devices = stress.read_devices(tmp_path / "run.sp", tmp_path / "cells.spice")
    whole, _ = stress.stress_figures(plot, devices, "top")
    steady, where = stress.stress_figures(stress.after(plot, 0.45e-9), devices, "top")
    assert whole["quad_vbc_max_v"] == pytest.approx(0.6)
    assert steady["quad_vbc_max_v"] == pytest.approx(0.4)
    assert where["quad_vbc_max_v"] == "xtop.xb"


def test_steady_part_needs_points(tmp_path):
    plot = Plot(tmp_path / "x.raw", "", "time", {"time": np.linspace(0, 1e-9, 11), "vcc": np.ones(11)})
    with pytest.raises(MeasurementError, match="fewer than two points"):
        stress.after(plot, 0.95e-9)


@pytest.mark.parametrize("bases, value, where", [("bb", 0.4, "xtop.xb"), ("ba,bb", 0.5, "xtop.xa")])
def test_quads_by_base_net(tmp_path, bases, value, where):
    values = {"ba": 0.5, "ca": 0.0, "bb": 0.4, "cb": 0.0, "bh": 0.9, "ch": 0.0}
    plot, devices = synthetic_run(tmp_path, values)
    # the npn13G2v with its base at 0.9 V is never a quad
    figures, locations = stress.stress_figures(plot, devices, "nocell", stress.parse_bases(bases))
    assert figures["quad_vbc_max_v"] == pytest.approx(value)
    assert locations["quad_vbc_max_v"] == where
    with pytest.raises(MeasurementError, match="base on trk"):
        stress.stress_figures(plot, devices, "top", ["trk"])


def test_garbled_base_list_fails():
    with pytest.raises(MeasurementError, match="empty name"):
        stress.parse_bases("trka_p,,trkb_n")
