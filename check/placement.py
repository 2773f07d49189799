#!/usr/bin/env python3
"""The independent placement check of the cells. It reads a cell's transistors from its CDL and the kit's rule
values, places the fingers in an nmos and a pmos row with z3 and finds the least width in sites. Its model works
on x positions: each gate column is shared by both rows, and contacts and Activ edges lie between the gates where
the rules allow. A double-height cell is split into the units that drive an output or share a port with them,
which go to the lower half, and the rest, and each half is placed with its own model; the wider half gives the
cell's width. The least width is compared with the generator's placement, greedy's and the built LEF, and a
narrower one is a miss that signoff/pending must list.
"""

import argparse
import decimal
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from text_files import read_text  # noqa: E402

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "written by check/placement.py"

# kit files under PDK_ROOT
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SITE = "CoreSite"

# the rules that the model uses
RULES = {
    "Gat_a": "least GatPoly width over Activ (gate length)",
    "Gat_b": "GatPoly space",
    "Cnt_a": "Cont size",
    "Cnt_b": "Cont space",
    "Cnt_c": "Activ enclosure of Cont",
    "Cnt_d": "GatPoly enclosure of Cont",
    "Cnt_f": "Cont on Activ to GatPoly space",
    "Act_b": "Activ space",
}

# Finger widths that the device rows hold, from the template's device rows (nmos Activ from 0.48 to
# 1.22 µm, pmos from 2.18 to 3.30 µm).
ROW_FINGER_NM = {"n": 740, "p": 1120}
ROW_NAMES = {"n": "nmos", "p": "pmos"}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
ROW_BULK = {"n": "VSS", "p": "VDD"}

# the layers of build/geometry/CELL.json that carry the columns
DRAWN_LAYERS = {"activ": "Activ.drawing", "poly": "GatPoly.drawing"}

SPICE_SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

DEFAULT_RLIMIT = 20_000_000
DEFAULT_SEED = 1

# the halves of a double-height cell, from the bottom up
HALVES = ("lower", "upper")
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class CheckError(Exception):
    pass


# input files

def read_json(path, what):
    try:
        return json.loads(read_text(path, CheckError, what))
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: the {what} is no JSON ({error})") from None


def to_nm(micrometres, where):
    """Whole nanometres of a length in µm; a finer value is an error that names WHERE."""
    if isinstance(micrometres, bool) or not isinstance(micrometres, (int, float, str, decimal.Decimal)):
        raise CheckError(f"{where} is {json.dumps(micrometres)}, no number")
    try:
        nanometres = decimal.Decimal(str(micrometres)) * 1000
    except decimal.InvalidOperation:
        raise CheckError(f"{where} is {micrometres}, no number") from None
    if not nanometres.is_finite() or nanometres != nanometres.to_integral_value():
        raise CheckError(f"{where} is {micrometres} µm, not a whole nanometre")
    return int(nanometres)


