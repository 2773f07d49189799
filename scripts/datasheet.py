#!/usr/bin/env python3
"""Writes OUT/CELL.pdf, a datasheet of one A4 page, for each cell given.

The page is drawn with matplotlib from the cell spec, the built LEF and Liberty views, signoff's skew
values and the kit's LEF. The layout picture comes from scripts/datasheet_layout.py, which runs under
the Python of $PYTHON_EXE because that one has the klayout module. Run this script with a Python that
has matplotlib, such as Debian's python3 with python3-matplotlib:

  python3 scripts/datasheet.py MUX2I_X1 TINV_X1 --out build/datasheet --gds-dir build/gds \\
    --lef-dir build/lef --lib-tt build/lib/ixsel_tt.lib --lib-ss build/lib/ixsel_ss.lib \\
    --values build/signoff/ixsel.sim.skew/spec/values.csv
"""

import argparse
import itertools
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
from collections import namedtuple

try:
    import matplotlib
    from matplotlib.figure import Figure
    from matplotlib.image import imread
    from matplotlib.lines import Line2D
    from matplotlib.patches import Rectangle
except ImportError:
    sys.exit(f"datasheet: {sys.executable} has no matplotlib; run this script with a Python that has it "
             "(Debian's python3 with python3-matplotlib)")

from cells_report import KIT_CELLS, SITE_WIDTH_NM, ReportError, cell_size_nm, sites
from lef_text import LefError
from liberty_text import LibertyError, plain, read_liberty, related_pins
from release_report import (CORNERS, KIT_LEF, PINS, head_commit, kit_path, read_specification, read_values,
                            shown, skew)
from text_files import read_toml

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT_SCRIPT = os.path.join(REPOSITORY, "scripts", "datasheet_layout.py")
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
A4_INCHES = (8.27, 11.69)

FAMILY_NAMES = {
    "MUX2I": "inverting 2:1 selector",
    "TINV": "three-state inverter",
    "TBUF": "three-state buffer",
}

# the kit cell of the same function among the cells that the release report compares with
NEAREST_KIT_CELL = {
    "MUX2I_X1": "sg13g2_mux2_1",
    "TINV_X1": "sg13g2_einvn_2",
    "TBUF_X8": "sg13g2_ebufn_8",
}

# the skew bench's load, as the specification's skew rows state it
SKEW_LOAD_FF_PER_DRIVE = 10
ROW_HEIGHT_NM = 3780

# The edge names of each timing type, for cell_rise and cell_fall. A disable arc's cell_rise is the
# output leaving 0 for high impedance, and its cell_fall leaving 1.
EDGES = {
    "combinational": ("rise", "fall"),
    "three_state_enable": ("Z to 1", "Z to 0"),
    "three_state_disable": ("0 to Z", "1 to Z"),
}
TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))

Arc = namedtuple("Arc", "related pin timing_type when edge delay slew")
Energy = namedtuple("Energy", "related pin when rise fall")
PinRow = namedtuple("PinRow", "name direction capacitance note")


class DatasheetError(ReportError):
    pass


# Liberty functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*|[01])|([!'&*|+^()]))")


class Function:
    """A Liberty function, such as !((S&D1)|(!S&D0)), that evaluates to a bool over a state of its pins.

    Inversion binds first, then XOR, then AND (&, * or a space), then OR (| or +)."""

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        while position < len(text):
            match = FUNCTION_TOKEN.match(text, position)
            if match is None:
                if text[position:].strip() == "":
                    break
                raise LibertyError(f"{where}: cannot read {text[position:]!r} in the function {text!r}")
            self.tokens.append(match.group(1) or match.group(2))
            position = match.end()
        self.position = 0
        self.tree = self.disjunction()
        if self.position != len(self.tokens):
            raise LibertyError(f"{where}: text after the end of the function {text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.where}: the function {self.text!r} ends early")
        self.position += 1
        return token

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.position += 1
            terms.append(self.conjunction())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def conjunction(self):
        terms = [self.exclusive()]
        while self.peek() is not None and self.peek() not in ("|", "+", ")"):
            if self.peek() in ("&", "*"):
                self.position += 1
            terms.append(self.exclusive())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def exclusive(self):
        terms = [self.inversion()]
        while self.peek() == "^":
            self.position += 1
            terms.append(self.inversion())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def inversion(self):
        token = self.take()
        if token == "!":
            node = ("not", self.inversion())
        elif token == "(":
            node = self.disjunction()
            if self.take() != ")":
                raise LibertyError(f"{self.where}: a '(' has no ')' in the function {self.text!r}")
        elif token in ("0", "1"):
            node = ("constant", token == "1")
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise LibertyError(f"{self.where}: unexpected {token!r} in the function {self.text!r}")
        while self.peek() == "'":
            self.position += 1
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = self.tree if node is None else node
        kind, value = node
        if kind == "pin":
            return {value}
        if kind == "constant":
            return set()
        if kind == "not":
            return self.pins(value)
        return set().union(*(self.pins(term) for term in value))

    def value(self, state, node=None):
        node = self.tree if node is None else node
        kind, value = node
        if kind == "pin":
            return state[value]
        if kind == "constant":
            return value
        if kind == "not":
            return not self.value(state, value)
        values = [self.value(state, term) for term in value]
        if kind == "and":
            return all(values)
        if kind == "or":
            return any(values)
        return sum(values) % 2 == 1


