"""Reads groups, attributes and table values from a Liberty file."""

import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name() == name)]


def tokens(text, path):
    """[(token, line)] without blanks, comments and line continuations."""
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{path}:{line}: unreadable text ({text[position:position + 20]!r})")
        token = match.group()
        if not (token.isspace() or token.startswith("/*") or token.startswith("\\")):
            found.append((token, line))
        line += token.count("\n")
        position = match.end()
    return found


def unquoted(token):
    return token[1:-1] if token.startswith('"') else token


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.k = 0

    def peek(self):
        return self.items[self.k][0] if self.k < len(self.items) else None

    def line(self):
        return self.items[min(self.k, len(self.items) - 1)][1] if self.items else 1

    def take(self, expected=None):
        if self.k >= len(self.items):
            raise LibertyError(f"{self.path}:{self.line()}: the file ends inside a statement")
        token, line = self.items[self.k]
        if expected is not None and token != expected:
            raise LibertyError(f"{self.path}:{line}: expected '{expected}', found '{token}'")
        self.k += 1
        return token

    def word(self):
        token = self.take()
        if token in "(){}:;,":
            raise LibertyError(f"{self.path}:{self.items[self.k - 1][1]}: expected a name, found '{token}'")
        return token

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            values.append(unquoted(self.word()))
            if self.peek() == ",":
                self.take()
            elif self.peek() != ")":
                self.take(")")
        self.take(")")
        return values

    def statements(self, group):
        while self.peek() not in ("}", None):
            line = self.line()
            name = self.word()
            if self.peek() == ":":
                self.take()
                value = [unquoted(self.word())]
                while self.peek() not in (";", "}", None) and self.items[self.k][1] == line:
                    value.append(unquoted(self.word()))
                if self.peek() == ";":
                    self.take()
                group.attributes[name] = " ".join(value)
            elif self.peek() == "(":
                arguments = self.arguments()
                if self.peek() == "{":
                    self.take()
                    child = Group(name, arguments, line)
                    self.statements(child)
                    self.take("}")
                    group.groups.append(child)
                else:
                    if self.peek() == ";":
                        self.take()
                    group.complex.setdefault(name, []).append(arguments)
            else:
                raise LibertyError(f"{self.path}:{self.line()}: '{name}' is followed by neither ':' nor '('")


def read(path):
    """The library group of the Liberty file PATH."""
    try:
        with open(path, encoding="utf-8") as liberty:
            text = liberty.read()
    except FileNotFoundError:
        raise LibertyError(f"missing {path}") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text Liberty") from None
    parser = Parser(text, path)
    top = Group("", [], 1)
    parser.statements(top)
    if parser.peek() is not None:
        raise LibertyError(f"{path}:{parser.line()}: '}}' closes no group")
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups among {len(top.groups)} groups")
    library = libraries[0]
    library.path = path
    return library


def numbers(text, path, where):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{path}: {where} has a value that is no number ({text})") from None


def one(groups, path, what):
    if len(groups) != 1:
        raise LibertyError(f"{path}: {len(groups)} groups of {what}")
    return groups[0]


def unit(library, name):
    """The scale in seconds or farads of the library's time_unit or capacitive_load_unit."""
    path = library.path
    if name == "capacitive_load_unit":
        values = library.complex.get(name)
        if not values or len(values[0]) != 2:
            raise LibertyError(f"{path}: no capacitive_load_unit")
        count, suffix = numbers(values[0][0], path, name)[0], values[0][1].lower()
    else:
        match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", library.attributes.get(name, "").lower())
        if match is None:
            raise LibertyError(f"{path}: no {name}")
        count, suffix = float(match.group(1)), match.group(2)
    if suffix not in UNITS:
        raise LibertyError(f"{path}: {name} in an unknown unit ({suffix})")
    return count * UNITS[suffix]


def pin_group(library, cell, pin):
    path = library.path
    cell_group = one(library.children("cell", cell), path, f"cell {cell}")
    return one(cell_group.children("pin", pin), path, f"pin {pin} in cell {cell}")


def pin_attribute(library, cell, pin, name):
    group = pin_group(library, cell, pin)
    if name not in group.attributes:
        raise LibertyError(f"{library.path}: pin {pin} of cell {cell} has no {name}")
    return group.attributes[name]


def pin_number(library, cell, pin, name):
    return numbers(pin_attribute(library, cell, pin, name), library.path, f"{name} of pin {pin} of cell {cell}")[0]


def plain(expression):
    return None if expression is None else re.sub(r"\s+", "", expression)


def table_value(library, cell, pin, related_pin, timing_type, when, table, slew, load):
    """The value of TABLE at SLEW and LOAD, both grid points, in the timing group of the arc.

    A WHEN of None asks for the group without a when, a missing timing_type is combinational.
    """
    path = library.path
    arc = f"{cell} {related_pin} to {pin} {timing_type}" + (f" when {when}" if when is not None else "")
    timings = [timing for timing in pin_group(library, cell, pin).children("timing")
               if timing.attributes.get("related_pin") == related_pin
               and timing.attributes.get("timing_type", "combinational") == timing_type
               and plain(timing.attributes.get("when")) == plain(when)]
    timing = one(timings, path, f"timing of {arc}")
    group = one(timing.children(table), path, f"{table} of {arc}")
    where = f"{table} of {arc} (line {group.line})"

    # index from the table, else from its template
    indices = {}
    templates = [template for kind in ("lu_table_template", "power_lut_template")
                 for template in library.children(kind, group.name())]
    for index in ("index_1", "index_2"):
        source = group if index in group.complex else (templates[0] if templates else None)
        if source is None or index not in source.complex:
            raise LibertyError(f"{path}: {where} has no {index} and no template that gives one")
        indices[index] = numbers(" ".join(source.complex[index][0]), path, where)
    if "values" not in group.complex:
        raise LibertyError(f"{path}: {where} has no values")
    rows = [numbers(row, path, where) for row in group.complex["values"][0]]
    slews, loads = indices["index_1"], indices["index_2"]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        shape = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{path}: {where} has rows of {shape} values for {len(slews)} slews and {len(loads)} loads")

    def position(grid, value, what):
        for k, point in enumerate(grid):
            if abs(point - value) <= 1e-6 * max(abs(value), 1e-12):
                return k
        raise LibertyError(f"{path}: {where} has no {what} {value:g} in {', '.join(f'{p:g}' for p in grid)}")

    return rows[position(slews, slew, "slew")][position(loads, load, "load")]
