#!/usr/bin/env python3
"""Writes reports/release1.md, the release 1 cells beside the kit cells they are compared with."""

import argparse
import csv
import os
import re
import shlex
import subprocess
import sys
from collections import namedtuple

from cells_report import KIT_CELLS, ReportError, cell_size_nm, sites
from lef_text import LefError
from liberty_text import LibertyError, read_liberty, related_pins
from text_files import finite_number, read_toml, write_text

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIBS = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
CORNERS = ("tt", "ss")
RELEASE_CELLS = ("MUX2I_X1", "TINV_X1")

# the middle point of the kit's X1 grids
SLEW_NS = 0.3294
LOAD_PF = 0.0648

# The header of signoff's spec/values.csv. We read ROW as the name of a row of the specification,
# WHERE as the corner, and NETLIST as the netlist that the bench ran on.
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")

Pins = namedtuple("Pins", "output data select enable")

PINS = {
    "MUX2I_X1": Pins("Y", ("D0", "D1"), "S", False),
    "TINV_X1": Pins("Y", ("A",), "EN", True),
    "TBUF_X8": Pins("Y", ("A",), "EN", True),
    "sg13g2_mux2_1": Pins("X", ("A0", "A1"), "S", False),
    "sg13g2_ebufn_2": Pins("Z", ("A",), "TE_B", True),
    "sg13g2_einvn_2": Pins("Z", ("A",), "TE_B", True),
}

Arc = namedtuple("Arc", "value pin edge")


class ValuesError(ReportError):
    pass


# arcs of a Liberty cell

def timing_groups(library, cell, pins, arc):
    """The timing groups of the data arc or the select arc (S to Y, or the enable of EN to Y)."""
    groups = []
    for timing in library.pin(cell, pins.output).children("timing"):
        timing_type = timing.get("timing_type") or "combinational"
        for pin in related_pins(timing):
            if arc == "data":
                wanted = pin in pins.data and timing_type == "combinational"
            elif pins.enable:
                wanted = pin == pins.select and timing_type.startswith("three_state_enable")
            else:
                wanted = pin == pins.select and timing_type == "combinational"
            if wanted:
                groups.append((pin, timing))
    if not groups:
        raise LibertyError(f"{library.path}: cell {cell} has no {arc_name(pins, arc)} timing arc")
    return groups


def slowest(library, cell, groups, kinds, slew, load):
    """The largest value of the tables KINDS (edge first) over GROUPS at SLEW and LOAD."""
    worst = None
    for pin, group in groups:
        found = False
        for kind, edge in kinds:
            for table in group.children(kind):
                found = True
                value = library.table(table, f"cell {cell} pin {pin}").at(slew, load)
                if worst is None or value > worst.value:
                    worst = Arc(value, pin, edge)
        if not found:
            raise LibertyError(f"{library.path}:{group.line}: {group.kind} of cell {cell} pin {pin} "
                               f"has no {' or '.join(kind for kind, _ in kinds)}")
    return worst


def slowest_delay(library, cell, pins, arc, slew, load):
    groups = timing_groups(library, cell, pins, arc)
    return slowest(library, cell, groups, (("cell_rise", "rising"), ("cell_fall", "falling")), slew, load)


def largest_energy(library, cell, pins, slew, load):
    groups = [(pin, power) for power in library.pin(cell, pins.output).children("internal_power")
              for pin in related_pins(power) if pin in pins.data]
    if not groups:
        raise LibertyError(f"{library.path}: cell {cell} has no internal_power of its data arc")
    return slowest(library, cell, groups, (("rise_power", "rising"), ("fall_power", "falling")), slew, load)


def leakage(library, cell):
    return library.number(library.cell(cell), "cell_leakage_power", f"cell {cell}")


def arc_name(pins, arc):
    if arc == "data":
        return f"{'/'.join(pins.data)} to {pins.output}"
    if pins.enable:
        return f"{pins.select} to {pins.output} enable"
    return f"{pins.select} to {pins.output}"


def arc_label(pins, arc, worst):
    start = worst.pin if arc == "data" else pins.select
    enable = " enable" if arc != "data" and pins.enable else ""
    return f"{start} to {pins.output}{enable}, {pins.output} {worst.edge}"