# figures of a cell from the Liberty views

def pins_of(library, cell, direction):
    return [pin for pin in library.cell(cell).children("pin") if pin.get("direction") == direction]


def output_functions(library, cell, inputs):
    """Returns [(pin, function, three_state or None)] for every output of CELL."""
    outputs = []
    for pin in pins_of(library, cell, "output"):
        where = f"{library.path}:{pin.line}: pin {pin.name()} of cell {cell}"
        if pin.get("function") is None:
            raise LibertyError(f"{where} has no function")
        function = Function(pin.get("function"), where)
        three_state = Function(pin.get("three_state"), where) if pin.get("three_state") is not None else None
        for one in (function, three_state):
            unknown = one.pins() - set(inputs) if one is not None else set()
            if unknown:
                raise LibertyError(f"{where}: {one.text!r} names {', '.join(sorted(unknown))}, which are no inputs")
        outputs.append((pin.name(), function, three_state))
    if not outputs:
        raise LibertyError(f"{library.path}: cell {cell} has no output pin")
    return outputs


def truth_table(inputs, outputs):
    """The shortest table of rows (input values, output values) over every order of merging inputs,
    where an input of x does not change the outputs. Columns with fewer x come first."""
    rows = {}
    for values in itertools.product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        results = []
        for _, function, three_state in outputs:
            if three_state is not None and three_state.value(state):
                results.append("Z")
            else:
                results.append("1" if function.value(state) else "0")
        rows[tuple("1" if value else "0" for value in values)] = tuple(results)

    # Try every order of merging up to the inputs of a MUX4, and the order of the Liberty beyond.
    orders = itertools.permutations(range(len(inputs))) if len(inputs) <= 6 else [range(len(inputs))]
    best = None
    for order in orders:
        merged = merge_rows(rows, order)
        if best is None or len(merged) < len(best):
            best = merged
    columns = sorted(range(len(inputs)), key=lambda k: (sum(row[k] == "x" for row in best), k))
    rank = {"0": 0, "1": 1, "x": 2}
    table = sorted((([row[k] for k in columns], list(best[row])) for row in best),
                   key=lambda entry: [rank[value] for value in entry[0]])
    return [inputs[k] for k in columns], table


def merge_rows(rows, order):
    rows = dict(rows)
    changed = True
    while changed:
        changed = False
        for k in order:
            merged = {}
            used = set()
            for row in sorted(rows):
                if row[k] != "0" or row in used:
                    continue
                partner = row[:k] + ("1",) + row[k + 1:]
                if partner in rows and rows[partner] == rows[row]:
                    merged[row[:k] + ("x",) + row[k + 1:]] = rows[row]
                    used.update((row, partner))
            if merged:
                changed = True
                rows = {row: value for row, value in rows.items() if row not in used}
                rows.update(merged)
    return rows


def pin_rows(library, cell):
    rows = []
    for pin in library.cell(cell).children("pin"):
        where = f"pin {pin.name()} of cell {cell}"
        direction = pin.get("direction")
        if direction is None:
            raise LibertyError(f"{library.path}:{pin.line}: {where} has no direction")
        capacitance = library.number(pin, "capacitance", where) if pin.get("capacitance") is not None else None
        if direction == "input" and capacitance is None:
            raise LibertyError(f"{library.path}:{pin.line}: {where} has no capacitance")
        note = ""
        if direction == "output":
            note = f"function {pin.get('function')}"
            if pin.get("three_state") is not None:
                if capacitance is None:
                    raise LibertyError(f"{library.path}:{pin.line}: three-state {where} has no capacitance")
                note = f"driver off; {note}, Z when {pin.get('three_state')}"
        rows.append(PinRow(pin.name(), direction, capacitance, note))
    return rows


