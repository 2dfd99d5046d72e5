import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import drawn_devices  # noqa: E402
from drawn_devices import NetlistError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "drawn"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()


def instances(text, model):
    return [line for line in text.splitlines() if line.lower().startswith("x") and f" {model} " in line.lower()]


def test_drawn_positions_of_the_flattened_schematic():
    drawn = drawn_devices.schematic_bipolars(SCHEMATIC, "core")
    assert drawn[("npn13g2", "ia_p", "inn", "xgm_ea_n")] == [1, 1, 1]
    assert drawn[("npn13g2v", "vcc", "x_p", "outp")] == [1, 1]
    assert drawn[("npn13g2v", "outp", "vbn", "xintegrator_et")] == [4]


def test_merged_devices_are_split_into_the_drawn_ones():
    text = drawn_devices.split_merged(EXTRACTED, SCHEMATIC)
    gm = instances(text, "npn13g2")
    assert [line.split()[0] for line in gm] == ["X1_1", "X1_2", "X1_3", "X2_1", "X2_2", "X2_3", "XQ1"]
    assert all("nx=1" in line for line in gm[:6])
    followers = instances(text, "npn13g2v")
    assert followers[:2] == ["X3_1 vcc x_p outp gnd npn13g2v nx=1 le=1e-06",
                             "X3_2 vcc x_p outp gnd npn13g2v nx=1 le=1e-06"]


def test_single_devices_and_other_cells_are_kept():
    text = drawn_devices.split_merged(EXTRACTED, SCHEMATIC)
    assert "Xintegrator_XQT outp vbn xintegrator_et gnd npn13g2v nx=4 le=2.5e-06" in text
    assert "XQ1 vbn vbn gnd gnd npn13G2 Nx=2" in text
    assert "Cw0 x_p gnd 1.5e-14" in text
    assert text.count("sg13_lv_pmos") == 1


def test_emitter_count_that_differs_from_the_schematic_fails():
    with pytest.raises(NetlistError, match="Nx 4 against 3"):
        drawn_devices.split_merged(EXTRACTED.replace("npn13g2 nx=3", "npn13g2 nx=4", 1), SCHEMATIC)


def test_device_at_an_unknown_position_fails():
    with pytest.raises(NetlistError, match="no npn13g2 of the schematic"):
        drawn_devices.split_merged(EXTRACTED.replace("ia_p inn xgm_ea_n", "ia_p inp xgm_ea_n"), SCHEMATIC)


def test_netlist_without_merged_devices_fails():
    single = EXTRACTED.replace("X3 vcc x_p outp", "* X3").replace("X1 ", "* X1 ").replace("X2 ", "* X2 ")
    with pytest.raises(NetlistError, match="no merged bipolar device"):
        drawn_devices.split_merged(single, SCHEMATIC)


def test_garbled_lines_fail():
    with pytest.raises(NetlistError, match="unparsable parameter"):
        drawn_devices.split_merged(EXTRACTED.replace("nx=3", "nx=", 1), SCHEMATIC)
    with pytest.raises(NetlistError, match="no subcircuit core"):
        drawn_devices.split_merged(EXTRACTED, SCHEMATIC.replace(".subckt core", ".subckt other"))
