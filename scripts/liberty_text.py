"""Reads a Liberty file into groups and attributes, and looks up its timing and power tables."""

import bisect
import math
import re

from text_files import finite_number, read_text


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, attribute):
        return self.attributes.get(attribute)


# a quoted string, one punctuation mark, a word, a line continuation or any other single character
TOKEN = re.compile(r'"(?:[^"\\]|\\[\s\S])*"|[(){}:;,]|[^\s(){}:;,"\\]+|\\|(\S)')
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)


def tokens(text, path):
    text = COMMENT.sub(lambda comment: "\n" * comment.group(0).count("\n"), text)
    if "/*" in text:
        raise LibertyError(f"{path}: a comment has no end")
    line_starts = [0] + [match.end() for match in re.finditer("\n", text)]
    result = []
    for match in TOKEN.finditer(text):
        line = bisect.bisect_right(line_starts, match.start())
        if match.group(1) is not None:
            raise LibertyError(f"{path}:{line}: unexpected character {match.group(1)!r}")
        if match.group(0) == "\\":
            continue
        result.append((match.group(0), line))
    return result


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[self.position][1] if self.position < len(self.tokens) else "end"
        raise LibertyError(f"{self.path}:{line}: {message}")

    def next(self, what):
        if self.position >= len(self.tokens):
            self.fail(f"the file ends where {what} should be")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def expect(self, wanted, what):
        token, line = self.next(what)
        if token != wanted:
            self.fail(f"{what} should be {wanted!r}, not {token!r}", line)

    def word(self, what):
        token, line = self.next(what)
        if token in "(){}:;,":
            self.fail(f"{what} should be a name or value, not {token!r}", line)
        return unquote(token)

    def arguments(self):
        args = []
        if self.peek() == ")":
            self.position += 1
            return args
        while True:
            args.append(self.word("an argument"))
            token, line = self.next("',' or ')'")
            if token == ")":
                return args
            if token != ",":
                self.fail(f"arguments should be separated by ',', not {token!r}", line)

    def body(self, group):
        while True:
            token, line = self.next(f"'}}' to close {group.kind} ({', '.join(group.args)})")
            if token == "}":
                return
            if token in "(){}:;,":
                self.fail(f"a statement should start with a name, not {token!r}", line)
            self.statement(group, unquote(token), line)

    def statement(self, group, name, line):
        token, _ = self.next(f"':' or '(' after {name}")
        if token == ":":
            group.attributes[name] = self.word(f"the value of {name}")
            self.expect(";", f"the end of attribute {name}")
        elif token == "(":
            args = self.arguments()
            if self.peek() == "{":
                self.position += 1
                child = Group(name, args, line)
                self.body(child)
                group.groups.append(child)
            else:
                if self.peek() == ";":
                    self.position += 1
                group.attributes[name] = args
        else:
            self.fail(f"{name} should be followed by ':' or '(', not {token!r}")

    def library(self):
        kind = self.word("library")
        if kind != "library":
            self.fail(f"the file should start with library (NAME), not {kind}", self.tokens[0][1])
        self.expect("(", "the name of the library")
        root = Group("library", self.arguments(), self.tokens[0][1])
        self.expect("{", "the body of the library")
        self.body(root)
        if self.position != len(self.tokens):
            self.fail("text after the end of the library")
        return root


def unquote(token):
    if len(token) >= 2 and token[0] == '"' and token[-1] == '"':
        return token[1:-1]
    return token


def read_liberty(path):
    text = read_text(path, LibertyError, "Liberty file")
    return Library(Parser(text, path).library(), path)


class Table:
    """A table over input slew (ns) and load (pF), or one value when both are None."""

    def __init__(self, slews, loads, values, where):
        self.slews = slews
        self.loads = loads
        self.values = values
        self.where = where

    def at(self, slew, load):
        if self.slews is None:
            return self.values[0][0]
        i, t = position(self.slews, slew, "slew", self.where)
        j, u = position(self.loads, load, "load", self.where)
        row = self.values[i]
        next_row = self.values[i + 1] if i + 1 < len(self.slews) else row
        low = row[j] + u * (row[j + 1] - row[j]) if u else row[j]
        high = next_row[j] + u * (next_row[j + 1] - next_row[j]) if u else next_row[j]
        return low + t * (high - low)

    def point(self, slew, load):
        """The value at SLEW and LOAD, each of which must be a value of its index."""
        if self.slews is None:
            return self.values[0][0]
        row = self.values[index_of(self.slews, slew, "slew", self.where)]
        return row[index_of(self.loads, load, "load", self.where)]


def index_of(index, value, quantity, where):
    for k, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-6):
            return k
    raise LibertyError(f"{where}: no {quantity} {value:g} in the index ({', '.join(f'{p:g}' for p in index)})")


