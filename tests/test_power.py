import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402
import power  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "power.py"
CURRENTS_MA = {"bias": 4.5, "clkbuf": 6.1, "delay_a": 2.0, "delay_b": 2.8, "core": 24.1}


def power_plot(currents_ma, supply_extra_ma=0.2):
    events = synthetic.event_table(4)
    vectors = {f"i_{block}": (lambda t, c=current: np.full_like(t, c * 1e-3))
               for block, current in currents_ma.items()}
    total = sum(currents_ma.values()) + supply_extra_ma
    vectors["isupply"] = lambda t: np.full_like(t, total * 1e-3)
    return synthetic.channel_plot(events, lambda t: 0 * t, **vectors)


def test_power_of_each_block():
    figures = power.power_figures(power_plot(CURRENTS_MA), skip=1)
    assert figures["power_core_mw"] == pytest.approx(24.1 * synthetic.VCC, rel=1e-6)
    assert figures["power_delay_a_mw"] == pytest.approx(2.0 * synthetic.VCC, rel=1e-6)
    assert figures["power_delay_b_mw"] == pytest.approx(2.8 * synthetic.VCC, rel=1e-6)
    assert figures["power_total_mw"] == pytest.approx(39.5 * synthetic.VCC, rel=1e-6)
    assert figures["power_references_mw"] == pytest.approx(0.2 * synthetic.VCC, rel=1e-4)


def test_block_fed_backwards_fails():
    with pytest.raises(MeasurementError, match="block clkbuf draws"):
        power.power_figures(power_plot({**CURRENTS_MA, "clkbuf": -6.1}), skip=1)


def test_blocks_above_the_supply_fail():
    with pytest.raises(MeasurementError, match="more than the supply"):
        power.power_figures(power_plot(CURRENTS_MA, supply_extra_ma=-1.0), skip=1)


def test_missing_block_vector_fails(tmp_path):
    plot = power_plot(CURRENTS_MA)
    del plot.vectors["i_core"]
    synthetic.write_raw(tmp_path / "power.raw", plot)
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "i_core" in result.stderr


def instance_lines(text, subckt):
    """Instance lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL)
    assert body, f"no subcircuit {subckt}"
    return sorted(" ".join(line.split()) for line in body.group(1).splitlines()
                  if line.strip() and not line.startswith("*"))


def test_power_bench_wires_the_channel_as_the_top_level_does():
    top = instance_lines((ROOT / "cells" / "holdwin.spice").read_text(), "holdwin")
    bench = instance_lines((ROOT / "benches" / "power.sp").read_text(), "holdwin_blocks")
    assert [re.sub(r"\bvcc_\w+", "vcc", line) for line in bench] == top
