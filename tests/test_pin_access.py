#!/usr/bin/env python3
"""Tests of scripts/pin_access.py on the built release cells and on the cases in tests/cases/pin_access."""

import os
import re
import subprocess
import sys
import unittest

import klayout.db as kdb

from test_cli import SOURCE, CellBuild, Scratch

SCRIPT = SOURCE / "scripts" / "pin_access.py"
CASES = SOURCE / "tests" / "cases" / "pin_access"
PIN_LINE = re.compile(r"^(\S+) (\S+): (\d+) crossings?((?: \(\d+\.\d+, \d+\.\d+\))*)$")


def check(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=SOURCE, capture_output=True, text=True, check=False, env=environment)


def pin_crossings(stdout):
    """{pin: [(x, y) in um as text]} of the signal pin lines of a report."""
    pins = {}
    for line in stdout.splitlines():
        match = PIN_LINE.match(line)
        if match:
            points = re.findall(r"\((\d+\.\d+), (\d+\.\d+)\)", match.group(4))
            if len(points) != int(match.group(3)):
                raise AssertionError(f"the count of this line differs from its crossings: {line}")
            pins[match.group(2)] = points
    return pins


def write_gds(path, cell_name, metal2_boxes):
    """A GDS of one cell with the given Metal2 (10/0) boxes in nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    metal2 = layout.layer(10, 0)
    for box in metal2_boxes:
        cell.shapes(metal2).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


class BuiltCells(CellBuild):
    """MUX2I_X1 and TINV_X1 built once, checked from their LEF and GDS."""

    CELLS = {"MUX2I_X1": ("D0", "D1", "S", "Y"), "TINV_X1": ("A", "EN", "Y")}

    def assert_pins_reachable(self, cell):
        self.built(cell)
        result = check(self.out / "lef" / f"{cell}.lef", self.out / "gds" / f"{cell}.gds")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        pins = pin_crossings(result.stdout)
        self.assertEqual(sorted(pins), sorted(self.CELLS[cell]), result.stdout)
        for pin, points in pins.items():
            self.assertGreaterEqual(len(points), 2, f"{cell} {pin}: {result.stdout}")
        self.assertRegex(result.stdout, rf"(?m)^{cell} Metal2: [1-9]\d* shapes in the GDS, 0 outside OBS$")

    def test_mux2i_x1(self):
        self.assert_pins_reachable("MUX2I_X1")

    def test_tinv_x1(self):
        self.assert_pins_reachable("TINV_X1")


class Cases(Scratch):
    def assert_crossings(self, case, expected):
        """Checks the case LEF and compares the crossings of each signal pin; a pin with fewer than two fails."""
        result = check(CASES / case)
        self.assertEqual(pin_crossings(result.stdout), expected, result.stdout + result.stderr)
        short = sorted(pin for pin, points in expected.items() if len(points) < 2)
        self.assertEqual(result.returncode, 1 if short else 0, result.stdout + result.stderr)
        for pin in short:
            self.assertIn(f"FAIL: pin {pin} of CASE_X1", result.stdout)

    def assert_unreadable(self, result, *names):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        for name in names:
            self.assertIn(name, result.stderr)

    # strip width
    def test_strip_exactly_210_nm_wide(self):
        self.assert_crossings("strip_210.lef", {"A": [("0.96", "1.26"), ("0.96", "1.68")]})

    def test_strip_205_nm_wide(self):
        self.assert_crossings("strip_205.lef", {"A": []})

    # number of crossings
    def test_one_crossing(self):
        self.assert_crossings("one_crossing.lef", {"A": [("0.48", "1.26")]})

    def test_two_crossings(self):
        self.assert_crossings("two_crossings.lef", {"A": [("0.48", "1.26"), ("0.96", "1.26")]})

    def test_via_in_union_of_touching_rects(self):
        self.assert_crossings("touching_rects.lef", {"A": [("0.96", "1.26"), ("0.96", "1.68")]})

    def test_cell_edge_column_not_counted(self):
        self.assert_crossings("edge_x0.lef", {"A": [], "B": [("0.48", "1.26"), ("0.48", "1.68")]})

    # unreadable LEF
    def test_lef_without_size(self):
        self.assert_unreadable(check(CASES / "no_size.lef"), "no_size.lef", "no SIZE")

    def test_missing_lef(self):
        missing = self.path / "CASE_X1.lef"
        self.assert_unreadable(check(missing), str(missing))

    def test_garbled_lef(self):
        self.assert_unreadable(check(CASES / "garbled.lef"), "garbled.lef", "no END")

    # Metal2 under OBS
    def test_metal2_under_obs(self):
        gds = write_gds(self.path / "CASE_X1.gds", "CASE_X1", [(380, 1160, 1540, 1360), (600, 1200, 800, 1300)])
        result = check(CASES / "obs_metal2.lef", gds)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("CASE_X1 Metal2: 2 shapes in the GDS, 0 outside OBS", result.stdout)

    def test_metal2_outside_obs(self):
        gds = write_gds(self.path / "CASE_X1.gds", "CASE_X1", [(380, 1160, 1590, 1360)])
        result = check(CASES / "obs_metal2.lef", gds)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("CASE_X1 Metal2: 1 shape in the GDS, 1 outside OBS (1.54, 1.16, 1.59, 1.36)", result.stdout)
        self.assertIn("FAIL: CASE_X1 in", result.stdout)

    # unreadable GDS
    def test_missing_gds(self):
        missing = self.path / "CASE_X1.gds"
        self.assert_unreadable(check(CASES / "obs_metal2.lef", missing), str(missing))

    def test_garbled_gds(self):
        whole = write_gds(self.path / "whole.gds", "CASE_X1", [(380, 1160, 1540, 1360)])
        garbled = self.path / "CASE_X1.gds"
        data = whole.read_bytes()
        garbled.write_bytes(data[: len(data) // 2])
        self.assert_unreadable(check(CASES / "obs_metal2.lef", garbled), str(garbled))

    def test_gds_without_the_cell(self):
        gds = write_gds(self.path / "OTHER.gds", "OTHER_X1", [(380, 1160, 1540, 1360)])
        self.assert_unreadable(check(CASES / "obs_metal2.lef", gds), str(gds), "no cell CASE_X1")

    # kit values
    def test_missing_rule_key(self):
        root = self.kit_copy_without_rule("V1_c1")
        self.assert_unreadable(check(CASES / "strip_210.lef", pdk_root=root), "V1_c1", "sg13g2_tech_default.json")


if __name__ == "__main__":
    unittest.main()
