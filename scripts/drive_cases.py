#!/usr/bin/env python3
"""Builds the drive cases of tests/cases/drives/ with the default count limits, judges each routed case
with the kit's DRC (signoff run --only drc on a scratch configuration) and the routability test, and
writes build/reports/units.md. A case that fails anywhere needs its row miss:drive_CASE in
signoff/pending, and a row with no failure behind it is an error."""

import argparse
import concurrent.futures
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from text_files import read_text, read_toml, write_text  # noqa: E402

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOUND = re.compile(r"^(\w+): (\d+) columns, at least (\d+) sites$")
BUILT = re.compile(r"^(\w+): (\d+) sites \(greedy (\d+)\), (\d+) placements, (\d+) route candidates$")
FAILED = re.compile(r"^ixsel: error: (\w+): (placement|routing): (.*)$")
COUNTS = re.compile(r"placement count used (\d+)(?:, routing count used (\d+))?$")


class CaseError(Exception):
    pass


def miss_key(cell):
    return f"miss:drive_{cell.lower()}"


def parse_build(cell, returncode, stdout, stderr):
    """The figures of one build from its output: columns, bound, and either the width or the step that stopped it."""
    result = {"cell": cell, "columns": None, "bound": None, "sites": None, "greedy": None, "placements": None,
              "step": None, "reason": None, "placement_count": None, "routing_count": None}
    for line in stdout.splitlines():
        bound = BOUND.match(line)
        built = BUILT.match(line)
        if bound and bound.group(1) == cell:
            result["columns"], result["bound"] = int(bound.group(2)), int(bound.group(3))
        elif built and built.group(1) == cell:
            result["sites"], result["greedy"], result["placements"] = (int(built.group(2)), int(built.group(3)),
                                                                      int(built.group(4)))
        elif line.strip():
            raise CaseError(f"{cell}: unread line of the build: {line}")
    if result["bound"] is None:
        raise CaseError(f"{cell}: the build printed no lower bound")
    if returncode == 0:
        if result["sites"] is None or stderr.strip():
            raise CaseError(f"{cell}: the build passed without its result line, or wrote {stderr.strip()!r}")
        if result["sites"] < result["bound"]:
            raise CaseError(f"{cell}: {result['sites']} sites, under its lower bound of {result['bound']}")
        return result
    lines = [line for line in stderr.splitlines() if line.strip()]
    failed = FAILED.match(lines[-1]) if lines else None
    if not failed or failed.group(1) != cell:
        raise CaseError(f"{cell}: the build failed without a step: {stderr.strip()!r}")
    counts = COUNTS.search(failed.group(3))
    if not counts:
        raise CaseError(f"{cell}: the build failed without its counts: {failed.group(3)}")
    result["step"], result["reason"] = failed.group(2), failed.group(3)
    result["placement_count"] = int(counts.group(1))
    result["routing_count"] = int(counts.group(2)) if counts.group(2) else None
    return result


def build(ixsel, spec, cell, out):
    shutil.rmtree(out, ignore_errors=True)
    start = time.monotonic()
    run = subprocess.run([ixsel, "build", "--spec", spec, "--out", out], cwd=REPOSITORY, capture_output=True,
                         text=True, check=False)
    seconds = time.monotonic() - start
    result = parse_build(cell, run.returncode, run.stdout, run.stderr)
    result["seconds"] = seconds
    if run.returncode == 0:
        report = os.path.join(out, "reports", f"{cell}.json")
        figures = json.loads(read_text(report, CaseError, "build report"))
        result["placement_count"] = figures["placement_rlimit_used"]
        result["routing_count"] = figures["routing_rlimit_used"]
    return result


def drc(cells, folder):
    """signoff's drc on the routed cases, through a scratch configuration; the failing cells by name."""
    relative = os.path.relpath(folder, REPOSITORY)
    config = os.path.join(folder, "drives.toml")
    write_text(config, "\n".join([
        "# drive cases, a scratch configuration written by scripts/drive_cases.py",
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
        f'layout = "{relative}/{{cell}}/gds/{{cell}}.gds"',
        f'schematic = "{relative}/{{cell}}/cdl/{{cell}}.cdl"',
        f'lef = ["{relative}/{{cell}}/lef/{{cell}}.lef"]',
        "",
    ]))
    run = subprocess.run(["signoff", "run", os.path.relpath(config, REPOSITORY), "--only", "drc", "-v",
                          "--out", os.path.join(relative, "signoff")],
                         cwd=REPOSITORY, capture_output=True, text=True, check=False)
    verdicts = {}
    for line in run.stdout.splitlines():
        item = re.match(r"^\s+(pass|fail|error) (\w+)[:/]", line)
        if item and item.group(2) in cells:
            verdicts[item.group(2)] = verdicts.get(item.group(2), "pass") if item.group(1) == "pass" else "fail"
    if not run.stdout.strip().splitlines() or "SIGNOFF" not in run.stdout.strip().splitlines()[-1]:
        raise CaseError(f"signoff run on {config} gave no verdict:\n{run.stdout}{run.stderr}")
    missing = [cell for cell in cells if cell not in verdicts]
    if missing:
        raise CaseError(f"signoff drc judged no item of {', '.join(missing)}:\n{run.stdout}")
    return verdicts


