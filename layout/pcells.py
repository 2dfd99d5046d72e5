import pya

PIN_LAYERS = [(10, 0), (8, 0)]
TEXT_LAYER = (63, 0)


def parameters(text):
    values = {}
    for item in filter(None, text.split(",")):
        key, value = item.split("=")
        values[key] = int(value) if value.isdigit() else value
    return values


def pin_shapes(layout, cell):
    texts = {}
    for shape in cell.shapes(layout.layer(*TEXT_LAYER)).each():
        if shape.is_text() and shape.text_string in ("C", "B", "E"):
            texts[shape.text_string] = shape.text.trans.disp
    pins = {}
    for name, point in texts.items():
        for layer, datatype in PIN_LAYERS:
            # the emitter is taken from its metal2 pad, collector and base from their metal1 bars
            if name != "E" and layer == 10:
                continue
            shapes = cell.shapes(layout.layer(layer, datatype))
            for shape in shapes.each():
                if not shape.polygon.inside(point):
                    continue

                # widen to the whole bar at the label's height
                area = shape.bbox()
                band = pya.Region(pya.Box(cell.bbox().left, area.bottom, cell.bbox().right, area.top))
                merged = pya.Region(shapes).merged() & band
                for polygon in merged.each():
                    if polygon.inside(point):
                        area = pya.Box(polygon.bbox().left, area.bottom, polygon.bbox().right, area.top)
                pins[name] = (area, "m2" if layer == 10 else "m1")
                break
            if name in pins:
                break
    if sorted(pins) != ["B", "C", "E"]:
        raise SystemExit(f"pins of {cell.name} not found: {sorted(pins)}")
    return pins


# device, name, params and out come from klayout's -rd options
layout = pya.Layout()
pcell = layout.create_cell(device, "SG13_dev", parameters(params))
if pcell is None:
    raise SystemExit(f"no PCell {device} in SG13_dev")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)

pins = pin_shapes(layout, top)
unit = layout.dbu
with open(out + ".tcl", "w") as handle:
    box = top.bbox()
    handle.write(f"set device_box({name}) {{{box.left * unit:.3f} {box.bottom * unit:.3f} {box.right * unit:.3f} {box.top * unit:.3f}}}\n")
    for pin, (area, metal) in sorted(pins.items()):
        handle.write(f"set device_pin({name},{pin}) {{{metal} {area.left * unit:.3f} {area.bottom * unit:.3f} "
                     f"{area.right * unit:.3f} {area.top * unit:.3f}}}\n")

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(out + ".gds", options)
