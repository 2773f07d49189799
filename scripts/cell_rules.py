#!/usr/bin/env python3
"""Checks the LEF of our cells: every signal pin one connected piece of Metal1, and in single-height cells no
Metal2 or Via1. A double-height cell may have Metal2 in a pin's PORT or under OBS, where its nets cross the
middle rail."""

import argparse
import decimal
import sys

from lef_text import LefError, block_end, lef_tokens

SINGLE_HEIGHT_SITE = "CoreSite"
DOUBLE_HEIGHT_SITE = "ixsel_DoubleSite"
UPPER_LAYERS = ("Via1", "Metal2")


class RuleError(LefError):
    pass


def nanometres(value, path, where):
    try:
        return int(decimal.Decimal(value) * 1000)
    except decimal.InvalidOperation:
        raise RuleError(f"{path}: {where} has a coordinate that is no number ({value})") from None


def layer_rects(body, path, where):
    """[(layer, (x0, y0, x1, y1))] of the LAYER and RECT statements of a PORT or OBS body, in nm."""
    rects, layer, k = [], None, 0
    while k < len(body):
        if body[k] == "LAYER":
            if k + 2 >= len(body) or body[k + 2] != ";":
                raise RuleError(f"{path}: {where} has an unreadable LAYER statement")
            layer, k = body[k + 1], k + 3
        elif body[k] == "RECT":
            if k + 5 >= len(body) or body[k + 5] != ";" or layer is None:
                raise RuleError(f"{path}: {where} has an unreadable RECT statement")
            x0, y0, x1, y1 = (nanometres(value, path, where) for value in body[k + 1:k + 5])
            rects.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            k += 6
        else:
            k += 1
    return rects


def joined(a, b):
    """Whether two rectangles overlap or share a piece of edge, not only a corner."""
    overlap_x = min(a[2], b[2]) - max(a[0], b[0])
    overlap_y = min(a[3], b[3]) - max(a[1], b[1])
    return overlap_x >= 0 and overlap_y >= 0 and max(overlap_x, overlap_y) > 0


def pieces(rects):
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if joined(rects[i], rects[j]):
                parent[find(i)] = find(j)
    return len({find(i) for i in range(len(rects))})


def macro_problems(name, body, path):
    """The broken rules of one MACRO, or None when it is on neither of our sites."""
    site = [body[k + 1] for k in range(len(body) - 1) if body[k] == "SITE"]
    if site not in ([SINGLE_HEIGHT_SITE], [DOUBLE_HEIGHT_SITE]):
        return None
    upper_layers = UPPER_LAYERS if site == [SINGLE_HEIGHT_SITE] else ("Via1",)
    problems, k = [], 0
    while k < len(body):
        if body[k] == "PIN" and k + 1 < len(body):
            pin = body[k + 1]
            end = block_end(body, k + 2, pin, path, f"pin of {name}")
            pin_body = body[k + 2:end]
            use = "SIGNAL"
            if "USE" in pin_body:
                use = pin_body[pin_body.index("USE") + 1]
            shapes = layer_rects(pin_body, path, f"pin {name}/{pin}")
            upper = sorted({layer for layer, _ in shapes if layer in upper_layers})
            if upper:
                problems.append(f"pin {pin} has shapes on {', '.join(upper)}")
            metal1 = [rect for layer, rect in shapes if layer == "Metal1"]
            if use == "SIGNAL" and not metal1:
                problems.append(f"pin {pin} has no Metal1")
            elif use == "SIGNAL" and pieces(metal1) > 1:
                problems.append(f"pin {pin} is {pieces(metal1)} pieces of Metal1")
            k = end + 2
        elif body[k] == "OBS":
            end = k + 1
            while end < len(body) and body[end] != "END":
                end += 1
            if end == len(body):
                raise RuleError(f"{path}: the OBS of {name} has no END")
            upper = sorted({layer for layer, _ in layer_rects(body[k + 1:end], path, f"the OBS of {name}")
                            if layer in upper_layers})
            if upper:
                problems.append(f"OBS on {', '.join(upper)}")
            k = end + 1
        else:
            k += 1
    return problems


def check(path):
    """{macro: (site, problems)} of every MACRO on our sites in a LEF file."""
    tokens = lef_tokens(path)
    results, i = {}, 0
    while i < len(tokens):
        if tokens[i] != "MACRO" or i + 1 >= len(tokens):
            i += 1
            continue
        name = tokens[i + 1]
        end = block_end(tokens, i + 2, name, path, "MACRO")
        body = tokens[i + 2:end]
        problems = macro_problems(name, body, path)
        if problems is not None:
            results[name] = (body[body.index("SITE") + 1], problems)
        i = end + 2
    if not results:
        raise RuleError(f"{path}: no MACRO on the site {SINGLE_HEIGHT_SITE} or {DOUBLE_HEIGHT_SITE}")
    return results


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", nargs="+", help="LEF files of our cells")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.lef:
        try:
            results = check(path)
        except LefError as error:
            print(f"cell_rules: {error}", file=sys.stderr)
            return 1
        for macro, (site, problems) in sorted(results.items()):
            for problem in problems:
                print(f"cell_rules: FAIL: {macro}: {problem}")
            if not problems and site == SINGLE_HEIGHT_SITE:
                print(f"cell_rules: {macro}: no Metal2 or Via1, every signal pin one piece of Metal1")
            elif not problems:
                print(f"cell_rules: {macro}: double height, no Via1, every signal pin one piece of Metal1")
            failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