def routability(cells, folder):
    """The routability test on the routed cases' LEFs; True when the block routes."""
    lef_dir = os.path.join(folder, "lef")
    shutil.rmtree(lef_dir, ignore_errors=True)
    os.makedirs(lef_dir)
    for cell in cells:
        shutil.copy(os.path.join(folder, cell, "lef", f"{cell}.lef"), lef_dir)
    run = subprocess.run([sys.executable, os.path.join("tests", "routability.py"), os.path.relpath(lef_dir, REPOSITORY)],
                         cwd=REPOSITORY, capture_output=True, text=True, check=False)
    write_text(os.path.join(folder, "routability.out"), run.stdout + run.stderr)
    return run.returncode == 0, (run.stdout + run.stderr).strip().splitlines()[-1:] or [""]


def pending_rows(path):
    rows = {}
    for number, line in enumerate(read_text(path, CaseError, "pending list").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.startswith("miss:drive_"):
            if not reason.strip():
                raise CaseError(f"{path}:{number}: the row {key} gives no reason")
            rows[key] = reason.strip()
    return rows


def judge(results, rows, path):
    """Every failing case has its row and every row a failing case; the errors, one a line."""
    errors = []
    for result in results:
        key = miss_key(result["cell"])
        if result["failure"] and key not in rows:
            errors.append(f"{result['cell']} fails ({result['failure']}) and {path} has no row {key}")
        if not result["failure"] and key in rows:
            errors.append(f"{result['cell']} passes now: remove the row {key} from {path}")
    known = {miss_key(result["cell"]) for result in results}
    for key in rows:
        if key not in known:
            errors.append(f"{path}: the row {key} names no drive case")
    return errors


def report(results, commit, command, workers, wall_seconds):
    lines = [
        f"Generated by `{command}` from builds of the drive cases.",
        "",
        "# Drive cases",
        "",
        "Each case of tests/cases/drives/ is built with the default count limits of a cell spec. The lower",
        "bound is the generator's own, with every column boundary an uncontacted shared diffusion. A routed",
        "case then faces signoff's drc and the routability test; a case that fails anywhere stands in",
        "signoff/pending as miss:drive_CASE.",
        "",
        "| case | columns | lower bound (sites) | sites | placement count | routing count | wall time (s) | result |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |",
    ]
    for r in results:
        sites = str(r["sites"]) if r["sites"] is not None else "-"
        routing = str(r["routing_count"]) if r["routing_count"] is not None else "-"
        outcome = r["failure"] or "routes, drc and routability pass"
        lines.append(f"| {r['cell']} | {r['columns']} | {r['bound']} | {sites} | {r['placement_count']} | {routing} "
                     f"| {r['seconds']:.0f} | {outcome} |")
    lines += ["", f"The builds ran {workers} at a time at commit `{commit}`, so a wall time includes the sharing of "
              f"the cores. All the cases took {wall_seconds:.0f} s of wall time, with the drc and routability runs.", ""]
    return "\n".join(lines)


def head_commit():
    run = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise CaseError(f"git rev-parse HEAD failed: {run.stderr.strip()}")
    return run.stdout.strip()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="build/reports/units.md")
    parser.add_argument("specs", nargs="+", help="case specs")
    parser.add_argument("--ixsel", required=True)
    parser.add_argument("--out", required=True, help="folder of the case builds")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--commit")
    args = parser.parse_args(argv[1:])
    try:
        cells = {}
        for spec in args.specs:
            cell = read_toml(spec, CaseError, "case spec").get("name")
            if not isinstance(cell, str):
                raise CaseError(f"{spec}: no name")
            cells[cell] = spec
        rows = pending_rows(args.pending)
        commit = args.commit or head_commit()
        start = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            futures = {cell: pool.submit(build, args.ixsel, spec, cell, os.path.join(args.out, cell))
                       for cell, spec in cells.items()}
            results = [futures[cell].result() for cell in cells]
        for r in results:
            r["failure"] = f"{r['step']} stops: {r['reason']}" if r["step"] else None
        routed = [r["cell"] for r in results if not r["failure"]]
        if routed:
            verdicts = drc(routed, args.out)
            block_routes, last = routability(routed, args.out)
            for r in results:
                if r["cell"] in routed and verdicts[r["cell"]] != "pass":
                    r["failure"] = "drc fails"
                elif r["cell"] in routed and not block_routes:
                    r["failure"] = f"routability fails: {last[0]}"
        command = " ".join(["python3", "scripts/drive_cases.py"] + [shlex.quote(a) for a in argv[1:]])
        write_text(args.report, report(results, commit, command, args.workers, time.monotonic() - start))
        for r in results:
            print(f"{r['cell']}: {r['failure'] or 'passes'} ({r['seconds']:.0f} s)")
        errors = judge(results, rows, args.pending)
    except CaseError as error:
        print(f"drive_cases: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"drive_cases: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
