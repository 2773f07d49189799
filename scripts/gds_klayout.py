#!/usr/bin/env python3
"""Writes a cell geometry (the JSON of ixsel) as GDS II through klayout.db, as a second writer to compare with ixsel's own."""

import json
import sys

import klayout.db as kdb


def fail(path, message):
    sys.exit(f"{path}: {message}")


def integer(value, what, path):
    if not isinstance(value, int) or isinstance(value, bool):
        fail(path, f"{what} must be an integer, not {value!r}")
    return value


def read_geometry(path):
    try:
        with open(path, encoding="utf-8") as stream:
            document = json.load(stream)
    except OSError as error:
        fail(path, f"cannot read: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(path, f"not JSON: {error}")
    if not isinstance(document, dict):
        fail(path, "not a cell geometry")
    for key in ("cell", "shapes", "labels"):
        if key not in document:
            fail(path, f"missing key {key}")
    if not isinstance(document["cell"], str) or not document["cell"]:
        fail(path, "cell must be a name")
    if not isinstance(document["shapes"], list) or not isinstance(document["labels"], list):
        fail(path, "shapes and labels must be lists")
    return document


def build_layout(document, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(document["cell"])

    # shapes
    for index, shape in enumerate(document["shapes"]):
        where = f"shape {index}"
        if not isinstance(shape, dict) or not all(key in shape for key in ("layer", "datatype", "rect")):
            fail(path, f"{where} needs layer, datatype and rect")
        rect = shape["rect"]
        if not isinstance(rect, list) or len(rect) != 4:
            fail(path, f"{where}: rect must be [x0, y0, x1, y1]")
        x0, y0, x1, y1 = (integer(value, f"{where} rect", path) for value in rect)
        if x1 <= x0 or y1 <= y0:
            fail(path, f"{where}: empty rect {rect}")
        layer = layout.layer(integer(shape["layer"], f"{where} layer", path),
                             integer(shape["datatype"], f"{where} datatype", path))
        cell.shapes(layer).insert(kdb.Box(x0, y0, x1, y1))

    # labels
    for index, label in enumerate(document["labels"]):
        where = f"label {index}"
        if not isinstance(label, dict) or not all(key in label for key in ("layer", "datatype", "x", "y", "text")):
            fail(path, f"{where} needs layer, datatype, x, y and text")
        if not isinstance(label["text"], str) or not label["text"]:
            fail(path, f"{where}: text must be a string")
        layer = layout.layer(integer(label["layer"], f"{where} layer", path),
                             integer(label["datatype"], f"{where} datatype", path))
        position = kdb.Trans(integer(label["x"], f"{where} x", path), integer(label["y"], f"{where} y", path))
        cell.shapes(layer).insert(kdb.Text(label["text"], position))
    return layout


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: gds_klayout.py GEOMETRY.json OUT.gds")
    source, target = argv[1], argv[2]
    layout = build_layout(read_geometry(source), source)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        layout.write(target, options)
    except RuntimeError as error:
        fail(target, f"cannot write: {error}")


if __name__ == "__main__":
    main(sys.argv)
