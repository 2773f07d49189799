#!/usr/bin/env python3
"""Draws one cell of a GDS file as a PNG with the kit's layer colours, for scripts/datasheet.py.

Run it with the Python that has the klayout module ($PYTHON_EXE):
  $PYTHON_EXE scripts/datasheet_layout.py GDS CELL LAYER_PROPERTIES PNG
It prints JSON with the drawn box in µm (box_um: left, bottom, right, top), the drawn layers with
their names and fill colours (layers), and the texts of the cell with their places in µm (labels).
"""

import json
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

# the first record of every GDS II stream: HEADER, 6 bytes long, two-byte integer
GDS_HEADER = bytes((0x00, 0x06, 0x00, 0x02))
PIXELS_PER_UM = 300
MARGIN_UM = 0.1


def fail(path, message):
    print(f"{path}: {message}", file=sys.stderr)
    sys.exit(1)


def read_layout(path, cell_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        fail(path, f"cannot read the GDS ({error.strerror})")
    if start != GDS_HEADER:
        fail(path, "not a GDS II stream (no HEADER record at the start)")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(path, f"garbled GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(top.name for top in layout.top_cells()) or "none"
        fail(path, f"no cell {cell_name} (top cells: {names})")
    if cell.bbox().empty():
        fail(path, f"cell {cell_name} holds no shapes")
    return layout, cell


def drawn_layers(view, cell):
    """The name and fill colour of every layer of the properties that holds shapes of CELL."""
    layers = []
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        index = layer.layer_index()
        if layer.visible and index >= 0 and not cell.bbox_per_layer(index).empty():
            colour = layer.eff_fill_color(True) & 0xffffff
            layers.append({"name": layer.name or layer.source, "colour": f"#{colour:06x}"})
        properties.next()
    return layers


def labels(layout, cell):
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                found.append({"text": shape.text_string, "x": position.x, "y": position.y})
    return found


def main(argv):
    if len(argv) != 5:
        print("usage: datasheet_layout.py GDS CELL LAYER_PROPERTIES PNG", file=sys.stderr)
        return 2
    gds, cell_name, layer_properties, png = argv[1:]
    layout, cell = read_layout(gds, cell_name)
    if not os.path.isfile(layer_properties):
        fail(layer_properties, "no layer properties file")

    box = cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    width = max(1, round(box.width() * PIXELS_PER_UM))
    height = max(1, round(box.height() * PIXELS_PER_UM))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(gds, True)
        view.load_layer_props(layer_properties)
    except RuntimeError as error:
        fail(layer_properties, f"cannot load the layer properties ({str(error).splitlines()[0]})")
    view.cellview(index).cell = view.cellview(index).layout().cell(cell_name)
    view.max_hier()
    view.zoom_box(box)

    # Draw at twice the line width and half the resolution, so the kit's stipples stay visible at this size.
    try:
        view.save_image_with_options(png, width, height, 2, 1, 0.5, box, False)
    except RuntimeError as error:
        fail(png, f"cannot write the picture ({str(error).splitlines()[0]})")
    print(json.dumps({"box_um": [box.left, box.bottom, box.right, box.top],
                      "layers": drawn_layers(view, cell), "labels": labels(layout, cell)}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
