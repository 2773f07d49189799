#!/usr/bin/env python3
"""Checks that every signal pin of a cell LEF takes a Via1 at two or more grid crossings, and that the
Metal2 of the cell's GDS lies under the LEF's OBS.

A crossing is a point x = site width · k (k >= 1) and y = Metal1 pitch · j inside the cell. A Via1 fits
there when its V1.a square with the V1.c and V1.c1 enclosures, in either orientation, lies inside the
union of the pin's Metal1 rectangles.
"""

import argparse
import decimal
import json
import os
import sys

from lef_text import LefError, lef_tokens

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE = "CoreSite"
PIN_LAYER = "Metal1"
OBS_LAYER = "Metal2"
METAL2_GDS = (10, 0)
LEAST_CROSSINGS = 2
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(LefError):
    pass


def to_nm(value, path, what):
    try:
        micrometres = decimal.Decimal(str(value))
    except decimal.InvalidOperation:
        raise CheckError(f"{path}: {what} is no number ({value})") from None
    nanometres = micrometres * 1000
    if not nanometres.is_finite() or nanometres != nanometres.to_integral_value():
        raise CheckError(f"{path}: {what} is not on a 1 nm grid ({value})")
    return int(nanometres)


def micrometres(nanometres):
    text = f"{decimal.Decimal(nanometres) / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def named_end(tokens, start, name, path, what):
    """Index of the END NAME that closes the block opened before START."""
    for i in range(start, len(tokens) - 1):
        if tokens[i] == "END" and tokens[i + 1] == name:
            return i
    raise CheckError(f"{path}: {what} has no END {name}")


def statement_end(tokens, start, path, what):
    for i in range(start, len(tokens)):
        if tokens[i] == ";":
            return i
        if tokens[i] == "END":
            break
    raise CheckError(f"{path}: {what}: statement {' '.join(tokens[start:start + 3])} has no ';'")


def definition(tokens, keyword, name, path):
    """The tokens between KEYWORD NAME and END NAME, where the name is not followed by ';'."""
    for i in range(len(tokens) - 2):
        if tokens[i] == keyword and tokens[i + 1] == name and tokens[i + 2] != ";":
            return tokens[i + 2:named_end(tokens, i + 2, name, path, f"{keyword} {name}")]
    raise CheckError(f"{path}: no {keyword} {name}")


# kit values

def kit_statement(pdk_root, relative, keyword, name, statement):
    """The arguments of STATEMENT in the KEYWORD NAME definition of a kit LEF, and the LEF's path."""
    path = os.path.join(pdk_root, KIT, relative)
    body = definition(lef_tokens(path), keyword, name, path)
    for i, token in enumerate(body):
        if token == statement:
            return body[i + 1:statement_end(body, i, path, f"{keyword} {name}")], path
    raise CheckError(f"{path}: {keyword} {name} has no {statement}")


def site_width(pdk_root):
    arguments, path = kit_statement(pdk_root, CELL_LEF, "SITE", SITE, "SIZE")
    if len(arguments) != 3 or arguments[1] != "BY":
        raise CheckError(f"{path}: SITE {SITE} has an unreadable SIZE")
    return to_nm(arguments[0], path, f"SITE {SITE} width")


def track_pitch(pdk_root):
    arguments, path = kit_statement(pdk_root, TECH_LEF, "LAYER", PIN_LAYER, "PITCH")
    if len(arguments) != 1:
        raise CheckError(f"{path}: LAYER {PIN_LAYER} has a PITCH other than one value")
    return to_nm(arguments[0], path, f"LAYER {PIN_LAYER} PITCH")


def via_boxes(pdk_root):
    """The two (width, height) boxes of Metal1 that a Via1 needs, in nm."""
    path = os.path.join(pdk_root, KIT, RULE_FILE)
    try:
        with open(path, encoding="utf-8") as stream:
            document = json.load(stream, parse_float=decimal.Decimal)
    except OSError as error:
        raise CheckError(f"{path}: cannot read the rule file ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not JSON ({error})") from None
    rules = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(rules, dict):
        raise CheckError(f"{path}: no drc_rules table")
    values = {}
    for key in ("V1_a", "V1_c", "V1_c1"):
        if key not in rules:
            raise CheckError(f"{path}: missing rule {key}")
        values[key] = to_nm(rules[key], path, key)
    narrow = values["V1_a"] + 2 * values["V1_c"]
    long = values["V1_a"] + 2 * values["V1_c1"]
    return [(narrow, long), (long, narrow)]


# cell LEF