# skew figures of signoff's spec run

Specification = namedtuple("Specification", "rows corners")
Measurement = namedtuple("Measurement", "value unit netlist line")


def read_specification(path):
    """The rows of the specification by figure, as {figure: (name, unit)}, and its corners."""
    limits = read_toml(path, ReportError, "specification")
    try:
        rows = {spec["figure"]: (spec["name"], spec["unit"]) for spec in limits["spec"]}
        corners = [corner["name"] for corner in limits["corner"]]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: a [[spec]] or [[corner]] has no {error}") from None
    return Specification(rows, corners)


def read_values(path, specification):
    """Returns {(row, where): [Measurement]} from a values file."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValuesError(f"{path}: cannot read the values file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValuesError(f"{path}: not a text values file") from None
    except csv.Error as error:
        raise ValuesError(f"{path}: not a CSV file ({error})") from None
    if not rows:
        raise ValuesError(f"{path}: the values file is empty")
    header = [column.strip() for column in rows[0]]
    missing = [column for column in VALUES_COLUMNS if column not in header]
    if missing:
        raise ValuesError(f"{path}: the header has no column {', '.join(missing)} "
                          f"(it has {', '.join(header) or 'none'})")
    names = {name for name, _ in specification.rows.values()}
    values = {}
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise ValuesError(f"{path}:{line}: {len(row)} fields under a header of {len(header)}")
        fields = dict(zip(header, (field.strip() for field in row)))
        if fields["row"] not in names:
            raise ValuesError(f"{path}:{line}: {fields['row']!r} is not the name of a row of the specification")
        measurement = Measurement(fields["value"], fields["unit"], fields["netlist"], line)
        values.setdefault((fields["row"], fields["where"]), []).append(measurement)
    return values


def skew(values, path, specification, cell, corner):
    """Returns (skew in ps, netlist, None), or (None, None, the reason why it was not measured)."""
    figure = f"skew.{cell}_ps"
    if figure not in specification.rows:
        raise ReportError(f"the specification has no row for {figure}")
    name, unit = specification.rows[figure]
    measurements = values.get((name, corner), [])
    if not measurements:
        return None, None, f"{shown(path)} has no {name} at {corner}"
    if len(measurements) > 1:
        lines = ", ".join(str(measurement.line) for measurement in measurements)
        raise ValuesError(f"{path}: {name} at {corner} is given {len(measurements)} times (lines {lines})")
    text, given_unit, netlist, line = measurements[0]
    if text == "":
        return None, None, f"{name} at {corner} is empty in {shown(path)}"
    value = finite_number(text)
    if value is None:
        raise ValuesError(f"{path}:{line}: {name} at {corner} is {text!r}, no finite number")
    if given_unit != unit:
        raise ValuesError(f"{path}:{line}: {name} at {corner} is in {given_unit!r}, not {unit}")
    return value, netlist, None


# report

def shown(path):
    """PATH as the report writes it, under $PDK_ROOT or relative to the project where it lies there."""
    absolute = os.path.abspath(path)
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        root = os.path.abspath(pdk_root)
        if absolute.startswith(root + os.sep):
            return "$PDK_ROOT/" + os.path.relpath(absolute, root)
    if absolute.startswith(REPOSITORY + os.sep):
        return os.path.relpath(absolute, REPOSITORY)
    return path


def area(size_nm):
    return f"{size_nm[0] * size_nm[1] / 1e6:.2f}"


def picoseconds(value_ns):
    return f"{value_ns * 1000:.1f}"


def signed(value):
    return f"{value:+g}"


def kit_revision(library):
    revision = library.revision()
    return f", revision {revision}" if revision else ""


def size_section(lef_dir, kit_lef, commit):
    rows = []
    lefs = []
    for cell in RELEASE_CELLS:
        lef = os.path.join(lef_dir, f"{cell}.lef")
        lefs.append(f"`{shown(lef)}`")
        size = cell_size_nm(lef, cell)
        for kit_cell in KIT_CELLS[cell]:
            kit_size = cell_size_nm(kit_lef, kit_cell)
            rows.append(f"| {cell} | {sites(size[0])} | {area(size)} "
                        f"| {kit_cell} | {sites(kit_size[0])} | {area(kit_size)} |")
    return [
        "## Size",
        "",
        "Width and area come from the SIZE of each LEF macro. A site is the kit's CoreSite, 0.48 µm wide.",
        "",
        "| cell | sites | area (µm²) | kit cell | sites | area (µm²) |",
        "| --- | ---: | ---: | --- | ---: | ---: |",
        *rows,
        "",
        f"Our sizes are from {' and '.join(lefs)} of commit `{commit}`, and the kit's from `{shown(kit_lef)}`.",
    ]


def skew_section(values_path, limits_path, commit):
    specification = read_specification(limits_path)
    values = read_values(values_path, specification)
    rows = []
    for cell in RELEASE_CELLS:
        pins = PINS[cell]
        for corner in CORNERS:
            if corner not in specification.corners:
                raise ReportError(f"{limits_path}: the specification has no corner {corner}")
            value, netlist, reason = skew(values, values_path, specification, cell, corner)
            if reason is None:
                rows.append(f"| {cell} | {pins.select} to {pins.output} | {corner} | {signed(value)} | {netlist} |")
            else:
                rows.append(f"| {cell} | {pins.select} to {pins.output} | {corner} | not measured ({reason}) | |")
    return [
        "## Skew",
        "",
        "The skew is the slowest select (S) or enable (EN) to Y delay minus the slowest data to Y delay,",
        "as the skew bench measures it with 10 fF on Y and 50 ps input ramps. The netlist column names the",
        "netlist that the bench ran on.",
        "",
        "| cell | arc | corner | skew (ps) | netlist |",
        "| --- | --- | --- | ---: | --- |",
        *rows,
        "",
        f"The skew figures are from `{shown(values_path)}` of commit `{commit}`, with the rows of "
        f"`{shown(limits_path)}`.",
    ]


def corner_section(corner, library, kit_library, slew, load, commit):
    delay_rows = []
    power_rows = []
    for cell in RELEASE_CELLS:
        pins = PINS[cell]
        for kit_cell in KIT_CELLS[cell]:
            kit_pins = PINS[kit_cell]
            for arc in ("data", "select"):
                ours = slowest_delay(library, cell, pins, arc, slew, load)
                kit = slowest_delay(kit_library, kit_cell, kit_pins, arc, slew, load)
                delay_rows.append(f"| {cell} | {arc_label(pins, arc, ours)} | {picoseconds(ours.value)} "
                                  f"| {kit_cell} | {arc_label(kit_pins, arc, kit)} | {picoseconds(kit.value)} |")
            ours = largest_energy(library, cell, pins, slew, load)
            kit = largest_energy(kit_library, kit_cell, kit_pins, slew, load)
            power_rows.append(
                f"| {cell} | {leakage(library, cell):.1f} | {ours.value * 1000:.2f} ({pins.output} {ours.edge}) "
                f"| {kit_cell} | {leakage(kit_library, kit_cell):.1f} "
                f"| {kit.value * 1000:.2f} ({kit_pins.output} {kit.edge}) |")
    return [
        f"## Delay, leakage and energy at {corner}",
        "",
        "| cell | arc | delay (ps) | kit cell | arc | delay (ps) |",
        "| --- | --- | ---: | --- | --- | ---: |",
        *delay_rows,
        "",
        "| cell | leakage (pW) | energy (fJ) | kit cell | leakage (pW) | energy (fJ) |",
        "| --- | ---: | ---: | --- | ---: | ---: |",
        *power_rows,
        "",
        f"Our figures are from `{shown(library.path)}` of commit `{commit}`, and the kit's from "
        f"`{shown(kit_library.path)}`{kit_revision(kit_library)}.",
    ]


def report(args, kit_lef, kit_libs, commit, command):
    lines = [
        f"Generated by `{command}` from the LEF and Liberty views, signoff's skew values and the kit's "
        "sg13g2_stdcell views.",
        "",
        "# Release 1 cells beside the kit",
        "",
        "Release 1 holds MUX2I_X1 and TINV_X1. We compare MUX2I_X1 with sg13g2_mux2_1, and TINV_X1 with",
        "sg13g2_ebufn_2 and sg13g2_einvn_2. Note that sg13g2_mux2_1 and sg13g2_ebufn_2 do not invert, and",
        "that the kit's three-state cells are enabled by TE_B low where ours are enabled by EN high.",
        "",
        *size_section(args.lef_dir, kit_lef, commit),
        "",
        *skew_section(args.values, args.limits, commit),
        "",
        f"Delays and energies below are read from the Liberty tables at an input slew of {args.slew:g} ns",
        f"and a load of {args.load:g} pF, with bilinear interpolation between the grid points where a",
        "table's index differs. Each delay is the slowest of the arc's timing groups and of both edges of",
        "the output, and the arc column names the input and the edge that gave it. The enable arc is the",
        "output leaving high impedance. The energy is the largest internal energy of an output edge on the",
        "data arc, and the leakage is the cell_leakage_power.",
    ]
    for corner in CORNERS:
        library = read_liberty(getattr(args, f"lib_{corner}"))
        kit_library = read_liberty(kit_libs[corner])
        lines += ["", *corner_section(corner, library, kit_library, args.slew, args.load, commit)]
    return "\n".join(lines) + "\n"


def head_commit():
    try:
        result = subprocess.run(["git", "-C", REPOSITORY, "rev-parse", "HEAD"], capture_output=True,
                                text=True, check=False)
    except OSError as error:
        raise ReportError(f"cannot run git to read the commit ({error.strerror}); give --commit") from None
    if result.returncode != 0:
        raise ReportError(f"git rev-parse HEAD failed: {result.stderr.strip()}; give --commit")
    return result.stdout.strip()


def kit_path(given, relative):
    if given is not None:
        return given
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set, so the kit's views cannot be found")
    return os.path.join(os.environ["PDK_ROOT"], relative)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the release 1 report from the built views and "
                                                 "signoff's skew values.")
    parser.add_argument("output", help="report to write (reports/release1.md)")
    parser.add_argument("--lef-dir", required=True, help="folder of our LEF views (build/lef)")
    parser.add_argument("--lib-tt", required=True, help="our tt Liberty (build/lib/ixsel_tt.lib)")
    parser.add_argument("--lib-ss", required=True, help="our ss Liberty (build/lib/ixsel_ss.lib)")
    parser.add_argument("--values", required=True,
                        help="signoff's spec values (build/signoff/ixsel/spec/values.csv)")
    parser.add_argument("--limits", default=os.path.join(REPOSITORY, "signoff", "ixsel.limits.toml"),
                        help="specification whose rows name the skew figures (signoff/ixsel.limits.toml)")
    parser.add_argument("--commit", help="commit of the run that made the inputs (default: git HEAD)")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: $PDK_ROOT/" + KIT_LEF + ")")
    parser.add_argument("--kit-lib-tt", help="the kit's tt Liberty (default: $PDK_ROOT/" + KIT_LIBS["tt"] + ")")
    parser.add_argument("--kit-lib-ss", help="the kit's ss Liberty (default: $PDK_ROOT/" + KIT_LIBS["ss"] + ")")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help=f"input slew in ns (default {SLEW_NS})")
    parser.add_argument("--load", type=float, default=LOAD_PF, help=f"load in pF (default {LOAD_PF})")
    args = parser.parse_args(argv[1:])

    try:
        kit_lef = kit_path(args.kit_lef, KIT_LEF)
        kit_libs = {corner: kit_path(getattr(args, f"kit_lib_{corner}"), KIT_LIBS[corner])
                    for corner in CORNERS}
        commit = args.commit if args.commit is not None else head_commit()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise ReportError(f"commit {commit!r} is no commit hash")
        command = " ".join(["python3", "scripts/release_report.py"]
                           + [shlex.quote(shown(arg) if arg.startswith("/") else arg) for arg in argv[1:]])
        text = report(args, kit_lef, kit_libs, commit, command)
    except (LefError, LibertyError) as error:
        print(f"release_report: {error}", file=sys.stderr)
        return 1

    write_text(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
