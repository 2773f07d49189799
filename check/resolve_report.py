#!/usr/bin/env python3
"""Writes reports/resolve.md from the results of check/placement.py: each cell's width by the generator,
by greedy and by the independent check, the widths of the halves of a double-height cell, and the check's
placement."""

import argparse
import json
import os
import shlex
import sys

GENERATOR = "written by check/placement.py"
ROWS = (("n", "nmos"), ("p", "pmos"))
HALVES = ("lower", "upper")


class ReportError(Exception):
    pass


def count(value, where):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ReportError(f"{where} is {json.dumps(value)}, no count of one or more")
    return value


def read_result(folder, cell):
    path = os.path.join(folder, f"{cell}.json")
    try:
        with open(path, encoding="utf-8") as handle:
            result = json.load(handle)
    except OSError as failure:
        raise ReportError(f"{path}: cannot read the check's result ({failure.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: the check's result is no JSON ({error})") from None
    if not isinstance(result, dict) or result.get("generator") != GENERATOR:
        raise ReportError(f"{path}: not a result {GENERATOR}")
    if result.get("cell") != cell:
        raise ReportError(f"{path}: the result is of cell {result.get('cell')}, not {cell}")
    try:
        check = result["check"]
        figures = {
            "check": count(check["sites"], f"{path}: check sites"),
            "generator": count(result["final_sites"], f"{path}: final_sites"),
            "greedy": count(result["greedy_sites"], f"{path}: greedy_sites"),
            "generator_fits": count(result["placement"]["fits_sites"], f"{path}: placement fits_sites"),
            "miss": result["miss"],
            "geometry": result["geometry_checked"],
            "commit": result["commit"],
            "rows_high": result["rows_high"],
        }
        if figures["rows_high"] == 1:
            figures["rows"] = {"": placed_rows(check)}
        elif figures["rows_high"] == 2:
            figures["halves"] = {half: half_figures(result["halves"][half], f"{path}: {half} half") for half in HALVES}
            figures["rows"] = {half: placed_rows(result["halves"][half]["check"]) for half in HALVES}
            for key in ("check", "generator", "greedy", "generator_fits"):
                wider = max(figures["halves"][half][key] for half in HALVES)
                if figures[key] != wider:
                    raise ReportError(f"{path}: {key} is {figures[key]} sites, but its wider half takes {wider}")
        else:
            raise ReportError(f"{path}: rows_high is {json.dumps(figures['rows_high'])}, neither 1 nor 2")
    except (KeyError, TypeError):
        raise ReportError(f"{path}: the result lacks a field of the check") from None
    if not isinstance(figures["commit"], str) or not figures["commit"]:
        raise ReportError(f"{path}: the result names no commit")
    if figures["miss"] != (figures["check"] < figures["generator"]):
        raise ReportError(f"{path}: the miss flag disagrees with the widths")
    return figures


def placed_rows(check):
    return {row: [(item["device"], item["flipped"]) for item in check["rows"][row]] for row, _ in ROWS}


def half_figures(half, where):
    return {
        "check": count(half["check"]["sites"], f"{where} check sites"),
        "generator": count(half["placement"]["sites"], f"{where} placement sites"),
        "greedy": count(half["greedy"]["sites"], f"{where} greedy sites"),
        "generator_fits": count(half["placement"]["fits_sites"], f"{where} placement fits_sites"),
    }


def placement_text(devices):
    return ", ".join(f"{name} (flipped)" if flipped else name for name, flipped in devices)


def report(folder, cells, command):
    results = {cell: read_result(folder, cell) for cell in cells}
    commits = sorted({result["commit"] for result in results.values()})
    if len(commits) != 1:
        raise ReportError(f"{folder}: the results come from more than one commit ({', '.join(commits)})")
    widths = []
    halves = []
    placements = []
    for cell, result in results.items():
        widths.append(f"| {cell} | {result['generator']} | {result['greedy']} | {result['check']} "
                      f"| {result['generator_fits']} | {'yes' if result['miss'] else 'no'} "
                      f"| {'yes' if result['geometry'] else 'no'} |")
        for half in HALVES if result["rows_high"] == 2 else ():
            figures = result["halves"][half]
            halves.append(f"| {cell} | {half} | {figures['generator']} | {figures['greedy']} | {figures['check']} "
                          f"| {figures['generator_fits']} |")
        for half, rows in result["rows"].items():
            for row, name in ROWS:
                placements.append(f"| {cell} | {f'{half} {name}' if half else name} | {placement_text(rows[row])} |")
    if halves:
        halves = [
            "## Halves of the double-height cells",
            "",
            "A double-height cell is placed half by half. The check reads the split from the CDL: every unit that",
            "drives an output port, and every unit that shares a port with those, goes to the lower half and every",
            "other unit to the upper half, where a unit is a group of transistors joined by uncontacted shared",
            "diffusions. Each half is placed with its own model, and the wider half gives the cell's width. The",
            "height of the built LEF (7.56 µm, two rows) marks the cell as double height.",
            "",
            "| cell | half | generator (sites) | greedy (sites) | check (sites) | generator's placement in the check "
            "(sites) |",
            "| --- | --- | ---: | ---: | ---: | ---: |",
            *halves,
            "",
        ]
    lines = [
        f"Generated by `{command}` from the results of check/placement.py.",
        "",
        "# Independent placement check",
        "",
        "The check places each cell's transistors from its committed CDL with a z3 model of its own and finds",
        "the least width in sites of the kit's CoreSite (0.48 µm). A cell whose check width is under the",
        "generator's is a miss and has a row `resolve:CELL` in signoff/pending. The generator's width is the",
        "SIZE of the built LEF, and it can exceed its least placement where routing needed a wider one.",
        "",
        "| cell | generator (sites) | greedy (sites) | check (sites) | generator's placement in the check (sites) "
        "| miss | drawn columns checked |",
        "| --- | ---: | ---: | ---: | ---: | --- | --- |",
        *widths,
        "",
        "The fifth column is the least width that the check's model gives the generator's placement. Where",
        "drawn columns are checked, the gate columns and Activ breaks of the built geometry fit the model.",
        "",
        *halves,
        "## Placements of the check",
        "",
        "Each row lists its transistors from left to right. An unflipped transistor has its source on the left.",
        "",
        "| cell | row | transistors |",
        "| --- | --- | --- |",
        *placements,
        "",
        f"The widths and placements are from one run of the check at commit `{commits[0]}`, which read the",
        "generator's reports and LEF views of that build.",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the independent placement check's report.")
    parser.add_argument("output", help="report to write (build/reports/resolve.md)")
    parser.add_argument("cells", nargs="+", help="cells to report")
    parser.add_argument("--results", required=True, help="folder of the check's CELL.json results")
    args = parser.parse_args(argv[1:])
    command = " ".join(["python3", "check/resolve_report.py"] + [shlex.quote(arg) for arg in argv[1:]])
    try:
        text = report(args.results, args.cells, command)
    except ReportError as error:
        print(f"resolve_report: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
