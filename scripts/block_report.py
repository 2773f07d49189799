#!/usr/bin/env python3
"""Writes reports/block.md: area, wire length and slack of the routed ser16x4 lane, and the flow's wall time."""

import argparse
import json
import os
import re
import shlex
import subprocess
import sys
from collections import namedtuple

from cells_report import ReportError
from release_report import KIT_LIBS, head_commit
from release_report import shown as shown_in_kit
from text_files import finite_number, read_text, read_toml, write_text

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STA_SCRIPT = os.path.join(REPOSITORY, "block", "sta.tcl")
FLOW_LIB_TT = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNERS = ("tt", "ss")
CLOCKS = ("word_clk", "lane_clk")
FALSE_PATH_INPUTS = ("lane_en", "trim_dir", "trim_en0", "trim_en1")
STA_THREADS = 1

# flow metrics and the files that hold them
REPORT_METRICS = "6_report.json"
ROUTE_METRICS = "5_2_route.json"
CORE_AREA = "finish__design__core__area"
CELL_COUNT = "finish__design__instance__count__stdcell"
CELL_AREA = "finish__design__instance__area__stdcell"
UTILISATION = "finish__design__instance__utilization__stdcell"
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
WIRE_LENGTH = "detailedroute__route__wirelength"

# largest difference in percentage points between the flow's utilisation and cell area over core area
UTILISATION_TOLERANCE = 0.01

# results of the flow that the STA runs read
RESULTS = {"odb": ("6_final.odb", "routed database"), "sdc": ("6_final.sdc", "SDC file"),
           "spef": ("6_final.spef", "SPEF file")}

KINDS = {"max": "setup", "min": "hold"}

Flow = namedtuple("Flow", "core_area cell_count cell_area utilisation wire_length setup_slack hold_slack")
Path = namedtuple("Path", "kind check clock slack start end")
FlowTime = namedtuple("FlowTime", "path seconds cores commit")


class BlockError(Exception):
    pass


# flow metrics