def timing_arcs(library, cell):
    """Every arc (timing group, related pin and edge) of CELL, in the order of the Liberty."""
    arcs = []
    for pin in pins_of(library, cell, "output"):
        for group in pin.children("timing"):
            timing_type = group.get("timing_type") or "combinational"
            if timing_type not in EDGES:
                raise LibertyError(f"{library.path}:{group.line}: timing_type {timing_type} of cell {cell} "
                                   "is not drawn on the datasheet")
            if not related_pins(group):
                raise LibertyError(f"{library.path}:{group.line}: a timing group of cell {cell} has no related_pin")
            for related in related_pins(group):
                for (delay_kind, slew_kind), edge in zip(TABLES, EDGES[timing_type]):
                    tables = []
                    for kind in (delay_kind, slew_kind):
                        found = group.children(kind)
                        if len(found) != 1:
                            raise LibertyError(f"{library.path}:{group.line}: {len(found)} groups of {kind} in the "
                                               f"timing of cell {cell} from {related} to {pin.name()}")
                        tables.append(library.table(found[0], f"cell {cell} from {related} to {pin.name()}"))
                    arcs.append(Arc(related, pin.name(), timing_type, plain(group.get("when")), edge, *tables))
    if not arcs:
        raise LibertyError(f"{library.path}: cell {cell} has no timing arc")
    return arcs


def matching_arcs(library, cell, arcs):
    """The arcs of LIBRARY that have the same pins, type, condition and edge as ARCS."""
    found = {(arc.related, arc.pin, arc.timing_type, arc.when, arc.edge): arc for arc in timing_arcs(library, cell)}
    matched = []
    for arc in arcs:
        key = (arc.related, arc.pin, arc.timing_type, arc.when, arc.edge)
        if key not in found:
            raise LibertyError(f"{library.path}: cell {cell} has no {arc.timing_type} arc from {arc.related} to "
                               f"{arc.pin}{' when ' + arc.when if arc.when else ''}")
        matched.append(found[key])
    return matched


def leakages(library, cell):
    """Returns ({state: pW}, cell_leakage_power in pW)."""
    states = {}
    group = library.cell(cell)
    for leakage in group.children("leakage_power"):
        when = plain(leakage.get("when"))
        if when is None:
            raise LibertyError(f"{library.path}:{leakage.line}: a leakage_power of cell {cell} has no when")
        if when in states:
            raise LibertyError(f"{library.path}:{leakage.line}: cell {cell} has the leakage of {when} twice")
        states[when] = library.number(leakage, "value", f"leakage_power of cell {cell} when {when}")
    if not states:
        raise LibertyError(f"{library.path}: cell {cell} has no leakage_power")
    return states, library.number(group, "cell_leakage_power", f"cell {cell}")


def energies(library, cell, slew, load):
    """The rise and fall energy (pJ) of every internal_power group of the outputs at SLEW and LOAD."""
    found = []
    for pin in pins_of(library, cell, "output"):
        for group in pin.children("internal_power"):
            for related in related_pins(group):
                name = f"internal_power of cell {cell} from {related} to {pin.name()}"
                values = []
                for kind in ("rise_power", "fall_power"):
                    tables = group.children(kind)
                    if len(tables) != 1:
                        raise LibertyError(f"{library.path}:{group.line}: {len(tables)} groups of {kind} in {name}")
                    values.append(library.table(tables[0], name).point(slew, load))
                found.append(Energy(related, pin.name(), plain(group.get("when")), *values))
    if not found:
        raise LibertyError(f"{library.path}: cell {cell} has no internal_power")
    return found


def grid(arcs, library_path, cell):
    """The slew and load index that every table of ARCS shares."""
    first = arcs[0].delay
    for arc in arcs:
        for table in (arc.delay, arc.slew):
            if table.slews is None or table.slews != first.slews or table.loads != first.loads:
                raise LibertyError(f"{table.where}: the table's index differs from the other tables of cell {cell} "
                                   f"in {library_path}")
    return first.slews, first.loads


# skew of signoff's run

def skew_figures(values_path, limits_path, cell):
    """Returns ([(corner, text, the reason why it was not measured or None)], the limit as text) for the
    skew figure of CELL."""
    specification = read_specification(limits_path)
    values = read_values(values_path, specification)
    figure = f"skew.{cell}_ps"
    limits = read_toml(limits_path, ReportError, "specification")
    rows = [spec for spec in limits.get("spec", []) if spec.get("figure") == figure]
    if len(rows) != 1:
        raise DatasheetError(f"{limits_path}: {len(rows)} rows for {figure}")
    row = rows[0]
    limit = f"{row['name']}: {row.get('min', 'none')} to {row.get('max', 'none')} {row['unit']}"
    figures = []
    for corner in CORNERS:
        if corner not in specification.corners:
            raise DatasheetError(f"{limits_path}: the specification has no corner {corner}")
        value, netlist, reason = skew(values, values_path, specification, cell, corner)
        if reason is None:
            figures.append((corner, f"{value:+.1f} ps ({netlist} netlist)", None))
        else:
            figures.append((corner, "not measured", reason))
    return figures, limit


# layout picture

