#!/usr/bin/env python3
"""Tests of scripts/datasheet.py on the cases in tests/cases/datasheet, read back from the text of its pages."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
import zlib

import klayout.db as kdb

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPOSITORY, "scripts", "datasheet.py")
CASES = os.path.join(REPOSITORY, "tests", "cases", "datasheet")
KIT_LEF = os.path.join(REPOSITORY, "tests", "cases", "cells_report", "kit.lef")
COMMIT = "0123456789abcdef0123456789abcdef01234567"
CELLS = ("MUX2I_X1", "TINV_X1", "TBUF_X8")
ROW_NM = 3780

# The page needs matplotlib, which Debian's python3 has and the Python that ctest runs (PYTHON_EXE) has not.
PAGE_PYTHON = os.environ.get("DATASHEET_PYTHON", "/usr/bin/python3")
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def case(*names):
    return os.path.join(CASES, *names)


# text of a matplotlib PDF

PDF_ESCAPES = {b"n": b"\n", b"r": b"\r", b"t": b"\t", b"b": b"\b", b"f": b"\f"}


def unescape(text):
    def one(match):
        code = match.group(1)
        if code[:1].isdigit():
            return bytes([int(code, 8)])
        return PDF_ESCAPES.get(code, code)
    return re.sub(rb"\\([0-7]{1,3}|[\s\S])", one, text)


def page_lines(path):
    """The text of every BT ... ET object of the PDF, one line each, with the kerning between strings dropped.

    matplotlib writes each text as one such object, with its Type 3 font in the code page cp1252."""
    with open(path, "rb") as handle:
        data = handle.read()
    lines = []
    for dictionary, body in re.findall(rb"<<(.*?)>>\s*stream\r?\n(.*?)\r?\nendstream", data, re.S):
        if b"/FlateDecode" in dictionary:
            try:
                body = zlib.decompress(body)
            except zlib.error:
                continue
        for text in re.findall(rb"\bBT\b(.*?)\bET\b", body, re.S):
            strings = re.findall(rb"\((?:[^()\\]|\\[\s\S])*\)", text)
            lines.append(b"".join(unescape(string[1:-1]) for string in strings).decode("cp1252"))
    return lines


def page_count(path):
    with open(path, "rb") as handle:
        return len(re.findall(rb"/Type\s*/Page(?![a-zA-Z])", handle.read()))


def fields(line):
    return re.split(r"\s{2,}", line.strip())


def table_line(lines, *start):
    """The one line of the page whose fields begin with START."""
    found = [fields(line) for line in lines if fields(line)[:len(start)] == list(start)]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines of the page begin with {start}")
    return found[0]


# layouts

def write_gds(path, cell_name, rows=1, width=2400):
    """A small cell on the kit's Activ, GatPoly, Metal1 and boundary layers, with a label on Metal1 text. A cell
    of two rows repeats the devices of the first, mirrored about the middle rail."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    height = rows * ROW_NM
    boxes = [(189, 4, (0, 0, width, height))]
    boxes += [(8, 0, (0, k * ROW_NM - 220, width, k * ROW_NM + 220)) for k in range(rows + 1)]
    for layer, datatype, (x0, y0, x1, y1) in ((1, 0, (300, 400, 2100, 1200)), (5, 0, (900, 300, 1030, 3400))):
        boxes.append((layer, datatype, (x0, y0, x1, y1)))
        if rows == 2:
            boxes.append((layer, datatype, (x0, height - y1, x1, height - y0)))
    for layer, datatype, box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.Box(*box))
    cell.shapes(layout.layer(8, 25)).insert(kdb.Text("VDD", kdb.Trans(width // 2, ROW_NM)))
    layout.write(path)


class Run:
    """A folder with the layouts of CELLS, and runs of the script on them and the cases."""

    def __init__(self):
        self.folder = tempfile.TemporaryDirectory(prefix="datasheet_")
        self.out = os.path.join(self.folder.name, "datasheet")
        self.gds_dir = os.path.join(self.folder.name, "gds")
        os.makedirs(self.gds_dir)
        for cell in CELLS:
            write_gds(os.path.join(self.gds_dir, f"{cell}.gds"), cell)
        write_gds(os.path.join(self.gds_dir, "TBUF_X8.gds"), "TBUF_X8", rows=2, width=5760)
        self.inputs = {
            "--gds-dir": self.gds_dir,
            "--lef-dir": case("lef"),
            "--lib-tt": case("ixsel_tt.lib"),
            "--lib-ss": case("ixsel_ss.lib"),
            "--values": case("values.csv"),
            "--kit-lef": KIT_LEF,
            "--klayout-python": LAYOUT_PYTHON,
            "--commit": COMMIT,
        }

    def script(self, cells=CELLS, **changed):
        inputs = dict(self.inputs)
        for option, value in changed.items():
            inputs["--" + option.replace("_", "-")] = value
        arguments = [item for option, value in inputs.items() for item in (option, value)]
        return subprocess.run([PAGE_PYTHON, SCRIPT, *cells, "--out", self.out, *arguments], cwd=REPOSITORY,
                              capture_output=True, text=True, check=False)

    def pdfs(self):
        return sorted(name for name in os.listdir(self.out) if ".pdf" in name) if os.path.isdir(self.out) else []

    def variant(self, source, old, new, name):
        """A copy of SOURCE in the folder with OLD replaced by NEW."""
        with open(source, encoding="utf-8") as handle:
            text = handle.read()
        if old not in text:
            raise AssertionError(f"{source} does not hold {old!r}")
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new))
        return path


class Pages(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = Run()
        result = cls.work.script()
        if result.returncode != 0:
            cls.work.folder.cleanup()
            raise AssertionError(f"the script failed: {result.stdout}{result.stderr}")
        cls.lines = {cell: page_lines(os.path.join(cls.work.out, f"{cell}.pdf")) for cell in CELLS}

    @classmethod
    def tearDownClass(cls):
        cls.work.folder.cleanup()

    def test_pages_and_nothing_else(self):
        self.assertEqual(self.work.pdfs(), ["MUX2I_X1.pdf", "TBUF_X8.pdf", "TINV_X1.pdf"])
        for cell in CELLS:
            self.assertEqual(page_count(os.path.join(self.work.out, f"{cell}.pdf")), 1, cell)

    def test_delay_against_liberty(self):
        # cell_rise and cell_fall of D0 to Y when !S, at the slew 0.3294 ns and the load 0.0648 pF of
        # ixsel_tt.lib (0.520103 and 0.418629 ns) and ixsel_ss.lib (0.769529 and 0.623802 ns)
        rise = table_line(self.lines["MUX2I_X1"], "D0 to Y rise", "!S")
        fall = table_line(self.lines["MUX2I_X1"], "D0 to Y fall", "!S")
        self.assertEqual(len(rise), 14, rise)
        self.assertEqual((rise[3], rise[6]), ("520.1", "769.5"))
        self.assertEqual((fall[3], fall[6]), ("418.6", "623.8"))

    def test_three_state_edges_against_liberty(self):
        # cell_rise of the enable arc (0.473196 ns) and cell_rise and cell_fall of the disable arc
        # (0.00493142 and 0.108873 ns) of TINV_X1 in ixsel_tt.lib at 0.3294 ns and 0.0648 pF
        lines = self.lines["TINV_X1"]
        self.assertEqual(table_line(lines, "EN to Y, Z to 1", "-")[3], "473.2")
        self.assertEqual(table_line(lines, "EN to Y, 0 to Z", "-")[3], "4.9")
        self.assertEqual(table_line(lines, "EN to Y, 1 to Z", "-")[3], "108.9")

    def test_capacitance_against_liberty(self):
        # capacitance of S of MUX2I_X1 (0.00524936 pF) and of Y of TINV_X1 with the driver off (0.0017599 pF)
        self.assertEqual(table_line(self.lines["MUX2I_X1"], "S", "input")[2], "5.25")
        y = table_line(self.lines["TINV_X1"], "Y", "output")
        self.assertEqual(y[2], "1.76")
        self.assertTrue(y[3].startswith("driver off"), y)

    def test_truth_table(self):
        lines = self.lines["TINV_X1"]
        start = lines.index("EN  A  Y")
        self.assertEqual(lines[start + 1:start + 4], ["0   x  Z", "1   0  1", "1   1  0"])
        lines = self.lines["MUX2I_X1"]
        start = lines.index("S  D0  D1  Y")
        self.assertEqual(lines[start + 1:start + 5], ["0  0   x   1", "0  1   x   0", "1  x   0   1", "1  x   1   0"])

    def test_width_skew_and_footer(self):
        lines = self.lines["MUX2I_X1"]
        text = " ".join(lines)
        self.assertIn("Layout: 8 sites, 3.84 × 3.78 µm, LEF boundary dashed", lines)
        self.assertIn("The kit's nearest cell sg13g2_mux2_1: 10 sites", lines)
        self.assertEqual(table_line(lines, "tt"), ["tt", "+16.3 ps (layout netlist)"])
        self.assertEqual(table_line(lines, "ss"), ["ss", "+23.1 ps (layout netlist)"])
        self.assertIn("x (µm), a tick at every site", lines)
        self.assertIn("from signoff's skew bench with 10 fF on Y and 50 ps input ramps. Specification", text)
        self.assertIn(f"Commit {COMMIT}. Made by ", text)
        self.assertIn("scripts/datasheet.py MUX2I_X1 TINV_X1 TBUF_X8 --out ", text)

    def test_double_height_page(self):
        # TBUF_X8 is 5.76 by 7.56 µm (43.55 µm²) and sg13g2_ebufn_8 of the kit 12 by 3.78 µm (45.36 µm²)
        lines = self.lines["TBUF_X8"]
        text = " ".join(lines)
        self.assertIn("Layout: 12 double-height sites, 5.76 × 7.56 µm, 43.55 µm²", lines)
        self.assertIn("LEF boundary dashed. The kit's nearest cell sg13g2_ebufn_8:", lines)
        self.assertIn("25 sites of one row, 45.36 µm²", lines)
        # the picture is half as large as a single-height cell's, so its x labels stand at every second site
        self.assertIn("x (µm), a tick at every site, labelled at every 2", lines)
        self.assertIn("0.96", lines)
        self.assertNotIn("0.48", lines)
        self.assertEqual(table_line(lines, "tt"), ["tt", "+24.7 ps (layout netlist)"])
        self.assertEqual(table_line(lines, "ss"), ["ss", "+36.2 ps (layout netlist)"])
        self.assertIn("from signoff's skew bench with 80 fF on Y and 50 ps input ramps. Specification", text)
        self.assertIn("skew_tbuf_x8: -10 to 10 ps.", text)

    def test_three_state_buffer_against_liberty(self):
        # at 0.3294 ns and 0.5184 pF: cell_rise of A to Y (0.342631 ns in ixsel_tt.lib, 0.502625 ns in
        # ixsel_ss.lib), cell_fall of the enable arc (0.353659 and 0.542491 ns) and cell_rise and cell_fall
        # of the disable arc in ixsel_tt.lib (0.161124 and 0.13113 ns)
        lines = self.lines["TBUF_X8"]
        rise = table_line(lines, "A to Y rise", "-")
        self.assertEqual((rise[3], rise[6]), ("342.6", "502.6"))
        enable = table_line(lines, "EN to Y, Z to 0", "-")
        self.assertEqual((enable[3], enable[6]), ("353.7", "542.5"))
        self.assertEqual(table_line(lines, "EN to Y, 0 to Z", "-")[3], "161.1")
        self.assertEqual(table_line(lines, "EN to Y, 1 to Z", "-")[3], "131.1")
        start = lines.index("EN  A  Y")
        self.assertEqual(lines[start + 1:start + 4], ["0   x  Z", "1   0  0", "1   1  1"])


class DatasheetRun(unittest.TestCase):
    def setUp(self):
        self.work = Run()

    def tearDown(self):
        self.work.folder.cleanup()


class Failures(DatasheetRun):
    def assert_fails_naming(self, name, **changed):
        os.makedirs(self.work.out, exist_ok=True)
        stale = os.path.join(self.work.out, "MUX2I_X1.pdf")
        with open(stale, "w", encoding="utf-8") as handle:
            handle.write("an earlier page\n")
        result = self.work.script(cells=("MUX2I_X1",), **changed)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(name, result.stderr)
        self.assertEqual(self.work.pdfs(), [], "a failed run must leave no page")
        return result.stderr

    def test_missing_liberty(self):
        missing = case("missing_tt.lib")
        self.assertIn("cannot read the Liberty file", self.assert_fails_naming(missing, lib_tt=missing))

    def test_garbled_liberty(self):
        garbled = case("garbled.lib")
        self.assertIn("the file ends where", self.assert_fails_naming(garbled, lib_ss=garbled))

    def test_missing_gds(self):
        os.remove(os.path.join(self.work.gds_dir, "MUX2I_X1.gds"))
        self.assertIn("cannot read the GDS", self.assert_fails_naming(os.path.join(self.work.gds_dir, "MUX2I_X1.gds")))

    def test_garbled_gds(self):
        path = os.path.join(self.work.gds_dir, "MUX2I_X1.gds")
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        self.assertIn("garbled GDS", self.assert_fails_naming(path))

    def test_text_as_gds(self):
        path = os.path.join(self.work.gds_dir, "MUX2I_X1.gds")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("MUX2I_X1\n")
        self.assertIn("not a GDS II stream", self.assert_fails_naming(path))

    def test_gds_without_the_cell(self):
        path = os.path.join(self.work.gds_dir, "MUX2I_X1.gds")
        write_gds(path, "OTHER")
        self.assertIn("no cell MUX2I_X1 (top cells: OTHER)", self.assert_fails_naming(path))

    def test_missing_lef(self):
        lef_dir = os.path.join(self.work.folder.name, "lef")
        os.makedirs(lef_dir)
        self.assertIn("no LEF for cell MUX2I_X1", self.assert_fails_naming(os.path.join(lef_dir, "MUX2I_X1.lef"),
                                                                          lef_dir=lef_dir))

    def test_garbled_lef(self):
        lef_dir = case("lef_garbled")
        self.assertIn("unreadable SIZE", self.assert_fails_naming(os.path.join(lef_dir, "MUX2I_X1.lef"),
                                                                  lef_dir=lef_dir))


class Heights(DatasheetRun):
    def run_with_height(self, height):
        os.makedirs(os.path.join(self.work.folder.name, "lef_height"))
        lef = self.work.variant(case("lef", "TBUF_X8.lef"), "BY 7.56", f"BY {height}",
                                os.path.join("lef_height", "TBUF_X8.lef"))
        return self.work.script(cells=("TBUF_X8",), lef_dir=os.path.dirname(lef))

    def test_two_rows(self):
        result = self.run_with_height("7.56")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.work.pdfs(), ["TBUF_X8.pdf"])

    def test_height_just_past_two_rows(self):
        result = self.run_with_height("7.561")
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("cell TBUF_X8 is 7.561 µm high, neither one row nor two of 3.78 µm", result.stderr)
        self.assertEqual(self.work.pdfs(), [])


class PageLength(DatasheetRun):
    """The leakage table grows with the states of the cell. Eleven states of TINV_X1 fit above the footer
    and twelve do not."""

    def run_with_states(self, count):
        libraries = {}
        for corner in ("tt", "ss"):
            extra = "".join(f'    leakage_power () {{ value : 1; when : "A&EN&X{k}"; }}\n' for k in range(count - 4))
            libraries[f"lib_{corner}"] = self.work.variant(case(f"ixsel_{corner}.lib"), "  cell (TINV_X1) {\n",
                                                      "  cell (TINV_X1) {\n" + extra, f"states_{corner}.lib")
        return self.work.script(cells=("TINV_X1",), **libraries)

    def test_states_that_fit(self):
        result = self.run_with_states(11)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.work.pdfs(), ["TINV_X1.pdf"])

    def test_one_state_too_many(self):
        result = self.run_with_states(12)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("the delay, leakage and energy tables of cell TINV_X1 do not fit on the page", result.stderr)
        self.assertEqual(self.work.pdfs(), [])


class LineWidth(DatasheetRun):
    """The delay table's line grows with the condition of an arc. A line of the table of MUX2I_X1 holds a
    condition of 16 characters and not one of 17."""

    def run_with_condition(self, when):
        libraries = {f"lib_{corner}": self.work.variant(case(f"ixsel_{corner}.lib"), 'when : "!S";',
                                                         f'when : "{when}";', f"when_{corner}.lib")
                     for corner in ("tt", "ss")}
        return self.work.script(cells=("MUX2I_X1",), **libraries)

    def test_condition_that_fits(self):
        when = "!S&!S&!S&!S&(!S)"
        self.assertEqual(len(when), 16)
        result = self.run_with_condition(when)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(table_line(page_lines(os.path.join(self.work.out, "MUX2I_X1.pdf")), "D0 to Y rise", when)[3],
                         "520.1")

    def test_one_character_too_many(self):
        when = "!S&!S&!S&!S&!S&!S"
        self.assertEqual(len(when), 17)
        result = self.run_with_condition(when)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("a line of 139 characters is too wide for the page of cell MUX2I_X1", result.stderr)
        self.assertEqual(self.work.pdfs(), [])


if __name__ == "__main__":
    unittest.main()
