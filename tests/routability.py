#!/usr/bin/env python3
"""Writes a dense block of our row cells among kit cells and routes it with OpenROAD (tests/routability.tcl).

Every row cell of the given LEF files is placed in both flips of both row orientations and at every
offset of the site grid against the Metal2 tracks, abutting kit cells and our own cells. Double-height
cells take the row pairs that share a VDD rail, below the single-height cells, and keep clear of the
platform's power stripes except for one probe under each of the first two stripes. The cells are
joined into a small circuit around kit flip-flops, as block.toml describes.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from text_files import read_toml  # noqa: E402

SOURCE = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(SOURCE / "scripts"))
from lef_text import LefError, block_end, lef_tokens  # noqa: E402

BLOCK = SOURCE / "tests" / "cases" / "routability" / "block.toml"
SCRIPT = SOURCE / "tests" / "routability.tcl"
KIT_LEF_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"
PDN = "platforms/ihp-sg13g2/pdn.tcl"
DOUBLE_ROWS = SOURCE / "lef" / "ixsel_double_rows.tcl"
SITE = "CoreSite"
DOUBLE_SITE = "ixsel_DoubleSite"
SITES_LEF = "ixsel_sites.lef"
# room between the power ring and the die edge
RING_CLEARANCE = 1000
# Room beside each stripe, beyond its width, that the double-height cells of the coverage keep clear of.
STRIPE_CLEARANCE = 500
ORIENTS = (("R0", "MY"), ("MX", "R180"))
WIDTH_TRIES = 200


class BlockError(Exception):
    pass


# LEF views

@dataclass
class Macro:
    name: str
    width: int
    height: int
    site: str
    pins: dict

    def signal_pins(self, direction):
        return [pin for pin, (kind, use) in self.pins.items() if kind == direction and use == "SIGNAL"]


def nanometres(value, path, where):
    try:
        number = float(value) * 1000
    except ValueError:
        raise BlockError(f"{path}: {where} has no number ({value})") from None
    if abs(number - round(number)) > 1e-6:
        raise BlockError(f"{path}: {where} is finer than 1 nm ({value})")
    return int(round(number))


def statement(body, keyword):
    """The tokens after KEYWORD up to its semicolon, or None."""
    for k, token in enumerate(body):
        if token == keyword:
            end = k + 1
            while end < len(body) and body[end] != ";":
                end += 1
            if end == len(body):
                return None
            return body[k + 1:end]
    return None


def read_macros(path):
    """{name: Macro} of every MACRO of a LEF file, and {name: (width, height)} of every SITE."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such LEF")
    try:
        return read_blocks(lef_tokens(path), path)
    except LefError as error:
        raise BlockError(str(error)) from None


def read_blocks(tokens, path):
    macros, sites = {}, {}
    i = 0
    while i < len(tokens):
        if tokens[i] in ("PROPERTYDEFINITIONS", "UNITS"):
            i = block_end(tokens, i + 1, tokens[i], path, tokens[i]) + 2
            continue
        if tokens[i] not in ("MACRO", "SITE") or i + 1 >= len(tokens):
            i += 1
            continue
        keyword, name = tokens[i], tokens[i + 1]
        end = block_end(tokens, i + 2, name, path, keyword)
        body = tokens[i + 2:end]
        size = statement(body, "SIZE")
        if not size or len(size) != 3 or size[1] != "BY":
            raise BlockError(f"{path}: {keyword} {name} has no readable SIZE")
        width = nanometres(size[0], path, f"the SIZE of {name}")
        height = nanometres(size[2], path, f"the SIZE of {name}")
        if keyword == "SITE":
            sites[name] = (width, height)
        else:
            macros[name] = read_macro(body, path, name, width, height)
        i = end + 2
    return macros, sites


def read_macro(body, path, name, width, height):
    site = statement(body, "SITE")
    pins = {}
    k = 0
    while k < len(body):
        if body[k] == "PIN" and k + 1 < len(body):
            pin = body[k + 1]
            end = block_end(body, k + 2, pin, path, f"pin of {name}")
            pin_body = body[k + 2:end]
            direction = statement(pin_body, "DIRECTION")
            use = statement(pin_body, "USE") or ["SIGNAL"]
            if not direction:
                raise BlockError(f"{path}: pin {name}/{pin} has no DIRECTION")
            pins[pin] = (direction[0], use[0])
            k = end + 2
        else:
            k += 1
    return Macro(name, width, height, site[0] if site else "", pins)


def lef_files(arguments):
    """LEF files from files and folders; a folder gives its site LEF first, then the LEF of each cell."""
    files = []
    for argument in arguments:
        path = pathlib.Path(argument)
        if path.is_dir():
            found = sorted(lef for lef in path.glob("*.lef") if lef.name != SITES_LEF)
            if not found:
                raise BlockError(f"{path}: no LEF files")
            if (path / SITES_LEF).is_file():
                files.append(path / SITES_LEF)
            files.extend(found)
        elif path.is_file():
            files.append(path)
        else:
            raise BlockError(f"{path}: no such LEF")
    return files