def draw_layout(python, gds, cell, layer_properties, png):
    try:
        result = subprocess.run([python, LAYOUT_SCRIPT, gds, cell, layer_properties, png], capture_output=True,
                                text=True, check=False)
    except OSError as error:
        raise DatasheetError(f"{python}: cannot run the layout script ({error.strerror})") from None
    if result.returncode != 0:
        message = result.stderr.strip().splitlines()
        raise DatasheetError(message[-1] if message else f"{LAYOUT_SCRIPT} failed on {gds}")
    try:
        picture = json.loads(result.stdout)
        box = [float(value) for value in picture["box_um"]]
        layers = [(layer["name"], layer["colour"]) for layer in picture["layers"]]
        labels = [(label["text"], float(label["x"]), float(label["y"])) for label in picture["labels"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{LAYOUT_SCRIPT} wrote no picture description for {gds} ({error})") from None
    return box, layers, labels


# page

MONO = {"family": "monospace"}
LINE = 0.0102
TEXT_SIZE = 6.5
FOOTER_TOP = 0.04
PLOTS_TOP = 0.595
RIGHT_EDGE = 0.97

# the picture's column, left of the truth table and below the function line, and the least room of a tick label
PICTURE_RIGHT = 0.52
PICTURE_TOP = 0.925
TICK_LABEL_INCHES = 0.25

# the advance of DejaVu Sans Mono, in ems
MONO_ADVANCE = 0.602


class Page:
    """A figure of A4 whose text is placed downwards in regions, and which fails when text leaves its region."""

    def __init__(self, cell):
        self.cell = cell
        self.figure = Figure(figsize=A4_INCHES)
        self.lowest = 1.0

    def text(self, x, y, text, **style):
        self.figure.text(x, y, text, va="top", **style)
        self.lowest = min(self.lowest, y - LINE * style.get("fontsize", TEXT_SIZE) / TEXT_SIZE)

    def above(self, floor, what):
        """Fails when the text written since the last call reaches below FLOOR."""
        if self.lowest < floor:
            raise DatasheetError(f"the {what} of cell {self.cell} do not fit on the page")
        self.lowest = 1.0

    def block(self, x, y, lines, header=1, size=TEXT_SIZE, right=RIGHT_EDGE):
        """Writes LINES in the monospace font, the first HEADER of them bold, each line as one text object,
        and returns the y below them."""
        for k, line in enumerate(lines):
            if len(line) > self.characters(x, size, right):
                raise DatasheetError(f"a line of {len(line)} characters is too wide for the page of cell "
                                     f"{self.cell}: {line.strip()}")
            self.text(x, y, line, fontsize=size, fontweight="bold" if k < header else "normal", **MONO)
            y -= LINE * size / TEXT_SIZE
        return y

    def characters(self, x, size=TEXT_SIZE, right=RIGHT_EDGE):
        """The count of monospace characters of SIZE that fit between X and RIGHT."""
        return int((right - x) * A4_INCHES[0] * 72 / (MONO_ADVANCE * size))

    def heading(self, x, y, text):
        self.text(x, y, text, fontsize=8.5, fontweight="bold")
        return y - 0.016

    def note(self, x, y, text, width=75):
        for line in textwrap.wrap(text, width):
            self.text(x, y - 0.002, line, fontsize=6)
            y -= 0.009
        return y - 0.004


def columns(rows, widths, align):
    return ["  ".join(f"{value:<{width}}" if side == "<" else f"{value:>{width}}"
                      for value, width, side in zip(row, widths, align)).rstrip() for row in rows]


def picoseconds(value_ns):
    return f"{value_ns * 1000:.1f}"


def femtofarads(value_pf):
    return f"{value_pf * 1000:.2f}"


def arc_name(arc):
    separator = " " if arc.timing_type == "combinational" else ", "
    return f"{arc.related} to {arc.pin}{separator}{arc.edge}"


def draw_picture(sheet, figure, left):
    box, layers, labels = sheet["picture"]
    width_um, height_um = sheet["size_um"]
    axes = figure.add_axes((left, 0.66, 0.40, 0.225))
    axes.imshow(imread(sheet["png"]), extent=(box[0], box[2], box[1], box[3]), interpolation="antialiased")
    axes.add_patch(Rectangle((0, 0), width_um, height_um, fill=False, edgecolor="black", linewidth=0.8,
                             linestyle="--"))
    for text, x, y in labels:
        axes.text(x, y, text, fontsize=6.5, fontweight="bold", ha="center", va="center",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes.set_xlim(box[0], box[2])
    axes.set_ylim(box[1], box[3])
    axes.set_aspect("equal")
    site_count = int(round(width_um * 1000 / SITE_WIDTH_NM))
    ticks = [k * SITE_WIDTH_NM / 1000 for k in range(site_count + 1)]
    axes.set_xticks(ticks)

    # Label every site, or every second or more where the picture is drawn small, as a tall cell is.
    axes.apply_aspect()
    site_inches = axes.get_position().width * A4_INCHES[0] * SITE_WIDTH_NM / 1000 / (box[2] - box[0])
    step = max(1, math.ceil(TICK_LABEL_INCHES / site_inches))
    axes.set_xticklabels([f"{tick:.2f}" if k % step == 0 else "" for k, tick in enumerate(ticks)])
    axes.tick_params(labelsize=5.5)
    label = "x (µm), a tick at every site" + (f", labelled at every {step}" if step > 1 else "")
    axes.set_xlabel(label, fontsize=6.5)
    axes.set_ylabel("y (µm)", fontsize=6.5)
    if sheet["rows_high"] == 1:
        title = (f"Layout: {sheet['sites']} sites, {width_um:.2f} × {height_um:.2f} µm, LEF boundary dashed\n"
                 f"The kit's nearest cell {sheet['kit_cell']}: {sheet['kit_sites']} sites")
    else:
        # a double site is two rows high, so the kit cell is compared by area as well
        title = (f"Layout: {sheet['sites']} double-height sites, {width_um:.2f} × {height_um:.2f} µm, "
                 f"{width_um * height_um:.2f} µm²\n"
                 f"LEF boundary dashed. The kit's nearest cell {sheet['kit_cell']}:\n"
                 f"{sheet['kit_sites']} sites of one row, {sheet['kit_area_um2']:.2f} µm²")
    axes.set_title(title, fontsize=7)

    picture_fits(sheet["cell"], figure, axes, left)

    # layer key, four to a row
    for k, (name, colour) in enumerate(layers):
        x = left + (k % 4) * 0.105
        y = 0.624 - (k // 4) * 0.011
        figure.add_artist(Rectangle((x, y - 0.0035), 0.010, 0.007, facecolor=colour, edgecolor="black",
                                    linewidth=0.3, transform=figure.transFigure))
        figure.text(x + 0.013, y, name, fontsize=5.5, va="center")


def picture_fits(cell, figure, axes, left):
    """Fails when the picture's title leaves the column of the picture or its tick labels overlap."""
    figure.draw_without_rendering()
    to_figure = figure.transFigure.inverted()
    title = axes.title.get_window_extent().transformed(to_figure)
    if title.x0 < left - 0.05 or title.x1 > PICTURE_RIGHT or title.y1 > PICTURE_TOP:
        raise DatasheetError(f"the layout title of cell {cell} does not fit above its picture")
    labels = sorted((label.get_window_extent().transformed(to_figure) for label in axes.get_xticklabels()
                     if label.get_visible() and label.get_text()), key=lambda box: box.x0)
    for one, other in zip(labels, labels[1:]):
        if one.x1 > other.x0:
            raise DatasheetError(f"the x labels of the layout of cell {cell} overlap")


def draw_plots(sheet, figure, left):
    arcs = sheet["arcs"]
    loads_ff = [load * 1000 for load in sheet["loads"]]
    colours = matplotlib.colormaps["tab10"]
    plots = {}
    for row, quantity in enumerate(("delay", "slew")):
        for column, corner in enumerate(CORNERS):
            plots[quantity, corner] = figure.add_axes((left + 0.005 + column * 0.31, 0.48 - row * 0.14,
                                                       0.255, 0.095))
    for (quantity, corner), axes in plots.items():
        for k, arc in enumerate(arcs[corner]):
            table = arc.delay if quantity == "delay" else arc.slew
            values = [table.point(sheet["slew"], load) * 1000 for load in sheet["loads"]]
            axes.plot(loads_ff, values, marker="o", markersize=1.8, linewidth=0.8, color=colours(k % 10),
                      linestyle="-" if k < 10 else "--",
                      label=arc_name(arc) + (f", when {arc.when}" if arc.when else ""))
        axes.set_title(f"{'Delay' if quantity == 'delay' else 'Output slew'} at {corner}", fontsize=7, pad=3)
        axes.set_xlabel("load (fF)", fontsize=6, labelpad=1)
        axes.set_ylabel("ps", fontsize=6, labelpad=1)
        axes.tick_params(labelsize=5.5, pad=1.5)
        axes.grid(linewidth=0.3)
    handles, names = plots["delay", CORNERS[0]].get_legend_handles_labels()
    figure.legend(handles, names, loc="upper left", bbox_to_anchor=(left + 0.615, 0.588), fontsize=5.5,
                  frameon=False, title=f"Arcs at an input slew of {picoseconds(sheet['slew'])} ps",
                  title_fontsize=6, alignment="left")


def delay_rows(sheet):
    """The lines of the table of delay and output slew at three loads, tt and ss side by side."""
    rows = []
    for arc_tt, arc_ss in zip(sheet["arcs"]["tt"], sheet["arcs"]["ss"]):
        values = []
        for quantity in ("delay", "slew"):
            for arc in (arc_tt, arc_ss):
                table = arc.delay if quantity == "delay" else arc.slew
                values += [picoseconds(table.point(sheet["slew"], load)) for load in sheet["three_loads"]]
        rows.append([arc_name(arc_tt), arc_tt.when or "-", *values])
    label_width = max(len(row[0]) for row in rows + [["arc"]])
    when_width = max(len(row[1]) for row in rows + [["arc", "when"]])
    number_width = max(7, *(len(value) for row in rows for value in row[2:]))
    widths = (label_width, when_width, *[number_width] * 12)
    align = "<<" + ">" * 12

    # group names over the first column of their three loads
    groups = " " * (label_width + 2 + when_width + 2)
    for name in ("delay tt", "delay ss", "slew tt", "slew ss"):
        groups += f"{name:^{3 * number_width + 4}}  "
    load_names = [f"{load * 1000:g} fF" for load in sheet["three_loads"]]
    header = columns([["arc", "when", *(load_names * 4)]], widths, align)
    return [groups.rstrip()] + header + columns(rows, widths, align)


def page(sheet):
    """The figure of one datasheet from the gathered figures."""
    sheet_page = Page(sheet["cell"])
    figure = sheet_page.figure
    left = 0.06

    # title
    sheet_page.text(left, 0.975, sheet["cell"], fontsize=20, fontweight="bold")
    sheet_page.text(left + 0.25, 0.968, f"{sheet['family_name']}, drive {sheet['drive']}, "
                    "of the ixsel library for the IHP SG13G2 kit", fontsize=10)
    sheet_page.text(left, 0.938, f"Function (cell spec): {sheet['function']}", fontsize=8.5)

    draw_picture(sheet, figure, left)

    # truth table
    x = 0.53
    y = sheet_page.heading(x, 0.915, "Truth table")
    inputs, table = sheet["truth"]
    names = inputs + sheet["outputs"]
    lines = columns([names] + [values + results for values, results in table], [len(name) for name in names],
                    "<" * len(names))
    y = sheet_page.block(x, y, lines)
    y = sheet_page.note(x, y, "x: either level, Z: high impedance")

    # pins
    y = sheet_page.heading(x, y - 0.006, "Pins (tt Liberty)")
    rows = [["pin", "direction", "cap. (fF)", "note"]]
    for pin in sheet["pins"]:
        rows.append([pin.name, pin.direction, femtofarads(pin.capacitance) if pin.capacitance is not None else "-",
                     pin.note])
    y = sheet_page.block(x, y, columns(rows, (max(3, *(len(pin.name) for pin in sheet["pins"])), 9, 9, 0), "<<><"))
    y = sheet_page.note(x, y, "Mean of both edges, and a three-state output's with the driver off.")

    # skew
    y = sheet_page.heading(x, y - 0.006, f"Skew of {sheet['skew_arc']}")
    figures, limit = sheet["skew"]
    y = sheet_page.block(x, y, columns([["corner", "skew"]] + [[corner, text] for corner, text, _ in figures],
                                       (6, 0), "<<"))
    reasons = [reason for _, _, reason in figures if reason is not None]
    if reasons:
        y = sheet_page.note(x, y, f"Not measured because {' and '.join(reasons)}.")
    sheet_page.note(x, y, f"The slowest {sheet['skew_arc']} delay minus the slowest data to "
                    f"{sheet['skew_output']} delay, from signoff's skew bench with {sheet['skew_load_ff']} fF on "
                    f"{sheet['skew_output']} and 50 ps input ramps. Specification {limit}.")
    sheet_page.above(PLOTS_TOP, "truth table, pins and skew")

    draw_plots(sheet, figure, left)

    # delay table
    y = sheet_page.heading(left, 0.3, "Delay and output slew (ps) at an input slew of "
                           f"{picoseconds(sheet['slew'])} ps")
    y = sheet_page.block(left, y, delay_rows(sheet), header=2)

    # leakage
    top = y - 0.012
    y = sheet_page.heading(left, top, "Leakage (pW)")
    leakage = sheet["leakage"]
    rows = [["state", "tt", "ss"]]
    for state in leakage["tt"][0]:
        rows.append([state, f"{leakage['tt'][0][state]:.1f}", f"{leakage['ss'][0][state]:.1f}"])
    rows.append(["mean", f"{leakage['tt'][1]:.1f}", f"{leakage['ss'][1]:.1f}"])
    x = left + 0.30
    sheet_page.block(left, y, columns(rows, (max(len(row[0]) for row in rows), 7, 7), "<>>"), right=x - 0.01)

    # energy
    y = sheet_page.heading(x, top, f"Internal energy (fJ) at {picoseconds(sheet['slew'])} ps and "
                           f"{sheet['middle_load'] * 1000:g} fF")
    rows = [["from", "when", "tt rise", "tt fall", "ss rise", "ss fall"]]
    for energy_tt, energy_ss in zip(sheet["energy"]["tt"], sheet["energy"]["ss"]):
        rows.append([f"{energy_tt.related} to {energy_tt.pin}", energy_tt.when or "-",
                     *(f"{value * 1000:.2f}" for value in (energy_tt.rise, energy_tt.fall,
                                                           energy_ss.rise, energy_ss.fall))])
    widths = (max(len(row[0]) for row in rows), max(len(row[1]) for row in rows), 7, 7, 7, 7)
    y = sheet_page.block(x, y, columns(rows, widths, "<<>>>>"))
    sheet_page.note(x, y, "Rise and fall are the edges of the output.")

    sheet_page.above(FOOTER_TOP, "delay, leakage and energy tables")

    # footer
    lines = textwrap.wrap(f"Commit {sheet['commit']}. Made by {sheet['command']}",
                          sheet_page.characters(left, TEXT_SIZE * 0.85, 0.95))
    y = 0.012 + LINE * 0.85 * len(lines)
    figure.add_artist(Line2D((left, 0.95), (y + 0.006, y + 0.006), linewidth=0.4, color="black",
                             transform=figure.transFigure))
    sheet_page.block(left, y, lines, header=0, size=TEXT_SIZE * 0.85)
    return figure


# gathering and writing

def gather(cell, args, libraries, kit_lef, commit, command):
    """The figures of one cell's page, read and checked before anything is drawn."""
    spec_path = os.path.join(args.spec_dir, f"{cell}.toml")
    spec = read_toml(spec_path, DatasheetError, "cell spec")
    for key in ("family", "function", "drive"):
        if key not in spec:
            raise DatasheetError(f"{spec_path}: the cell spec has no {key}")
    if isinstance(spec["drive"], bool) or not isinstance(spec["drive"], int) or spec["drive"] < 1:
        raise DatasheetError(f"{spec_path}: drive {spec['drive']!r} is no count of one or more")
    if spec["family"] not in FAMILY_NAMES:
        raise DatasheetError(f"{spec_path}: family {spec['family']} has no name in scripts/datasheet.py")
    if cell not in NEAREST_KIT_CELL or NEAREST_KIT_CELL[cell] not in KIT_CELLS.get(cell, []):
        raise DatasheetError(f"cell {cell} has no nearest kit cell in scripts/datasheet.py")
    if cell not in PINS:
        raise DatasheetError(f"cell {cell} has no select and output pins in scripts/release_report.py")

    lef = os.path.join(args.lef_dir, f"{cell}.lef")
    width_nm, height_nm = cell_size_nm(lef, cell)
    kit_cell = NEAREST_KIT_CELL[cell]
    kit_width_nm, kit_height_nm = cell_size_nm(kit_lef, kit_cell)
    if height_nm % ROW_HEIGHT_NM or height_nm // ROW_HEIGHT_NM not in (1, 2):
        raise DatasheetError(f"{lef}: cell {cell} is {height_nm / 1000:g} µm high, neither one row nor two of "
                             f"{ROW_HEIGHT_NM / 1000:g} µm")

    tt = libraries["tt"]
    inputs = [pin.name() for pin in pins_of(tt, cell, "input")]
    outputs = output_functions(tt, cell, inputs)

    arcs = {"tt": timing_arcs(tt, cell)}
    slews, loads = grid(arcs["tt"], tt.path, cell)
    arcs["ss"] = matching_arcs(libraries["ss"], cell, arcs["tt"])
    grid(arcs["ss"], libraries["ss"].path, cell)
    slew = slews[len(slews) // 2]
    middle_load = loads[len(loads) // 2]

    leakage = {corner: leakages(libraries[corner], cell) for corner in CORNERS}
    if set(leakage["tt"][0]) != set(leakage["ss"][0]):
        raise LibertyError(f"{libraries['ss'].path}: the leakage states of cell {cell} differ from those of "
                           f"{tt.path}")
    energy = {corner: energies(libraries[corner], cell, slew, middle_load) for corner in CORNERS}
    keys = [[(one.related, one.pin, one.when) for one in energy[corner]] for corner in CORNERS]
    if keys[0] != keys[1]:
        raise LibertyError(f"{libraries['ss'].path}: the internal_power groups of cell {cell} differ from those of "
                           f"{tt.path}")

    pins = PINS[cell]
    return {
        "cell": cell,
        "family_name": FAMILY_NAMES[spec["family"]],
        "drive": spec["drive"],
        "function": spec["function"],
        "size_um": (width_nm / 1000, height_nm / 1000),
        "sites": sites(width_nm),
        "kit_cell": kit_cell,
        "kit_sites": sites(kit_width_nm),
        "kit_area_um2": kit_width_nm * kit_height_nm / 1e6,
        "rows_high": height_nm // ROW_HEIGHT_NM,
        "truth": truth_table(inputs, outputs),
        "outputs": [name for name, _, _ in outputs],
        "pins": pin_rows(tt, cell),
        "arcs": arcs,
        "slew": slew,
        "loads": loads,
        "three_loads": (loads[0], middle_load, loads[-1]),
        "middle_load": middle_load,
        "leakage": leakage,
        "energy": energy,
        "skew": skew_figures(args.values, args.limits, cell),
        "skew_arc": f"{pins.select} to {pins.output}",
        "skew_output": pins.output,
        "skew_load_ff": SKEW_LOAD_FF_PER_DRIVE * spec["drive"],
        "commit": commit,
        "command": command,
    }


def write_page(sheet, path):
    """Writes the page to a temporary file beside PATH and renames it to PATH once it is complete."""
    partial = os.path.join(os.path.dirname(path), f".{sheet['cell']}.pdf.partial")
    try:
        figure = page(sheet)
        figure.savefig(partial, format="pdf",
                       metadata={"Title": f"{sheet['cell']} datasheet", "Creator": "scripts/datasheet.py",
                                 "Producer": None, "CreationDate": None})
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def main(argv):
    parser = argparse.ArgumentParser(description="Write a one-page datasheet of each cell from its built views.")
    parser.add_argument("cells", nargs="+", help="cells to draw")
    parser.add_argument("--out", required=True, help="folder of the datasheets (build/datasheet)")
    parser.add_argument("--gds-dir", required=True, help="folder of the built GDS (build/gds)")
    parser.add_argument("--lef-dir", required=True, help="folder of the built LEF views (build/lef)")
    parser.add_argument("--lib-tt", required=True, help="our tt Liberty (build/lib/ixsel_tt.lib)")
    parser.add_argument("--lib-ss", required=True, help="our ss Liberty (build/lib/ixsel_ss.lib)")
    parser.add_argument("--values", required=True,
                        help="signoff's skew values (build/signoff/ixsel.sim.skew/spec/values.csv)")
    parser.add_argument("--limits", default=os.path.join(REPOSITORY, "signoff", "ixsel.limits.toml"),
                        help="specification whose rows name the skew figures (signoff/ixsel.limits.toml)")
    parser.add_argument("--spec-dir", default=os.path.join(REPOSITORY, "cells"), help="folder of the cell specs")
    parser.add_argument("--run-dir", help="folder of the layout pictures (default: OUT/run)")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: $PDK_ROOT/" + KIT_LEF + ")")
    parser.add_argument("--layer-properties",
                        help="the kit's KLayout layer properties (default: $PDK_ROOT/" + LAYER_PROPERTIES + ")")
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE"),
                        help="Python with the klayout module (default: $PYTHON_EXE)")
    parser.add_argument("--commit", help="commit of the run that made the views (default: git HEAD)")
    args = parser.parse_args(argv[1:])

    run_dir = args.run_dir or os.path.join(args.out, "run")
    outputs = [os.path.join(args.out, f"{cell}.pdf") for cell in args.cells]

    # Remove the earlier pages first, so that a failed run leaves no page that disagrees with the views.
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)

    try:
        if not args.klayout_python:
            raise DatasheetError("PYTHON_EXE is not set, so the layout cannot be drawn; give --klayout-python")
        kit_lef = kit_path(args.kit_lef, KIT_LEF)
        layer_properties = kit_path(args.layer_properties, LAYER_PROPERTIES)
        commit = args.commit if args.commit is not None else head_commit()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise DatasheetError(f"commit {commit!r} is no commit hash")
        command = " ".join([shlex.quote(sys.executable), "scripts/datasheet.py"]
                           + [shlex.quote(shown(arg) if arg.startswith("/") else arg) for arg in argv[1:]])
        libraries = {corner: read_liberty(getattr(args, f"lib_{corner}")) for corner in CORNERS}
        sheets = [gather(cell, args, libraries, kit_lef, commit, command) for cell in args.cells]

        os.makedirs(run_dir, exist_ok=True)
        os.makedirs(args.out, exist_ok=True)
        for sheet, path in zip(sheets, outputs):
            cell = sheet["cell"]
            sheet["png"] = os.path.join(run_dir, f"{cell}.png")
            sheet["picture"] = draw_layout(args.klayout_python, os.path.join(args.gds_dir, f"{cell}.gds"), cell,
                                           layer_properties, sheet["png"])
            write_page(sheet, path)
            print(f"datasheet: wrote {path}")
    except (LefError, LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
