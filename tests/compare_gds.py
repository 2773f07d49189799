#!/usr/bin/env python3
"""Compares two GDS II files by the XOR of every layer and by their labels.

Exits 0 when they agree, 1 naming the layers that differ, 2 when a file cannot be read.
"""

import collections
import os
import sys

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


def unreadable(path, message):
    print(f"{path}: {message}", file=sys.stderr)
    sys.exit(2)


def read_layout(path):
    # klayout also reads DXF, CIF and other text formats, so the GDS II header is checked first.
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        unreadable(path, f"cannot read: {error.strerror}")
    if start != GDS_HEADER:
        unreadable(path, "not a GDS II stream")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        unreadable(path, f"unreadable GDS II: {error}")
    if layout.top_cells() == []:
        unreadable(path, "no cell")
    return layout


def layer_contents(layout):
    """Region and label counts of every (layer, datatype), over all top cells flattened."""
    regions = {}
    labels = collections.defaultdict(collections.Counter)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region()
        for top in layout.top_cells():
            region += kdb.Region(top.begin_shapes_rec(index))
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    labels[key][(text.string, text.x, text.y)] += 1
                iterator.next()
        regions[key] = regions[key] + region if key in regions else region
    return regions, labels


def main(argv):
    if len(argv) != 3:
        print("usage: compare_gds.py A.gds B.gds", file=sys.stderr)
        return 2
    first_path, second_path = argv[1], argv[2]
    for path in (first_path, second_path):
        if not os.path.isfile(path):
            unreadable(path, "no such file")
    first, second = read_layout(first_path), read_layout(second_path)
    if abs(first.dbu - second.dbu) > 1e-12:
        print(f"{first_path} has a database unit of {first.dbu} um, {second_path} of {second.dbu} um")
        return 1

    first_regions, first_labels = layer_contents(first)
    second_regions, second_labels = layer_contents(second)
    differing = []
    for key in sorted(set(first_regions) | set(second_regions)):
        name = f"{key[0]}/{key[1]}"
        xor = first_regions.get(key, kdb.Region()) ^ second_regions.get(key, kdb.Region())
        if not xor.is_empty():
            differing.append(f"{name} (XOR area {xor.area() * first.dbu * first.dbu:.6f} um2)")
        if first_labels.get(key, collections.Counter()) != second_labels.get(key, collections.Counter()):
            differing.append(f"{name} (labels)")

    if differing:
        print(f"{first_path} and {second_path} differ on layers:")
        for line in differing:
            print(f"  {line}")
        return 1
    print(f"{first_path} and {second_path} agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
