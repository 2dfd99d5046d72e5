import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_layout  # noqa: E402


def write_gds(path, shapes, name="cell"):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_known_boxes(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(8, 0, 1, 1, 3, 2), (8, 0, 2.5, 1, 4, 2), (126, 0, 0, 0, 10, 5)])
    name, box, layers = plot_layout.drawn_layers(path)
    assert name == "cell"
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0, 0, 10, 5))
    # the two overlapping Metal1 boxes merge into one 3 um by 1 um polygon
    assert len(layers["Metal1"]) == 1
    xs = [x for x, _ in layers["Metal1"][0]]
    ys = [y for _, y in layers["Metal1"][0]]
    assert (min(xs), max(xs), min(ys), max(ys)) == pytest.approx((1, 4, 1, 2))
    assert "TopMetal1" in layers and "Metal2" not in layers


def test_picture_is_written(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(8, 0, 0, 0, 20, 10)])
    output = tmp_path / "a.png"
    assert plot_layout.main([str(path), "-o", str(output), "--inches", "3", "--dpi", "50"]) == 0
    assert output.stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_layout.drawn_layers(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(SystemExit):
        plot_layout.drawn_layers(path)


def test_unknown_cell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(8, 0, 0, 0, 1, 1)])
    with pytest.raises(SystemExit, match="no cell"):
        plot_layout.drawn_layers(path, "other")


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [])
    with pytest.raises(SystemExit, match="empty"):
        plot_layout.drawn_layers(path)