def metal2_pitch(flow_home):
    """The pitch in nm of the Metal2 tracks across the rows, from the platform's make_tracks.tcl."""
    path = pathlib.Path(flow_home) / TRACKS
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: cannot read the platform's tracks ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["make_tracks", "Metal2"]:
            options = dict(zip(words[2::2], words[3::2]))
            if "-x_pitch" not in options:
                raise BlockError(f"{path}: the Metal2 line has no -x_pitch: {line}")
            return nanometres(options["-x_pitch"], path, "the Metal2 x pitch")
    raise BlockError(f"{path}: no make_tracks line for Metal2")


def power_grid(flow_home):
    """The grid of pdn.tcl: the (offset, pitch, width) in nm of the stripes on the layer that joins the Metal1
    rails, the least core side in nm that pdngen needs for every stripe layer's pair of VDD and VSS stripes,
    and the distance in nm that the ring reaches out from the core. The stripes of VDD and VSS alternate at
    half the pitch from the offset, measured from the core edge."""
    path = pathlib.Path(flow_home) / PDN
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: cannot read the platform's power grid ({error.strerror})") from None
    commands = []
    for line in text.replace("\\\n", " ").splitlines():
        words = [word.strip("{}") for word in line.split("#", 1)[0].split()]
        if words:
            options = {}
            for k, word in enumerate(words[1:], 1):
                if word.startswith("-"):
                    options[word] = words[k + 1] if k + 1 < len(words) and not words[k + 1].startswith("-") else ""
            commands.append((words[0], options, words))
    top = None
    for name, _, words in commands:
        if name == "add_pdn_connect" and "-layers" in words and words[words.index("-layers") + 1:][:1] == ["Metal1"]:
            top = words[words.index("-layers") + 2]
    if top is None:
        raise BlockError(f"{path}: no add_pdn_connect from Metal1")
    stripes = {}
    for name, options, _ in commands:
        if name == "add_pdn_stripe" and "-followpins" not in options:
            layer = options.get("-layer")
            for key in ("-width", "-pitch", "-offset"):
                if not options.get(key):
                    raise BlockError(f"{path}: the {layer} stripes have no {key}")
            stripes[layer] = tuple(nanometres(options[key], path, f"the {layer} stripe {key}")
                                   for key in ("-offset", "-pitch", "-width"))
    if top not in stripes:
        raise BlockError(f"{path}: no add_pdn_stripe on {top}")
    least = max(offset + pitch // 2 + width for offset, pitch, width in stripes.values())
    ring = 0
    for name, options, _ in commands:
        if name == "add_pdn_ring":
            values = {}
            for key in ("-widths", "-spacings", "-core_offsets"):
                if not options.get(key):
                    raise BlockError(f"{path}: the ring has no {key} of one value")
                values[key] = nanometres(options[key], path, f"the ring {key}")
            ring = max(ring, values["-core_offsets"] + 2 * values["-widths"] + values["-spacings"])
    return stripes[top], least, ring


# block description

@dataclass
class Family:
    name: str
    chain: dict = None
    bus: dict = None
    shared: list = field(default_factory=list)


def read_block(path, utilisation=None):
    """The block description, with the target utilisation replaced when one is given."""
    block = read_toml(path, BlockError, "block description")
    for key in ("top", "utilisation", "flip_flop", "flip_flops", "clock_buffer", "neighbours", "select_buffer",
                "enable_gate", "reader", "combiner", "fill", "family"):
        if key not in block:
            raise BlockError(f"{path}: missing key {key}")
    if utilisation is not None:
        block["utilisation"] = utilisation
    for key in ("cell", "data", "clock", "reset", "output"):
        if key not in block["flip_flop"]:
            raise BlockError(f"{path}: flip_flop has no {key}")
    roles = {"chain": ("input", "output", "length"), "bus": ("output", "enable", "drivers")}
    for name, entry in block["family"].items():
        for role, keys in roles.items():
            for key in keys:
                if role in entry and key not in entry[role]:
                    raise BlockError(f"{path}: the {role} of [family.{name}] has no {key}")
    numbers = {"utilisation": (block["utilisation"], 0.1, 1.0), "flip_flops": (block["flip_flops"], 1, 1000)}
    for name, entry in block["family"].items():
        for key in ("chain", "bus"):
            if key in entry:
                count = "length" if key == "chain" else "drivers"
                numbers[f"family.{name}.{key}.{count}"] = (entry[key].get(count), 1, 1000)
    for key, (value, low, high) in numbers.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not low <= value <= high:
            raise BlockError(f"{path}: {key} must be a number from {low} to {high}, not {value}")
    if not block["neighbours"]:
        raise BlockError(f"{path}: neighbours is empty")
    families = {}
    for name, entry in block["family"].items():
        family = Family(name, entry.get("chain"), entry.get("bus"), entry.get("shared", []))
        if (family.chain is None) == (family.bus is None):
            raise BlockError(f"{path}: [family.{name}] needs exactly one of chain and bus")
        families[name] = family
    block["family"] = families
    return block


def family_of(cell):
    return re.sub(r"_X\d+$", "", cell)


def check_cell(macro, family, block_path):
    """The pins of MACRO by role, or an error that names the pin that the block cannot connect."""
    inputs = macro.signal_pins("INPUT")
    outputs = macro.signal_pins("OUTPUT")
    others = [pin for pin, (kind, use) in macro.pins.items() if use == "SIGNAL" and kind not in ("INPUT", "OUTPUT")]
    if others:
        raise BlockError(f"{macro.name}: signal pin {others[0]} is neither INPUT nor OUTPUT")
    role = family.chain or family.bus
    named_inputs = [role["input"]] if family.chain else [role["enable"]]
    for pin in named_inputs + family.shared:
        if pin not in inputs:
            raise BlockError(f"{macro.name}: no input pin {pin}, which [family.{family.name}] of {block_path} names")
    if outputs != [role["output"]]:
        raise BlockError(f"{macro.name}: outputs {outputs}, but [family.{family.name}] of {block_path} "
                         f"names the one output {role['output']}")
    side = [pin for pin in inputs if pin not in named_inputs + family.shared]
    return side


# placement

@dataclass
class Cell:
    name: str
    master: str
    width: int
    kind: str
    x: int = 0
    flip: int = 0
    orient: str = ""
    row: int = 0
    inputs: dict = field(default_factory=dict)
    bus: str = ""
    unit_driver: str = ""
    height: int = 1
    probe: bool = False


@dataclass
class Unit:
    cells: list
    x: int


class Floorplan:
    """Rows of units and kit cells, and the offset coverage of our cells. Double-height cells take the
    lowest row pairs, with kit cells beside them in the lower row and our single-height cells in the upper."""

    def __init__(self, ours, kit, block, period, doubles=None, bands=None):
        self.ours, self.kit, self.block, self.period = ours, kit, block, period
        self.doubles = doubles or {}
        self.bands = bands
        self.counter = 0
        self.single_counter = 0
        self.names = {}

    def name(self, prefix):
        self.names[prefix] = self.names.get(prefix, -1) + 1
        return f"{prefix}{self.names[prefix]}"

    def kit_cell(self, master, kind, prefix):
        return Cell(self.name(prefix), master, self.kit[master].width // self.site, kind)

    def neighbour(self):
        """The next kit cell beside our cells; the kit cells turn through the list and both flips."""
        master = self.block["neighbours"][self.counter % len(self.block["neighbours"])]
        cell = self.kit_cell(master, "neighbour", "g")
        cell.flip = (self.counter // 2) % 2
        self.counter += 1
        return cell

    def next_neighbour(self, ahead):
        return self.block["neighbours"][(self.counter + ahead) % len(self.block["neighbours"])]

    def our_cell(self, master, flip):
        macro = self.ours.get(master) or self.doubles[master]
        cell = Cell(self.name(f"{master.lower()}_"), master, macro.width // self.site, "ours", flip=flip)
        cell.height = 2 if master in self.doubles else 1
        return cell

    def width_of(self, master):
        macro = self.ours.get(master) or self.doubles.get(master) or self.kit[master]
        return macro.width // self.site

    def pack(self, rows, width, site, area=None):
        """Places every unit and kit cell in ROWS rows of WIDTH sites, with kit cells added up to AREA
        site-rows when it is given; False when they do not fit."""
        self.site, self.counter, self.single_counter, self.names = site, 0, 0, {}
        self.rows = [[] for _ in range(rows)]
        self.reserved = [0] * rows
        self.padded = 0
        first = 0
        if self.doubles:
            first = self.pack_doubles(width)
            if first is None:
                return False
        variants = [(cell, flip) for cell in self.ours for flip in (0, 1)]
        for parity in (0, 1):
            if not self.pack_parity(parity, variants, width, first):
                return False
        if area:
            self.pad(width, area)
        return self.pack_extras(width)

    def pack_parity(self, parity, variants, width, first):
        pairs = [(a, b) for a in variants for b in variants]
        uncovered = {(cell, flip, offset) for cell, flip in variants for offset in range(self.period)}
        for r in range(first + parity, len(self.rows), 2):
            position = 0
            while pairs or uncovered:
                left_width = self.width_of(self.next_neighbour(0))
                kinds, gap, covered = self.choose(pairs, uncovered, variants, position, left_width)
                masters = [self.next_neighbour(k) for k in (0, 1)]
                span = gap + sum(self.kit[m].width for m in masters) // self.site
                span += sum(self.ours[master].width for master, _ in kinds) // self.site
                if position + span > width:
                    if position == 0:
                        return False
                    break
                left, right = self.neighbour(), self.neighbour()
                cells = [left, *(self.our_cell(master, flip) for master, flip in kinds), right]
                x = position + gap
                for cell in cells:
                    cell.x, cell.row, cell.orient = x, r, ORIENTS[parity][cell.flip]
                    x += cell.width
                self.rows[r].append(Unit(cells, position + gap))
                position += span
                uncovered -= covered
                if len(kinds) == 2:
                    pairs.remove(tuple(kinds))
        return not pairs and not uncovered

    def band_sites(self, width):
        """The stripes over the rows as (first, end, centre) in sites from the core edge, with the
        clearance of the coverage cells."""
        offset, pitch, stripe = self.bands
        bands = []
        k = 0
        while offset + k * pitch // 2 - stripe // 2 < width * self.site:
            centre = offset + k * pitch // 2
            first = (centre - stripe // 2 - STRIPE_CLEARANCE) // self.site
            end = -(-(centre + stripe // 2 + STRIPE_CLEARANCE) // self.site)
            bands.append((first, end, centre // self.site))
            k += 1
        return bands

    def pack_doubles(self, width):
        """Packs the double-height units into the row pairs that share VDD, R0 pairs (even) and MX pairs
        (odd) in turn, and a probe under each of the first two stripes; the first free row, or None."""
        variants = [(cell, flip) for cell in self.doubles for flip in (0, 1)]
        bands = self.band_sites(width)
        if len(bands) < 2:
            return None
        probe_width = self.width_of(next(iter(self.doubles)))
        # The probes' pair keeps room for a probe right of the cut under each stripe, for the legaliser.
        probe_bands = [(centre - probe_width // 2 - 1, centre + probe_width + self.period, centre)
                       for _, _, centre in bands[:2]]
        if probe_bands[-1][1] > width:
            return None
        used = 0
        for parity in (0, 1):
            pairs = [(a, b) for a in variants for b in variants]
            uncovered = {(cell, flip, offset) for cell, flip in variants for offset in range(self.period)}
            j = parity
            while pairs or uncovered:
                if 2 * j + 1 >= len(self.rows):
                    return None
                blocked = probe_bands + bands[2:] if j == 0 else bands
                if not self.pack_pair(2 * j, parity, pairs, uncovered, variants, width, blocked):
                    return None
                used = max(used, j + 1)
                j += 2
        for first, end, centre in probe_bands:
            cell = self.our_cell(next(iter(self.doubles)), 0)
            cell.x, cell.row, cell.orient, cell.probe = centre - probe_width // 2, 0, ORIENTS[0][0], True
            self.rows[0].append(Unit([cell], cell.x))
            for r in (0, 1):
                self.reserved[r] = max(self.reserved[r], end)
        return 2 * used

    def pack_pair(self, r, parity, pairs, uncovered, variants, width, blocked):
        """Fills the row pair from row R with double-height units; False when not one fits."""
        position = 0
        placed = False
        singles = [(cell, flip) for cell in self.ours for flip in (0, 1)]
        while pairs or uncovered:
            lower = [self.next_neighbour(k) for k in (0, 1)]
            upper = ([singles[(self.single_counter + k) % len(singles)][0] for k in (0, 1)] if singles
                     else [self.next_neighbour(k + 2) for k in (0, 1)])
            left_width = max(self.width_of(lower[0]), self.width_of(upper[0]))
            right_width = max(self.width_of(lower[1]), self.width_of(upper[1]))
            kinds, gap, covered = self.choose(pairs, uncovered, variants, position, left_width)
            start = position + gap + left_width
            end = start + sum(self.width_of(master) for master, _ in kinds)
            clash = [band for band in blocked if position + gap < band[1] and end + right_width > band[0]]
            if clash:
                position = max(position + 1, clash[0][1])
                continue
            if end + right_width > width:
                return placed
            units = []
            for row, flank in ((r, "kit"), (r + 1, "ours" if singles else "kit")):
                if flank == "kit":
                    left, right = self.neighbour(), self.neighbour()
                else:
                    left, right = (self.our_cell(*singles[(self.single_counter + k) % len(singles)]) for k in (0, 1))
                    self.single_counter += 1
                left.x, right.x = start - left.width, end
                for cell in (left, right):
                    cell.row, cell.orient = row, ORIENTS[row % 2][cell.flip]
                units += [left, right]
            x = start
            doubles = []
            for master, flip in kinds:
                cell = self.our_cell(master, flip)
                cell.x, cell.row, cell.orient = x, r, ORIENTS[parity][flip]
                x += cell.width
                doubles.append(cell)
            self.rows[r].append(Unit([units[0], *doubles, units[1]], units[0].x))
            self.rows[r + 1].append(Unit([units[2], units[3]], units[2].x))
            placed = True
            position = end + right_width
            uncovered -= covered
            if len(kinds) == 2:
                pairs.remove(tuple(kinds))
        return True

    def choose(self, pairs, uncovered, variants, position, left_width):
        """The next unit's cells, gap and newly covered offsets: pairs first, singles for what is left."""
        best = None
        candidates = [list(pair) for pair in pairs] + [[variant] for variant in variants]
        for kinds in candidates:
            for gap in range(self.period):
                covered, x = set(), position + gap + left_width
                for master, flip in kinds:
                    key = (master, flip, x % self.period)
                    if key in uncovered:
                        covered.add(key)
                    x += self.width_of(master)
                if len(kinds) == 1 and not covered:
                    continue
                score = 2 * len(covered) - gap - (4 if len(kinds) == 1 else 0)
                if best is None or score > best[0]:
                    best = (score, kinds, gap, covered)
        return best[1:]

    def row_ends(self):
        ends = list(self.reserved)
        for cell in self.cells():
            for r in range(cell.row, cell.row + cell.height):
                ends[r] = max(ends[r], cell.x + cell.width)
        return ends

    def pack_extras(self, width):
        """Places the kit cells of the circuit around our cells in the room left at the row ends."""
        self.extras = self.extra_cells()
        ends = self.row_ends()
        for cell in sorted(self.extras, key=lambda c: -c.width):
            for r in sorted(range(len(self.rows)), key=lambda r: ends[r]):
                if ends[r] + cell.width <= width:
                    cell.x, cell.row, cell.orient = ends[r], r, ORIENTS[r % 2][0]
                    self.rows[r].append(Unit([cell], ends[r]))
                    ends[r] += cell.width
                    break
            else:
                return False
        self.spread(width, ends)
        return True

    def spread(self, width, ends):
        """Moves units apart by whole periods of the offsets, so that the room left is shared along the row.
        The rows of double-height cells stay packed."""
        paired = {r for row in self.rows for unit in row for cell in unit.cells if cell.height == 2
                  for r in (cell.row, cell.row + 1)}
        for r, row in enumerate(self.rows):
            steps = (width - ends[r]) // self.period
            if not row or steps == 0 or r in paired:
                continue
            for k, unit in enumerate(row):
                shift = self.period * ((k * steps) // len(row))
                unit.x += shift
                for cell in unit.cells:
                    cell.x += shift

    def extra_masters(self):
        """The flip-flops, buffers and gates around our cells as (master, kind, prefix): their number
        follows from the units."""
        block = self.block
        counts = {name: 0 for name in [*self.ours, *self.doubles]}
        for cell in self.cells():
            if cell.kind == "ours":
                counts[cell.master] += 1
        extras = [(block["flip_flop"]["cell"], "flip_flop", "ff")] * block["flip_flops"]
        extras.append((block["clock_buffer"], "clock_buffer", "clkbuf"))
        ripple_ends = sum(1 for row in self.rows if any(c.kind == "neighbour" for unit in row for c in unit.cells))
        readers = 0
        for master, count in counts.items():
            family = block["family"][family_of(master)]
            if family.chain:
                chains = math.ceil(count / family.chain["length"])
                readers += chains
                extras += [(block["select_buffer"], "select", "sel")] * (chains * len(family.shared))
            else:
                readers += math.ceil(count / family.bus["drivers"])
                extras += [(block["enable_gate"], "enable", "en")] * min(count, family.bus["drivers"])
        extras += [(block["reader"], "reader", "rd")] * readers
        extras += [(block["combiner"], "combiner", "cmb")] * max(0, ripple_ends + readers - block["flip_flops"])
        return extras

    def extra_cells(self):
        return [self.kit_cell(*extra) for extra in self.extra_masters()]

    def pad(self, width, area):
        """Adds kit cells to the row ripples until the cells and their extras take AREA site-rows, so that
        a block that the power grid makes larger keeps its utilisation."""
        ends = self.row_ends()
        self.padded = 0
        while True:
            taken = sum(cell.width * cell.height for cell in self.cells())
            taken += sum(self.width_of(master) for master, _, _ in self.extra_masters())
            master = self.next_neighbour(0)
            r = min(range(len(self.rows)), key=lambda r: ends[r])
            if taken + self.width_of(master) > area or ends[r] + self.width_of(master) > width:
                return
            cell = self.neighbour()
            cell.x, cell.row, cell.orient = ends[r], r, ORIENTS[r % 2][cell.flip]
            self.rows[r].append(Unit([cell], ends[r]))
            ends[r] += cell.width
            self.padded += 1

    def cells(self):
        return [cell for row in self.rows for unit in row for cell in unit.cells]


def floorplan_size(plan, site, row_height, utilisation, least_side):
    """Rows and row length in sites of a block near square and at most at the target utilisation, the
    closest to it of three row counts, and at least LEAST_SIDE nm on each side; the plan is left packed
    with them."""
    least = 6 if plan.doubles else 2
    if not plan.pack(least, 10 ** 6, site):
        raise BlockError(f"the block does not fit in {least} rows of any length")
    least = max(least, 2 * math.ceil(least_side / row_height / 2))
    least_width = math.ceil(least_side / site)
    total = sum(cell.width * cell.height for cell in plan.cells())
    square = 2 * round(math.sqrt(total * site / utilisation / row_height) / 2)
    best = None
    for rows in sorted({max(least, count) for count in (square - 2, square, square + 2)}):
        width = max(least_width, math.ceil(total / rows / utilisation))
        for _ in range(WIDTH_TRIES):
            area = math.floor(utilisation * rows * width)
            if plan.pack(rows, width, site, area):
                used = sum(cell.width * cell.height for cell in plan.cells()) / (rows * width)
                if used <= utilisation:
                    # the fewest added kit cells first, then the closest to the target
                    if best is None or (-plan.padded, used) > best[0]:
                        best = ((-plan.padded, used), rows, width)
                    break
            width += 1
    if best is None:
        raise BlockError(f"the block fits in no row count near {square} within {WIDTH_TRIES} row lengths "
                         f"at utilisation {utilisation}")
    plan.pack(best[1], best[2], site, math.floor(utilisation * best[1] * best[2]))
    return best[1:]


# circuit

def connect(plan, kit, ours, block, side_pins):
    """Sets the input nets of every cell. Every output net is named after its driver, and a bus after
    its drivers' cell."""

    def net(cell):
        master = kit.get(cell.master) or ours[cell.master]
        return f"{cell.name}_{master.signal_pins('OUTPUT')[0].lower()}"

    def first_input(cell):
        return kit[cell.master].signal_pins("INPUT")[0]

    spare = {kind: [cell for cell in plan.extras if cell.kind == kind]
             for kind in ("flip_flop", "clock_buffer", "select", "enable", "reader", "combiner")}
    ff = block["flip_flop"]
    q = [net(flop) for flop in spare["flip_flop"]]
    clock = spare["clock_buffer"][0]
    clock.inputs[first_input(clock)] = "clk"
    for flop in spare["flip_flop"]:
        flop.inputs.update({ff["clock"]: net(clock), ff["reset"]: "rst_n"})

    # kit neighbours, each row a ripple fed by a flip-flop
    pool = []
    count = 0
    for r, row in enumerate(plan.rows):
        previous = q[r % len(q)]
        for unit in row:
            for cell in unit.cells:
                if cell.kind != "neighbour":
                    continue
                pins = kit[cell.master].signal_pins("INPUT")
                cell.inputs[pins[0]] = previous
                for j, pin in enumerate(pins[1:]):
                    cell.inputs[pin] = q[(count + j + 1) % len(q)]
                count += 1
                previous = net(cell)
        if previous not in q:
            pool.append(previous)

    # side inputs of our cells from the neighbours in their unit, or in the unit before when it has none
    members = {master: [] for master in ours}
    drivers = q
    for row in plan.rows:
        for unit in row:
            drivers = [net(cell) for cell in unit.cells if cell.kind == "neighbour"] or drivers
            k = 0
            for cell in unit.cells:
                if cell.kind != "ours":
                    continue
                members[cell.master].append(cell)
                for pin in side_pins[cell.master]:
                    cell.inputs[pin] = drivers[k % len(drivers)]
                    k += 1
                cell.unit_driver = drivers[k % len(drivers)]
                k += 1

    # chains and buses in placement order
    readers = iter(spare["reader"])
    selects, enables = iter(spare["select"]), iter(spare["enable"])
    for master, cells in members.items():
        family = block["family"][family_of(master)]
        if family.chain:
            length = family.chain["length"]
            for g in range(0, len(cells), length):
                chain = cells[g:g + length]
                shared = {}
                for pin in family.shared:
                    select = next(selects)
                    select.inputs[first_input(select)] = q[(g // length) % len(q)]
                    shared[pin] = net(select)
                for k, cell in enumerate(chain):
                    cell.inputs.update(shared)
                    cell.inputs[family.chain["input"]] = net(chain[k - 1]) if k else cell.unit_driver
                reader = next(readers)
                reader.inputs[first_input(reader)] = net(chain[-1])
                pool.append(net(reader))
        else:
            size = family.bus["drivers"]
            enable_nets = []
            for j in range(min(size, len(cells))):
                gate = next(enables)
                for i, pin in enumerate(kit[gate.master].signal_pins("INPUT")):
                    gate.inputs[pin] = q[(j + i) % len(q)]
                enable_nets.append(net(gate))
            for b in range(0, len(cells), size):
                bus = f"bus_{master.lower()}_{b // size}"
                for j, cell in enumerate(cells[b:b + size]):
                    cell.inputs[family.bus["enable"]] = enable_nets[j]
                    cell.bus = bus
                reader = next(readers)
                reader.inputs[first_input(reader)] = bus
                pool.append(net(reader))

    # the readers and ripple ends combined down to one net a flip-flop
    for combiner in spare["combiner"]:
        a, b = pool.pop(0), pool.pop(0)
        pins = kit[combiner.master].signal_pins("INPUT")
        combiner.inputs.update({pins[0]: a, pins[1]: b})
        pool.append(net(combiner))
    for k, flop in enumerate(spare["flip_flop"]):
        flop.inputs[ff["data"]] = pool[k] if k < len(pool) else q[k - 1]
    return net


def verilog(plan, kit, ours, block, net, command):
    lines = [f"// block.v: written by {command}", f"module {block['top']} (clk, rst_n);",
             "  input clk;", "  input rst_n;"]
    cells = plan.cells()
    wires = sorted({net(cell) for cell in cells} | {cell.bus for cell in cells} - {""})
    lines += [f"  wire {name};" for name in wires]
    for cell in cells:
        master = kit.get(cell.master) or ours[cell.master]
        ports = dict(cell.inputs)
        output = master.signal_pins("OUTPUT")[0]
        ports[output] = cell.bus or net(cell)
        missing = [pin for pin in master.signal_pins("INPUT") if pin not in ports]
        if missing:
            raise BlockError(f"{cell.name} ({cell.master}): input {missing[0]} has no net")
        connections = ", ".join(f".{pin}({ports[pin]})" for pin in master.signal_pins("INPUT") + [output])
        lines.append(f"  {cell.master} {cell.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# run

def tcl_list(items):
    return "[list " + " ".join("{" + str(item) + "}" for item in items) + "]"


def micrometres(nm):
    return f"{nm / 1000:.3f}"


def write_run(run, lefs, block_path, netlist, utilisation, command, keep_out=True):
    pdk_root, flow_home = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    if not pdk_root:
        raise BlockError("PDK_ROOT is not set, so the kit's LEF files cannot be found")
    if not flow_home:
        raise BlockError("FLOW_HOME is not set, so the platform's make_tracks.tcl cannot be found")
    block = read_block(block_path, utilisation)
    tech_lef = pathlib.Path(pdk_root) / KIT_LEF_DIR / "sg13g2_tech.lef"
    kit_lef = pathlib.Path(pdk_root) / KIT_LEF_DIR / "sg13g2_stdcell.lef"
    if not tech_lef.is_file():
        raise BlockError(f"{tech_lef}: no such LEF")
    kit, sites = read_macros(kit_lef)
    if SITE not in sites:
        raise BlockError(f"{kit_lef}: no SITE {SITE}")
    site, row_height = sites[SITE]
    for key in ("clock_buffer", "select_buffer", "enable_gate", "reader", "combiner"):
        if block[key] not in kit:
            raise BlockError(f"{block_path}: {key} {block[key]} is no cell of {kit_lef}")
    for master in block["neighbours"] + block["fill"] + [block["flip_flop"]["cell"]]:
        if master not in kit:
            raise BlockError(f"{block_path}: {master} is no cell of {kit_lef}")

    cell_lefs, site_lefs, declared, cells = [], [], dict(sites), []
    for lef in lefs:
        macros, lef_sites = read_macros(lef)
        declared.update(lef_sites)
        if not macros and lef_sites:
            site_lefs.append(lef)
            continue
        if not macros:
            raise BlockError(f"{lef}: no MACRO")
        cell_lefs.append(lef)
        cells += [(lef, macro) for macro in macros.values()]

    ours, doubles, side_pins = {}, {}, {}
    for lef, macro in cells:
        name = macro.name
        if name in ours or name in doubles or name in kit:
            raise BlockError(f"{lef}: macro {name} is defined twice")
        if macro.site == DOUBLE_SITE and macro.height == 2 * row_height and not macro.width % site:
            if DOUBLE_SITE not in declared:
                raise BlockError(f"{lef}: {name} is on site {DOUBLE_SITE}, which no LEF given declares; give "
                                 f"the site LEF lef/{SITES_LEF} with the cell LEFs")
            if declared[DOUBLE_SITE] != (site, 2 * row_height):
                size = declared[DOUBLE_SITE]
                raise BlockError(f"site {DOUBLE_SITE} is {size[0] / 1000:.3f} x {size[1] / 1000:.3f} um, not "
                                 f"{site / 1000:.3f} x {2 * row_height / 1000:.3f} um")
            doubles[name] = macro
        elif macro.site == SITE and macro.height == row_height and not macro.width % site:
            ours[name] = macro
        else:
            raise BlockError(f"{lef}: {name} is no row cell of {SITE} or {DOUBLE_SITE} ({macro.width / 1000:.3f} "
                             f"x {macro.height / 1000:.3f} um on site {macro.site or 'none'}); the block places "
                             f"cells of one row or of a row pair")
        family = block["family"].get(family_of(name))
        if family is None:
            raise BlockError(f"{lef}: cell {name} has no [family.{family_of(name)}] in {block_path}")
        side_pins[name] = check_cell(macro, family, block_path)
    ours, doubles = dict(sorted(ours.items())), dict(sorted(doubles.items()))
    every = {**ours, **doubles}

    period = math.lcm(site, metal2_pitch(flow_home)) // site
    bands, least_side, ring = power_grid(flow_home)
    plan = Floorplan(ours, kit, block, period, doubles, bands)
    rows, width = floorplan_size(plan, site, row_height, block["utilisation"], least_side)
    net = connect(plan, kit, every, block, side_pins)

    run.mkdir(parents=True, exist_ok=True)
    block_v = run / "block.v"
    block_v.write_text(verilog(plan, kit, every, block, net, command))
    # The margins hold the power ring and keep the core on the offset grid of the Metal2 tracks.
    margin = period * site * math.ceil((ring + RING_CLEARANCE) / (period * site))
    margin_y = row_height * math.ceil((ring + RING_CLEARANCE) / row_height)
    core = (margin, margin_y, margin + width * site, margin_y + row_height * rows)
    die = (0, 0, core[2] + margin, core[3] + margin_y)
    lines = [f"# place.tcl: written by {command}"]
    # place_inst takes the master's origin, which a flip moves to another corner of the outline
    for cell in plan.cells():
        x = core[0] + cell.x * site + (cell.width * site if cell.orient in ("MY", "R180") else 0)
        y = core[1] + cell.row * row_height + (cell.height * row_height if cell.orient in ("MX", "R180") else 0)
        status = "PLACED" if cell.probe else "FIRM"
        lines.append(f"place_inst -name {cell.name} -origin {{{micrometres(x)} {micrometres(y)}}} "
                     f"-orient {cell.orient} -status {status}")
    (run / "place.tcl").write_text("\n".join(lines) + "\n")
    setup = [
        f"# setup.tcl: written by {command}",
        f"set tech_lef {{{tech_lef}}}",
        f"set kit_lef {{{kit_lef}}}",
        f"set site_lefs {tcl_list(site_lefs)}",
        f"set block_lefs {tcl_list(cell_lefs)}",
        f"set our_cells {tcl_list(every)}",
        f"set double_cells {tcl_list(doubles)}",
        f"set probes {tcl_list(cell.name for cell in plan.cells() if cell.probe)}",
        f"set double_rows_tcl {{{DOUBLE_ROWS}}}",
        f"set keep_out {int(keep_out)}",
        f"set fill_cells {tcl_list(block['fill'])}",
        f"set netlist {{{netlist or block_v}}}",
        f"set top {block['top']}",
        f"set die_area {{{' '.join(micrometres(v) for v in die)}}}",
        f"set core_area {{{' '.join(micrometres(v) for v in core)}}}",
        f"set placement {{{run / 'place.tcl'}}}",
    ]
    (run / "setup.tcl").write_text("\n".join(setup) + "\n")
    return run / "setup.tcl"


def main(argv):
    parser = argparse.ArgumentParser(description="Route a dense block of our row cells among kit cells.")
    parser.add_argument("lefs", nargs="+", help="LEF files of our cells, or folders of them (build/lef)")
    parser.add_argument("--run", help="run folder (default: a new folder under build/routability)")
    parser.add_argument("--block", default=str(BLOCK), help="block description")
    parser.add_argument("--netlist", help="route this netlist instead of the written block.v")
    parser.add_argument("--utilisation", type=float, help="utilisation that the row length is chosen for")
    parser.add_argument("--write-only", action="store_true", help="write the run folder and stop before OpenROAD")
    parser.add_argument("--without-keep-out", action="store_true",
                        help="leave the rows of double-height cells whole under the power stripes")
    args = parser.parse_args(argv[1:])
    command = "tests/routability.py"

    try:
        lefs = lef_files(args.lefs)
        if args.run:
            run = pathlib.Path(args.run)
            if run.exists() and any(run.iterdir()):
                raise BlockError(f"{run}: the run folder is not empty")
        else:
            (SOURCE / "build" / "routability").mkdir(parents=True, exist_ok=True)
            run = pathlib.Path(tempfile.mkdtemp(prefix="run_", dir=SOURCE / "build" / "routability"))
        netlist = pathlib.Path(args.netlist).resolve() if args.netlist else None
        setup = write_run(run.resolve(), [lef.resolve() for lef in lefs], args.block, netlist, args.utilisation,
                          command, not args.without_keep_out)
    except BlockError as error:
        print(f"routability: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"routability: run folder {run}")
    if args.write_only:
        return 0
    environment = dict(os.environ, ROUTABILITY_SETUP=str(setup))
    try:
        with open(run / "openroad.log", "w", encoding="utf-8") as log:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=run,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment, check=False)
    except OSError as error:
        print(f"routability: FAIL: cannot run openroad ({error.strerror})")
        return 1
    text = (run / "openroad.log").read_text(errors="replace")
    summary = [line for line in text.splitlines() if line.startswith("routability:")]
    print("\n".join(summary))
    if result.returncode != 0 or not summary or summary[-1] != "routability: PASS":
        if not any("FAIL" in line for line in summary):
            tail = "\n".join(text.splitlines()[-5:])
            print(f"routability: FAIL: openroad exited with {result.returncode} and no result line; "
                  f"the log {run / 'openroad.log'} ends with:\n{tail}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