def read_rules(path):
    data = read_json(path, "rule file")
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise CheckError(f"{path}: the rule file has no drc_rules object")
    rules = {}
    for name in RULES:
        if name not in data["drc_rules"]:
            raise CheckError(f"{path}: rule {name} ({RULES[name]}) is missing")
        value = data["drc_rules"][name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CheckError(f"{path}: rule {name} is {json.dumps(value)}, no number")
        rules[name] = to_nm(value, f"{path}: rule {name}")
        if rules[name] < 0:
            raise CheckError(f"{path}: rule {name} is negative")
    return rules


def read_site_size(path):
    """The width and height of the kit's SITE in nm."""
    text = read_text(path, CheckError, "kit LEF")
    match = re.search(r"^\s*SITE\s+" + SITE + r"\s*$(.*?)^\s*END\s+" + SITE + r"\s*$", text, re.M | re.S)
    if not match:
        raise CheckError(f"{path}: no SITE {SITE}")
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
    if not size:
        raise CheckError(f"{path}: SITE {SITE} has no SIZE")
    width = to_nm(size.group(1), f"{path}: the width of SITE {SITE}")
    height = to_nm(size.group(2), f"{path}: the height of SITE {SITE}")
    if width <= 0 or height <= 0:
        raise CheckError(f"{path}: SITE {SITE} has no width or no height")
    return width, height


def read_macro_size(path, cell):
    text = read_text(path, CheckError, "LEF")
    match = re.search(r"^\s*MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^\s*END\s+" + re.escape(cell) + r"\s*$", text,
                      re.M | re.S)
    if not match:
        raise CheckError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise CheckError(f"{path}: MACRO {cell} has no SIZE")
    return (to_nm(size.group(1), f"{path}: the width of MACRO {cell}"),
            to_nm(size.group(2), f"{path}: the height of MACRO {cell}"))


def macro_rows(path, cell, site_height):
    """The count of rows, one or two, that the height of MACRO CELL of a LEF file takes."""
    height = read_macro_size(path, cell)[1]
    if height not in (site_height, 2 * site_height):
        raise CheckError(f"{path}: MACRO {cell} is {height} nm high, neither one row ({site_height} nm) nor two "
                         f"({2 * site_height} nm)")
    return height // site_height


def read_layer_numbers(path):
    text = read_text(path, CheckError, "layer properties file")
    try:
        root = xml.etree.ElementTree.fromstring(text)
    except xml.etree.ElementTree.ParseError as error:
        raise CheckError(f"{path}: the layer properties file is no XML ({error})") from None
    numbers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            numbers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    layers = {}
    for key, name in DRAWN_LAYERS.items():
        if name not in numbers:
            raise CheckError(f"{path}: no layer {name}")
        layers[key] = numbers[name]
    return layers


# the CDL

def spice_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise CheckError(f"{where} is {text}, no length")
    value = decimal.Decimal(match.group(1)).scaleb(SPICE_SCALE[match.group(2)] + 9)
    if value != value.to_integral_value():
        raise CheckError(f"{where} is {text}, not a whole nanometre")
    return int(value)


def spice_count(text, where):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise CheckError(f"{where} is {text}, no count of one or more")
    return int(text)


def read_cdl(path, cell):
    """The ports and transistors of subcircuit CELL of a CDL file."""
    text = read_text(path, CheckError, "CDL")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, devices, inside, found, directions = None, [], False, False, None
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if inside and words and words[0].lower() == "*.pininfo":
            if directions is not None:
                raise CheckError(f"{where}: a second *.PININFO in .SUBCKT {cell}")
            directions = read_pininfo(words[1:], ports, where)
            continue
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise CheckError(f"{where}: .SUBCKT inside .SUBCKT {cell}")
            if len(words) >= 2 and words[1] == cell:
                if found:
                    raise CheckError(f"{where}: a second .SUBCKT {cell}")
                inside, found, ports = True, True, words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "m":
            raise CheckError(f"{where}: unparsed line in .SUBCKT {cell}: {line.strip()}")
        devices.append(read_device(words, where))
    if not found:
        raise CheckError(f"{path}: no .SUBCKT {cell}")
    if inside:
        raise CheckError(f"{path}: .SUBCKT {cell} has no .ENDS")
    if not devices:
        raise CheckError(f"{path}: .SUBCKT {cell} holds no transistor")
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise CheckError(f"{path}: .SUBCKT {cell} names a transistor twice")
    return {"cell": cell, "ports": ports, "devices": devices, "directions": directions, "path": path}


def read_pininfo(entries, ports, where):
    directions = {}
    for entry in entries:
        pin, colon, direction = entry.rpartition(":")
        if not colon or not pin or direction.upper() not in DIRECTIONS:
            raise CheckError(f"{where}: *.PININFO entry {entry} is no PIN:I, PIN:O or PIN:B")
        if pin not in ports:
            raise CheckError(f"{where}: *.PININFO names {pin}, which is no port")
        directions[pin] = DIRECTIONS[direction.upper()]
    return directions


def read_device(words, where):
    if len(words) < 6:
        raise CheckError(f"{where}: transistor {words[0]} needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CheckError(f"{where}: transistor {name} has model {model}, not one of {', '.join(MODELS)}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise CheckError(f"{where}: transistor {name} has a parameter {word} that is no key=value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise CheckError(f"{where}: transistor {name} has no {key}")
    row = MODELS[model]
    device = {
        "name": name, "row": row, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "w": spice_nm(parameters["w"], f"{where}: w of {name}"),
        "l": spice_nm(parameters["l"], f"{where}: l of {name}"),
        "fingers": spice_count(parameters.get("ng", "1"), f"{where}: ng of {name}"),
        "where": where,
    }
    if spice_count(parameters.get("m", "1"), f"{where}: m of {name}") != 1:
        raise CheckError(f"{where}: transistor {name} has m={parameters['m']}; the rows hold m=1 devices")
    if bulk != ROW_BULK[row]:
        raise CheckError(f"{where}: {ROW_NAMES[row]} transistor {name} has bulk {bulk}, not {ROW_BULK[row]}")
    return device


def check_devices(netlist, rules):
    for device in netlist["devices"]:
        if device["l"] < rules["Gat_a"]:
            raise CheckError(f"{device['where']}: transistor {device['name']} has l={device['l']} nm, "
                             f"under Gat_a ({rules['Gat_a']} nm)")
        finger = decimal.Decimal(device["w"]) / device["fingers"]
        if finger > ROW_FINGER_NM[device["row"]]:
            raise CheckError(f"{device['where']}: transistor {device['name']} has fingers of {finger} nm, wider than "
                             f"the {ROW_NAMES[device['row']]} row ({ROW_FINGER_NM[device['row']]} nm)")
    counts = {row: sum(d["fingers"] for d in netlist["devices"] if d["row"] == row) for row in ROW_NAMES}
    if counts["n"] != counts["p"] or counts["n"] == 0:
        raise CheckError(f"{netlist['cell']}: {counts['n']} nmos and {counts['p']} pmos fingers; every gate "
                         "column of the template holds one finger of each")
    return counts["n"]


def diffusion_net(device, boundary):
    """The net of diffusion BOUNDARY (0 to fingers) of a device with its source on the left."""
    return device["source"] if boundary % 2 == 0 else device["drain"]


def open_nets(netlist):
    """Nets whose shared diffusion may go without a contact: no port, no gate, and exactly two diffusions
    in the cell, which then are the one shared diffusion."""
    diffusions, gates = {}, set()
    for device in netlist["devices"]:
        gates.add(device["gate"])
        for boundary in range(device["fingers"] + 1):
            net = diffusion_net(device, boundary)
            diffusions[net] = diffusions.get(net, 0) + 1
    return {net for net, count in diffusions.items()
            if count == 2 and net not in gates and net not in netlist["ports"]}


# double height

def split_halves(netlist):
    """The lower half (the units that drive an output port, and the units that share a port with them) and the
    upper half of a double-height cell. A unit is a group of transistors joined by uncontacted shared diffusions,
    such as one leg of a stack."""
    if netlist["directions"] is None:
        raise CheckError(f"{netlist['path']}: .SUBCKT {netlist['cell']} has no *.PININFO, so its outputs are not "
                         "known for the split of the double-height cell")
    outputs = {pin for pin, direction in netlist["directions"].items() if direction == "output"}
    if not outputs:
        raise CheckError(f"{netlist['path']}: .SUBCKT {netlist['cell']} has no output in its *.PININFO")

    # units, joined through the nets that may stay uncontacted
    devices = netlist["devices"]
    unit = list(range(len(devices)))

    def root(k):
        while unit[k] != k:
            unit[k] = unit[unit[k]]
            k = unit[k]
        return k

    inner = open_nets(netlist)
    for net in sorted(inner):
        holders = [k for k, device in enumerate(devices) if net in (device["drain"], device["source"])]
        for k in holders[1:]:
            unit[root(k)] = root(holders[0])
    below = {root(k) for k, device in enumerate(devices) if {device["drain"], device["source"]} & outputs}
    if not below:
        raise CheckError(f"{netlist['cell']}: no transistor drives an output, so the lower half of the double-height "
                         "cell is empty")
    # a pin is one piece of Metal1, so a unit on a port of the lower half joins it
    signal_ports = set(netlist["ports"]) - set(SUPPLIES)
    while True:
        lower_ports = {net for k, device in enumerate(devices) if root(k) in below
                       for net in (device["drain"], device["gate"], device["source"]) if net in signal_ports}
        joining = {root(k) for k, device in enumerate(devices) if root(k) not in below
                   and lower_ports & {device["drain"], device["gate"], device["source"]}}
        if not joining:
            break
        below |= joining
    members = {"lower": [d for k, d in enumerate(devices) if root(k) in below],
               "upper": [d for k, d in enumerate(devices) if root(k) not in below]}
    if not members["upper"]:
        raise CheckError(f"{netlist['cell']}: every transistor lies in a unit that drives an output or shares a port "
                         "with one, so the upper half of the double-height cell is empty")

    # nets of both halves leave each half as a port would
    def nets(group):
        return {net for device in group for net in (device["drain"], device["gate"], device["source"])}
    crossing = sorted((nets(members["lower"]) & nets(members["upper"])) - set(SUPPLIES))
    halves = {}
    for half in HALVES:
        used = nets(members[half])
        ports = [port for port in netlist["ports"] if port in used or port in SUPPLIES]
        ports += [net for net in crossing if net not in ports]
        halves[half] = {"cell": f"{netlist['cell']} ({half} half)", "ports": ports, "devices": members[half],
                        "directions": None, "path": netlist["path"]}
    return halves, crossing


# the model

class Solver:
    """A z3 solver with a fixed seed and a limit by count on every call."""

    def __init__(self, z3, rlimit, seed):
        self.z3 = z3
        self.rlimit = rlimit
        self.solver = z3.Solver()
        self.solver.set("random_seed", seed)
        self.solver.set("rlimit", rlimit)
        self.used = 0
        self.largest = 0

    def count(self, what):
        statistics = self.solver.statistics()
        if "rlimit count" not in statistics.keys():
            raise CheckError(f"{what}: z3 gives no rlimit count")
        return int(statistics.get_key_value("rlimit count"))

    def check(self, what):
        before = self.count(what)
        outcome = self.solver.check()
        used = self.count(what) - before
        self.used += used
        self.largest = max(self.largest, used)
        # z3 looks at its count only now and then, so a call may end a little past the limit
        if used > self.rlimit:
            raise CheckError(f"{what}: z3 used {used}, past the rlimit of {self.rlimit}")
        if outcome == self.z3.unknown:
            raise CheckError(f"{what}: z3 returned unknown ({self.solver.reason_unknown()}) within the rlimit "
                             f"of {self.rlimit}")
        return outcome == self.z3.sat


class PlacementModel:
    """Both device rows of one cell on shared gate columns. Lengths are in half nanometres, so that the
    centre of a gate of odd length is whole."""

    def __init__(self, z3, netlist, rules, site_nm, rlimit, seed):
        self.z3 = z3
        self.netlist = netlist
        self.rules = rules
        self.site = 2 * site_nm
        self.columns = check_devices(netlist, rules)
        self.solver = Solver(z3, rlimit, seed)
        self.nets = {}
        self.build()

    def half(self, rule):
        return self.rules[rule]

    def full(self, rule):
        return 2 * self.rules[rule]

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

    def build(self):
        z3, add = self.z3, self.solver.solver.add
        columns = self.columns
        self.sites = z3.Int("sites")
        self.width = self.sites * self.site
        add(self.sites >= 1)

        # gate columns, shared by both rows
        self.x = [z3.Int(f"x_{c}") for c in range(columns)]
        pad = self.full("Cnt_a") + 2 * self.full("Cnt_d")
        for c in range(1, columns):
            # pads of neighbouring columns may stand at one level
            add(self.x[c] - self.x[c - 1] >= pad + self.full("Gat_b"))
        # pads Gat.b apart across the outline, from half of it on each side
        add(self.x[0] - pad // 2 >= self.half("Gat_b"))
        add(self.width - self.x[-1] - pad // 2 >= self.half("Gat_b"))

        # net numbers in the order of the CDL, so that the model does not depend on Python's string hashing
        for device in self.netlist["devices"]:
            for net in (device["drain"], device["gate"], device["source"]):
                self.net_id(net)
        openable = sorted(self.net_id(net) for net in open_nets(self.netlist))
        self.start, self.flip, self.kinds = {}, {}, {}
        for row in ROW_NAMES:
            self.build_row(row, openable)

    def build_row(self, row, openable):
        z3, add = self.z3, self.solver.solver.add
        columns = self.columns
        devices = [d for d in self.netlist["devices"] if d["row"] == row]

        # order and flip: an unflipped device has its source on the left, as in the generator's report
        for device in devices:
            name = device["name"]
            self.start[name] = z3.Int(f"start_{name}")
            self.flip[name] = z3.Bool(f"flip_{name}")
            add(self.start[name] >= 0, self.start[name] + device["fingers"] <= columns)
        for i, a in enumerate(devices):
            for b in devices[i + 1:]:
                add(z3.Or(self.start[a["name"]] + a["fingers"] <= self.start[b["name"]],
                          self.start[b["name"]] + b["fingers"] <= self.start[a["name"]]))

        # nets either side of each diffusion boundary, gate half lengths of each column
        left = [None] + [z3.Int(f"{row}_left_{j}") for j in range(1, columns + 1)]
        right = [z3.Int(f"{row}_right_{j}") for j in range(columns)] + [None]
        half_length = [z3.Int(f"{row}_half_length_{c}") for c in range(columns)]
        inside = [[] for _ in range(columns + 1)]
        for device in devices:
            start, flip, fingers = self.start[device["name"]], self.flip[device["name"]], device["fingers"]
            for s in range(columns - fingers + 1):
                for c in range(s, s + fingers):
                    add(z3.Implies(start == s, half_length[c] == device["l"]))
                for j in range(s + 1, s + fingers):
                    inside[j].append(start == s)
                for flipped in (False, True):
                    placed = z3.And(start == s, flip if flipped else z3.Not(flip))
                    for i in range(fingers + 1):
                        net = self.net_id(diffusion_net(device, fingers - i if flipped else i))
                        if i < fingers:
                            add(z3.Implies(placed, right[s + i] == net))
                        if i > 0:
                            add(z3.Implies(placed, left[s + i] == net))

        # what each boundary between two columns holds
        kinds = []
        for j in range(1, columns):
            internal = z3.Or(inside[j]) if inside[j] else z3.BoolVal(False)
            same = left[j] == right[j]
            may_open = z3.Or([left[j] == net for net in openable]) if openable else z3.BoolVal(False)
            broken = z3.And(z3.Not(internal), z3.Not(same))
            opened = z3.And(z3.Not(internal), same, may_open)
            kinds.append((broken, opened))
        self.kinds[row] = kinds

        # Contacts and Activ edges between the gates. Boundary j lies left of column j; its contact on the
        # left side is near[j] and on the right side far[j], one and the same contact unless the Activ breaks.
        contact_half = self.half("Cnt_a")
        to_gate, enclosure = self.full("Cnt_f"), self.full("Cnt_c")
        contact_pitch = self.full("Cnt_a") + self.full("Cnt_b")
        x = self.x
        near = [z3.Int(f"{row}_contact_{j}_left") for j in range(columns + 1)]
        far = [z3.Int(f"{row}_contact_{j}_right") for j in range(columns + 1)]
        contacted = [z3.BoolVal(True)]
        for j in range(1, columns):
            broken, opened = kinds[j - 1]
            gate_right = x[j - 1] + half_length[j - 1]
            gate_left = x[j] - half_length[j]
            edge_left, edge_right = z3.Int(f"{row}_activ_{j}_left"), z3.Int(f"{row}_activ_{j}_right")
            contacted.append(z3.Not(opened))
            # an uncontacted shared diffusion needs only the poly space
            add(z3.Implies(opened, gate_left - gate_right >= self.full("Gat_b")))
            # a contacted shared diffusion holds one contact Cnt.f from both gates
            add(z3.Implies(z3.And(z3.Not(broken), z3.Not(opened)), z3.And(
                near[j] == far[j],
                near[j] - contact_half - gate_right >= to_gate,
                gate_left - (far[j] + contact_half) >= to_gate)))
            # a break holds the contacted ends of two Activ pieces Act.b apart
            add(z3.Implies(broken, z3.And(
                near[j] - contact_half - gate_right >= to_gate,
                edge_left - (near[j] + contact_half) >= enclosure,
                edge_right - edge_left >= self.full("Act_b"),
                far[j] - contact_half - edge_right >= enclosure,
                gate_left - (far[j] + contact_half) >= to_gate,
                far[j] - near[j] >= contact_pitch)))
        contacted.append(z3.BoolVal(True))

        # contacted row ends, with the Activ half of Act.b inside the outline
        first_edge, last_edge = z3.Int(f"{row}_activ_0"), z3.Int(f"{row}_activ_{columns}")
        add(x[0] - half_length[0] - (far[0] + contact_half) >= to_gate)
        add(far[0] - contact_half - first_edge >= enclosure)
        add(first_edge >= self.half("Act_b"))
        add(near[columns] - contact_half - (x[-1] + half_length[-1]) >= to_gate)
        add(last_edge - (near[columns] + contact_half) >= enclosure)
        add(self.width - last_edge >= self.half("Act_b"))

        # neighbouring contacts of the row, with only uncontacted diffusions between them
        for i in range(columns):
            for j in range(i + 1, columns + 1):
                between = [z3.Not(contacted[k]) for k in range(i + 1, j)]
                add(z3.Implies(z3.And(contacted[i], contacted[j], *between), near[j] - far[i] >= contact_pitch))

    # queries

    def fix(self, placement):
        """Constraints that hold PLACEMENT: {row: [{device, start, flipped}]}."""
        z3 = self.z3
        fixed = []
        names = {d["name"]: d for d in self.netlist["devices"]}
        seen = set()
        for row, items in placement.items():
            for item in items:
                name = item["device"]
                if name not in names or names[name]["row"] != row:
                    raise CheckError(f"the placement puts {name} in the {ROW_NAMES[row]} row, which has no such "
                                     "transistor in the CDL")
                seen.add(name)
                flip = self.flip[name]
                fixed += [self.start[name] == item["start"], flip if item["flipped"] else z3.Not(flip)]
        missing = sorted(set(names) - seen)
        if missing:
            raise CheckError(f"the placement leaves out {', '.join(missing)}")
        return fixed

    def least(self, what, extra=()):
        """The least sites with the constraints EXTRA, and the placement found there; None if none fits."""
        solver = self.solver.solver
        solver.push()
        try:
            for constraint in extra:
                solver.add(constraint)
            if not self.solver.check(what):
                return None
            best = self.read(solver.model())
            while True:
                solver.add(self.sites < best["sites"])
                if not self.solver.check(what):
                    return best
                best = self.read(solver.model())
        finally:
            solver.pop()

    def fits(self, what, extra):
        solver = self.solver.solver
        solver.push()
        try:
            for constraint in extra:
                solver.add(constraint)
            return self.solver.check(what)
        finally:
            solver.pop()

    def read(self, model):
        rows = {}
        for row in ROW_NAMES:
            items = [{"device": d["name"], "start": model.eval(self.start[d["name"]]).as_long(),
                      "flipped": self.z3.is_true(model.eval(self.flip[d["name"]], model_completion=True))}
                     for d in self.netlist["devices"] if d["row"] == row]
            rows[row] = sorted(items, key=lambda item: item["start"])
        return {"sites": model.eval(self.sites).as_long(), "rows": rows}


# the generator's views

def report_placement(report, key, path, half=None):
    part = report.get(key)
    if not isinstance(part, dict):
        raise CheckError(f"{path}: no {key} object")
    if half is not None:
        part = part.get(half)
        key = f"{key} {half}"
        if not isinstance(part, dict):
            raise CheckError(f"{path}: no {key} object")
    rows = part.get("rows")
    if not isinstance(rows, dict) or set(rows) != set(ROW_NAMES):
        raise CheckError(f"{path}: {key} has no rows n and p")
    placement = {}
    for row in ROW_NAMES:
        if not isinstance(rows[row], list):
            raise CheckError(f"{path}: {key} row {row} is no list")
        placement[row] = []
        for item in rows[row]:
            if (not isinstance(item, dict) or not isinstance(item.get("device"), str)
                    or not isinstance(item.get("start"), int) or isinstance(item.get("start"), bool)
                    or not isinstance(item.get("flipped"), bool)):
                raise CheckError(f"{path}: {key} row {row} has an entry that is not device, start and flipped")
            placement[row].append({k: item[k] for k in ("device", "start", "flipped")})
    sites = part.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise CheckError(f"{path}: {key} has no sites")
    spacers = part.get("spacers", [])
    if not isinstance(spacers, list) or not all(isinstance(s, int) and not isinstance(s, bool) for s in spacers):
        raise CheckError(f"{path}: {key} spacers are no list of counts")
    return {"sites": sites, "rows": placement, "spacers": sum(spacers), "width_nm": part.get("width_nm")}


def half_geometry(geometry, half, row_height, path):
    """The geometry of one half of a double-height cell as a single-height cell: the lower half as drawn, the upper
    half mirrored about the cell's middle so that its nmos row comes first."""
    if not isinstance(geometry, dict) or not isinstance(geometry.get("shapes"), list):
        raise CheckError(f"{path}: no shapes")
    if geometry.get("height") != 2 * row_height:
        raise CheckError(f"{path}: height {geometry.get('height')} nm, not the two rows ({2 * row_height} nm) of a "
                         "double-height cell")
    if half == "lower":
        return dict(geometry, height=row_height)
    shapes = []
    for shape in geometry["shapes"]:
        rect = shape.get("rect") if isinstance(shape, dict) else None
        if isinstance(rect, list) and len(rect) == 4 and all(isinstance(v, int) for v in rect):
            top = 2 * row_height
            shape = dict(shape, rect=[rect[0], top - rect[3], rect[2], top - rect[1]])
        shapes.append(shape)
    return dict(geometry, shapes=shapes, height=row_height)


def drawn_columns(geometry, layers, path):
    """The gate column x positions of each row and the boundaries where a row's Activ is broken."""
    if not isinstance(geometry, dict) or not isinstance(geometry.get("shapes"), list):
        raise CheckError(f"{path}: no shapes")
    height = geometry.get("height")
    if not isinstance(height, int) or height <= 0:
        raise CheckError(f"{path}: no height")

    def rectangles(layer):
        found = []
        for shape in geometry["shapes"]:
            if not isinstance(shape, dict) or (shape.get("layer"), shape.get("datatype")) != layer:
                continue
            rect = shape.get("rect")
            if not isinstance(rect, list) or len(rect) != 4 or not all(isinstance(v, int) for v in rect):
                raise CheckError(f"{path}: a shape on layer {layer[0]}/{layer[1]} has no rect of four integers")
            found.append(rect)
        return found

    # device Activ lies between the ties, which straddle y = 0 and y = height
    activ = [r for r in rectangles(layers["activ"]) if r[1] > 0 and r[3] < height]
    poly = rectangles(layers["poly"])
    drawn = {}
    for row in ROW_NAMES:
        pieces = sorted(r for r in activ if ((r[1] + r[3]) < height) == (row == "n"))
        if not pieces:
            raise CheckError(f"{path}: no {ROW_NAMES[row]} Activ")
        gates = sorted({(r[0] + r[2], r[2] - r[0]) for r in poly for piece in pieces
                        if r[1] <= piece[1] and r[3] >= piece[3] and r[0] < piece[2] and r[2] > piece[0]})
        breaks = []
        for a, b in zip(pieces, pieces[1:]):
            inner = [k for k, (centre, _) in enumerate(gates) if a[2] * 2 < centre]
            if not inner or inner[0] == 0:
                raise CheckError(f"{path}: the {ROW_NAMES[row]} Activ is broken where no gate stands on both sides")
            breaks.append(inner[0])
        drawn[row] = {"x2": [centre for centre, _ in gates], "breaks": breaks}
    if drawn["n"]["x2"] != drawn["p"]["x2"]:
        raise CheckError(f"{path}: the nmos and pmos gates stand in different columns")
    return drawn


# one cell

def check_cell(z3, cell, paths, rules, site, layers, options):
    site_nm, site_height = site
    netlist = read_cdl(paths["cdl"], cell)
    report = read_json(paths["report"], "generator report")
    if not isinstance(report, dict):
        raise CheckError(f"{paths['report']}: the generator report is no JSON object")
    final_nm = read_macro_size(paths["lef"], cell)[0]
    if final_nm % site_nm:
        raise CheckError(f"{paths['lef']}: MACRO {cell} is {final_nm} nm wide, no whole count of sites")
    final = final_nm // site_nm
    geometry = read_json(paths["geometry"], "geometry file") if paths.get("geometry") else None

    result = {"generator": GENERATOR, "cell": cell, "commit": options.commit, "site_nm": site_nm,
              "rules_nm": rules, "rlimit": options.rlimit, "seed": options.seed}
    if macro_rows(paths["lef"], cell, site_height) == 1:
        part = check_part(z3, cell, netlist, None, report, paths, rules, site_nm, options)
        result.update(rows_high=1, check=part["check"], placement=part["placement"], greedy=part["greedy"])
        parts = [part]
    else:
        halves, crossing = split_halves(netlist)
        parts = {half: check_part(z3, f"{cell} {half} half", halves[half], half, report, paths, rules, site_nm,
                                  options) for half in HALVES}
        result.update(rows_high=2, crossing=crossing, halves={
            half: {"devices": [d["name"] for d in halves[half]["devices"]], **{key: part[key] for key in
                                                                               ("check", "placement", "greedy")}}
            for half, part in parts.items()})
        # the wider half sets the width of the cell
        result["check"] = {"sites": max(part["check"]["sites"] for part in parts.values())}
        for key in ("placement", "greedy"):
            result[key] = {"sites": max(part[key]["sites"] for part in parts.values()),
                           "fits_sites": max(part[key]["fits_sites"] for part in parts.values())}
        parts = [parts[half] for half in HALVES]

    # the final width: the built LEF, which must agree with the report
    if final != result["placement"]["sites"]:
        raise CheckError(f"{cell}: {paths['lef']} is {final} sites wide, but the placement of {paths['report']} "
                         f"takes {result['placement']['sites']}")
    result["final_sites"] = final

    # the drawn gate columns and Activ breaks of the generator's placement
    if geometry is not None:
        if geometry.get("width") != final_nm:
            raise CheckError(f"{paths['geometry']}: width {geometry.get('width')} nm, but the LEF gives {final_nm}")
        for part in parts:
            drawn_geometry = geometry if part["half"] is None else half_geometry(geometry, part["half"], site_height,
                                                                                 paths["geometry"])
            check_drawn(z3, part, drawn_geometry, layers, paths, final)
    result["geometry_checked"] = geometry is not None

    result["greedy_sites"] = result["greedy"]["sites"]
    result["miss"] = result["check"]["sites"] < final
    result["rlimit_used"] = sum(part["model"].solver.used for part in parts)
    result["rlimit_largest"] = max(part["model"].solver.largest for part in parts)
    return result


def check_part(z3, what, netlist, half, report, paths, rules, site_nm, options):
    """The least width of a single-height cell or of one half of a double-height cell, and the widths of the
    generator's and greedy's placements of it in the same model."""
    model = PlacementModel(z3, netlist, rules, site_nm, options.rlimit, options.seed)
    least = model.least(f"{what}: least width")
    if least is None:
        raise CheckError(f"{what}: no placement fits at any width")
    part = {"half": half, "model": model, "check": least}
    for key in ("placement", "greedy"):
        placed = report_placement(report, key, paths["report"], half)
        label = f"{what}: the {key} of {paths['report']}"
        try:
            fixed = model.fix(placed["rows"])
        except CheckError as error:
            raise CheckError(f"{label}: {error}") from None
        fitted = model.least(label, fixed)
        if fitted is None:
            raise CheckError(f"{label} fits the check's model at no width")
        if fitted["sites"] > placed["sites"]:
            raise CheckError(f"{label} takes {placed['sites']} sites, but the check's model needs {fitted['sites']} "
                             "for it")
        part[key] = {"sites": placed["sites"], "spacers": placed["spacers"], "fits_sites": fitted["sites"],
                     "rows": placed["rows"]}
    return part


def check_drawn(z3, part, geometry, layers, paths, final):
    model, where = part["model"], paths["geometry"] + (f" ({part['half']} half)" if part["half"] else "")
    drawn = drawn_columns(geometry, layers, where)
    if len(drawn["n"]["x2"]) != model.columns:
        raise CheckError(f"{where}: {len(drawn['n']['x2'])} gate columns, but {paths['cdl']} has {model.columns}")
    extra = model.fix(part["placement"]["rows"])
    extra.append(model.sites == final)
    extra += [x == centre for x, centre in zip(model.x, drawn["n"]["x2"])]
    for row in ROW_NAMES:
        for j, (broken, _) in enumerate(model.kinds[row], 1):
            extra.append(broken if j in drawn[row]["breaks"] else z3.Not(broken))
    if not model.fits(f"{model.netlist['cell']}: drawn columns", extra):
        raise CheckError(f"{model.netlist['cell']}: the gate columns and Activ breaks of {where} do not fit the "
                         f"check's model with the placement of {paths['report']}")


# signoff/pending

def pending_rows(path):
    rows = {}
    for number, line in enumerate(read_text(path, CheckError, "pending list").splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if words[0].startswith("resolve:"):
            if len(words) < 2 or not words[1].strip():
                raise CheckError(f"{path}:{number}: row {words[0]} gives no reason")
            if words[0] in rows:
                raise CheckError(f"{path}:{number}: row {words[0]} is there twice")
            rows[words[0]] = words[1].strip()
    return rows


def miss_reason(result):
    return (f"The independent placement check places {result['cell']} in {result['check']['sites']} sites and "
            f"the generator in {result['final_sites']}.")


def judge_pending(results, path):
    rows = pending_rows(path)
    problems = []
    for result in results:
        key = f"resolve:{result['cell']}"
        if result["miss"] and key not in rows:
            problems.append(f"{path}: no row {key} for the miss: {miss_reason(result)}")
        if not result["miss"] and key in rows:
            problems.append(f"{path}: row {key} has no miss behind it: the check places {result['cell']} in "
                            f"{result['check']['sites']} sites and the generator in {result['final_sites']}")
    checked = {f"resolve:{result['cell']}" for result in results}
    for key in sorted(set(rows) - checked):
        problems.append(f"{path}: row {key} has no miss behind it: the check did not run on {key.split(':', 1)[1]}")
    return problems


# command line

def head_commit():
    try:
        result = subprocess.run(["git", "-C", REPOSITORY, "rev-parse", "HEAD"], capture_output=True, text=True,
                                check=False)
    except OSError as error:
        raise CheckError(f"cannot run git to read the commit ({error.strerror}); give --commit") from None
    if result.returncode != 0:
        raise CheckError(f"git rev-parse HEAD failed: {result.stderr.strip()}; give --commit")
    return result.stdout.strip()


def kit_path(given, relative):
    if given is not None:
        return given
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set, so the kit's files cannot be found")
    return os.path.join(os.environ["PDK_ROOT"], relative)


def load_z3():
    try:
        import z3
    except ImportError:
        raise CheckError(f"{sys.executable} has no z3 module; run the check with the python of build/venv, "
                         "which has z3-solver") from None
    return z3


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of one or more")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(description="Find each cell's least width in sites with an own z3 placement "
                                                 "model, and compare it with the generator's.")
    commands = parser.add_subparsers(dest="command", required=True)
    solve = commands.add_parser("solve", help="print the least width and placement of cells of CDL files")
    solve.add_argument("cdl", nargs="+", help="CDL files, each holding the cell of its file name")
    solve.add_argument("--lef-dir", help="folder of CELL.lef, whose height gives one row or two (default: one row)")
    check = commands.add_parser("check", help="compare the least widths with the built cells and signoff/pending")
    check.add_argument("cells", nargs="+", help="cells to check")
    check.add_argument("--cdl-dir", default="cdl", help="folder of CELL.cdl (cdl)")
    check.add_argument("--reports", default="build/reports", help="folder of the generator's CELL.json")
    check.add_argument("--lef-dir", default="build/lef", help="folder of the built CELL.lef")
    check.add_argument("--geometry", help="folder of the built CELL.json geometry, whose gate columns are checked")
    check.add_argument("--pending", default="signoff/pending", help="the pending list")
    check.add_argument("--out", required=True, help="folder for the results, one CELL.json a cell")
    check.add_argument("--commit", help="commit of the run (default: git rev-parse HEAD)")
    for command in (solve, check):
        command.add_argument("--rules", help=f"the kit's rule values (default: $PDK_ROOT/{RULE_FILE})")
        command.add_argument("--kit-lef", help=f"the kit's cell LEF with SITE {SITE} (default: $PDK_ROOT/{CELL_LEF})")
        command.add_argument("--rlimit", type=positive, default=DEFAULT_RLIMIT, help="z3 rlimit of every call")
        command.add_argument("--seed", type=int, default=DEFAULT_SEED, help="z3 random seed")
    check.add_argument("--layers", help=f"the kit's layer properties (default: $PDK_ROOT/{LAYER_FILE})")
    return parser.parse_args(argv[1:])


def least_of(z3, what, netlist, rules, site_nm, options):
    model = PlacementModel(z3, netlist, rules, site_nm, options.rlimit, options.seed)
    least = model.least(f"{what}: least width")
    if least is None:
        raise CheckError(f"{what}: no placement fits at any width")
    return least, model.solver.used


def solve(options, z3, rules, site):
    site_nm, site_height = site
    results = []
    for path in options.cdl:
        cell = os.path.splitext(os.path.basename(path))[0]
        netlist = read_cdl(path, cell)
        rows = macro_rows(os.path.join(options.lef_dir, f"{cell}.lef"), cell, site_height) if options.lef_dir else 1
        if rows == 1:
            least, used = least_of(z3, cell, netlist, rules, site_nm, options)
            results.append({"cell": cell, "sites": least["sites"], "width_nm": least["sites"] * site_nm,
                            "rows": least["rows"], "rlimit_used": used})
            continue
        halves, crossing = split_halves(netlist)
        solved, used = {}, 0
        for half in HALVES:
            least, half_used = least_of(z3, f"{cell} {half} half", halves[half], rules, site_nm, options)
            solved[half] = {"sites": least["sites"], "devices": [d["name"] for d in halves[half]["devices"]],
                            "rows": least["rows"]}
            used += half_used
        sites = max(solved[half]["sites"] for half in HALVES)
        results.append({"cell": cell, "sites": sites, "width_nm": sites * site_nm, "crossing": crossing,
                        "halves": solved, "rlimit_used": used})
    print(json.dumps(results, indent=1))


def check(options, z3, rules, site):
    layers = read_layer_numbers(kit_path(options.layers, LAYER_FILE)) if options.geometry else None
    if options.commit is None:
        options.commit = head_commit()
    results = []
    for cell in options.cells:
        paths = {"cdl": os.path.join(options.cdl_dir, f"{cell}.cdl"),
                 "report": os.path.join(options.reports, f"{cell}.json"),
                 "lef": os.path.join(options.lef_dir, f"{cell}.lef")}
        if options.geometry:
            paths["geometry"] = os.path.join(options.geometry, f"{cell}.json")
        result = check_cell(z3, cell, paths, rules, site, layers, options)
        results.append(result)
        state = "miss" if result["miss"] else "no miss"
        halves = ""
        if result["rows_high"] == 2:
            halves = " (" + ", ".join(f"{half} {result['halves'][half]['check']['sites']}" for half in HALVES) + ")"
        print(f"{cell}: check {result['check']['sites']} sites{halves}, generator {result['final_sites']}, greedy "
              f"{result['greedy_sites']}: {state}")

    problems = judge_pending(results, options.pending)
    if problems:
        raise CheckError("\n".join(problems))

    os.makedirs(options.out, exist_ok=True)
    for result in results:
        with open(os.path.join(options.out, f"{result['cell']}.json"), "w", encoding="utf-8") as output:
            json.dump(result, output, indent=1)
            output.write("\n")


def main(argv):
    options = arguments(argv)
    try:
        z3 = load_z3()
        rules = read_rules(kit_path(options.rules, RULE_FILE))
        site = read_site_size(kit_path(options.kit_lef, CELL_LEF))
        if options.command == "solve":
            solve(options, z3, rules, site)
        else:
            check(options, z3, rules, site)
    except CheckError as error:
        print(f"resolve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
