#!/usr/bin/env python3
"""Tests of scripts/cell_rules.py on the built cells, the committed views and the cases in tests/cases/cell_rules."""

import os
import pathlib
import subprocess
import sys
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
SCRIPT = SOURCE / "scripts" / "cell_rules.py"
CASES = SOURCE / "tests" / "cases" / "cell_rules"
KEPT = SOURCE / "tests" / "cases" / "routability"


def check(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=SOURCE, capture_output=True,
                          text=True, check=False)


def cell_lefs(folder):
    return [lef for lef in sorted(folder.glob("*.lef")) if lef.name != "ixsel_sites.lef"]


class CellRules(unittest.TestCase):
    def assert_passes(self, *paths):
        result = check(*paths)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("FAIL", result.stdout)

    def assert_fails(self, path, *texts):
        result = check(path)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for text in texts:
            self.assertIn(text, result.stdout + result.stderr)

    def test_built_cells(self):
        lefs = cell_lefs(SOURCE / "build" / "lef")
        self.assertTrue(lefs, "build/lef holds no LEF of a cell; make builds them")
        self.assert_passes(*lefs)

    def test_committed_views(self):
        lefs = cell_lefs(SOURCE / "lef")
        self.assertTrue(lefs, "lef/ holds no LEF of a cell")
        self.assert_passes(*lefs)

    def test_metal2_cells_fail(self):
        self.assert_fails(KEPT / "MUX2I_X1_metal2.lef", "MUX2I_X1: pin D0 is 2 pieces of Metal1",
                          "MUX2I_X1: OBS on Metal2")
        self.assert_fails(KEPT / "TINV_X1_metal2.lef", "TINV_X1: OBS on Metal2")

    def test_double_height_metal2_under_obs_passes(self):
        self.assert_passes(CASES / "double_height_metal2.lef")

    def test_double_height_pin_of_two_pieces_fails(self):
        self.assert_fails(CASES / "double_height_split_pin.lef", "pin A is 2 pieces of Metal1")

    def test_edge_touch_is_one_piece(self):
        self.assert_passes(CASES / "edge_touch.lef")

    def test_corner_touch_is_two_pieces(self):
        self.assert_fails(CASES / "corner_touch.lef", "pin A is 2 pieces of Metal1")

    def test_gap_of_5_nm_is_two_pieces(self):
        self.assert_fails(CASES / "gap_5nm.lef", "pin A is 2 pieces of Metal1")

    def test_metal2_in_port(self):
        self.assert_fails(CASES / "metal2_port.lef", "pin A has shapes on Metal2")

    def test_via1_in_obs(self):
        self.assert_fails(CASES / "via1_obs.lef", "OBS on Via1")

    def test_garbled_rect(self):
        self.assert_fails(CASES / "garbled_rect.lef", "garbled_rect.lef", "O.51")

    def test_no_cell_on_our_sites(self):
        self.assert_fails(CASES / "other_site.lef", "no MACRO on the site CoreSite or ixsel_DoubleSite")

    def test_missing_lef(self):
        self.assert_fails(CASES / "missing.lef", "missing.lef", "cannot read")


if __name__ == "__main__":
    unittest.main()