def geometry(statements, path, where):
    """{layer: [(x0, y0, x1, y1) in nm]} of the LAYER and RECT statements of a PORT or OBS."""
    shapes = {}
    layer = None
    i = 0
    while i < len(statements):
        end = statement_end(statements, i, path, where)
        keyword, arguments = statements[i], statements[i + 1:end]
        if keyword == "LAYER":
            if not arguments:
                raise CheckError(f"{path}: {where}: LAYER without a name")
            layer = arguments[0]
            shapes.setdefault(layer, [])
        elif keyword == "RECT":
            if arguments[:1] == ["MASK"]:
                arguments = arguments[2:]
            if layer is None or len(arguments) != 4:
                raise CheckError(f"{path}: {where}: unreadable RECT {' '.join(arguments)}")
            x0, y0, x1, y1 = (to_nm(value, path, f"{where} RECT") for value in arguments)
            shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif keyword in ("POLYGON", "PATH", "VIA"):
            raise CheckError(f"{path}: {where}: {keyword} shapes are not read, only RECT")
        i = end + 1
    return shapes


def read_shapes(body, start, shapes, path, what):
    """Adds the shapes of the PORT or OBS whose statements begin at START to SHAPES, and returns the index
    after its END."""
    if "END" not in body[start:]:
        raise CheckError(f"{path}: {what} has no END")
    end = body.index("END", start)
    for layer, rects in geometry(body[start:end], path, what).items():
        shapes.setdefault(layer, []).extend(rects)
    return end + 1


def read_pin(body, name, path):
    pin = {"name": name, "use": "SIGNAL", "shapes": {}}
    i = 0
    while i < len(body):
        if body[i] == "PORT":
            i = read_shapes(body, i + 1, pin["shapes"], path, f"PORT of PIN {name}")
            continue
        end = statement_end(body, i, path, f"PIN {name}")
        if body[i] == "USE" and end == i + 2:
            pin["use"] = body[i + 1]
        i = end + 1
    return pin


def read_macro(body, name, path):
    macro = {"name": name, "size": None, "origin": (0, 0), "pins": [], "obs": {}}
    i = 0
    while i < len(body):
        keyword = body[i]
        if keyword == "PIN" and i + 1 < len(body):
            pin_name = body[i + 1]
            end = named_end(body, i + 2, pin_name, path, f"PIN {pin_name} of {name}")
            macro["pins"].append(read_pin(body[i + 2:end], pin_name, path))
            i = end + 2
            continue
        if keyword == "OBS":
            i = read_shapes(body, i + 1, macro["obs"], path, f"OBS of {name}")
            continue
        end = statement_end(body, i, path, f"MACRO {name}")
        arguments = body[i + 1:end]
        if keyword == "SIZE":
            if len(arguments) != 3 or arguments[1] != "BY":
                raise CheckError(f"{path}: MACRO {name} has an unreadable SIZE")
            macro["size"] = (to_nm(arguments[0], path, f"{name} width"), to_nm(arguments[2], path, f"{name} height"))
        elif keyword == "ORIGIN":
            if len(arguments) != 2:
                raise CheckError(f"{path}: MACRO {name} has an unreadable ORIGIN")
            macro["origin"] = tuple(to_nm(value, path, f"{name} ORIGIN") for value in arguments)
        i = end + 1
    if macro["size"] is None:
        raise CheckError(f"{path}: MACRO {name} has no SIZE")
    if macro["origin"] != (0, 0):
        raise CheckError(f"{path}: MACRO {name} has ORIGIN {macro['origin']} nm; crossings are counted from 0 0")
    return macro


def read_macros(path):
    tokens = lef_tokens(path)
    macros = []
    i = 0
    while i < len(tokens):
        if tokens[i] == "PROPERTYDEFINITIONS":
            i = named_end(tokens, i + 1, "PROPERTYDEFINITIONS", path, "PROPERTYDEFINITIONS") + 2
        elif tokens[i] == "MACRO" and i + 1 < len(tokens):
            name = tokens[i + 1]
            end = named_end(tokens, i + 2, name, path, f"MACRO {name}")
            macros.append(read_macro(tokens[i + 2:end], name, path))
            i = end + 2
        else:
            i += 1
    if not macros:
        raise CheckError(f"{path}: no MACRO")
    return macros


# crossings

