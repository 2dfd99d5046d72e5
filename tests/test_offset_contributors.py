import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import offset_contributors as contributors  # noqa: E402
from drawn_devices import NetlistError  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "drawn"
EXTRACTED = (CASES / "extracted.spice").read_text()


@pytest.mark.parametrize("nodes, model, group", [
    (["ia_p", "inn", "xgm_ea_n", "gnd"], "npn13g2", "gm pair A"),
    (["ib_n", "inp", "xgm_eb_p", "gnd"], "npn13g2", "gm pair B"),
    (["x_p", "trka_p", "ia_p", "gnd"], "npn13g2", "quads"),
    (["vcc", "trkb_n", "ib_n", "gnd"], "npn13g2", "quads"),
    (["vcc", "x_n", "outn", "gnd"], "npn13g2v", "followers and tails"),
    (["outp", "vbn", "xintegrator_etp", "gnd"], "npn13g2v", "followers and tails"),
    (["gate", "rst_n", "xintegrator_tail", "gnd"], "npn13g2v", "rest"),
    (["x_p", "gate", "vcc", "vcc"], "sg13_lv_pmos", "reset switches"),
    (["vcc", "gate", "x_n", "vcc"], "sg13_lv_pmos", "reset switches"),
    (["gate", "xintegrator_pg", "vcc", "vcc"], "sg13_lv_pmos", "rest"),
    (["xgm_ea_p", "xgm_ea_n", "gnd"], "rsil", "gm resistors"),
    (["vcc", "gate", "gnd"], "rsil", "rest"),
    (["x_p", "gnd"], "cap_cmim", "cap_cmim"),
])
def test_groups_of_core_devices(nodes, model, group):
    assert contributors.core_group(nodes, model) == group


def mismatch_lines(text):
    return [line.split()[0] for line in text.splitlines()
            if line.lower().startswith("x") and "mm_ok=0" not in line and "cparasitic" not in line]


def test_mismatch_stays_on_one_group_alone():
    assert mismatch_lines(contributors.with_mismatch_only(EXTRACTED, "gm pair A")) == ["X1", "X2"]
    pair_b = EXTRACTED.replace("X2 ia_n", "X2 ib_n")
    assert mismatch_lines(contributors.with_mismatch_only(pair_b, "gm pair B")) == ["X2"]
    assert mismatch_lines(contributors.with_mismatch_only(EXTRACTED, "gm resistors")) == ["X0"]


def test_rest_keeps_the_other_cells_and_none_keeps_nothing():
    assert mismatch_lines(contributors.with_mismatch_only(EXTRACTED, "rest")) == ["X4", "XQ1", "XR1"]
    assert mismatch_lines(contributors.with_mismatch_only(EXTRACTED, "none")) == []


def test_parasitic_capacitors_get_no_switch():
    text = contributors.with_mismatch_only(EXTRACTED, "none")
    assert "xw vbn gnd cparasitic C=15f\n" in text


def test_group_with_no_device_fails():
    with pytest.raises(NetlistError, match="no device of group 'quads'"):
        contributors.with_mismatch_only(EXTRACTED, "quads")


def test_pair_shift_moves_one_side_of_one_pair():
    lines = contributors.with_pair_shift(EXTRACTED, "A", 5e-3).splitlines()
    assert lines[1] == "vshift_a inp_shift_a inp dc 0.005"
    assert "X2 ia_n inp_shift_a xgm_ea_p gnd npn13g2 nx=3" in lines
    assert "X1 ia_p inn xgm_ea_n gnd npn13g2 nx=3" in lines
    with pytest.raises(NetlistError, match="no device of gm pair B"):
        contributors.with_pair_shift(EXTRACTED, "B", 5e-3)


def test_sigma_known_answer_and_bad_input():
    assert contributors.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert contributors.sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        contributors.sigma([1.0])
    with pytest.raises(MeasurementError):
        contributors.sigma([1.0, float("nan")])


def test_sample_folders_must_be_complete(tmp_path):
    for index in (1, 2):
        folder = tmp_path / f"typ_sample_{index}"
        folder.mkdir()
        (folder / "run.sp").write_text("* deck\n")
        (folder / "cells.spice").write_text("* cells\n")
    assert [path.name for path in contributors.samples_of(tmp_path)] == ["typ_sample_1", "typ_sample_2"]
    (tmp_path / "typ_sample_2" / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice is missing"):
        contributors.samples_of(tmp_path)
    with pytest.raises(MeasurementError, match="fewer than two"):
        contributors.samples_of(tmp_path / "typ_sample_1")