def read_metrics(path):
    """The metrics of one of the flow's JSON files, as {key: [value, ...]}, since the flow repeats keys."""
    text = read_text(path, BlockError, "metrics file")

    def collect(pairs):
        values = {}
        for key, value in pairs:
            values.setdefault(key, []).append(value)
        return values

    try:
        metrics = json.loads(text, object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(metrics, dict):
        raise BlockError(f"{path}: the metrics are no JSON object")
    return metrics


def metric(metrics, path, key):
    values = metrics.get(key)
    if not values:
        raise BlockError(f"{path}: no {key}")
    if any(value != values[0] for value in values[1:]):
        raise BlockError(f"{path}: {key} is given {len(values)} times with different values")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or finite_number(value) is None:
        raise BlockError(f"{path}: {key} is {json.dumps(value)}, no finite number")
    return float(value)


def positive_metric(metrics, path, key):
    value = metric(metrics, path, key)
    if value <= 0:
        raise BlockError(f"{path}: {key} is {value:g}, not above zero")
    return value


def flow_figures(metrics_dir):
    report = os.path.join(metrics_dir, REPORT_METRICS)
    route = os.path.join(metrics_dir, ROUTE_METRICS)
    finish = read_metrics(report)
    routing = read_metrics(route)
    core_area = positive_metric(finish, report, CORE_AREA)
    cell_area = positive_metric(finish, report, CELL_AREA)
    utilisation = 100 * positive_metric(finish, report, UTILISATION)
    ratio = 100 * cell_area / core_area
    if abs(utilisation - ratio) > UTILISATION_TOLERANCE:
        raise BlockError(f"{report}: {UTILISATION} is {utilisation:.4f}%, but {CELL_AREA} over {CORE_AREA} "
                         f"is {ratio:.4f}%")
    cell_count = positive_metric(finish, report, CELL_COUNT)
    if cell_count != int(cell_count):
        raise BlockError(f"{report}: {CELL_COUNT} is {cell_count:g}, no whole number")
    return Flow(core_area, int(cell_count), cell_area, utilisation, positive_metric(routing, route, WIRE_LENGTH),
                metric(finish, report, SETUP_SLACK), metric(finish, report, HOLD_SLACK))


# OpenSTA runs of block/sta.tcl

def readable(path, what):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise BlockError(f"{path}: cannot read the {what}")
    return path


def result_files(results_dir):
    return {key: readable(os.path.join(results_dir, name), what) for key, (name, what) in RESULTS.items()}


def run_sta(corner, results, libraries, openroad):
    """Every timed endpoint's worst path at CORNER, from block/sta.tcl in OpenROAD."""
    for library in libraries:
        readable(library, "Liberty file")
    environment = dict(os.environ, STA_CORNER=corner,
                       STA_LIBERTY=":".join(os.path.abspath(library) for library in libraries),
                       STA_ODB=os.path.abspath(results["odb"]), STA_SDC=os.path.abspath(results["sdc"]),
                       STA_SPEF=os.path.abspath(results["spef"]))
    command = [openroad, "-no_init", "-no_splash", "-threads", str(STA_THREADS), "-exit", STA_SCRIPT]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BlockError(f"cannot run {openroad} for OpenSTA at {corner} ({error.strerror})") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()[-10:]
        raise BlockError(f"OpenSTA at {corner} failed with exit status {result.returncode}: "
                         + (" | ".join(output) or "no output"))
    if result.stderr.strip():
        raise BlockError(f"OpenSTA at {corner} wrote to its error output: {result.stderr.strip()}")
    return parse_sta(result.stdout, corner)


def parse_sta(text, corner):
    """The paths of the slack lines of block/sta.tcl, which must end with its done line."""
    paths = []
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"line {number} of OpenSTA's output at {corner}"
        if done:
            raise BlockError(f"{where} follows the done line: {line!r}")
        fields = line.split("\t")
        if fields[0] == "slack" and len(fields) == 7:
            paths.append(slack_line(fields[1:], where))
        elif fields[0] == "done" and len(fields) == 3:
            if fields[1] != corner:
                raise BlockError(f"{where} is the done line of corner {fields[1]!r}")
            if fields[2] != str(len(paths)):
                raise BlockError(f"{where} counts {fields[2]} paths, but {len(paths)} were given")
            done = True
        else:
            raise BlockError(f"{where} is not a slack or done line: {line!r}")
    if not done:
        raise BlockError(f"OpenSTA's output at {corner} ends without its done line")
    return paths


def slack_line(fields, where):
    kind, check, clock, slack, start, end = fields
    if kind not in KINDS:
        raise BlockError(f"{where}: path kind {kind!r} is neither max nor min")
    if not clock:
        raise BlockError(f"{where}: the path from {start} to {end} has no capture clock")
    value = finite_number(slack)
    if value is None:
        raise BlockError(f"{where}: slack {slack!r} is no finite number")
    return Path(kind, check, clock, value * 1e9, start, end)


def worst(paths):
    """The path of least slack, the first endpoint by name where slacks are equal."""
    return min(paths, key=lambda path: (path.slack, path.end, path.start))


def worst_by_clock(paths, corner):
    """Returns {(clock, kind): worst path} for every clock in CLOCKS, grouped by capture clock."""
    others = sorted({path.clock for path in paths} - set(CLOCKS))
    if others:
        raise BlockError(f"OpenSTA at {corner} timed paths captured by {', '.join(others)}, which is not one of "
                         f"{', '.join(CLOCKS)}")
    figures = {}
    for clock in CLOCKS:
        for kind, name in KINDS.items():
            group = [path for path in paths if path.clock == clock and path.kind == kind]
            if not group:
                raise BlockError(f"OpenSTA at {corner} timed no {name} path captured by {clock}")
            figures[(clock, kind)] = worst(group)
    return figures


# flow wall times

def read_flow_time(path):
    values = read_toml(path, BlockError, "flow time")
    unknown = sorted(set(values) - {"seconds", "cores", "commit"})
    if unknown:
        raise BlockError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("seconds", "cores"):
        if key not in values:
            raise BlockError(f"{path}: no {key}")
        if isinstance(values[key], bool) or not isinstance(values[key], int):
            raise BlockError(f"{path}: {key} is {values[key]!r}, no whole number")
    if values["seconds"] < 0:
        raise BlockError(f"{path}: seconds is {values['seconds']}, below zero")
    if values["cores"] < 1:
        raise BlockError(f"{path}: cores is {values['cores']}, below one")
    commit = values.get("commit")
    if commit is not None and not (isinstance(commit, str) and re.fullmatch(r"[0-9a-f]{7,40}", commit)):
        raise BlockError(f"{path}: commit {commit!r} is no commit hash")
    return FlowTime(path, values["seconds"], values["cores"], commit)


# report

def shown(path):
    """PATH as the report writes it, under $FLOW_HOME, under $PDK_ROOT or relative to the project."""
    flow_home = os.environ.get("FLOW_HOME")
    if flow_home:
        absolute, root = os.path.abspath(path), os.path.abspath(flow_home)
        if absolute.startswith(root + os.sep):
            return "$FLOW_HOME/" + os.path.relpath(absolute, root)
    return shown_in_kit(path)


def library_revision(path):
    """The revision in a Liberty file's library header, or None."""
    header = read_text(path, BlockError, "Liberty file").split("cell (", 1)[0]
    found = re.search(r'\brevision\s*:\s*"?\$?(?:Revision:)?\s*([^"$;]*?)\s*\$?"?\s*;', header)
    return found.group(1) if found and found.group(1) else None


def library_name(path):
    revision = library_revision(path)
    return f"`{shown(path)}`" + (f" (revision {revision})" if revision else "")


def nanoseconds(value):
    return f"{value:.3f}"


def minutes(seconds):
    return f"{seconds // 60}:{seconds % 60:02d}"


def area_section(flow, metrics_dir, commit):
    return [
        "## Area and wire length",
        "",
        "| figure | value |",
        "| --- | ---: |",
        f"| core area (µm²) | {flow.core_area:.2f} |",
        f"| standard cells | {flow.cell_count} |",
        f"| cell area (µm²) | {flow.cell_area:.2f} |",
        f"| utilisation (%) | {flow.utilisation:.2f} |",
        f"| wire length (µm) | {flow.wire_length:.0f} |",
        "",
        "The standard cells and their area leave out the fill cells, and the utilisation is the cell area over",
        "the core area. The wire length is the detailed router's total after its last iteration.",
        "",
        f"The areas are from `{shown(os.path.join(metrics_dir, REPORT_METRICS))}` and the wire length from "
        f"`{shown(os.path.join(metrics_dir, ROUTE_METRICS))}`, of commit `{commit}`.",
    ]


def timing_section(figures, results_dir, libraries, flow, flow_library, metrics_dir, commit):
    rows = []
    for clock in CLOCKS:
        for corner in CORNERS:
            setup = figures[corner][(clock, "max")]
            hold = figures[corner][(clock, "min")]
            rows.append(f"| {clock} | {corner} | {nanoseconds(setup.slack)} | {setup.check} | {setup.end} "
                        f"| {nanoseconds(hold.slack)} | {hold.check} | {hold.end} |")
    results = ", ".join(name for name, _ in RESULTS.values())
    runs = [f"The {corner} figures are from OpenSTA on {' and '.join(results.rsplit(', ', 1))} in "
            f"`{shown(results_dir)}` of commit `{commit}`, with "
            f"{' and '.join(library_name(library) for library in libraries[corner])}." for corner in CORNERS]
    inputs = ", ".join(FALSE_PATH_INPUTS[:-1]) + f" and {FALSE_PATH_INPUTS[-1]}"
    return [
        "## Timing",
        "",
        "We time the routed block with OpenSTA in OpenROAD (block/sta.tcl, one thread) at tt and at ss. Each",
        "run reads the flow's final database, SDC and SPEF, and propagates the clocks through the clock tree",
        "that the flow has built. The tt run reads the kit's typical library and ixsel_tt.lib, and the ss run",
        "the kit's slow library and ixsel_ss.lib.",
        "",
        "Note that the SPEF was extracted by the flow with its typical RC, so the ss figures pair slow cells",
        "with typical wires.",
        "",
        "Each figure is the worst slack of the paths that one clock captures. Setup includes the recovery",
        "checks and hold the removal checks of the count flip-flops' resets, and the check column names the",
        "check of the worst path.",
        "",
        f"Paths from the false-path inputs ({inputs}) are not timed,",
        "and neither is the output y, which has no output delay, so neither is in the figures.",
        "",
        "| clock | corner | setup slack (ns) | check | endpoint | hold slack (ns) | check | endpoint |",
        "| --- | --- | ---: | --- | --- | ---: | --- | --- |",
        *rows,
        "",
        *runs,
        "",
        "The flow itself times the block at tt alone, with the platform's copy of the typical library in place",
        f"of the kit's, {library_name(flow_library)}. Its final report gives",
        f"a worst setup slack of {nanoseconds(flow.setup_slack)} ns and a worst hold slack of "
        f"{nanoseconds(flow.hold_slack)} ns over both clocks,",
        f"in `{shown(os.path.join(metrics_dir, REPORT_METRICS))}` of commit `{commit}`.",
    ]


def time_section(times, commit):
    rows = [f"| `{shown(time.path)}` | `{time.commit or commit}` | {time.cores} | {time.seconds} | "
            f"{minutes(time.seconds)} |" for time in times]
    return [
        "## Flow wall time",
        "",
        "| run | commit | cores | wall time (s) | wall time (min:s) |",
        "| --- | --- | ---: | ---: | ---: |",
        *rows,
        "",
        "A wall time covers the flow of `make block` from synthesis to the final report. The flow runs with",
        "as many threads as nproc gives, which is the cores column, so a run under `taskset -c 0,1` has two.",
        "",
        "The wall times are from the files in the run column, each of a run of `make block` at the commit",
        f"beside it. A file that names no commit is taken as of commit `{commit}`.",
    ]


def report(args, libraries, flow_library, commit, command):
    flow = flow_figures(args.metrics)
    results = result_files(args.results)
    times = [read_flow_time(path) for path in args.flow_time]
    figures = {corner: worst_by_clock(run_sta(corner, results, libraries[corner], args.openroad), corner)
               for corner in CORNERS}
    lines = [
        f"Generated by `{command}` from the flow's metrics and wall times and OpenSTA runs of block/sta.tcl.",
        "",
        "# Routed ser16x4 lane",
        "",
        "The block is one lane of ser16x4 with its tree of MUX2I_X1, a TINV_X1 pre-driver, the TBUF_X8",
        "output driver and two TINV_X1 trim legs, placed and routed by OpenROAD-flow-scripts on the",
        "ihp-sg13g2 platform from block/config.mk. The area, wire length and slack come from one run of",
        "`make block`, and the wall times from the runs in their table.",
        "",
        *area_section(flow, args.metrics, commit),
        "",
        *timing_section(figures, args.results, libraries, flow, flow_library, args.metrics, commit),
        "",
        *time_section(times, commit),
    ]
    return "\n".join(lines) + "\n"


def environment_path(given, variable, relative, what):
    if given is not None:
        return given
    if not os.environ.get(variable):
        raise BlockError(f"{variable} is not set, so {what} cannot be found")
    return os.path.join(os.environ[variable], relative)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the report of the routed ser16x4 lane from the flow's "
                                                 "results, metrics and wall times.")
    parser.add_argument("output", help="report to write (build/reports/block.md)")
    parser.add_argument("--results", required=True,
                        help="the flow's results of the block (build/block/results/ihp-sg13g2/ser16x4_lane/base)")
    parser.add_argument("--metrics", required=True,
                        help="the flow's metrics of the block (build/block/logs/ihp-sg13g2/ser16x4_lane/base)")
    parser.add_argument("--lib-tt", required=True, help="our tt Liberty (build/lib/ixsel_tt.lib)")
    parser.add_argument("--lib-ss", required=True, help="our ss Liberty (build/lib/ixsel_ss.lib)")
    parser.add_argument("--flow-time", action="append", required=True,
                        help="the flow's wall time (build/block/flow_time.toml), once a run")
    parser.add_argument("--commit", help="commit of the run that made the inputs (default: git HEAD)")
    parser.add_argument("--kit-lib-tt", help="the kit's tt Liberty (default: $PDK_ROOT/" + KIT_LIBS["tt"] + ")")
    parser.add_argument("--kit-lib-ss", help="the kit's ss Liberty (default: $PDK_ROOT/" + KIT_LIBS["ss"] + ")")
    parser.add_argument("--flow-lib-tt", help="the platform's typical Liberty that the flow timed with "
                                              "(default: $FLOW_HOME/" + FLOW_LIB_TT + ")")
    parser.add_argument("--openroad", default=os.environ.get("OPENROAD_EXE") or "openroad",
                        help="OpenROAD program (default: $OPENROAD_EXE or openroad)")
    args = parser.parse_args(argv[1:])

    try:
        libraries = {}
        for corner in CORNERS:
            kit = environment_path(getattr(args, f"kit_lib_{corner}"), "PDK_ROOT", KIT_LIBS[corner],
                                   f"the kit's {corner} Liberty")
            libraries[corner] = [kit, getattr(args, f"lib_{corner}")]
        flow_library = environment_path(args.flow_lib_tt, "FLOW_HOME", FLOW_LIB_TT, "the platform's Liberty")
        commit = args.commit if args.commit is not None else head_commit()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise BlockError(f"commit {commit!r} is no commit hash")
        command = " ".join(["python3", "scripts/block_report.py"]
                           + [shlex.quote(shown(arg) if arg.startswith("/") else arg) for arg in argv[1:]])
        text = report(args, libraries, flow_library, commit, command)
    except (BlockError, ReportError) as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1

    write_text(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