def position(index, value, quantity, where):
    """The index i and the fraction t such that value lies between index[i] and index[i + 1]."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {quantity} {value:g} is outside the table "
                           f"({index[0]:g} to {index[-1]:g}), and we do not extrapolate")
    i = min(bisect.bisect_right(index, value) - 1, len(index) - 1)
    if i == len(index) - 1:
        return i, 0.0
    return i, (value - index[i]) / (index[i + 1] - index[i])


SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "leakage_power_unit": "1pW",
}


class Library:
    def __init__(self, root, path):
        self.root = root
        self.path = path
        self.check_units()
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in root.children(kind):
                self.templates[template.name()] = template
        self.cells = {}
        for cell in root.children("cell"):
            if cell.name() in self.cells:
                raise LibertyError(f"{path}:{cell.line}: cell {cell.name()} is defined twice")
            self.cells[cell.name()] = cell

    def check_units(self):
        for attribute, unit in UNITS.items():
            value = self.root.get(attribute)
            if value is None:
                raise LibertyError(f"{self.path}: the library has no {attribute}")
            if value.lower() != unit.lower():
                raise LibertyError(f"{self.path}: {attribute} is {value}, and we read only {unit}")
        load_unit = self.root.get("capacitive_load_unit")
        if load_unit is None:
            raise LibertyError(f"{self.path}: the library has no capacitive_load_unit")
        if [value.lower() for value in load_unit] != ["1", "pf"]:
            raise LibertyError(f"{self.path}: capacitive_load_unit is ({', '.join(load_unit)}), "
                               "and we read only (1, pf)")

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def pin(self, cell, name):
        pins = [pin for pin in self.cell(cell).children("pin") if pin.name() == name]
        if not pins:
            raise LibertyError(f"{self.path}: cell {cell} has no pin {name}")
        if len(pins) > 1:
            raise LibertyError(f"{self.path}:{pins[1].line}: cell {cell} has pin {name} twice")
        return pins[0]

    def pin_attribute(self, cell, pin, attribute):
        group = self.pin(cell, pin)
        value = group.get(attribute)
        if value is None:
            raise LibertyError(f"{self.path}:{group.line}: pin {pin} of cell {cell} has no {attribute}")
        return value

    def pin_number(self, cell, pin, attribute):
        return self.number(self.pin(cell, pin), attribute, f"pin {pin} of cell {cell}")

    def arc(self, kind, cell, pin, related_pin, when=None, timing_type=None):
        """The one timing or internal_power group (KIND) of PIN of CELL from RELATED_PIN, and its name.

        A WHEN of None asks for the group without a when. TIMING_TYPE is for timing groups, where a
        missing one is combinational.
        """
        name = f"{kind} of cell {cell} from {related_pin} to {pin}"
        if kind == "timing":
            timing_type = timing_type or "combinational"
            name += f" {timing_type}"
        elif timing_type is not None:
            raise LibertyError(f"{self.path}: {kind} groups have no timing_type")
        if when is not None:
            name += f" when {when}"
        groups = [group for group in self.pin(cell, pin).children(kind)
                  if related_pin in related_pins(group) and plain(group.get("when")) == plain(when)
                  and (kind != "timing" or (group.get("timing_type") or "combinational") == timing_type)]
        if len(groups) != 1:
            raise LibertyError(f"{self.path}: {len(groups)} groups of {name}")
        return groups[0], name

    def arc_table(self, kind, table, cell, pin, related_pin, when=None, timing_type=None):
        """The TABLE (cell_rise, rise_power and so on) of the group that arc() finds."""
        group, name = self.arc(kind, cell, pin, related_pin, when, timing_type)
        tables = group.children(table)
        if len(tables) != 1:
            raise LibertyError(f"{self.path}:{group.line}: {len(tables)} groups of {table} in {name}")
        return self.table(tables[0], name)

    def number(self, group, attribute, where):
        value = group.get(attribute)
        if value is None:
            raise LibertyError(f"{self.path}:{group.line}: {where} has no {attribute}")
        return to_number(value, f"{self.path}:{group.line}: {attribute} of {where}")

    def table(self, group, where):
        """The table of a cell_rise, rise_power or similar group."""
        where = f"{self.path}:{group.line}: {group.kind} of {where}"
        rows = [numbers([text], where) for text in group.get("values") or []]
        lengths = [len(row) for row in rows]
        template_name = group.name()
        if template_name == "scalar":
            if sum(lengths) != 1:
                raise LibertyError(f"{where}: a scalar table holds {sum(lengths)} values")
            return Table(None, None, rows, where)
        template = self.templates.get(template_name)
        if template is None:
            raise LibertyError(f"{where}: no template {template_name}")
        variables = [template.get("variable_1"), template.get("variable_2")]
        indices = [group.get("index_1") or template.get("index_1"),
                   group.get("index_2") or template.get("index_2")]
        if indices[0] is None or indices[1] is None:
            raise LibertyError(f"{where}: the table has {sum(index is not None for index in indices)} "
                               "index, and we read only tables over slew and load")
        indices = [numbers(index, where) for index in indices]
        if not rows:
            raise LibertyError(f"{where}: the table has no values")
        if lengths != [len(indices[1])] * len(indices[0]):
            raise LibertyError(f"{where}: {sum(lengths)} values in rows of {', '.join(map(str, lengths))} "
                               f"for a table of {len(indices[0])} by {len(indices[1])}")
        for index in indices:
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: an index does not rise")
        if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
            return Table(indices[0], indices[1], rows, where)
        if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
            transposed = [list(column) for column in zip(*rows)]
            return Table(indices[1], indices[0], transposed, where)
        raise LibertyError(f"{where}: template {template_name} is over {variables[0]} and {variables[1]}, "
                           "and we read only tables over slew and load")

    def revision(self):
        value = self.root.get("revision")
        if value is None:
            return None
        return value.replace("$Revision:", "").strip(" $")


def related_pins(group):
    return (group.get("related_pin") or "").split()


def plain(expression):
    """EXPRESSION without white space, so that two conditions compare as text."""
    return None if expression is None else re.sub(r"\s+", "", expression)


def numbers(texts, where):
    """The numbers of a list of quoted, comma-separated rows."""
    return [to_number(value, where) for text in texts for value in text.split(",")]


def to_number(text, where):
    value = finite_number(text)
    if value is None:
        raise LibertyError(f"{where}: {text!r} is no finite number")
    return value