def covered(box, rects):
    """Whether BOX lies inside the union of RECTS."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1, *(x for r in rects for x in (r[0], r[2]) if x0 < x < x1)})
    ys = sorted({y0, y1, *(y for r in rects for y in (r[1], r[3]) if y0 < y < y1)})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if not any(r[0] <= xa and xb <= r[2] and r[1] <= ya and yb <= r[3] for r in rects):
                return False
    return True


def crossings(rects, size, site, pitch, boxes):
    # Coordinates are doubled so that a box of odd size stays centred on its crossing.
    doubled = [tuple(2 * value for value in rect) for rect in rects]
    width, height = size
    found = []
    for x in range(site, width, site):
        for y in range(pitch, height, pitch):
            for box_width, box_height in boxes:
                box = (2 * x - box_width, 2 * y - box_height, 2 * x + box_width, 2 * y + box_height)
                if covered(box, doubled):
                    found.append((x, y))
                    break
    return found


# GDS

def metal2_outside_obs(gds_path, macro):
    """The number of Metal2 shapes of the cell in the GDS, and the bounding boxes in nm of the Metal2 that
    is not under OBS on Metal2."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise CheckError(f"{gds_path}: klayout.db is not available to read the GDS") from None
    # klayout also reads text formats, so the GDS II header is checked first.
    try:
        with open(gds_path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{gds_path}: cannot read the GDS ({error.strerror})") from None
    if start != GDS_HEADER:
        raise CheckError(f"{gds_path}: not a GDS II stream")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: unreadable GDS II ({error})") from None
    cell = layout.cell(macro["name"])
    if cell is None:
        raise CheckError(f"{gds_path}: no cell {macro['name']}")

    nm_per_unit = decimal.Decimal(str(layout.dbu)) * 1000
    if nm_per_unit != nm_per_unit.to_integral_value() or nm_per_unit < 1:
        raise CheckError(f"{gds_path}: database unit {layout.dbu} um is finer than 1 nm")
    scale = int(nm_per_unit)

    obs = kdb.Region()
    for x0, y0, x1, y1 in macro["obs"].get(OBS_LAYER, []):
        if any(value % scale for value in (x0, y0, x1, y1)):
            raise CheckError(f"{gds_path}: OBS rect {(x0, y0, x1, y1)} nm is off the GDS grid of {scale} nm")
        obs.insert(kdb.Box(x0 // scale, y0 // scale, x1 // scale, y1 // scale))
    layer = layout.find_layer(*METAL2_GDS)
    if layer is None:
        return 0, []
    metal2 = kdb.Region(cell.begin_shapes_rec(layer))
    outside = []
    for polygon in (metal2 - obs).each():
        box = polygon.bbox()
        outside.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return metal2.count(), sorted(outside)


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def point(x, y):
    return f"({micrometres(x)}, {micrometres(y)})"


def check(lef_path, gds_path, pdk_root):
    """Prints the report and returns the exit code."""
    site, pitch, boxes = site_width(pdk_root), track_pitch(pdk_root), via_boxes(pdk_root)
    macros = read_macros(lef_path)
    failures = []
    lines = []
    for macro in macros:
        name = macro["name"]
        if all(pin["use"] in ("POWER", "GROUND") for pin in macro["pins"]):
            failures.append(f"{name} has no signal pin")

        # signal pins
        for pin in macro["pins"]:
            if pin["use"] in ("POWER", "GROUND"):
                lines.append(f"{name} {pin['name']}: {pin['use'].lower()} pin, not counted")
                continue
            found = crossings(pin["shapes"].get(PIN_LAYER, []), macro["size"], site, pitch, boxes)
            count = counted(len(found), "crossing")
            lines.append(" ".join([f"{name} {pin['name']}: {count}", *(point(x, y) for x, y in found)]))
            if len(found) < LEAST_CROSSINGS:
                failures.append(f"pin {pin['name']} of {name} has {count}, fewer than {LEAST_CROSSINGS}")

        # Metal2 under OBS
        if gds_path is not None:
            total, outside = metal2_outside_obs(gds_path, macro)
            boxes_outside = [f"({', '.join(micrometres(value) for value in box)})" for box in outside]
            summary = f"{name} {OBS_LAYER}: {counted(total, 'shape')} in the GDS, {len(outside)} outside OBS"
            lines.append(" ".join([summary, *boxes_outside]))
            if outside:
                failures.append(f"{name} in {gds_path} has {counted(len(outside), OBS_LAYER + ' shape')} "
                                "outside OBS")

    print("\n".join(lines))
    if failures:
        for failure in failures:
            print(f"pin_access: FAIL: {failure}")
        return 1
    under_obs = f", every {OBS_LAYER} shape is under OBS" if gds_path is not None else ""
    print(f"pin_access: PASS: every signal pin has {LEAST_CROSSINGS} or more crossings{under_obs}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="Check the Via1 access of the signal pins of a cell LEF.")
    parser.add_argument("lef", help="cell LEF (build/lef/CELL.lef)")
    parser.add_argument("gds", nargs="?", help="cell GDS whose Metal2 must lie under the LEF's OBS")
    args = parser.parse_args(argv[1:])
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set, so the kit's rules and LEFs cannot be found")
        return check(args.lef, args.gds, pdk_root)
    except LefError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
