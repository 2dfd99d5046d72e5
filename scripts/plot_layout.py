import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order from the substrate up, with the kit's GDS numbers
LAYERS = [
    ("NWell", (31, 0), "#c8c8a0"),
    ("Activ", (1, 0), "#3c9c3c"),
    ("GatPoly", (5, 0), "#c83232"),
    ("rsil body", (24, 0), "#a07030"),
    ("Metal1", (8, 0), "#3050c8"),
    ("Metal2", (10, 0), "#9050c0"),
    ("Metal3", (30, 0), "#20a0a0"),
    ("Metal4", (50, 0), "#d09020"),
    ("Metal5", (67, 0), "#c04080"),
    ("MIM", (36, 0), "#606060"),
    ("TopMetal1", (126, 0), "#e0c040"),
]


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    for polygon in region.each():
        yield [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]


def drawn_layers(path, cell_name=None):
    """Merged polygons in um of each drawn layer, and the cell's box."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: {error}")
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise SystemExit(f"no cell {cell_name} in {path}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"cell {cell.name} is empty")
    layers = {}
    for name, layer, colour in LAYERS:
        shapes = list(polygons(layout, cell, layer))
        if shapes:
            layers[name] = shapes
    return cell.name, box, layers


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS cell as a layer picture")
    parser.add_argument("gds")
    parser.add_argument("-c", "--cell", default=None)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default=None)
    parser.add_argument("--inches", type=float, default=6.0)
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args(argv)

    name, box, layers = drawn_layers(args.gds, args.cell)
    colours = {layer_name: colour for layer_name, _, colour in LAYERS}
    figure, axes = plt.subplots(figsize=(args.inches, args.inches * box.height() / box.width() + 0.6))
    handles = []
    for layer_name, shapes in layers.items():
        colour = colours[layer_name]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.6, label=layer_name))

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(args.title or name, fontsize=9)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.output, dpi=args.dpi)
    return 0


if __name__ == "__main__":
    sys.exit(main())
